"""Corner crossings: the runs of `make crossings`, and the table of their results."""
import csv
import re
import sys
from pathlib import Path

RUNS_DIR = Path("build/crossings")
CONFIG = "sweeps/crossings.toml"

# passives against transistors: rppd and MIM at the corner opposite the devices
PASSIVES = {
    "ss_bcs_cold": "ss, 1.14 V, 0 C, passives bcs",
    "ss_bcs_hot": "ss, 1.14 V, 85 C, passives bcs",
    "ff_wcs_hot": "ff, 1.32 V, 85 C, passives wcs",
    "ff_wcs_cold": "ff, 1.32 V, 0 C, passives wcs",
}
SHORT_BENCHES = ["ac", "noise", "headroom", "stab", "start"]

# supply against temperature, the usual passives (ss wcs, ff bcs)
SUPPLY = {
    "ff_low_hot": "ff, 1.14 V, 85 C",
    "ss_high_cold": "ss, 1.32 V, 0 C",
    "ss_high_hot": "ss, 1.32 V, 85 C",
    "ff_high_cold": "ff, 1.32 V, 0 C",
}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)(\s+at=.*)?\s*$")
ROW = re.compile(r"^row (\S+), (.+?): (.*)$")


def runs(phase):
    """Bench and corner pairs: wake and power first (long), then the short benches; sleep last."""
    if phase == "last":
        return [("sleep", c) for c in SUPPLY]
    pairs = [(b, c) for b in ("wake", "power") for c in SUPPLY]
    return pairs + [(b, c) for c in PASSIVES for b in SHORT_BENCHES]


def read_run(bench, corner):
    """Figures, row verdicts and exit status of one run, from its output folder."""
    folder = RUNS_DIR / f"{bench}_{corner}"
    run = {"bench": bench, "corner": corner, "folder": folder, "figures": {},
           "rows": [], "exit": None, "seconds": None, "start": None, "end": None,
           "message": ""}
    log = folder / "sim.log"
    if not log.exists():
        run["message"] = "not run (no sim.log)"
        return run
    lines = log.read_text(errors="replace").splitlines()
    for line in lines:
        m = re.match(r"^exit = (\d+) start = (\d+) end = (\d+)$", line)
        if m:
            run["exit"] = int(m.group(1))
            run["start"], run["end"] = int(m.group(2)), int(m.group(3))
            run["seconds"] = run["end"] - run["start"]
            continue
        m = ROW.match(line)
        if m:
            run["rows"].append({"name": m.group(1), "status": m.group(2), "text": m.group(3)})
    # the bench's own figures: its deck's and its post script's output
    for name in ("run.log", "post.log"):
        path = folder / "spec" / bench / corner / name
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                m = FIGURE.match(line)
                if m:
                    run["figures"][m.group(1)] = float(m.group(2))
    # the judged values, as signoff wrote them
    values = folder / "spec" / "values.csv"
    if values.exists():
        with values.open() as f:
            judged = {r["row"]: r for r in csv.DictReader(f)}
        for row in run["rows"]:
            if row["name"] in judged:
                row["value"] = judged[row["name"]]["value"]
                row["unit"] = judged[row["name"]]["unit"]
    # a run that gave no value: signoff's words for the first such row, else its first line
    empty = [r for r in run["rows"] if not r["status"].startswith(("met", "missed"))]
    missed = [r for r in run["rows"] if r["status"].startswith("missed")]
    if empty:
        run["message"] = f"{empty[0]['status']}: {empty[0]['text']}"
    elif not run["rows"] or (run["exit"] != 0 and not missed):
        run["message"] = (lines[0] if lines else "empty sim.log")[:400]
    return run


def num(fig, name, fmt="{:.2f}"):
    return fmt.format(fig[name]) if name in fig else "no value"


def worst(fig, names, pick, fmt="{:.2f}"):
    got = [fig[n] for n in names if n in fig]
    return fmt.format(pick(got)) if got else "no value"


def gain_range(fig):
    got = [fig[n] for n in ("gain_200_db", "gain_50_db") if n in fig]
    return f"{min(got):.2f} to {max(got):.2f}" if got else "no value"


def passives_table(results):
    head = ["crossing", "gain (dB)", "flatness (dB)", "NF 200 / 50 (dB)", "S11 (dB)",
            "Ron (% of RF)", "sat. margin (mV)", "PM stage / loop (deg)", "loop gain (dB)",
            "bias start (us)"]
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for corner, words in PASSIVES.items():
        f = {}
        for bench in SHORT_BENCHES:
            f.update(results[(bench, corner)]["figures"])
        cells = [words, gain_range(f),
                 worst(f, ["flat_200_db", "flat_50_db"], max),
                 num(f, "nf_200_db") + " / " + num(f, "nf_50_db"),
                 worst(f, ["s11_200_db", "s11_50_db"], max, "{:.1f}"),
                 worst(f, ["ron_200_pct", "ron_50_pct"], max),
                 num(f, "sat_margin_mv", "{:.0f}"),
                 num(f, "pm_stage_deg", "{:.1f}") + " / " + num(f, "pm_loop_deg", "{:.1f}"),
                 num(f, "loop_gain_db", "{:.1f}"),
                 num(f, "bias_start_us")]
        out.append("| " + " | ".join(cells) + " |")
    return out


def supply_table(results):
    head = ["crossing", "wake 200 / 50 (us)", "G after S1, 200 / 50 (mV)", "G drift (mV)",
            "VDDS drift (mV)", "quiescent offset, wake (mV)", "gain gap (dB)", "sleep (uA)",
            "offset before sleep, sleep bench (mV)", "power, 50 Ohm (mW)"]
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for corner, words in SUPPLY.items():
        w = results[("wake", corner)]["figures"]
        s = results[("sleep", corner)]["figures"]
        p = results[("power", corner)]["figures"]
        cells = [words,
                 " / ".join(num(w, n, "{:.3f}") for n in ("wake_200_us", "wake_50_us")),
                 " / ".join(num(w, n, "{:.2f}") for n in ("g_reconnect_200_mv", "g_reconnect_50_mv")),
                 num(w, "g_drift_mv", "{:.3f}"),
                 worst(w, ["vdds_drift_200_mv", "vdds_drift_50_mv"], max, "{:.3f}"),
                 worst(w, ["q_200_mv", "q_50_mv"], max),
                 worst(w, ["gain_gap_200_db", "gain_gap_50_db"], max, "{:.3f}"),
                 num(s, "sleep_ua"),
                 worst(s, ["q_sleep_200_mv", "q_sleep_50_mv"], max, "{:.0f}"),
                 num(p, "power_50_mw")]
        out.append("| " + " | ".join(cells) + " |")
    return out


def write(target):
    pairs = runs("first") + runs("last")
    results = {p: read_run(*p) for p in pairs}
    missed, failed = [], []
    for (bench, corner), run in results.items():
        if run["message"]:
            failed.append(f"- {bench} at {corner}: exit {run['exit']}, {run['message']}")
        for row in run["rows"]:
            if row["status"].startswith("missed"):
                missed.append(f"- {row['name']} at {corner} ({bench}): {row['status']}: "
                              f"{row['text']}")
    times = [r for r in results.values() if r["start"] is not None]
    lines = [f"Generated by `make crossings` from the runs in {RUNS_DIR}/ "
             f"(`signoff sim {CONFIG} BENCH --corner CROSSING --samples 0`); do not edit.", ""]
    if times:
        wall = max(r["end"] for r in times) - min(r["start"] for r in times)
        lines += [f"{len(times)} of {len(pairs)} runs made, four at a time, "
                  f"in {wall / 60:.0f} min.", ""]
    lines += ["## Passives against transistors (ac, noise, headroom, stab, start)", "",
              "Worst of the two settings; gain as its range over both.", ""]
    lines += passives_table(results)
    lines += ["", "## Supply against temperature (wake, sleep, power)", "",
              "Worst of the two settings; each wake is the worse of CLK at 50 MHz and stopped.", ""]
    lines += supply_table(results)
    lines += ["", "## Missed rows", ""] + (missed or ["None."])
    lines += ["", "## Runs that failed or gave no value", ""] + (failed or ["None."])
    lines += ["", "## Every run", "",
              "| bench | crossing | exit | rows met | time (s) |", "|---|---|---|---|---|"]
    for (bench, corner), run in results.items():
        met = sum(r["status"].startswith("met") for r in run["rows"])
        lines.append(f"| {bench} | {corner} | {run['exit']} | {met} of {len(run['rows'])} | "
                     f"{run['seconds']} |")
    Path(target).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--runs":
        for bench, corner in runs(sys.argv[2]):
            print(bench, corner)
    elif len(sys.argv) == 2:
        write(sys.argv[1])
    else:
        sys.exit("usage: crossings.py --runs first|last  or  crossings.py RESULTS.md")
