#!/usr/bin/env python3
import argparse
import csv
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import LogLocator, NullFormatter, ScalarFormatter  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.common import MeasureError  # noqa: E402
from measure.waveform import read_wrdata, vector  # noqa: E402

CONFIG = "signoff/ataslewbuffer.toml"
CELL = "ataslewbuffer"
CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
RUNS = Path("build/plots")
PLOTS = Path("doc/plots")
CORES = 3

RISE = 1e-3  # input edges of benches/slew.sp, in s
FALL = 4e-3
SHOWN = (-0.05e-3, 0.5e-3)  # around each edge, in s
WINDOW = (0.3, 0.7)  # of the supply, as in the gain error row

FIGURE_SIZE = (6, 4)  # in
DPI = 150
COLOURS = dict(zip(CORNERS, ("black", "tab:blue", "tab:red", "tab:purple", "tab:orange")))


class PlotError(Exception):
    """A run or data file that cannot give its plot."""


# CONFIGURATION

def configuration(path=CONFIG):
    """Benches and cells of a configuration and every file it includes."""
    data = tomllib.loads(Path(path).read_text())
    merged = {"bench": list(data.get("bench", [])), "cell": list(data.get("cell", []))}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        inner = configuration(name)
        merged["bench"] += inner["bench"]
        merged["cell"] += inner["cell"]
    return merged


def layout_of(config):
    for cell in config["cell"]:
        if cell.get("name") == CELL and "layout" in cell:
            return f"{cell['layout']} (parasitics {cell.get('parasitics', 'none')})"
    raise PlotError(f"{CONFIG} gives {CELL} no layout, so the benches would run its schematic")


# RUNS

class Run:
    """One signoff sim of one bench, and the figures it left in spec/values.csv."""

    def __init__(self, bench, *options):
        self.bench = bench
        self.out = RUNS / bench
        self.command = ["signoff", "sim", CONFIG, bench, *options, "-j", str(CORES), "--out", str(self.out)]

    def __str__(self):
        return " ".join(self.command)

    def simulate(self):
        print(f"running {self}", flush=True)
        log = RUNS / f"{self.bench}.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        result = subprocess.run(self.command, capture_output=True, text=True)
        log.write_text(result.stdout + result.stderr)

        # signoff sim exits with 1 on a missed row too, which still leaves good data
        if result.returncode not in (0, 1):
            raise PlotError(f"{self} exited with {result.returncode}, see {log}")

    def figures(self, row):
        """Run folder and figure of each place where the row was measured."""
        table = self.out / "spec" / "values.csv"
        if not table.is_file():
            raise PlotError(f"{table} is missing, run without --no-sim")
        with table.open(newline="") as file:
            lines = [line for line in csv.DictReader(file) if line["row"] == row]
        if not lines:
            raise PlotError(f"{table} has no figure of row {row}, see {RUNS / self.bench}.log")

        places = {}
        for line in lines:
            folder = self.out / "spec" / self.bench / re.sub(r"[ =]", "_", line["where"])
            if not folder.is_dir():
                raise PlotError(f"no run folder {folder} for {line['where']}")
            check_extracted(folder)
            places[line["where"]] = (folder, float(line["value"]))
        return places

    def single(self, row):
        places = self.figures(row)
        if len(places) != 1:
            raise PlotError(f"row {row} has {len(places)} figures in {self.out}, 1 is needed")
        return places

    def corners(self, row):
        places = self.figures(row)
        missing = [corner for corner in CORNERS if corner not in places]
        if missing:
            raise PlotError(f"row {row} has no figure at {', '.join(missing)}, see {RUNS / self.bench}.log")
        return {corner: places[corner] for corner in CORNERS}


def check_extracted(folder):
    netlist = folder / "cells.spice"
    if not netlist.is_file() or f"* {CELL}, extracted by Magic" not in netlist.read_text().splitlines():
        raise PlotError(f"{netlist} does not hold the extracted {CELL}")


def conditions(folder):
    found = re.match(r"\* run at (.+)", (folder / "run.sp").read_text())
    if not found:
        raise PlotError(f"{folder / 'run.sp'} does not begin with its corner")
    return found.group(1)


def supply(folder):
    found = re.search(r"^\.param vdd=(\S+)", (folder / "run.sp").read_text(), re.MULTILINE)
    if not found:
        raise PlotError(f"{folder / 'run.sp'} sets no vdd")
    return float(found.group(1))


def inside(scale, start, stop, path, least=10):
    chosen = (scale >= start) & (scale <= stop)
    if np.count_nonzero(chosen) < least:
        raise PlotError(f"{path}: {np.count_nonzero(chosen)} points from {start:g} to {stop:g}, "
                        f"at least {least} are needed")
    return chosen


# FIGURES

def figure(rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=FIGURE_SIZE, dpi=DPI, **options)


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    return path


def plot_step(places, target):
    fig, (rising, falling) = figure(1, 2, sharey=True)
    for corner, (folder, slew) in places.items():
        path = folder / "slew.dat"
        scale, vectors = read_wrdata(path)
        time = vectors[scale]
        middle = supply(folder) / 2
        out = vector(vectors, "v(out)", path)
        for axes, edge in ((rising, RISE), (falling, FALL)):
            shown = inside(time, edge + SHOWN[0], edge + SHOWN[1], path)
            axes.plot(1e3 * (time[shown] - edge), 1e3 * (out[shown] - middle), color=COLOURS[corner],
                      label=f"{corner}, {slew:.2f} V/ms" if axes is rising else None)
            if corner == "tt":
                source = vector(vectors, "v(inp)", path)
                axes.plot(1e3 * (time[shown] - edge), 1e3 * (source[shown] - middle), color="grey",
                          linestyle="--", linewidth=0.8, label="input, tt" if axes is rising else None)

    for axes, title in ((rising, "Rising"), (falling, "Falling")):
        axes.set_title(title, fontsize=9)
        axes.set_xlabel("time after the input edge (ms)")
        axes.grid(alpha=0.3)
    rising.set_ylabel("output less vdd/2 (mV)")
    rising.legend(fontsize=7, loc="lower right")
    fig.suptitle("200 mV steps into 10 nF, " + ", ".join(places), fontsize=10)
    return save(fig, target)


def plot_loop_gain(places, target):
    fig, (magnitude, phase) = figure(2, 1, sharex=True)
    for where, (folder, margin) in places.items():
        path = folder / "loop_gain.dat"
        scale, vectors = read_wrdata(path)
        frequency = vectors[scale]
        inside(frequency, 1, 1e6, path)
        load = where.split("cload=")[1]
        label = f"{load.removesuffix('n')} nF, phase margin {margin:.1f} deg"
        magnitude.semilogx(frequency, vector(vectors, "loop_db", path), label=label)
        phase.semilogx(frequency, vector(vectors, "loop_phase", path), label=label)

    magnitude.axhline(0, color="grey", linewidth=0.8)
    phase.axhline(-180, color="grey", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_xlim(0.1, 1e6)
    phase.set_ylim(-360, 10)
    phase.set_yticks([-360, -270, -180, -90, 0])
    for axes in (magnitude, phase):
        axes.grid(alpha=0.3, which="both")
    magnitude.legend(fontsize=7)
    fig.suptitle("Unity-gain loop at rest, tt", fontsize=10)
    return save(fig, target)


def plot_gain_error(places, target):
    fig, axes = figure()
    for corner, (folder, error) in places.items():
        vdd = supply(folder)
        for sweep, style in (("sweep_up.dat", "-"), ("sweep_down.dat", ":")):
            path = folder / sweep
            _, vectors = read_wrdata(path, monotonic=False)
            source = vector(vectors, "v(vin)", path)
            out = vector(vectors, "v(out)", path)
            shown = inside(source, WINDOW[0] * vdd, WINDOW[1] * vdd, path)
            axes.plot(100 * source[shown] / vdd, 1e3 * (out[shown] - source[shown]), color=COLOURS[corner],
                      linestyle=style, label=f"{corner}, {error:.2f} %" if style == "-" else None)

    axes.set_xlabel("input (% of vdd)")
    axes.set_ylabel("output less input (mV)")
    axes.set_xlim(100 * WINDOW[0], 100 * WINDOW[1])
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, title="gain error", title_fontsize=7)
    axes.set_title("Output error, sweep up (solid) and down (dotted), " + ", ".join(places), fontsize=9)
    return save(fig, target)


def plot_noise(places, target):
    (folder, density), = places.values()
    path = folder / "noise.dat"
    scale, vectors = read_wrdata(path)
    frequency = vectors[scale]
    inside(frequency, 1, 1e5, path)
    if frequency[0] > 1 * (1 + 1e-6) or frequency[-1] < 1e5 * (1 - 1e-6):
        raise PlotError(f"{path}: spans {frequency[0]:g} to {frequency[-1]:g} Hz, not 1 Hz to 100 kHz")

    fig, axes = figure()
    axes.loglog(frequency, 1e9 * vector(vectors, "inoise_spectrum", path), color="black")
    axes.plot(1e3, 1e3 * density, "o", color="tab:red", label=f"{1e3 * density:.0f} nV/rtHz at 1 kHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.set_xlim(1, 1e5)
    axes.yaxis.set_major_locator(LogLocator(subs=(1, 2, 5)))
    axes.yaxis.set_major_formatter(ScalarFormatter())
    axes.yaxis.set_minor_formatter(NullFormatter())
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    axes.set_title(f"Input-referred noise, {conditions(folder)}", fontsize=10)
    return save(fig, target)


def plot_model_step(folder, error, target):
    path = folder / "step.dat"
    scale, vectors = read_wrdata(path)
    time = vectors[scale]
    source = vector(vectors, "v(inp)", path)
    start = source[0]

    # the input edge is where the source passes half its step
    if source.max() - start < 0.1:
        raise PlotError(f"{path}: v(inp) rises by {1e3 * (source.max() - start):.0f} mV, no 200 mV step")
    edge = time[np.argmax(source > start + (source.max() - start) / 2)]
    shown = inside(time, edge + SHOWN[0], edge + SHOWN[1], path)
    after = 1e3 * (time[shown] - edge)

    fig, axes = figure()
    axes.plot(after, 1e3 * (source[shown] - start), color="grey", linestyle="--", linewidth=0.8, label="input")
    axes.plot(after, 1e3 * (vector(vectors, "v(out)", path)[shown] - start), color="black",
              label="transistors, extracted layout")
    axes.plot(after, 1e3 * (vector(vectors, "v(outm)", path)[shown] - start), color="tab:red", linestyle="-.",
              label=f"Verilog-A model, slew error {error:.1f} %")
    axes.set_xlabel("time after the input edge (ms)")
    axes.set_ylabel("voltage less the starting input (mV)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")
    axes.set_title("Model and transistors, 200 mV rising step into 10 nF, tt", fontsize=10)
    return save(fig, target)


# PLOTS

def step(run):
    places = run.corners("slew")
    return plot_step(places, PLOTS / "step.png"), (
        "Rising and falling 200 mV steps at mid-supply into 10 nF at " + ", ".join(places)
        + ". The output is drawn less half the supply, so the corners at 0.45, 0.5 and 0.55 V overlay, "
        "and each corner is labelled with the smaller of its two slew rates.")


def loop_gain(run):
    places = run.figures("phase_margin")
    if len(places) != 3:
        raise PlotError(f"row phase_margin has {len(places)} figures in {run.out}, 3 are needed")
    return plot_loop_gain(places, PLOTS / "loop_gain.png"), (
        "Gain and phase of the unity-gain loop at rest at tt, with 4.7, 10 and 22 nF on the output, "
        "from the double injection at inn. The phase margin of each load is in the legend.")


def gain_error(run):
    places = run.corners("gain_error")
    return plot_gain_error(places, PLOTS / "gain_error.png"), (
        "Output less the source voltage over 30 % to 70 % of the supply at " + ", ".join(places)
        + ". The source drives inp through 100 kohm and is swept up and down. The legend gives the gain error "
        "of each corner as the sign-off row measures it.")


def noise(run):
    return plot_noise(run.single("noise"), PLOTS / "noise.png"), (
        "Input-referred noise density of the buffer from 1 Hz to 100 kHz at tt, 0.5 V and 27 C, "
        "with 10 nF on the output and a noiseless 100 kohm source.")


def model_step(run):
    (folder, error), = run.single("model_slew").values()
    return plot_model_step(folder, error, PLOTS / "model_step.png"), (
        "The Verilog-A model against the extracted transistors on one 200 mV rising step into 10 nF at tt.")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/plots.py", description="Datasheet plots from the sign-off benches.")
    parser.add_argument("--no-sim", action="store_true", help="plot the run folders of the last run")
    args = parser.parse_args(argv)

    os.chdir(ROOT)
    try:
        config = configuration()
        layout = layout_of(config)
    except (PlotError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"plots.py: error: {error}")

    benches = {bench["name"] for bench in config["bench"]}
    plots = [
        (step, Run("slew", "--corner", ",".join(CORNERS))),
        (loop_gain, Run("loop_gain", "--corner", "tt")),
        (gain_error, Run("gain_error", "--corner", ",".join(CORNERS))),
        (noise, Run("noise", "--corner", "tt", "--at", "temp=27", "--at", "vdd=0.5")),
    ]
    if "model" in benches:
        plots.append((model_step, Run("model", "--corner", "tt")))
    else:
        print(f"model_step.png not made: bench model is not in {CONFIG}")

    PLOTS.mkdir(parents=True, exist_ok=True)
    captions = []
    try:
        for plot, run in plots:
            if not args.no_sim:
                run.simulate()
            path, caption = plot(run)
            captions.append((path.name, caption))
            print(f"{path}, {path.stat().st_size / 1e3:.0f} kB")
            print(f"    data: {run}")
            print(f"    netlist: {CELL} extracted by Magic from {layout}")
    except (PlotError, MeasureError, OSError) as error:
        sys.exit(f"plots.py: error: {error}")

    with open(PLOTS / "captions.md", "w") as file:
        file.write("This file is written by doc/plots.py (make plots) and is not edited by hand.\n\n"
                   "# Datasheet plots\n\n"
                   f"Every plot comes from the sign-off benches, run on {CELL} as extracted from its drawn layout "
                   f"{layout}.\n")
        for name, caption in captions:
            file.write(f"\n## {name}\n\n{caption}\n")


if __name__ == "__main__":
    main()
