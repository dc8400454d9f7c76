"""Noise budget of the shunt-feedback inverter stage, and the input devices' sizes."""

import math
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
from spicelib import RawRead

# Design point: the stage's values.
# Long channels: lower threshold at ss_cold and less 1/f noise at 5 MHz. gm/ID is each
# device's at the largest current, and sets its width.
DEVICES = {
    "n": dict(length=0.5e-6, finger=10e-6, gm_id=15.7),
    "p": dict(length=0.35e-6, finger=10e-6, gm_id=12.5),
}
VDS = 0.4                   # |Vds| of MN and MP at the quiescent point
LOAD = 5000.0               # next stage; RL' = LOAD || ro, no shunt
SETTINGS = {                # source Rs, feedback RF, stage current
    "200": dict(rs=200.0, rf=2200.0, current=0.30e-3),
    "50": dict(rs=50.0, rf=550.0, current=1.40e-3),
}
TEMPERATURES = (27.0, 85.0)
NOISE_FREQUENCY = 5e6

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
STANDARD_KELVIN = 290.0


def matched_gm(rs, rf, rl):
    """Zin = Rs: gm = (RF + RL' - Rs) / (Rs RL')."""
    return (rf + rl - rs) / (rs * rl)


def f_feedback(gm, rs, rf, rl, kelvin=STANDARD_KELVIN):
    return kelvin / STANDARD_KELVIN * (rs / rf) * (1 + 1 / (gm * rs)) ** 2 / (1 - 1 / (gm * rf)) ** 2


def f_devices(gm, rs, rf, rl, gamma, kelvin=STANDARD_KELVIN):
    return kelvin / STANDARD_KELVIN * gamma / (gm * rs) * (1 + rs / rf) ** 2 / (1 - 1 / (gm * rf)) ** 2


def f_load(gm, rs, rf, rl, kelvin=STANDARD_KELVIN):
    return kelvin / STANDARD_KELVIN * (rs / rl) * (1 + rs / rf) ** 2 / (gm * rs - rs / rf) ** 2


# One device of each type, gate and drain on ideal sources; a 1 Ohm transresistance turns the
# drain current into a noiseless voltage, so onoise is sqrt(S_id) and onoise/inoise is gm.
DECK = """device sweep for the noise budget
.lib {pdk}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
vgn gn 0 dc 0.5 ac 1
vdn dn 0 dc {vds}
xn dn gn 0 0 sg13_lv_nmos w={width_n} l={length_n} ng={fingers}
hn sensen 0 vdn 1
vgp gp 0 dc -0.5 ac 1
vdp dp 0 dc {vdsp}
xp dp gp 0 0 sg13_lv_pmos w={width_p} l={length_p} ng={fingers}
hp sensep 0 vdp 1
.control
{runs}
.endc
.end
"""
GATE_STEP = 0.005
NOISE_GATES = np.arange(0.10, 1.001, 0.025)
SWEEP_FINGERS = 4


def deck(pdk):
    runs = []
    for celsius in TEMPERATURES:
        tag = f"{celsius:g}"
        runs.append(f"option temp = {celsius}")
        for device, sign in (("n", 1), ("p", -1)):
            for side, offset in (("low", -0.025), ("high", 0.025)):
                runs.append(f"alter vd{device} dc = {sign * (VDS + offset)}")
                runs.append(f"dc vg{device} 0 {sign * 1.2} {sign * GATE_STEP}")
                runs.append(f"write dc_{device}_{side}_{tag}.raw i(vd{device})")
                runs.append("destroy all")
            runs.append(f"alter vd{device} dc = {sign * VDS}")
            for gate in NOISE_GATES:
                runs.append(f"alter vg{device} dc = {sign * gate:.4f}")
                runs.append(f"noise v(sense{device}) vg{device} lin 1 {NOISE_FREQUENCY} {NOISE_FREQUENCY}")
                runs.append("let drain = onoise_spectrum")
                runs.append("let referred = inoise_spectrum")
                runs.append(f"echo noise_point {device} {tag} {gate:.4f} $&drain $&referred")
                runs.append("destroy all")
    return DECK.format(pdk=pdk, vds=VDS, vdsp=-VDS, fingers=SWEEP_FINGERS, runs="\n".join(runs),
                       **{f"{key}_{d}": value for d in "np" for key, value in sweep_size(d).items()})


def sweep_size(device):
    return dict(width=SWEEP_FINGERS * DEVICES[device]["finger"], length=DEVICES[device]["length"])


def simulate():
    """Per device and temperature: ID/W, gm/ID, gds/W against gate voltage, and gamma at 5 MHz."""
    if not os.environ.get("PDK_ROOT"):
        sys.exit("noise_budget: PDK_ROOT is not set")
    pdk = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    program = shutil.which("ngspice")
    if program is None:
        sys.exit("noise_budget: ngspice is not installed")
    osdi = pdk / "libs.tech" / "ngspice" / "osdi"
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\n"
            + "".join(f"osdi {osdi / name}.osdi\n" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")))
        (folder / "sweep.cir").write_text(deck(pdk))
        result = subprocess.run([program, "-b", "sweep.cir"], cwd=folder, capture_output=True,
                                text=True, timeout=300)
        if result.returncode != 0 or "error" in result.stdout.lower() + result.stderr.lower():
            sys.exit(f"noise_budget: ngspice failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
        curves = {}
        for device in "np":
            width = sweep_size(device)["width"]
            for celsius in TEMPERATURES:
                tag = f"{celsius:g}"
                currents = []
                for side in ("low", "high"):
                    raw = RawRead(folder / f"dc_{device}_{side}_{tag}.raw", "*", verbose=False)
                    gates = np.abs(raw.get_wave(raw.get_trace_names()[0]))
                    currents.append(np.abs(raw.get_wave(f"i(vd{device})")))
                current = (currents[0] + currents[1]) / 2
                points = [line.split()[3:] for line in result.stdout.splitlines()
                          if line.startswith(f"noise_point {device} {tag} ")]
                if len(points) != len(NOISE_GATES):
                    sys.exit(f"noise_budget: {len(points)} noise points of {device} at {tag} C")
                noise_gates, onoise, inoise = np.array(points, dtype=float).T
                gm_noise = onoise / inoise
                kelvin = celsius + KELVIN
                curves[device, celsius] = dict(
                    density=current / width,
                    gm_id=np.gradient(current, gates) / current,
                    gds_w=(currents[1] - currents[0]) / 0.05 / width,
                    gamma_density=np.interp(noise_gates, gates, current) / width,
                    gamma=onoise**2 / (4 * BOLTZMANN * kelvin * gm_noise),
                )
    return curves


def density_at(curve, gm_id):
    """ID/W where gm/ID falls to the given value, above the subthreshold plateau."""
    peak = int(np.argmax(curve["gm_id"]))
    falling_gm_id, falling_density = curve["gm_id"][peak:], curve["density"][peak:]
    if not falling_gm_id[-1] <= gm_id <= falling_gm_id[0]:
        sys.exit(f"noise_budget: gm/ID {gm_id} is outside the sweep ({falling_gm_id[-1]:.1f} to {falling_gm_id[0]:.1f})")
    return float(np.exp(np.interp(gm_id, falling_gm_id[::-1], np.log(falling_density[::-1]))))


def at_density(curve, key, density):
    axis = "gamma_density" if key == "gamma" else "density"
    if not curve[axis][0] <= density <= curve[axis][-1]:
        sys.exit(f"noise_budget: ID/W {density:.3g} A/m is outside the sweep")
    return float(np.interp(math.log(density), np.log(curve[axis]), curve[key]))


def stage_gm(curves, widths, current, celsius):
    return sum(current * at_density(curves[d, celsius], "gm_id", current / widths[d]) for d in "np")


def output_conductance(curves, widths, current):
    return sum(at_density(curves[d, 27.0], "gds_w", current / widths[d]) * widths[d] for d in "np")


def main():
    curves = simulate()
    lines = []
    # W from the largest current at the design gm/ID; whole fingers.
    largest = max(setting["current"] for setting in SETTINGS.values())
    widths, fingers = {}, {}
    for device in "np":
        finger = DEVICES[device]["finger"]
        wanted = largest / density_at(curves[device, 27.0], DEVICES[device]["gm_id"])
        fingers[device] = max(1, math.ceil(wanted / finger - 1e-6))
        widths[device] = fingers[device] * finger
    for device, name in (("n", "mn"), ("p", "mp")):
        lines += [(f"{name}_w_um", widths[device] * 1e6), (f"{name}_l_um", DEVICES[device]["length"] * 1e6),
                  (f"{name}_ng", fingers[device])]

    for label, setting in SETTINGS.items():
        rs, rf, current = setting["rs"], setting["rf"], setting["current"]
        # The current that gives the matched gm with the drawn widths, at 27 C; RL' follows ro.
        matched_current = current
        for _ in range(20):
            rl = 1 / (1 / LOAD + output_conductance(curves, widths, matched_current))
            gm = matched_gm(rs, rf, rl)
            low = max(curves[d, 27.0]["density"][0] * widths[d] for d in "np")
            high = min(curves[d, 27.0]["density"][-1] * widths[d] for d in "np")
            for _ in range(200):
                middle = math.sqrt(low * high)
                low, high = (middle, high) if stage_gm(curves, widths, middle, 27.0) < gm else (low, middle)
            matched_current = math.sqrt(low * high)
        lines.append((f"rl_{label}_kohm", rl / 1e3))
        lines += [(f"gm_matched_{label}_ms", gm * 1e3),
                  (f"gm_design_{label}_ms", stage_gm(curves, widths, current, 27.0) * 1e3),
                  (f"i_matched_{label}_ma", matched_current * 1e3)]
        for device in "np":
            lines.append((f"gm_id_{device}_{label}",
                          at_density(curves[device, 27.0], "gm_id", matched_current / widths[device])))
        lines.append((f"ro_{label}_kohm", 1 / output_conductance(curves, widths, matched_current) / 1e3))
        for celsius in TEMPERATURES:
            tag = f"{celsius:g}c"
            kelvin = celsius + KELVIN
            gms = {d: matched_current * at_density(curves[d, celsius], "gm_id", matched_current / widths[d])
                   for d in "np"}
            gamma = sum(gms[d] * at_density(curves[d, celsius], "gamma", matched_current / widths[d])
                        for d in "np") / sum(gms.values())
            terms = (f_feedback(gm, rs, rf, rl, kelvin), f_devices(gm, rs, rf, rl, gamma, kelvin),
                     f_load(gm, rs, rf, rl, kelvin))
            lines += [(f"gamma_{label}_{tag}", gamma), (f"f_rf_{label}_{tag}", terms[0]),
                      (f"f_dev_{label}_{tag}", terms[1]), (f"f_load_{label}_{tag}", terms[2]),
                      (f"nf_{label}_{tag}_db", 10 * math.log10(1 + sum(terms)))]
    for name, value in lines:
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
