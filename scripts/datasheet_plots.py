#!/usr/bin/env python3
"""Datasheet curves from a sign-off run."""

import argparse
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from oneqt import measure  # noqa: E402
from oneqt.benches.common import CROSSINGS, TARGET_HZ, TRIM_SUPPLY, TRIM_TEMP  # noqa: E402
from oneqt.spice import SimulationError, figures  # noqa: E402

LIMITS = ROOT / "signoff" / "oneqt.limits.toml"
CODES = 1024
WIDTH_INCHES = 6.4
DPI = 100
LARGEST_BYTES = 100_000

# The core is nearly three times as tall as it is wide, so its picture is drawn narrower to stay under the size limit.
LAYOUT_WIDTH = 480
MODEL_COLUMNS = ["t_ns", "sbb", "det", "amplitude_v", "venv_v", "vcap_v"]
SAMPLE = re.compile(r"_sample_\d+$")
CARRIER_LINE = re.compile(r"carrier: code (\d+) at ([-+\d.]+) V ([-+\d.]+) C at the (sustain|start) current gives ([\d.]+) MHz")
FIGURES = ["carrier_code", "carrier_trimmed", "start", "timer", "chain", "layout"]
CORNER_COLOURS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:green", "fs": "tab:purple"}


class PlotError(RuntimeError):
    """An input that cannot give a true curve."""


# Run folders

def bench_folder(runs, bench):
    """The first of the runs folders that holds the bench."""
    for folder in runs:
        if (folder / bench).is_dir():
            return folder / bench
    raise PlotError(f"no {bench} run folder in {', '.join(str(folder) for folder in runs)}")


def corner_rank(name):
    order = ["tt", "ss", "sf", "fs", "ff"]
    prefix = name.split("_")[0]
    return (order.index(prefix) if prefix in order else len(order), name)


def corners(folder):
    """Corner folders of a bench, typical first, then slow to fast, without its mismatch samples."""
    folders = [path for path in folder.iterdir() if path.is_dir()]
    found = sorted((path for path in folders if not SAMPLE.search(path.name)), key=lambda path: corner_rank(path.name))
    if len(found) < len(folders):
        print(f"datasheet: {folder.name}: {len(folders) - len(found)} mismatch sample folders left out", flush=True)
    if not found:
        raise PlotError(f"{folder} holds no corner folder")
    return found


def colour(corner):
    return CORNER_COLOURS.get(corner.split("_")[0])


def netlist(folders):
    """How the core was simulated, from the header of each run's cells.spice."""
    kinds = set()
    for folder in folders:
        cells = folder / "cells.spice"
        if not cells.is_file():
            raise PlotError(f"{cells} is missing, so the netlist of the run is unknown")
        text = cells.read_text(errors="replace")
        if re.search(r"^\*\s*oneqt_core, extracted", text, re.M):
            kinds.add("extracted core")
        elif re.search(r"^\.subckt\s+oneqt_core\b", text, re.M | re.I):
            kinds.add("schematic core")
        else:
            raise PlotError(f"{cells} holds no oneqt_core")
    if len(kinds) != 1:
        raise PlotError(f"the corners of {folders[0].parent} mix {' and '.join(sorted(kinds))}")
    return kinds.pop()


def title(bench, folders, kind):
    names = [folder.name for folder in folders]
    listed = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
    return f"{bench} bench at {listed}, {kind}"


def read_log(path):
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    return path.read_text(errors="replace")


def printed(path, *names):
    try:
        return figures(read_log(path), *names)
    except SimulationError as error:
        raise PlotError(f"{path}: {error}") from None


def read_table(path, columns):
    """Columns of a wrdata table: the shared abscissa, then each vector."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path} is not a numeric table ({error})") from None
    if data.shape[1] != 2 * columns or data.shape[0] < 3:
        raise PlotError(f"{path} holds {data.shape[1]} columns and {data.shape[0]} rows, not {2 * columns} columns")
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path} holds a value that is not finite")
    if any(not np.array_equal(data[:, 0], data[:, 2 * index]) for index in range(columns)):
        raise PlotError(f"{path}: the abscissa columns differ")
    return [data[:, 0]] + [data[:, 2 * index + 1] for index in range(columns)]


def band():
    """The specification's carrier limits, in MHz."""
    if not LIMITS.is_file():
        raise PlotError(f"{LIMITS} is missing")
    rows = {row.get("name"): row for row in tomllib.loads(LIMITS.read_text()).get("spec", [])}
    try:
        return float(rows["carrier_low"]["min"]), float(rows["carrier_high"]["max"])
    except KeyError as missing:
        raise PlotError(f"{LIMITS} gives no carrier limit {missing}") from None


# Measurements

def code_carriers(folder):
    """Carrier of every frequency code in Hz, half the tank resonance that trim_steps wrote."""
    path = folder / "trim_codes.txt"
    scale, resonance = read_table(path, 1)
    if resonance.size != CODES or not np.array_equal(scale, resonance):
        raise PlotError(f"{path} holds {resonance.size} rows or unequal columns, not one resonance for each of {CODES} codes")
    if np.any(resonance <= 0):
        raise PlotError(f"{path} holds a resonance that is not positive")
    carriers = resonance / 2

    # Check the table against the carriers that the deck printed
    names = ["carrier_code0_mhz", "carrier_code512_mhz", "carrier_code1023_mhz"]
    for code, value in zip([0, 512, CODES - 1], printed(folder / "run.log", *names)):
        if abs(carriers[code] / 1e6 - value) > 0.01:
            raise PlotError(f"{path} gives {carriers[code] / 1e6:.3f} MHz at code {code}, "
                            f"but its run printed {value:.3f} MHz")
    return carriers


def trimmed_carriers(folder):
    """Trim code and the carriers in MHz at the trim point and each crossing, from the carrier bench's log."""
    log = folder / "command.log"
    text = read_log(log)
    code, trimmed, low, high = printed(log, "trim_code", "trimmed_mhz", "carrier_min_mhz", "carrier_max_mhz")
    found = {}
    for line in text.splitlines():
        if not line.startswith("carrier:"):
            continue
        match = CARRIER_LINE.match(line)
        if not match:
            raise PlotError(f"{log}: unreadable line {line!r}")
        # Keep the carrier at the sustain current, where RFOUT is sent
        if int(match[1]) != int(code) or match[4] != "sustain":
            continue
        where = (float(match[2]), float(match[3]))
        value = float(match[5])
        if where in found and found[where] != value:
            raise PlotError(f"{log} gives two carriers for code {int(code)} at {where[0]:g} V {where[1]:g} C")
        found[where] = value

    # Keep the trim point and the crossings, which must all be there
    wanted = [(TRIM_SUPPLY, TRIM_TEMP)] + list(CROSSINGS)
    missing = [f"{supply:g} V {temp:g} C" for supply, temp in wanted if (supply, temp) not in found]
    if missing:
        raise PlotError(f"{log} gives no carrier for code {int(code)} at {', '.join(missing)}")
    carriers = [found[where] for where in wanted]

    # Check against the figures that the bench printed
    least, greatest = measure.span(carriers[1:])
    if abs(carriers[0] - trimmed) > 1e-3 or abs(least - low) > 1e-3 or abs(greatest - high) > 1e-3:
        raise PlotError(f"{log}: the carrier lines disagree with trimmed_mhz, carrier_min_mhz or carrier_max_mhz")
    return int(code), wanted, carriers


def after_edge(t, sbb, level):
    """Times from the first rise of sBB through level."""
    try:
        return t - measure.first_rise(t, sbb, level)
    except measure.MeasureError as error:
        raise PlotError(f"sBB: {error}") from None


def detect_time(t, det, level):
    """First rise of DET after the sBB edge, or None."""
    try:
        return measure.first_rise(t, det, level, after=0.0)
    except measure.MeasureError:
        return None


def transistor_start(folder, envelope):
    """The start from the sBB edge: time in s, tank, DET, VENV (or None) and the supply."""
    if envelope:
        path = folder / "transistor_start.txt"
        t, sbb, det, tank, venv = read_table(path, 4)
    else:
        starts = sorted(folder.glob("start_*.txt"))
        if len(starts) != 1:
            raise PlotError(f"{folder} holds {len(starts)} start_*.txt tables, not one")
        path = starts[0]
        t, sbb, det, tank = read_table(path, 3)
        venv = None
    supply = float(np.max(sbb))
    if not supply > 0:
        raise PlotError(f"{path}: sBB never rises")
    return path, after_edge(t, sbb, supply / 2), tank, det, venv, supply


def model_start(folder):
    """The model's start from its sBB edge: time in s, DET and sBB as 0 or 1, amplitude, VENV."""
    path = folder / "model_start.txt"
    text = read_log(path).splitlines()
    header = text[0].lstrip("#").split() if text else []
    if header != MODEL_COLUMNS:
        raise PlotError(f"{path} begins with {' '.join(header) or 'nothing'}, not the header {' '.join(MODEL_COLUMNS)}")
    try:
        data = np.loadtxt(text[1:], ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path} is not a numeric table ({error})") from None
    if data.shape[0] < 3 or data.shape[1] != len(MODEL_COLUMNS):
        raise PlotError(f"{path} holds {data.shape[1]} columns and {data.shape[0]} rows")
    columns = dict(zip(MODEL_COLUMNS, data.T))
    for name in ("sbb", "det"):
        if not np.all(np.isin(columns[name], [0, 1])):
            raise PlotError(f"{path}: {name} holds a value that is not 0 or 1")
    t = columns["t_ns"] * 1e-9
    return path, after_edge(t, columns["sbb"], 0.5), columns["det"], columns["amplitude_v"], columns["venv_v"]


# Figures

def check_size(path):
    if not path.is_file():
        raise PlotError(f"{path} was not written")
    size = path.stat().st_size
    if size > LARGEST_BYTES:
        raise PlotError(f"{path} is {size / 1000:.0f} kB, over {LARGEST_BYTES // 1000} kB")


def save(figure, path):
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    check_size(path)


def plot_carrier_code(runs, output):
    folder = bench_folder(runs, "trim_steps")
    folders = corners(folder)
    kind = netlist(folders)
    low, high = band()
    codes = np.arange(CODES)
    figure, axis = plt.subplots(figsize=(WIDTH_INCHES, 4.2))
    axis.axhspan(low, high, color="tab:green", alpha=0.15, label=f"{low:g} to {high:g} MHz band")
    for corner in folders:
        carriers = code_carriers(corner) / 1e6
        target, = printed(corner / "run.log", "code_403p5")
        axis.plot(codes, carriers, color=colour(corner.name), linewidth=1.2,
                  label=f"{corner.name}, {TARGET_HZ / 1e6:g} MHz at code {int(target)}")
    axis.set_xlim(0, CODES - 1)
    axis.set_xlabel("frequency code")
    axis.set_ylabel("carrier (MHz)")
    axis.set_title(title("trim_steps", folders, kind), fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    save(figure, output)
    return "Carrier, half the small-signal tank resonance, against frequency code", "trim_steps", folders, kind


def plot_carrier_trimmed(runs, output):
    folder = bench_folder(runs, "carrier")
    folders = corners(folder)
    kind = netlist(folders)
    low, high = band()
    figure, axis = plt.subplots(figsize=(WIDTH_INCHES, 4.2))
    labels = None
    for corner in folders:
        code, wanted, carriers = trimmed_carriers(corner)
        labels = [f"{supply:g} V, {temp:g} C" for supply, temp in wanted]
        labels[0] += "\n(trim point)"
        axis.plot(range(len(carriers)), carriers, "o-", color=colour(corner.name), linewidth=0.8,
                  label=f"{corner.name}, code {code}")
    for limit in (low, high):
        axis.axhline(limit, color="tab:red", linestyle="--", linewidth=1)
    axis.axhline(TARGET_HZ / 1e6, color="grey", linestyle=":", linewidth=1, label=f"{TARGET_HZ / 1e6:g} MHz")
    axis.plot([], [], color="tab:red", linestyle="--", linewidth=1, label=f"limits, {low:g} and {high:g} MHz")
    axis.set_xticks(range(len(labels)), labels, fontsize=8)
    axis.set_ylim(low - 0.5, high + 0.5)
    axis.set_xlabel("supply and temperature")
    axis.set_ylabel("carrier (MHz)")
    axis.set_title(title("carrier", folders, kind), fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, ncol=2)
    figure.tight_layout()
    save(figure, output)
    return "Carrier after trim at the trim point and at 1.7 and 1.9 V, 20 and 50 C", "carrier", folders, kind


def plot_start(runs, output, model):
    if model is None:
        try:
            model = bench_folder(runs, "model") / "tt"
        except PlotError:
            print("datasheet: no model run folder, so the start is drawn from the latency bench without the model",
                  flush=True)
    folder = model if model is not None else bench_folder(runs, "latency") / "tt"
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing")
    bench = folder.parent.name
    kind = netlist([folder])
    _, t, tank, det, venv, supply = transistor_start(folder, model is not None)
    fired = detect_time(t, det, supply / 2)
    rows = 3 if venv is not None else 2
    figure, axes = plt.subplots(rows, 1, sharex=True, figsize=(WIDTH_INCHES, 1.9 * rows + 0.6))
    nanoseconds = t * 1e9
    detected = f"DET at {fired * 1e9:.1f} ns" if fired is not None else "DET never rises"
    # Draw the carrier without antialiasing, which keeps the PNG of 400 dense cycles small
    axes[0].plot(nanoseconds, tank, color="tab:blue", linewidth=0.5, antialiased=False, label=f"transistors, {detected}")
    axes[-1].plot(nanoseconds, det, color="tab:blue", linewidth=1.0, label="transistors")
    if venv is not None:
        axes[1].plot(nanoseconds, venv, color="tab:blue", linewidth=1.0, label="transistors")
    if model is not None:
        _, model_t, model_det, amplitude, model_venv = model_start(folder)
        model_fired = detect_time(model_t, model_det, 0.5)
        model_ns = model_t * 1e9
        detected = f"DET at {model_fired * 1e9:.1f} ns" if model_fired is not None else "DET never rises"
        axes[0].plot(model_ns, 2 * amplitude, color="tab:orange", linewidth=1.2,
                     label=f"model, {detected}, 2 x amplitude per side")
        axes[0].plot(model_ns, -2 * amplitude, color="tab:orange", linewidth=1.2)
        axes[1].plot(model_ns, model_venv, color="tab:orange", linewidth=1.2, label="model")
        axes[-1].plot(model_ns, model_det * supply, color="tab:orange", linewidth=1.2, label="model, logic at the supply")
    labels = ["tank, P - N (V)"] + (["VENV (V)"] if venv is not None else []) + ["DET (V)"]
    for axis, label in zip(axes, labels):
        axis.set_ylabel(label, fontsize=8)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, loc="upper left" if axis is axes[0] else "lower right")
    lower = max(float(nanoseconds[0]), -20.0)
    axes[-1].set_xlim(lower, float(nanoseconds[-1]))
    axes[-1].set_xlabel("time from the sBB edge (ns)")
    axes[0].set_title(title(bench, [folder], kind), fontsize=10)
    figure.tight_layout()
    save(figure, output)
    what = "One start at tt: tank, VENV and DET from the sBB edge, with the model's amplitude, VENV and DET"
    if model is None:
        what = "One start at tt: tank and DET from the sBB edge (no model run, so no VENV or model traces)"
    return what, bench, [folder], kind


def plot_timer(runs, output):
    folder = bench_folder(runs, "timer")
    folders = corners(folder)
    kind = netlist(folders)
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(WIDTH_INCHES, 5.6))
    for corner in folders:
        t, det, capacitor, tq = read_table(corner / "timer.txt", 3)
        cycle, share = printed(corner / "run.log", "cycle_us", "quench_fraction")
        label = f"{corner.name}, cycle {cycle:.3f} us, quench share {share:.2f}"
        for axis, values in zip(axes, (det, capacitor, tq)):
            axis.plot(t * 1e6, values, color=colour(corner.name), linewidth=0.9, label=label)
    for axis, label in zip(axes, ["DET (V)", "timing capacitor (V)", "TQ (V)"]):
        axis.set_ylabel(label, fontsize=8)
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=7, loc="center left", bbox_to_anchor=(0.15, 0.45))
    axes[-1].set_xlabel("time (us)")
    axes[0].set_title(title("timer", folders, kind), fontsize=10)
    figure.tight_layout()
    save(figure, output)
    return "Timer cycle at each corner: DET, the timing capacitor and TQ", "timer", folders, kind


def call(command, what):
    print(f"datasheet: {' '.join(str(part) for part in command)}", flush=True)
    done = subprocess.run([str(part) for part in command], cwd=ROOT, capture_output=True, text=True, timeout=600)
    sys.stdout.write(done.stdout)
    if done.returncode != 0:
        sys.stderr.write(done.stderr)
        raise PlotError(f"{what} failed with exit code {done.returncode}")


def plot_chain(runs, output):
    folder = bench_folder(runs, "chain") / "tt"
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing")
    kind = netlist([folder])
    call([sys.executable, ROOT / "scripts" / "plot_chain.py", folder, output, "--title", title("chain", [folder], kind)],
         "plot_chain.py")
    check_size(output)
    return "Chain at tt: sBB, tank, DET, TQ and RFOUT over the repeated bit pattern", "chain", [folder], kind


def plot_layout(gds, output):
    klayout = shutil.which("klayout")
    if klayout is None:
        raise PlotError("klayout is not on the PATH")
    if not gds.is_file():
        raise PlotError(f"{gds} is missing")
    call([klayout, "-zz", "-r", ROOT / "scripts" / "layout_png.py", "-rd", f"gds={gds}", "-rd", f"png={output}",
          "-rd", f"width={LAYOUT_WIDTH}"], "layout_png.py")
    check_size(output)
    return "Metals and MIM plates of the core layout", "layout", [gds], "drawn core"


# Record

def shown(path):
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def record(rows, commits, out):
    lines = [
        "# Datasheet figures",
        "",
        "The figures in this folder are drawn by scripts/datasheet_plots.py from the run folders of a sign-off run.",
        "Each title names the bench, its corners and whether the core was simulated as extracted from the layout.",
        "You can draw them again from the last sign-off run with `build/venv/bin/python scripts/datasheet_plots.py`.",
        "",
        "| Figure | Shows | Bench | Corners | Netlist | Source | Commit |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, (what, bench, folders, kind, runs) in rows.items():
        if bench == "layout":
            source, where = shown(folders[0]), "none"
        else:
            source, where = shown(folders[0].parent), ", ".join(folder.name for folder in folders)
        lines.append(f"| {name} | {what} | {bench} | {where} | {kind} | {source} | {commits.get(runs, 'not given')} |")
    (out / "figures.md").write_text("\n".join(lines) + "\n")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, nargs="+", default=[Path("build/signoff/oneqt/spec")],
                        help="spec folders of sign-off runs, searched in order for each bench "
                             "(relative paths here and below are taken from the project's root)")
    parser.add_argument("--out", type=Path, default=Path("doc"), help="folder for the PNGs and figures.md")
    parser.add_argument("--commit", nargs="+", default=[], help="git commit of each runs folder, in the same order")
    parser.add_argument("--model", type=Path,
                        help="run folder of the model bench at tt (default: model/tt in the runs, else the latency bench)")
    parser.add_argument("--gds", type=Path, default=Path("build/gds/oneqt_core.gds"), help="core layout for layout.png")
    parser.add_argument("--only", nargs="+", choices=FIGURES, default=FIGURES, help="draw these figures alone")
    options = parser.parse_args(arguments)

    try:
        # Check the inputs before anything is drawn
        runs = [ROOT / folder if not folder.is_absolute() else folder for folder in options.runs]
        for folder in runs:
            if not folder.is_dir():
                raise PlotError(f"{folder} is not a folder")
        if options.commit and len(options.commit) != len(runs):
            raise PlotError(f"{len(options.commit)} commits given for {len(runs)} runs folders")
        commits = dict(zip(runs, options.commit))
        out = options.out if options.out.is_absolute() else ROOT / options.out
        out.mkdir(parents=True, exist_ok=True)
        model = options.model if options.model is None or options.model.is_absolute() else ROOT / options.model
        gds = options.gds if options.gds.is_absolute() else ROOT / options.gds

        # Draw each figure and note its source
        drawers = {
            "carrier_code": lambda path: plot_carrier_code(runs, path),
            "carrier_trimmed": lambda path: plot_carrier_trimmed(runs, path),
            "start": lambda path: plot_start(runs, path, model),
            "timer": lambda path: plot_timer(runs, path),
            "chain": lambda path: plot_chain(runs, path),
            "layout": lambda path: plot_layout(gds, path),
        }
        rows = {}
        for name in options.only:
            path = out / ("chain_tt.png" if name == "chain" else f"{name}.png")
            what, bench, folders, kind = drawers[name](path)
            source = next((folder for folder in runs if folders[0].is_relative_to(folder)), None)
            rows[path.name] = (what, bench, folders, kind, source)
            print(f"datasheet: wrote {shown(path)} from {', '.join(shown(folder) for folder in folders)}", flush=True)
        record(rows, commits, out)
        print(f"datasheet: wrote {shown(out / 'figures.md')}", flush=True)
    except PlotError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
