"""The LucidEcho datasheet and its plots, from one run of signoff/lucidecho.toml."""

import argparse
import csv
import fnmatch
import json
import math
import os
import re
import sys
import tempfile
import textwrap
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.flat import gain_curve as flat_gain_curve  # noqa: E402
from meas.nf import noise_factor  # noqa: E402
from meas.raw import MeasError, read  # noqa: E402
from meas.s11 import s11_curve  # noqa: E402
from meas.wake import gain_error  # noqa: E402

CONFIG = ROOT / "signoff" / "lucidecho.toml"
PENDING = ROOT / "signoff" / "pending"
TEXT = ROOT / "docs" / "datasheet_text.md"
RTL = ROOT / "rtl" / "le_ctrl.sv"
DOCS = ROOT / "docs"
LEAVES = ["le_stage", "le_fbbank", "le_bias", "le_ota", "le_hold"]
PLOTS = ["gain", "s11", "nf", "wake", "mismatch", "model", "compression"]

# figures of command benches come from no transistor netlist of their own
COMMAND_NETLISTS = {"model": "model", "logic": "schematic (controller RTL)", "flow": "extracted (routed controller)"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*(?:[a-z]+\d+\.)?([A-Za-z_]\w*)\s*=\s*({NUMBER})(?=\s|,|$)")
LOGS = ("run.log", "post.log", "command.log")
UNITS = {"db": "dB", "deg": "deg", "v": "V", "mv": "mV", "ma": "mA", "ua": "uA", "us": "us",
         "ns": "ns", "ohm": "Ohm", "pct": "%", "mw": "mW", "mvpp": "mVpp"}

# information figures: (bench, name, what it is)
INFORMATION = [
    ("headroom", "vq_200_v", "Quiescent level Vq of IN and OUT, 200 Ohm"),
    ("headroom", "vq_50_v", "Quiescent level Vq of IN and OUT, 50 Ohm"),
    ("headroom", "vdds_200_v", "VDDS, 200 Ohm"),
    ("headroom", "vdds_50_v", "VDDS, 50 Ohm"),
    ("headroom", "g_200_v", "Header gate G, 200 Ohm"),
    ("headroom", "g_50_v", "Header gate G, 50 Ohm"),
    ("headroom", "stage_200_ma", "Stage current, 200 Ohm"),
    ("headroom", "stage_50_ma", "Stage current, 50 Ohm"),
    ("headroom", "ratio_200", "Main to replica current ratio, 200 Ohm"),
    ("headroom", "ratio_50", "Main to replica current ratio, 50 Ohm"),
    ("stab", "pm_stage_200_deg", "Phase margin, shunt-feedback loop, 200 Ohm"),
    ("stab", "pm_stage_50_deg", "Phase margin, shunt-feedback loop, 50 Ohm"),
    ("stab", "pm_loop_200_deg", "Phase margin, replica loop, 200 Ohm"),
    ("stab", "pm_loop_50_deg", "Phase margin, replica loop, 50 Ohm"),
    ("stab", "loop_gain_200_db", "Replica loop DC gain, 200 Ohm"),
    ("stab", "loop_gain_50_db", "Replica loop DC gain, 50 Ohm"),
    ("stab", "pm_loop_closed_200_deg", "Phase margin, replica loop with S1 closed, 200 Ohm"),
    ("stab", "pm_loop_closed_50_deg", "Phase margin, replica loop with S1 closed, 50 Ohm"),
    ("stab", "pm_loop_open_200_deg", "Phase margin, replica loop with S1 open, 200 Ohm"),
    ("stab", "pm_loop_open_50_deg", "Phase margin, replica loop with S1 open, 50 Ohm"),
    ("wake", "gain_before_a_db", "Gain from the tone before the sleep, 200 Ohm"),
    ("wake", "gain_before_c_db", "Gain from the tone before the sleep, 50 Ohm"),
    ("wake", "track_a_us", "S1 recloses after EN, 200 Ohm, CLK at 50 MHz (reconnect timer)"),
    ("wake", "track_b_us", "S1 recloses after EN, 200 Ohm, CLK stopped (BIAS_OK)"),
    ("wake", "track_c_us", "S1 recloses after EN, 50 Ohm, CLK at 50 MHz (reconnect timer)"),
    ("wake", "track_d_us", "S1 recloses after EN, 50 Ohm, CLK stopped (BIAS_OK)"),
    ("wake", "out_kick_200_mv", "OUT's largest step in the 200 ns after EN rises, 200 Ohm, against its level before the sleep"),
    ("wake", "out_kick_50_mv", "OUT's largest step in the 200 ns after EN rises, 50 Ohm, against its level before the sleep"),
    ("wake", "track_e_us", "S1 recloses after EN, 50 to 200 Ohm in sleep, CLK at 50 MHz"),
    ("wake", "track_f_us", "S1 recloses after EN, 200 to 50 Ohm in sleep, CLK at 50 MHz"),
    ("wake", "wake_change_200_us", "Wake into 200 Ohm after SEL changed in sleep, CLK at 50 MHz"),
    ("wake", "wake_change_50_us", "Wake into 50 Ohm after SEL changed in sleep, CLK at 50 MHz"),
    ("wake", "vdds_change_200_mv", "VDDS against its level in the new setting 2 us after EN, into 200 Ohm"),
    ("wake", "vdds_change_50_mv", "VDDS against its level in the new setting 2 us after EN, into 50 Ohm"),
    ("wake", "g_change_200_mv", "G's move in the 5 us after S1 recloses, into 200 Ohm (onto the new setting's level)"),
    ("wake", "g_change_50_mv", "G's move in the 5 us after S1 recloses, into 50 Ohm (onto the new setting's level)"),
    ("wake", "bank_change_200", "Bank in the new setting after the wake into 200 Ohm (1 yes)"),
    ("wake", "bank_change_50", "Bank in the new setting after the wake into 50 Ohm (1 yes)"),
    ("start", "ramp_start_us", "Bias start from the end of the 10 us supply ramp (0 if settled during it)"),
    ("start", "edge_start_us", "Bias start from the EN edge"),
    ("power", "vdds_settling_mv", "VDDS change over the 10 us of the power reading"),
    ("sleep", "q_sleep_mv", "Offset of IN from OUT before the sleep, sleep bench (off-chip capacitors not at rest)"),
]

# the model bench prints each figure of the model, most with its transistors' twin (transistor_NAME)
MODEL_FIGURES = {
    "gain_err_db": "Gain error at 5 MHz, model against transistors",
    "op1db_mvpp": "Output 1 dB compression, the lower of the two settings",
    "op1db": "Output 1 dB compression",
    "gain": "Gain at 5 MHz",
    "nf": "Noise figure at 5 MHz",
    "s11": "Worst S11, 1 to 20 MHz",
    "vq": "Quiescent level Vq",
    "supply": "Supply current",
    "wake": "Wake time",
    "wake_before_s1": "Wake time before the hold switch recloses",
    "sleep": "Sleep current",
}

FLOW_FIGURES = {
    "route_violations": "Violations after detailed routing",
    "setup_slack_ns": "Worst setup slack, slow and fast corners, 5% derate",
    "hold_slack_ns": "Worst hold slack, slow and fast corners, 5% derate",
    "unconstrained": "Unconstrained endpoints",
}

MODEL_FILES = ([f"{kind}_ac_{setting}.raw" for kind in ("transistor", "model") for setting in ("200", "50")]
               + [f"{kind}_noise_{setting}_{setting}.raw" for kind in ("transistor", "model") for setting in ("200", "50")]
               + ["transistor_wake.raw", "model_wake.raw", "compression.csv"])

WAKE_LABELS = {"wake_200_clk_us": "200 Ohm, CLK 50 MHz", "wake_200_noclk_us": "200 Ohm, CLK stopped",
               "wake_50_clk_us": "50 Ohm, CLK 50 MHz", "wake_50_noclk_us": "50 Ohm, CLK stopped",
               "wake_change_200_us": "50 to 200 Ohm in sleep, CLK 50 MHz",
               "wake_change_50_us": "200 to 50 Ohm in sleep, CLK 50 MHz"}
WAKE_SHOWN_US = 10.0       # the whole record after the wake
WAKE_CLIP_DB = 3.0


class DatasheetError(Exception):
    pass


def unit_of(name):
    return UNITS.get(name.rsplit("_", 1)[-1], "") if "_" in name else ""


def number_text(value):
    if value == 0:
        return "0"
    if abs(value) >= 1e4:
        return f"{value:.0f}"
    return f"{value:.4g}"


def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(cell.replace("|", "\\|") for cell in line) + " |" for line in lines]
    return "\n".join(text)


def relative(path, out):
    return Path(os.path.relpath(path, out)).as_posix()


# configuration, pending list, controller

def load_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None


def configuration():
    """Corners, benches and rows, each row with the file that holds it."""
    own = load_toml(CONFIG)
    included = own.get("include", [])
    files = [(ROOT / name, load_toml(ROOT / name)) for name in ([included] if isinstance(included, str) else included)]
    files.append((CONFIG, own))
    corners, benches, rows = [], {}, []
    for path, content in files:
        corners += content.get("corner", [])
        benches |= {bench["name"]: bench for bench in content.get("bench", [])}
        for row in content.get("spec", []):
            if "figure" not in row or "." not in row["figure"]:
                raise DatasheetError(f"{path}: row {row.get('name')} names no BENCH.FIGURE")
            rows.append(dict(row, locked=path != CONFIG))
    if not corners or not rows:
        raise DatasheetError(f"{CONFIG}: no corners or no rows")
    return corners, benches, rows


def pending():
    """{key: reason} of signoff/pending."""
    found = {}
    for number, line in enumerate(PENDING.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise DatasheetError(f"{PENDING}:{number}: a key with no reason")
        found[parts[0]] = parts[1].strip()
    return found


def pending_reason(items, row):
    for key, reason in items.items():
        if key.count(":") == 2 and fnmatch.fnmatchcase(f"lucidecho:spec:{row}", key):
            return reason
    return None


def controller():
    """The reconnect and overlap counts of the controller's RTL."""
    text = RTL.read_text()
    counts = {}
    for name in ("ReconnectCycles", "OverlapCycles"):
        found = re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)", text)
        if not found:
            raise DatasheetError(f"{RTL}: no localparam {name}")
        counts[name] = int(found[1])
    return counts


# the run

class Run:
    def __init__(self, folder, corners):
        self.folder = Path(folder)
        self.spec = self.folder / "spec"
        if not self.folder.is_dir():
            raise DatasheetError(f"{folder}: no such run folder")
        for name in ("values.csv", "table.md"):
            if not (self.spec / name).is_file():
                raise DatasheetError(f"{folder}: no spec/{name}, so it is not the folder of a finished signoff run")
        self.corners = [corner["name"] for corner in corners]
        self.values = self._values()
        self.status = self._status()
        report = self.folder / "report.json"
        self.verdict = json.loads(report.read_text()).get("verdict") if report.is_file() else None
        self._printed = {}

    def _values(self):
        """{row: [(where, sample or None, value)]}"""
        found = {}
        with open(self.spec / "values.csv", newline="") as stream:
            lines = list(csv.reader(stream))
        if not lines or lines[0][:3] != ["row", "where", "value"]:
            raise DatasheetError(f"{self.spec / 'values.csv'}: not a table of row, where, value")
        for number, line in enumerate(lines[1:], 2):
            if len(line) < 3:
                raise DatasheetError(f"{self.spec / 'values.csv'}:{number}: short line")
            place = re.fullmatch(r"(\S+)(?: sample (\d+))?", line[1])
            if not place or place[1] not in self.corners:
                raise DatasheetError(f"{self.spec / 'values.csv'}:{number}: unknown place '{line[1]}'")
            try:
                value = float(line[2])
            except ValueError:
                raise DatasheetError(f"{self.spec / 'values.csv'}:{number}: '{line[2]}' is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{self.spec / 'values.csv'}:{number}: '{line[2]}' is not finite")
            found.setdefault(line[0], []).append((place[1], int(place[2]) if place[2] else None, value))
        return found

    def _status(self):
        """{row's about text: signoff's status word}"""
        found = {}
        for line in (self.spec / "table.md").read_text().splitlines()[2:]:
            cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip().strip("|"))]
            if len(cells) != 8:
                raise DatasheetError(f"{self.spec / 'table.md'}: unreadable line '{line}'")
            found[cells[0]] = cells[7].replace(" (stretch)", "")
        return found

    def has(self, bench):
        return (self.spec / bench).is_dir()

    def points(self, bench):
        """[(folder, corner, sample or None)] of the bench's runs, corners in the configuration's order."""
        if not self.has(bench):
            return []
        found = []
        for folder in (self.spec / bench).iterdir():
            if not folder.is_dir():
                continue
            place = re.fullmatch(r"(.+?)(?:_sample_(\d+))?", folder.name)
            if place[1] not in self.corners:
                raise DatasheetError(f"{folder}: not a corner of the configuration")
            found.append((folder, place[1], int(place[2]) if place[2] else None))
        return sorted(found, key=lambda point: (self.corners.index(point[1]), point[2] or 0))

    def corner_folders(self, bench):
        return [(folder, corner) for folder, corner, sample in self.points(bench) if sample is None]

    def printed(self, folder):
        """{name: last value} of the 'name = number' lines of a run's logs."""
        if folder not in self._printed:
            values = {}
            for log in LOGS:
                if (folder / log).is_file():
                    for line in (folder / log).read_text(errors="replace").splitlines():
                        found = PRINTED.match(line)
                        if found:
                            values[found[1].lower()] = float(found[2])
            self._printed[folder] = values
        return self._printed[folder]

    def ran(self, folder, names):
        """Whether the run printed any of the names, so that its raw files must be there."""
        return any(name in self.printed(folder) for name in names)

    def netlist(self, bench):
        """What the bench's figures were simulated on, from its cells."""
        if bench in COMMAND_NETLISTS:
            return COMMAND_NETLISTS[bench]
        for folder, _, _ in self.points(bench):
            if (folder / "cells.spice").is_file():
                text = (folder / "cells.spice").read_text()
                return "extracted" if re.search(r"(?m)^\* \S+, extracted by", text) else "schematic"
        return "-"

    def extracted_cells(self):
        for bench in ("ac", "noise", "wake"):
            for folder, _, _ in self.points(bench):
                if (folder / "cells.spice").is_file():
                    return re.findall(r"(?m)^\* (\S+), extracted by", (folder / "cells.spice").read_text())
        return None


def measured(curve, path, *arguments):
    """curve(path, ...) of a meas module on a raw file that the run wrote; an error if the file
    is missing or unreadable."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing, although the run printed this bench's figures")
    try:
        return curve(path, *arguments)
    except MeasError as error:
        raise DatasheetError(str(error)) from None


def raw(path, names):
    """Vectors of a raw file that the run wrote."""
    return measured(read, path, names)


def check_raw_files(run):
    """Every raw file in the run must read whole, and the model bench's runs must hold all their files."""
    for bench in sorted(folder.name for folder in run.spec.iterdir() if folder.is_dir()):
        for folder, _, _ in run.points(bench):
            for path in sorted(folder.glob("*.raw")):
                raw(path, [])
    for folder, _ in model_points(run):
        if missing := [name for name in MODEL_FILES if not (folder / name).is_file()]:
            raise DatasheetError(f"{folder}: no {', '.join(missing)}, "
                                 "although the run printed the model bench's figures")


def post_figures(benches, bench, fields):
    """The 'name:file:...' figures of a bench's post script, as lists of fields."""
    post = benches.get(bench, {}).get("post", "")
    found = [part.split(":") for part in re.findall(r"[\w]+:[\w.]+\.raw:[^\s']+", post)]
    if any(len(parts) != fields for parts in found):
        raise DatasheetError(f"the post script of bench {bench} has figures of another form: {post}")
    return found


def post_references(benches, bench):
    """The --reference 'name=pin:out' pairs of a bench's post script, by figure name."""
    post = benches.get(bench, {}).get("post", "")
    return {name: [pin, out] for name, pin, out in re.findall(r"--reference '(\w+)=([^:']+):([^']+)'", post)}


# tables

def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{number_text(low)} to {number_text(high)}"
    if high is not None:
        return f"at most {number_text(high)}"
    if low is not None:
        return f"at least {number_text(low)}"
    return "none"


def margin(row, value):
    sides = [value - row["min"] if key == "min" else row["max"] - value for key in ("min", "max") if key in row]
    return min(sides, default=0)


def row_lines(run, rows, items):
    lines = []
    for row in rows:
        bench = row["figure"].split(".")[0]
        values = run.values.get(row["name"], [])
        reason = pending_reason(items, row["name"])
        about = row.get("about", row["name"])
        bound = row.get("corners", run.corners)
        cells = []
        for corner in run.corners:
            here = [value for place, sample, value in values if place == corner]
            if row.get("samples"):
                spread = f"{number_text(min(here))} to {number_text(max(here))} ({len(here)} samples)" if here else "-"
                cells.append(spread)
            elif here:
                cells.append(number_text(min(here, key=lambda value: margin(row, value))))
            elif corner not in bound or not run.has(bench):
                cells.append("-")
            elif any(place == corner for _, place, _ in run.points(bench)):
                cells.append("no value")
            else:
                cells.append("not run")
        status = run.status.get(about, "not in this run")
        if not run.has(bench):
            status = "not in this run"
        elif status.startswith("met"):
            status = "met"
        elif status.startswith("missed"):
            status = "missed"
        elif status == "not measured":
            status = "no value"
        if reason:
            status = f"pending: {reason}"
        netlist = run.netlist(bench) if run.has(bench) else "-"
        lines.append([about, limit_text(row), row.get("unit", ""), *cells, netlist, status])
    return lines


def rows_table(run, rows, items):
    if not rows:
        return "There are none."
    header = ["Row", "Limit", "Unit", *run.corners, "Netlist", "Status"]
    return table(header, row_lines(run, rows, items))


def mismatch_table(run, rows):
    about = {row["figure"]: row.get("about", row["name"]) for row in rows if not row.get("samples")}
    parts = []
    for bench in sorted({row["figure"].split(".")[0] for row in rows if row.get("samples")}):
        samples = [folder for folder, _, sample in run.points(bench) if sample is not None]
        if not samples:
            parts.append(f"The {bench} bench's mismatch samples are not in this run.")
            continue
        printed = [run.printed(folder) for folder in samples if run.printed(folder)]
        if not printed:
            parts.append(f"The {bench} bench's {len(samples)} mismatch samples in this run gave no value.")
            continue
        names = [name for name in printed[0] if all(name in one for one in printed)]
        lines = []
        for name in names:
            numbers = [one[name] for one in printed]
            lines.append([about.get(f"{bench}.{name}", name), unit_of(name), number_text(min(numbers)),
                          number_text(float(np.mean(numbers))), number_text(max(numbers))])
        corner = next(corner for _, corner, sample in run.points(bench) if sample is not None)
        failed = f" ({len(samples) - len(printed)} more gave no value)" if len(printed) < len(samples) else ""
        parts.append(f"Bench {bench}, {len(printed)} samples at {corner}{failed}, {run.netlist(bench)}:\n\n"
                     + table(["Figure", "Unit", "Least", "Mean", "Greatest"], lines))
    return "\n\n".join(parts) or "No row of the configuration asks for mismatch samples."


def information_table(run):
    lines, absent = [], []
    for bench in dict.fromkeys(bench for bench, _, _ in INFORMATION):
        if not run.has(bench):
            absent.append(bench)
            continue
        folders = dict((corner, folder) for folder, corner in run.corner_folders(bench))
        for name, what in [(name, what) for one, name, what in INFORMATION if one == bench]:
            cells = []
            for corner in run.corners:
                if corner not in folders:
                    cells.append("-")
                else:
                    value = run.printed(folders[corner]).get(name)
                    cells.append("not printed" if value is None else number_text(value))
            lines.append([what, unit_of(name), *cells, bench, run.netlist(bench)])
    text = table(["Figure", "Unit", *run.corners, "Bench", "View"], lines) if lines else ""
    if absent:
        text += f"\n\nNot in this run: the {', '.join(absent)} bench{'es' * (len(absent) > 1)}."
    return text.strip()


def corners_table(corners):
    lines = []
    for corner in corners:
        passives = ", ".join(f"{part} {corner[part]}" for part in ("res", "cap", "hbt") if part in corner) or "typical"
        lines.append([corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", passives])
    return table(["Corner", "Devices", "VDD (V)", "Temperature (C)", "Passives"], lines)


# plots

def limits_of(rows, figure):
    """(bar, line style) of the rows on one figure: dashed for binding rows, dotted for stretch rows."""
    return [(row[key], ":" if row.get("stretch") else "--") for row in rows
            if row["figure"] == figure and not row.get("samples") for key in ("min", "max") if key in row]


def frequency_axis(axis, ticks=(1, 2, 5, 10, 20)):
    axis.set_xscale("log")
    axis.set_xlim(ticks[0], ticks[-1])
    axis.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
    axis.set_xticks([], minor=True)
    axis.set_xlabel("frequency (MHz)")
    axis.grid(True, linewidth=0.3)


def gain_curve(path):
    return measured(flat_gain_curve, path)


def s11_db(path, ohms):
    frequency, s11 = measured(s11_curve, path, ohms)
    return frequency, 20 * np.log10(np.abs(s11))


def nf_db(path, ohms, celsius):
    vectors = raw(path, ["frequency", "inoise_spectrum"])
    try:
        factors = [noise_factor(abs(noise), ohms, celsius) for noise in vectors["inoise_spectrum"]]
    except MeasError as error:
        raise DatasheetError(f"{path}: {error}") from None
    return np.real(vectors["frequency"]), 10 * np.log10(factors)


class Plots:
    """The curves of one run, written to staging; each plot gives its path, or None where the run has none."""

    def __init__(self, run, benches, rows, corners, staging, name):
        self.run, self.benches, self.rows, self.staging, self.name = run, benches, rows, staging, name
        self.corners = {corner["name"]: corner for corner in corners}
        palette = plt.get_cmap("tab10").colors
        self.colour = {corner: palette[i % 10] for i, corner in enumerate(run.corners)}
        self.left_out = {}

    def save(self, figure, key):
        path = self.staging / f"{key}.png"
        figure.tight_layout()
        description = f"Generated by docs/datasheet.py from the run \"{self.name}\""
        figure.savefig(path, dpi=100, metadata={"Software": "docs/datasheet.py", "Description": description})
        plt.close(figure)
        return path

    def settings(self, bench):
        """[(label, raw file, source ohms)] of a bench, from its post script."""
        return [(f"{float(ohms):g} Ohm", file, float(ohms)) for _, file, ohms in post_figures(self.benches, bench, 3)]

    def corners_that_ran(self, key, bench, names):
        """The bench's corner runs that printed its figures; the others are noted for the caption."""
        folders = self.run.corner_folders(bench)
        self.left_out[key] = [corner for folder, corner in folders if not self.run.ran(folder, names)]
        return [(folder, corner) for folder, corner in folders if self.run.ran(folder, names)]

    def frequency_plot(self, key, bench, names, curve, ylabel, figure_name):
        chosen = self.settings(bench)
        points = self.corners_that_ran(key, bench, names)
        if not chosen or not points:
            return None
        figure, axes = plt.subplots(1, len(chosen), figsize=(6, 4), sharey=True, squeeze=False)
        for axis, (label, file, ohms) in zip(axes[0], chosen):
            for folder, corner in points:
                frequency, value = curve(folder / file, ohms, corner)
                axis.plot(frequency / 1e6, value, color=self.colour[corner], label=corner, linewidth=1.2)
            for bar, style in limits_of(self.rows, figure_name(ohms)):
                axis.axhline(bar, color="0.4", linestyle=style, linewidth=0.8)
            axis.set_title(label, fontsize=10)
            frequency_axis(axis)
        axes[0][0].set_ylabel(ylabel)
        axes[0][-1].legend(fontsize=8)
        return self.save(figure, key)

    def gain(self):
        return self.frequency_plot("gain", "ac", ["gain_200_db", "gain_50_db"],
                                   lambda path, ohms, corner: gain_curve(path), "gain from the pin (dB)",
                                   lambda ohms: f"ac.gain_{ohms:g}_db")

    def s11(self):
        return self.frequency_plot("s11", "ac", ["s11_200_db", "s11_50_db"],
                                   lambda path, ohms, corner: s11_db(path, ohms), "S11 (dB)",
                                   lambda ohms: f"ac.s11_{ohms:g}_db")

    def nf(self):
        return self.frequency_plot("nf", "noise", ["nf_200_db", "nf_50_db"],
                                   lambda path, ohms, corner: nf_db(path, ohms, float(self.corners[corner]["temp"])),
                                   "noise figure (dB)", lambda ohms: f"noise.nf_{ohms:g}_db")

    def mismatch(self):
        chosen = self.settings("ac")
        samples = [(folder, corner) for folder, corner, sample in self.run.points("ac") if sample is not None]
        names = ["gain_200_db", "gain_50_db"]
        self.left_out["mismatch"] = [folder.name for folder, _ in samples if not self.run.ran(folder, names)]
        samples = [(folder, corner) for folder, corner in samples if self.run.ran(folder, names)]
        if not chosen or not samples:
            return None
        nominal = [folder for folder, corner in self.run.corner_folders("ac")
                   if corner in {place for _, place in samples} and self.run.ran(folder, names)]
        figure, axes = plt.subplots(1, len(chosen), figsize=(6, 4), sharey=True, squeeze=False)
        for axis, (label, file, ohms) in zip(axes[0], chosen):
            for i, (folder, _) in enumerate(samples):
                frequency, gain = gain_curve(folder / file)
                axis.plot(frequency / 1e6, gain, color="tab:blue", linewidth=0.6, alpha=0.6,
                          label=f"{len(samples)} samples" if i == 0 else None)
            for folder in nominal:
                frequency, gain = gain_curve(folder / file)
                axis.plot(frequency / 1e6, gain, color="black", linewidth=1.2, label="no mismatch")
            for bar, style in limits_of(self.rows, f"ac.gain_{ohms:g}_db"):
                axis.axhline(bar, color="0.4", linestyle=style, linewidth=0.8)
            axis.set_title(label, fontsize=10)
            frequency_axis(axis)
        axes[0][0].set_ylabel("gain from the pin (dB)")
        axes[0][-1].legend(fontsize=8)
        return self.save(figure, "mismatch")

    def wake(self):
        figures = post_figures(self.benches, "wake", 4)
        references = post_references(self.benches, "wake")
        points = self.corners_that_ran("wake", "wake", [figure[0] for figure in figures])
        if not figures or not points:
            return None
        rows = 2 if len(figures) > 2 else 1
        rows = 3 if len(figures) > 4 else rows
        columns = math.ceil(len(figures) / rows)
        figure, axes = plt.subplots(rows, columns, figsize=(6, 4.5), sharex=True, sharey=True, squeeze=False)
        for axis, (figure_name, file, pin, output) in zip(axes.flat, figures):
            for folder, corner in points:
                try:
                    times, error, _ = gain_error(folder / file, 5e6, float(self.corners[corner]["vdd"]),
                                                 pin_name=pin, out_name=output,
                                                 reference=references.get(figure_name))
                except MeasError as problem:
                    raise DatasheetError(str(problem)) from problem
                shown = times <= WAKE_SHOWN_US * 1e-6
                axis.plot(times[shown] * 1e6, np.clip(error[shown], -WAKE_CLIP_DB, WAKE_CLIP_DB),
                          color=self.colour[corner], linewidth=0.8, label=corner)
            for bar in (-0.5, 0.5):
                axis.axhline(bar, color="0.4", linestyle="--", linewidth=0.8)
            axis.set_title(WAKE_LABELS.get(figure_name, figure_name), fontsize=9)
            axis.set_xscale("symlog", linthresh=0.1)
            axis.grid(True, linewidth=0.3)
        figure.supxlabel("time from EN rising (us)", fontsize=10)
        figure.supylabel(f"gain less its final value (dB, clipped at +-{WAKE_CLIP_DB:g})", fontsize=9)
        axes.flat[0].legend(fontsize=7)
        return self.save(figure, "wake")

    def model_points(self, key):
        return self.corners_that_ran(key, "model", ["gain_err_db"])

    def model(self):
        points = self.model_points("model")
        if not points:
            return None
        figure, axes = plt.subplots(1, 2, figsize=(6, 4), sharey=True)
        for axis, setting in zip(axes, ("200", "50")):
            for folder, corner in points:
                frequency, transistors = gain_curve(folder / f"transistor_ac_{setting}.raw")
                model_frequency, model = gain_curve(folder / f"model_ac_{setting}.raw")
                if not np.array_equal(frequency, model_frequency):
                    raise DatasheetError(f"{folder}: the model's and the transistors' ac sweeps differ")
                axis.plot(frequency / 1e6, model - transistors, color=self.colour[corner], label=corner)
            axis.set_title(f"{setting} Ohm", fontsize=10)
            frequency_axis(axis, (0.1, 1, 10, 200))
        axes[0].set_ylabel("model less transistors, gain (dB)")
        axes[1].legend(fontsize=8)
        return self.save(figure, "model")

    def compression(self):
        points = self.model_points("compression")
        if not points:
            return None
        tables = []
        wanted = ("setting", "source_mvpp", "transistor_out_mvpp", "model_out_mvpp")
        for folder, corner in points:
            path = folder / "compression.csv"
            if not path.is_file():
                raise DatasheetError(f"{path}: missing, although the run printed the model bench's figures")
            with open(path, newline="") as stream:
                lines = list(csv.DictReader(stream))
            if not lines or not set(wanted) <= set(lines[0]):
                raise DatasheetError(f"{path}: not a table of {', '.join(wanted)}")
            try:
                numbers = [(line["setting"], *(float(line[key]) for key in wanted[1:])) for line in lines]
            except (TypeError, ValueError) as error:
                raise DatasheetError(f"{path}: {error}") from None
            if not all(math.isfinite(value) for line in numbers for value in line[1:]):
                raise DatasheetError(f"{path}: a value is not finite")
            tables.append((corner, numbers))
        chosen = list(dict.fromkeys(setting for _, lines in tables for setting, *_ in lines))
        figure, axes = plt.subplots(1, len(chosen), figsize=(6, 4), sharey=True, squeeze=False)
        for axis, setting in zip(axes[0], chosen):
            for corner, lines in tables:
                mine = sorted(line[1:] for line in lines if line[0] == setting)
                if not mine:
                    continue
                source, transistor, model = np.array(mine).T
                axis.plot(source, transistor, "o", markersize=3, color=self.colour[corner],
                          label=f"{corner}, transistors")
                axis.plot(source, model, "-", linewidth=1, color=self.colour[corner], label=f"{corner}, model")
            for bar, style in limits_of(self.rows, "model.op1db_mvpp"):
                axis.axhline(bar, color="0.4", linestyle=style, linewidth=0.8)
            axis.set_title(f"{setting} Ohm" if setting.isdigit() else setting, fontsize=10)
            axis.set_xlabel("source (mVpp)")
            axis.grid(True, linewidth=0.3)
        axes[0][0].set_ylabel("output (mVpp)")
        axes[0][-1].legend(fontsize=6)
        return self.save(figure, "compression")


CAPTIONS = {
    "gain": ("Gain from the pin against frequency at every corner, both settings; dashed lines are the limits.",
             "The gain curves are not in this run: it has no ac bench."),
    "s11": ("S11 against frequency at every corner, each setting against its own source.",
            "The S11 curves are not in this run: it has no ac bench."),
    "nf": ("Noise figure against frequency at every corner, from the input-referred noise against the source's "
           "own at 290 K; dashed lines are the limits at 5 MHz, dotted the stretch row.",
           "The noise figure curves are not in this run: it has no noise bench."),
    "wake": ("The gain after each wake of the wake bench at every corner, less the gain before the sleep, over "
             "the whole record (the hold switch's reconnect included), against the +-0.5 dB band: a 5 MHz tone "
             "of 5 mV at the pin, each setting from its own source, 50 us of sleep, CLK at 50 MHz or stopped.",
             "The wake transients are not in this run: it has no wake bench."),
    "mismatch": ("Gain from the pin over the mismatch samples, both settings, with the same corner without mismatch.",
                 "The gain over mismatch is not in this run: it has no mismatch samples of the ac bench."),
    "model": ("The model's gain less the transistors', 0.1 to 200 MHz, both settings, at every corner of the "
              "model bench, each model fitted at its own corner.",
              "The model's curves are not in this run: it has no model bench."),
    "compression": ("Output swing against source swing at 5 MHz, transistors and model, at every corner of the "
                    "model bench; the dotted line is the stretch row's output 1 dB compression.",
                    "The compression curves are not in this run: it has no model bench."),
}


ALT = {"gain": "Gain against frequency", "s11": "S11 against frequency", "nf": "Noise figure against frequency",
       "wake": "Gain after the wakes", "mismatch": "Gain over mismatch", "model": "Model against transistors",
       "compression": "Compression"}


def image(path, out, alt, caption):
    return f"![{alt}]({relative(path, out)})\n\n{caption}"


def curves(run, benches, rows, corners, out, staging, name):
    plots = Plots(run, benches, rows, corners, staging, name)
    made = {key: getattr(plots, key)() for key in PLOTS}
    parts = []
    for key, path in made.items():
        shown, absent = CAPTIONS[key]
        if path and plots.left_out.get(key):
            shown += f" Left out, as the run gave no value there: {', '.join(plots.left_out[key])}."
        parts.append(image(out / "plots" / f"{key}.png", out, ALT[key], shown) if path else absent)
    return "\n\n".join(parts), made


def nf_low(run, corners):
    """The 50 Ohm setting's NF below the band's middle, where no row binds it."""
    points = run.corner_folders("noise")
    if not points:
        return "The noise figure below 5 MHz is not in this run: it has no noise bench."
    temperature = {corner["name"]: float(corner["temp"]) for corner in corners}
    lines = []
    for folder, corner in points:
        if not (folder / "noise_50.raw").is_file():
            lines.append([corner, "no value", "no value"])
            continue
        frequency, nf = nf_db(folder / "noise_50.raw", 50.0, temperature[corner])
        lines.append([corner, *(f"{np.interp(f, frequency, nf):.2f}" for f in (1e6, 2e6))])
    return ("No row binds the noise figure away from 5 MHz. In the 50 Ohm setting it rises towards the band's "
            "low end, where the input devices' 1/f noise grows (dB, extracted):\n\n"
            + table(["Corner", "NF at 1 MHz, 50 Ohm", "NF at 2 MHz, 50 Ohm"], lines))


def figure_of(run, bench, name, corner):
    for folder, place in run.corner_folders(bench):
        if place == corner:
            return run.printed(folder).get(name)
    return None


def levels(run):
    bench = "headroom" if run.has("headroom") else None
    if not bench:
        return "The quiescent level Vq and the level of VDDS are not in this run: it has no headroom bench."
    lines = []
    for name, what in (("vq_200_v", "Vq, 200 Ohm"), ("vq_50_v", "Vq, 50 Ohm"),
                       ("vdds_200_v", "VDDS, 200 Ohm"), ("vdds_50_v", "VDDS, 50 Ohm")):
        cells = [figure_of(run, bench, name, corner) for corner in run.corners]
        lines.append([what, *["-" if value is None else number_text(value) for value in cells]])
    return ("The resting levels of IN, OUT and VDDS, in V, as the headroom bench printed them:\n\n"
            + table(["Level", *run.corners], lines))


def ground_return(run):
    name = "gain_200_gnd_return_db"
    found = [(corner, figure_of(run, "ac", name, corner)) for corner in run.corners]
    found = [(corner, value) for corner, value in found if value is not None]
    if not found:
        return ("What a load returned to ground instead of Vq costs in gain is not in this run: its ac bench "
                "printed no gain with the 5 kOhm returned to ground.")
    lines = [[corner, number_text(value), number_text(figure_of(run, "ac", "gain_200_db", corner))
              if figure_of(run, "ac", "gain_200_db", corner) is not None else "-"] for corner, value in found]
    return ("A load returned to ground draws Vq/5 kOhm from OUT and moves the stage off its quiescent point. "
            "The ac bench shows what that costs in the 200 Ohm setting at 5 MHz (dB):\n\n"
            + table(["Corner", "5 kOhm to ground", "5 kOhm to Vq"], lines))


def netlists(run, name):
    extracted = run.extracted_cells()
    if extracted is None:
        return (f"Every figure below comes from the run \"{name}\". Its netlists are not in this run: "
                "it has no ac, noise or wake bench.")
    rest = [leaf for leaf in LEAVES if leaf not in extracted]
    drawn = " and ".join(extracted) if extracted else "no leaf"
    return (f"Every figure below comes from the run \"{name}\". In its benches {drawn} "
            f"{'are' if len(extracted) > 1 else 'is'} simulated extracted (capacitance only), and "
            f"{', '.join(rest[:-1])} and {rest[-1]} as schematics with estimated wire loads, so a bench's figure "
            f"is marked \"{'extracted' if extracted else 'schematic'}\".")


def timing(counts, run):
    reconnect, overlap = counts["ReconnectCycles"], counts["OverlapCycles"]
    text = (f"The reconnect timer T_TRACK counts {reconnect} CLK cycles, {reconnect / 50:.2g} us at the 50 MHz "
            f"maximum and {reconnect / 10:.2g} us at 10 MHz, and the bias's start signal can end it earlier. "
            f"A setting change while awake keeps both feedback switches on for {overlap} CLK cycles.")
    noclk = [run.printed(folder).get(name) for folder, _ in run.corner_folders("wake")
             for name in ("wake_200_noclk_us", "wake_50_noclk_us")]
    noclk = [value for value in noclk if value is not None]
    if noclk:
        text += (f" With CLK stopped, the wake took {number_text(min(noclk))} to "
                 f"{number_text(max(noclk))} us over both settings and the corners of the wake bench.")
    else:
        text += " The wake with CLK stopped is not in this run."
    return text


def flow(run):
    points = run.corner_folders("flow")
    if not points:
        return "The controller's stock-flow figures (routing violations, setup and hold slack) are not in this run."
    lines = []
    for folder, corner in points:
        printed = run.printed(folder)
        for name, what in FLOW_FIGURES.items():
            value = printed.get(name)
            lines.append([what, unit_of(name), "not printed" if value is None else number_text(value)])
    return ("The controller went through the kit's stock OpenROAD flow in this run:\n\n"
            + table(["Figure", "Unit", "Value"], lines))


def model_points(run):
    return [(folder, corner) for folder, corner in run.corner_folders("model") if run.ran(folder, ["gain_err_db"])]


def model_figure(name):
    """(figure, setting, unit) of a model bench figure: gain_200_db is ('gain', '200', 'db')."""
    found = re.fullmatch(r"(\w+?)(?:_(200|50))?_(db|mvpp|v|ma|ua|us)", name)
    return (found[1], found[2], found[3]) if found else (name, None, "")


def model(run):
    points = model_points(run)
    if not points:
        reason = "its model bench printed no figure" if run.has("model") else "it has no model bench"
        return f"The Verilog-A model's figures are not in this run: {reason}."
    folders = dict((corner, folder) for folder, corner in points)
    names = []
    for folder, _ in points:
        names += [name.removeprefix("transistor_") for name in run.printed(folder)]
    lines = []
    for name in dict.fromkeys(names):
        figure, setting, _ = model_figure(name)
        what = MODEL_FIGURES.get(name, MODEL_FIGURES.get(figure, name)) + (f", {setting} Ohm" if setting else "")
        cells = []
        for corner in run.corners:
            printed = run.printed(folders[corner]) if corner in folders else None
            if printed is None:
                cells.append("-")
                continue
            pair = [printed.get(name), printed.get(f"transistor_{name}")]
            cells.append(" / ".join("-" if value is None else number_text(value) for value in pair))
        lines.append([what, unit_of(name), *cells])
    return ("The Verilog-A model takes its parameters from block runs at the same corner, and the model bench "
            "compares it with the transistors. Each cell gives the model's figure, then the transistors' "
            "where the bench printed both:\n\n" + table(["Figure", "Unit", *run.corners], lines))


def layout(out):
    parts = []
    for cell, words in (("le_stage", "The drawn stage: headers, MSP, MP, MN and the footers, each row with its "
                                     "replica units at the centre and dummies at the ends."),
                        ("le_fbbank", "The drawn feedback bank: equal rppd units between two dummies, the switches "
                                      "above."),
                        ("le_ctrl", "The controller, as the stock flow routed it.")):
        path = DOCS / f"{cell}_layout.png"
        if path.is_file():
            parts.append(f'<img src="{relative(path, out)}" width="300" alt="{cell} layout">\n\n{words}')
        elif cell == "le_ctrl":
            parts.append("The controller's routed layout has no picture yet.")
        else:
            raise DatasheetError(f"{path}: missing")
    return "\n\n".join(parts)


def schematics(out, run):
    extracted = run.extracted_cells() or []
    lines = []
    for leaf in LEAVES:
        path = DOCS / "schematics" / f"{leaf}.svg"
        if not path.is_file():
            raise DatasheetError(f"{path}: missing; make schematics exports it")
        lines.append([leaf, f"[{leaf}.svg]({relative(path, out)})",
                      "drawn, simulated extracted" if leaf in extracted else "schematic"])
    return ("Each leaf's schematic, as xschem exports it:\n\n"
            + table(["Leaf", "Schematic", "In the benches"], lines))


def open_items(items):
    lines = [[key, reason] for key, reason in items.items() if ":" not in key]
    if not lines:
        return "None are listed."
    return "The project lists these items as not done yet:\n\n" + table(["Item", "Reason"], lines)


def generated(run, name, folder):
    verdict = f"which ended SIGNOFF {run.verdict}" if run.verdict else "which recorded no verdict"
    return (f"This page is generated by docs/datasheet.py from the run \"{name}\" (run folder "
            f"{folder}), {verdict}. Its prose is kept beside it and filled in by the script; edit that, not "
            "this page.")


def fill(text, parts):
    used = set(re.findall(r"\{\{(\w+)\}\}", text))
    if unknown := used - set(parts):
        raise DatasheetError(f"{TEXT}: no section named {', '.join(sorted(unknown))}")
    if unused := set(parts) - used:
        raise DatasheetError(f"{TEXT}: the sections {', '.join(sorted(unused))} have no place")
    return re.sub(r"\{\{(\w+)\}\}", lambda match: wrap(parts[match[1]]), text)


def wrap(text):
    """Paragraphs of generated prose at the width of the hand-written text; tables, images and HTML as they are."""
    blocks = text.split("\n\n")
    return "\n\n".join(textwrap.fill(block, 96, break_long_words=False, break_on_hyphens=False)
                        if "\n" not in block and not block.startswith(("|", "!", "<")) else block for block in blocks)


def main():
    arguments = argparse.ArgumentParser(description="Write the LucidEcho datasheet from a signoff run.")
    arguments.add_argument("run_folder", nargs="?", default="build/signoff/lucidecho",
                           help="a signoff run's folder (default build/signoff/lucidecho)")
    arguments.add_argument("--run", required=True, help="the name of the run, as the datasheet cites it")
    arguments.add_argument("--out", default=str(DOCS), help="folder of datasheet.md and plots/ (default docs)")
    options = arguments.parse_args()
    if not options.run.strip():
        raise DatasheetError("--run must name the run")
    out = Path(options.out).resolve()
    corners, benches, rows = configuration()
    run = Run(options.run_folder, corners)
    check_raw_files(run)
    items = pending()
    out.mkdir(parents=True, exist_ok=True)
    # Nothing in out changes unless the whole page is made.
    with tempfile.TemporaryDirectory(dir=out, prefix=".datasheet.") as staging:
        staging = Path(staging)
        shown, made = curves(run, benches, rows, corners, out, staging, options.run)
        locked = [row for row in rows if row["locked"] and not row.get("stretch")]
        own = [row for row in rows if not row["locked"] and not row.get("stretch")]
        parts = {
            "generated": generated(run, options.run, options.run_folder),
            "levels": levels(run),
            "ground_return": ground_return(run),
            "corners": corners_table(corners),
            "netlists": netlists(run, options.run),
            "rows_specification": rows_table(run, locked, items),
            "rows_project": rows_table(run, own, items),
            "rows_stretch": rows_table(run, [row for row in rows if row.get("stretch")], items),
            "mismatch": mismatch_table(run, rows),
            "curves": shown,
            "nf_low": nf_low(run, corners),
            "timing": timing(controller(), run),
            "flow": flow(run),
            "information": information_table(run),
            "model": model(run),
            "layout": layout(out),
            "schematics": schematics(out, run),
            "open_items": open_items(items),
        }
        page = f"<!-- Generated by docs/datasheet.py from the run \"{options.run}\"; do not edit. -->\n"
        page += fill(TEXT.read_text(), parts)
        (out / "plots").mkdir(exist_ok=True)
        for key in PLOTS:
            target = out / "plots" / f"{key}.png"
            if made.get(key):
                os.replace(made[key], target)
            else:
                target.unlink(missing_ok=True)
        (out / "datasheet.md").write_text(page)
    print(f"datasheet: {out / 'datasheet.md'}")
    for key in PLOTS:
        target = out / "plots" / f"{key}.png"
        size = f"{target} ({target.stat().st_size / 1024:.0f} kB)" if made.get(key) else "not in this run"
        print(f"plot {key}: {size}")

if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, MeasError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
