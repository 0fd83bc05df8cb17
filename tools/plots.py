#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import datetime
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from lavix import measure, post, stimulus  # noqa: E402
from lavix.measure import MeasureError  # noqa: E402

GENERATOR = "tools/plots.py"
CONFIG = "signoff/lavix.toml"
CORNERS = ["typical", "slow_cold", "slow_hot", "fast_hot"]
NS = 1e-9
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "slow_hot": "tab:orange", "fast_hot": "tab:red"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LOG_FIGURE = re.compile(rf"\s*(\w+)\s*=\s*({NUMBER})\s*")
RUN_LINE = re.compile(r"(\w+) ([\w.= ]+?): (.*)")
RUN_FIGURE = re.compile(rf"(\w+)=({NUMBER})((?:\.\.{NUMBER})?(?:\(sigma {NUMBER}\))?)")
RECORD = "plots_run.json"
PRINTOUT = "printout.log"

# Runs of signoff sim, each in its own out folder, because signoff sim empties
# the folder first. The benches of one group share their corners.
GROUPS = {
    "corners": {"benches": ["dot", "wakeup"], "corners": CORNERS},
    "typical": {"benches": ["settle", "stab", "noise"], "corners": ["typical"]},
    "drift": {"benches": ["drift"], "corners": ["typical"], "samples": True},
}


class PlotError(Exception):
    pass


# Runs

def sim_command(group, out, jobs, samples):
    setting = GROUPS[group]
    command = ["signoff", "sim", CONFIG, *setting["benches"], "--corner", ",".join(setting["corners"]),
               "-j", str(jobs), "--out", f"{out}/{group}"]
    if setting.get("samples"):
        command += ["--samples", str(samples)]
    return command


def tree_state():
    """Short commit of HEAD and the folders with uncommitted changes."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                                capture_output=True, text=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, check=True,
                                capture_output=True, text=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise PlotError(f"git: {error}") from None
    changes = sorted({line[3:].split("/")[0] for line in status.splitlines() if line.strip()})
    return commit, changes


def simulate(group, out, jobs, samples):
    command = sim_command(group, out, jobs, samples)
    commit, changes = tree_state()
    date = datetime.date.today().isoformat()
    print(f"plots: {' '.join(command)}", flush=True)
    lines = []
    try:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise PlotError(f"signoff: {error}") from None
    for line in process.stdout:
        print(line, end="", flush=True)
        lines.append(line)
    status = process.wait()

    # Keep the printout and the run's name beside the runs. signoff sim exits
    # with 1 when a row is missed, which still leaves every figure to plot.
    folder = ROOT / out / group
    if not folder.is_dir():
        raise PlotError(f"signoff sim left no folder {folder} (status {status})")
    (folder / PRINTOUT).write_text("".join(lines))
    record = {"command": " ".join(command), "commit": commit, "changes": changes, "date": date, "status": status}
    (folder / RECORD).write_text(json.dumps(record, indent=1) + "\n")
    if status not in (0, 1):
        raise PlotError(f"signoff sim stopped with status {status}")


# Readers

def read_record(folder):
    """The run's command, commit, uncommitted folders and date."""
    path = Path(folder) / RECORD
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise PlotError(f"{path}: {error}") from None
    kinds = {"command": str, "commit": str, "changes": list, "date": str, "status": int}
    if not isinstance(record, dict) or any(not isinstance(record.get(key), kind) for key, kind in kinds.items()):
        raise PlotError(f"{path}: needs {', '.join(kinds)}")
    if not record["command"].startswith("signoff sim ") or not re.fullmatch(r"[0-9a-f]{7,40}", record["commit"]):
        raise PlotError(f"{path}: no signoff sim command or commit")
    return record


def read_printout(folder):
    """What signoff sim printed for each run, by bench and where it ran."""
    path = Path(folder) / PRINTOUT
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    runs = {}
    for line in path.read_text().splitlines():
        if match := RUN_LINE.fullmatch(line):
            runs[match[1], match[2]] = match[3]
    if not runs:
        raise PlotError(f"{path}: no run lines")
    return runs


def run_figures(runs, bench, where):
    """Figures of one run line, as numbers, or as text where they span samples."""
    if (bench, where) not in runs:
        raise PlotError(f"{bench} at {where}: no run in the printout")
    text = runs[bench, where]
    figures = {}
    for part in text.split(", "):
        match = RUN_FIGURE.fullmatch(part)
        if not match:
            raise PlotError(f"{bench} at {where}: {text}")
        figures[match[1]] = float(match[2]) if not match[3] else match[2] + match[3]
    return figures


def read_log_figures(path, names):
    """The named figures that a run printed as 'name = number' in its log."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        if match := LOG_FIGURE.fullmatch(line):
            found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise PlotError(f"{path}: no figure {', '.join(missing)}")
    return {name: found[name] for name in names}


def netlist_words(paths):
    """What the runs simulated, from the cells that signoff wrote for them."""
    kinds = set()
    for path in map(Path, paths):
        if not path.is_file():
            raise PlotError(f"{path} is missing")
        text = path.read_text()
        if not text.startswith("* The cells of bench"):
            raise PlotError(f"{path}: not a cells file of signoff")
        kinds.add(tuple(sorted(re.findall(r"^\* (\w+), extracted by ", text, re.MULTILINE))))
    if len(kinds) != 1:
        raise PlotError("the runs of one plot differ in which cells are extracted")
    extracted = kinds.pop()
    if not extracted:
        return "Transistor level, every block from its schematic"
    return f"Transistor level, {' and '.join(extracted)} from the extracted layout, other blocks from schematic"


def load_table(path):
    print(f"plots: reading {path}", flush=True)
    try:
        return measure.read_wrdata(path)
    except MeasureError as error:
        raise PlotError(str(error)) from None


def differential(table):
    return measure.column(table, "v(outp)") - measure.column(table, "v(outn)")


def dot_transfer(table, rows):
    """Output at each vector against its ideal dot product, and the fit's residual in %FS."""
    outputs = post.dot_outputs(table, rows)
    ideal = np.array([np.dot(row[:stimulus.INPUTS], row[stimulus.INPUTS:]) / stimulus.INPUTS for row in rows])
    fullscale = outputs[0] - outputs[1]
    if not fullscale > 0:
        raise MeasureError(f"full scale {fullscale:.4g} V is not positive")
    gain, offset, residuals = measure.fit_gain_offset(ideal, outputs)
    return {"ideal": ideal, "outputs": outputs, "gain": gain, "offset": offset, "fullscale": fullscale,
            "residual_pct": 100 * residuals / fullscale}


def wakeup_cases(table, before_ns=50.0):
    """Output, pd and ready around each release of pd, time counted from the release."""
    time = measure.column(table, "time")
    vout = differential(table)
    pd = measure.column(table, "v(pd)")
    ready = measure.column(table, "v(readyr)")
    if not pd.max() > 0 or not ready.max() > 0:
        raise MeasureError("pd or ready never rises")
    _, edges = stimulus.wakeup_stimulus()
    cases = []
    for edge in edges:
        release = measure.first_crossing(time, pd, 0.5 * pd.max(), rising=False, after=(edge - 5) * NS)
        stop = (edge + stimulus.WAKE_HOLD - 2) * NS
        final = measure.sample(time, vout, stop)[0]
        window = (time >= release - before_ns * NS) & (time <= stop)
        cases.append({"release_ns": release / NS, "final": final, "time_ns": (time[window] - release) / NS,
                      "vout": vout[window], "pd": pd[window] / pd.max(), "ready": ready[window] / ready.max()})
    return cases


def settle_steps(table):
    """Output over the run, and each step's distance from its final value in %FS."""
    time = measure.column(table, "time")
    vout = differential(table)
    _, starts = stimulus.settle_stimulus()
    step = stimulus.SETTLE_STEP
    end = {name: measure.sample(time, vout, (start + step - 2) * NS)[0] for name, start in starts.items()}
    fullscale = end["all"] - end["null"]
    if not fullscale > 0:
        raise MeasureError(f"full scale {fullscale:.4g} V is not positive")
    time_ns = time / NS
    steps = {}
    for name in ["one", "all", "swing", "back"]:
        keep = (time_ns >= starts[name] - 1e-6) & (time_ns <= starts[name] + step - 1)
        steps[name] = (time_ns[keep] - starts[name], 100 * (vout[keep] - end[name]) / fullscale)
    return {"time_ns": time_ns, "vout": vout, "fullscale": fullscale, "steps": steps}


def loop_gains(table):
    """Magnitude in dB and phase in degrees of the differential, common-mode and wire trim loop gains."""
    frequency = measure.column(table, "frequency")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequency is not positive and increasing")
    loops = {}
    for loop in ("diff", "cm", "wire"):
        magnitude = measure.column(table, f"mag_{loop}")
        if np.any(magnitude <= 0):
            raise MeasureError(f"loop gain {loop} is not positive")
        loops[loop] = (20 * np.log10(magnitude), measure.column(table, f"ph_{loop}"))
    return frequency, loops


def noise_density(table):
    """Output noise density and the rms noise integrated from the lowest frequency up."""
    frequency = measure.column(table, "frequency")
    density = measure.column(table, "onoise_spectrum")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequency is not positive and increasing")
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    power = np.concatenate([[0.0], np.cumsum(np.diff(frequency) * (density[1:] ** 2 + density[:-1] ** 2) / 2)])
    return frequency, density, np.sqrt(power)


DRIFT_FIGURES = ("offset_pct", "drift_cold_pct", "drift_hot_pct")


def drift_samples(folder, corner, count):
    """Offset before trim and drift after it, for each mismatch sample in order."""
    bench = Path(folder) / "spec" / "drift"
    if not bench.is_dir():
        raise PlotError(f"{bench} is missing")
    numbers = sorted(int(match[1]) for path in bench.iterdir()
                     if (match := re.fullmatch(rf"{corner}_sample_(\d+)", path.name)))
    if numbers != list(range(1, count + 1)):
        raise PlotError(f"{bench}: samples {numbers} at {corner}, not 1 to {count}")
    values = [read_log_figures(bench / f"{corner}_sample_{number}" / "run.log", DRIFT_FIGURES) for number in numbers]
    return {name: np.array([value[name] for value in values]) for name in DRIFT_FIGURES}


def worst_sample(values):
    """Sample number (from 1) and value of the largest magnitude."""
    index = int(np.argmax(np.abs(values)))
    return index + 1, values[index]


# Runs as the plots see them

class Run:
    def __init__(self, out, group):
        self.group = group
        self.folder = Path(out) / group
        if not self.folder.is_dir():
            raise PlotError(f"{self.folder} is missing: run make plots")
        self.record = read_record(self.folder)
        self.runs = read_printout(self.folder)

    def run_folder(self, bench, where):
        """A run's folder, once its printout line shows that it gave its figures."""
        run_figures(self.runs, bench, where)
        folder = self.folder / "spec" / bench / where
        if not folder.is_dir():
            raise PlotError(f"{folder} is missing")
        return folder

    def figures(self, bench, where):
        return run_figures(self.runs, bench, where)

    def caption(self, folders):
        record = self.record
        source = netlist_words([Path(folder) / "cells.spice" for folder in folders])
        changes = f" with uncommitted changes in {', '.join(record['changes'])}" if record["changes"] else ""
        return f"{source}.\nRun of {record['date']} on commit {record['commit']}{changes}: {record['command']}"


def new_figure(rows=1, columns=1, **options):
    figure, axes = plt.subplots(rows, columns, figsize=(6.4, 4.0), dpi=100, **options)
    return figure, axes


def finish(figure, path, title, caption):
    """Title, caption naming the run, and a small PNG that names its generator."""
    figure.suptitle(title, fontsize=9)
    figure.text(0.01, 0.01, caption, fontsize=5.5, color="0.3", va="bottom", linespacing=1.3)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    path = Path(path)
    figure.savefig(path, dpi=100, metadata={"Comment": f"generated by make plots ({GENERATOR})", "Software": None})
    plt.close(figure)
    print(f"plots: wrote {path} ({path.stat().st_size // 1024} kB)", flush=True)


def style(axes):
    for axis in np.atleast_1d(axes).flat:
        axis.tick_params(labelsize=7)
        axis.grid(True, color="0.88", linewidth=0.6)
        axis.xaxis.label.set_size(7.5)
        axis.yaxis.label.set_size(7.5)


# Plots, each drawn from the runs of its groups into one PNG in doc/

def plot_dot(runs, doc):
    run = runs["corners"]
    rows = stimulus.read_csv(stimulus.CASES / "dot_vectors.csv")
    figure, (top, bottom) = new_figure(2, 1, sharex=True, height_ratios=[2, 1])
    folders = []
    for corner in CORNERS:
        folder = run.run_folder("dot", corner)
        folders.append(folder)
        transfer = dot_transfer(load_table(folder / "dot.dat"), rows)

        # check the reading against the bench's own figure
        error = np.max(np.abs(transfer["residual_pct"]))
        printed = run.figures("dot", corner)["error_pct"]
        if not math.isclose(error, printed, rel_tol=2e-3, abs_tol=1e-4):
            raise PlotError(f"dot at {corner}: error {error:.5g}% from dot.dat against {printed:.5g}% printed")

        colour = COLOURS[corner]
        line = np.array([-1.0, 1.0])
        top.plot(line, transfer["gain"] * line + transfer["offset"], color=colour, linewidth=0.8, alpha=0.6)
        top.plot(transfer["ideal"], transfer["outputs"], "o", color=colour, markersize=3.5,
                 label=f"{corner}: gain {transfer['gain']:.3f} V, offset {1e3 * transfer['offset']:+.1f} mV")
        order = np.argsort(transfer["ideal"], kind="stable")
        bottom.plot(transfer["ideal"][order], transfer["residual_pct"][order], "o-", color=colour, markersize=3,
                    linewidth=0.7, label=f"{corner}: largest {error:.2f}%")
    for limit in (-1.5, 1.5):
        bottom.axhline(limit, color="0.4", linestyle="--", linewidth=0.8)
    top.set_ylabel("Differential output (V)")
    top.legend(fontsize=6.5, loc="upper left")
    bottom.set_ylabel("Residual (%FS)")
    bottom.set_xlabel("Ideal dot product (normalized)")
    bottom.legend(fontsize=6, loc="lower right", ncol=3)
    style((top, bottom))
    finish(figure, doc / "dot_transfer.png",
           f"Dot product against ideal over {len(rows)} vectors, gain and offset fit per corner (limit ±1.5 %FS)",
           run.caption(folders))


def plot_wakeup(runs, doc):
    run = runs["corners"]
    figure, (top, bottom) = new_figure(2, 1, sharex=True, height_ratios=[2, 1])
    folders = []
    for corner in CORNERS:
        folder = run.run_folder("wakeup", corner)
        folders.append(folder)
        cases = wakeup_cases(load_table(folder / "wakeup.dat"))
        figures = run.figures("wakeup", corner)
        colour = COLOURS[corner]
        for case, dashes in zip(cases, ("-", "--")):
            top.plot(case["time_ns"], case["vout"], dashes, color=colour, linewidth=0.9)
        label = f"{corner}: wake-up {figures['t_wake_ns']:.0f} ns, ready margin {figures['ready_margin_ns']:.0f} ns"
        top.plot([], [], color=colour, label=label)
        first = cases[0]
        bottom.plot(first["time_ns"], first["pd"], color=colour, linewidth=0.9)
        bottom.plot(first["time_ns"], first["ready"], color=colour, linewidth=0.9, linestyle=":")
    top.plot([], [], "k-", linewidth=0.9, label="trim +1, outputs held at 0 V")
    top.plot([], [], "k--", linewidth=0.9, label="trim -1, outputs held at vdd")
    top.set_ylabel("Differential output (V)")
    top.legend(fontsize=6, loc="lower right")
    bottom.set_ylabel("Level / supply")
    bottom.set_xlabel("Time after pd falls (ns)")
    bottom.text(0.01, 0.55, "pd (solid), ready (dotted)", transform=bottom.transAxes, fontsize=6.5)
    bottom.set_xlim(-50, stimulus.WAKE_HOLD)
    style((top, bottom))
    finish(figure, doc / "wakeup.png", "Wake-up at full scale from power-down, sequencer driving pd and ready",
           run.caption(folders))


def plot_settle(runs, doc):
    run = runs["typical"]
    folder = run.run_folder("settle", "typical")
    result = settle_steps(load_table(folder / "settle.dat"))
    figures = run.figures("settle", "typical")
    figure, (left, right) = new_figure(1, 2, width_ratios=[1, 1.2])
    left.plot(result["time_ns"], result["vout"], color="tab:blue", linewidth=0.9)
    left.set_xlim(400, result["time_ns"][-1])
    left.set_xlabel("Time (ns)")
    left.set_ylabel("Differential output (V)")
    for (name, (time_ns, error)), colour in zip(result["steps"].items(), ("tab:blue", "tab:orange", "tab:green", "tab:red")):
        right.plot(time_ns, error, color=colour, linewidth=0.9, label=f"{name}: {figures[f't_{name}_ns']:.1f} ns")
    for band in (-0.5, 0.5):
        right.axhline(band, color="0.4", linestyle="--", linewidth=0.8)
    right.set_xlim(0, 80)
    right.set_ylim(-2, 2)
    right.set_xlabel("Time after the step (ns)")
    right.set_ylabel("Distance from final value (%FS)")
    right.legend(fontsize=6.5, title="step, settled to 0.5%", title_fontsize=6.5)
    style((left, right))
    finish(figure, doc / "settling.png",
           f"Settling after input steps at typical (full scale {result['fullscale']:.3f} V, band ±0.5 %FS)",
           run.caption([folder]))


def plot_stab(runs, doc):
    run = runs["typical"]
    folder = run.run_folder("stab", "typical")
    frequency, loops = loop_gains(load_table(folder / "stab.dat"))
    figures = run.figures("stab", "typical")
    figure, (top, bottom) = new_figure(2, 1, sharex=True)
    names = {"diff": "differential", "cm": "common mode", "wire": "summing wires"}
    for (loop, (magnitude, phase)), colour in zip(loops.items(), ("tab:blue", "tab:orange", "tab:green")):
        label = (f"{names[loop]}: {figures[f'loop_gain_{loop}_db']:.1f} dB, unity at {figures[f'ugf_{loop}_mhz']:.1f} MHz, "
                 f"margin {figures[f'pm_{loop}_deg']:.1f}°")
        top.semilogx(frequency, magnitude, color=colour, linewidth=0.9, label=label)
        bottom.semilogx(frequency, phase, color=colour, linewidth=0.9)
        bottom.axvline(figures[f"ugf_{loop}_mhz"] * 1e6, color=colour, linestyle=":", linewidth=0.8)
    top.axhline(0, color="0.4", linewidth=0.8)
    bottom.axhline(-120, color="0.4", linestyle="--", linewidth=0.8)
    top.set_ylabel("Loop gain (dB)")
    top.legend(fontsize=6.5, loc="lower left")
    bottom.set_ylabel("Phase (°)")
    bottom.set_xlabel("Frequency (Hz)")
    bottom.text(0.01, 0.08, "dashed: -120°, a 60° margin", transform=bottom.transAxes, fontsize=6.5)
    style((top, bottom))
    finish(figure, doc / "loop_gain.png", "Readout loop gains at typical with their real load, by Tian's method",
           run.caption([folder]))


def plot_noise(runs, doc):
    run = runs["typical"]
    folder = run.run_folder("noise", "typical")
    frequency, density, cumulative = noise_density(load_table(folder / "noise.dat"))
    figures = run.figures("noise", "typical")
    figure, axis = new_figure()
    axis.loglog(frequency, density * 1e9, color="tab:blue", linewidth=0.9)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Output noise density (nV/√Hz)", color="tab:blue")
    share = axis.twinx()
    share.semilogx(frequency, 100 * cumulative / figures["fullscale_v"], color="tab:orange", linewidth=0.9)
    share.set_ylabel("Integrated from 1 kHz (%FS rms)", color="tab:orange")
    share.set_ylim(bottom=0)
    share.tick_params(labelsize=7)
    share.yaxis.label.set_size(7.5)
    style(axis)
    finish(figure, doc / "output_noise.png",
           f"Output noise at full scale and typical, {figures['out_noise_uv']:.0f} µV rms to 10 GHz "
           f"({figures['out_noise_pct']:.3f} %FS)", run.caption([folder]))


def plot_drift(runs, doc):
    run = runs["drift"]
    corner = GROUPS["drift"]["corners"][0]
    count = int(re.search(r"--samples (\d+)", run.record["command"])[1])
    run.figures("drift", f"{corner} mismatch")
    values = drift_samples(run.folder, corner, count)
    folders = [run.folder / "spec" / "drift" / f"{corner}_sample_{number}" for number in range(1, count + 1)]
    figure, (left, right) = new_figure(1, 2)
    samples = np.arange(1, count + 1)
    sigma = np.std(values["offset_pct"], ddof=1)
    left.bar(samples, values["offset_pct"], color="tab:blue", width=0.7)
    left.axhline(0, color="0.4", linewidth=0.6)
    left.set_xlabel("Mismatch sample")
    left.set_ylabel("Offset before trim (%FS)")
    left.set_title(f"standard deviation {sigma:.2f} %FS", fontsize=7.5)
    right.plot(samples, values["drift_cold_pct"], "v", color="tab:blue", markersize=4, label="27 to 0 °C")
    right.plot(samples, values["drift_hot_pct"], "^", color="tab:red", markersize=4, label="27 to 85 °C")
    right.axhline(1.0, color="0.4", linestyle="--", linewidth=0.8)
    number, worst = worst_sample(np.maximum(values["drift_cold_pct"], values["drift_hot_pct"]))
    right.set_title(f"worst {worst:.2f} %FS (sample {number}), limit 1 %FS", fontsize=7.5)
    right.set_ylim(0, 1.1)
    right.set_xlabel("Mismatch sample")
    right.set_ylabel("Drift after trim at 27 °C (%FS)")
    right.legend(fontsize=6.5)
    for axis in (left, right):
        axis.xaxis.set_major_locator(MaxNLocator(integer=True))
    style((left, right))
    finish(figure, doc / "offset_drift.png", f"Offset and drift at {corner} over {count} fixed-seed mismatch samples",
           run.caption(folders))


def check_layout(runs, doc):
    path = doc / "synapse_array.png"
    if not path.is_file() or not path.read_bytes().startswith(b"\x89PNG\r\n\x1a\n"):
        raise PlotError(f"{path} is missing or not a PNG: run make layout-png")
    print(f"plots: kept {path} from make layout-png", flush=True)


PLOTS = {"dot": (plot_dot, ["corners"]), "wakeup": (plot_wakeup, ["corners"]), "settle": (plot_settle, ["typical"]),
         "stab": (plot_stab, ["typical"]), "noise": (plot_noise, ["typical"]), "drift": (plot_drift, ["drift"]),
         "layout": (check_layout, [])}


def draw(out, doc, names):
    runs = {}
    for name in names:
        function, groups = PLOTS[name]
        for group in groups:
            if group not in runs:
                runs[group] = Run(out, group)
        print(f"plots: drawing {name}", flush=True)
        function(runs, Path(doc))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from recorded runs.")
    parser.add_argument("step", choices=["run", "draw"])
    parser.add_argument("--out", default="build/plots", help="folder of the runs, under the project's root")
    parser.add_argument("--doc", default=str(ROOT / "doc"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--only", nargs="+", choices=list(PLOTS), default=list(PLOTS))
    args = parser.parse_args(argv)
    try:
        if args.step == "run":
            groups = list(dict.fromkeys(group for name in args.only for group in PLOTS[name][1]))
            for group in groups:
                simulate(group, args.out, args.jobs, args.samples)
        else:
            draw(ROOT / args.out, args.doc, args.only)
    except (PlotError, MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
