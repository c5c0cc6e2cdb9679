#!/usr/bin/env python3
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/ataslewbuffer.toml"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_global.spice"
CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
SLEW_CORNERS = ("sf_cold", "ss_cold")
CROSSINGS = (("fs_hot", "vdd=0.45"), ("ff_hot", "vdd=0.45"))  # where the gain error was worst
SPLIT_CASES = ("fs_hot", "fs_hot vdd=0.45", "ff_hot vdd=0.45")
LEVELS = (0.3, 0.5, 0.7)
WINDOWS = (0.3, 0.4, 0.5, 0.6)  # starts of the 10 %-of-vdd windows

C_LOAD = 10e-9          # F
STEP = 0.2              # V, rising step about mid-supply
R_SOURCE = 100e3        # ohm, the benches' signal source


def probe(name, instance="x2"):
    kind = "pfet" if name in ("xbias.xmr", "xbias.xmc", "xin.xm1", "xin.xm2", "xmir.xm5", "xmir.xm6", "xout.xm13",
                              "xout.xm14", "xout.xmcg", "xout.xmcw", "xsre.xm18") else "nfet"
    return f"@m.{instance}.{name}.msky130_fd_pr__{kind}_01v8_lvt"


def simulate(corner, at=None):
    where = corner if at is None else f"{corner}_{at.replace('=', '_')}"
    folder = ROOT / "build" / "budget" / where
    command = ["signoff", "sim", CONFIG, "budget", "--corner", corner, "--schematic", "--out", str(folder)]
    run = subprocess.run(command + ([] if at is None else ["--at", at]), cwd=ROOT, capture_output=True, text=True)
    if run.returncode != 0 or "off_supply_na" not in run.stdout:
        sys.exit(f"budget bench failed at {where}:\n{run.stdout}{run.stderr}")
    return folder / "spec" / "budget" / where


def read(path):
    lines = path.read_text().split("\n")
    names = lines[0].split()
    values = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    if values.ndim != 2 or values.shape[1] != len(names):
        sys.exit(f"{path}: the table is not complete")
    return {name: values[:, column] for column, name in enumerate(names)}


def kit_sigma(device, area):
    for line in KIT.read_text().splitlines():
        if f"sw_mm_vth0_sky130_fd_pr__{device}_01v8_lvt " in line:
            return float(line.split("=")[1].split(";")[0]) / math.sqrt(area)
    sys.exit(f"no threshold mismatch coefficient for {device} in {KIT}")


def print_table(title, header, rows):
    print(f"\n{title}")
    widths = [max(len(str(row[column])) for row in [header, *rows]) for column in range(len(header))]
    for row in [header, *rows]:
        print("  ".join(str(cell).rjust(width) for cell, width in zip(row, widths)))


# OPERATING POINTS
def rest(folder, level):
    point = {name: float(value[0]) for name, value in read(folder / f"rest{LEVELS.index(level)}").items()}
    get = lambda device, quantity: abs(point[f"{probe(device)}[{quantity}]"])
    vdd = point["v(vdd2)"]
    conductance_r1 = 1 / point["@r.x2.xin.xr1.rbody[resistance]"]

    # input stage: x = gmb3 R, the local positive feedback of the cross-coupled wells
    load = get("xin.xm7", "gm") + get("xin.xm7", "gmbs") + conductance_r1
    feedback = get("xin.xm3", "gmbs") / load
    a1 = get("xin.xm1", "gmbs") / load / (1 - feedback)

    # mirror stage: both branches reach x3, loaded by the diode M11
    a2 = 2 * get("xmir.xm10", "gm") / (get("xmir.xm11", "gm") + get("xmir.xm11", "gmbs"))

    # output stage: x3 drives M17's gate and well and, through Rw, M14's well
    output_conductance = get("xout.xm14", "gds") + get("xout.xm17", "gds") + 1e-7
    a3 = (get("xout.xm17", "gm") + get("xout.xm17", "gmbs") + get("xout.xm14", "gmbs")) / output_conductance
    return {
        "vdd": vdd, "vgs_mr": vdd - point["v(x2.vbp)"], "vgs_m5": vdd - point["v(x2.xmir.x2)"],
        "vgs_m13": vdd - point["v(x2.g13)"], "vgs_m7": point["v(x2.x1a)"], "vgs_m11": point["v(x2.x3)"],
        "vds_m9": point["v(x2.xmir.x2)"], "vds_m1": vdd - point["v(x2.x1a)"],
        "i_pair": 2 * get("xin.xm1", "id"), "i_m15": get("xout.xm15", "id"), "i_m14": get("xout.xm14", "id"),
        "i_m17": get("xout.xm17", "id"), "i_m20": get("xsre.xm20", "id"), "iq": -point["i(vdd2)"] - point["v(out)"] / 10e6,
        "i_m10": get("xmir.xm10", "id"), "i_m11": get("xmir.xm11", "id"), "i_m13": get("xout.xm13", "id"),
        "pin": point["v(ibias2)"],
        "x": feedback, "a1": a1, "a2": a2, "a3": a3, "a0_db": 20 * math.log10(a1 * a2 * a3),
    }


def open_loop_db(folder):
    return [20 * math.log10(read(folder / f"gain{index}")["a0"][0]) for index in range(len(LEVELS))]


# OPEN LOOP AT 4.7 nF: unity-gain frequency, and the -3 dB points of the x3 and nw14 stages
def corner_frequency(hz, magnitude, level):
    below = np.nonzero(magnitude < level)[0]
    if len(below) == 0 or below[0] == 0:
        sys.exit("an open-loop response does not cross its level inside the sweep")
    return float(np.interp(level, magnitude[below[0]::-1][:2], hz[below[0]::-1][:2]))


def poles(folder, level):
    sweep = read(folder / f"gain{LEVELS.index(level)}")
    hz = sweep["hz"]
    return (corner_frequency(hz, sweep["a0"], 1.0),
            corner_frequency(hz, sweep["x3_stage"] / sweep["x3_stage"][0], 0.5 ** 0.5),
            corner_frequency(hz, sweep["nw14_stage"] / sweep["nw14_stage"][0], 0.5 ** 0.5))


# GAIN ERROR SPLIT, per window: slope - 1 = -R diin/dvin - (1/A0) dout/dvin + dVos/dvin
def gain_split(folder, name):
    sweep = read(folder / "transfer.dat")
    vin, out, current = sweep["v(vin)"], sweep["v(out)"], sweep["iin"]
    vdd = rest(folder, 0.5)["vdd"]
    a0_db = open_loop_db(folder)
    rows = []
    for start in WINDOWS:
        inside = (vin > (start - 1e-3) * vdd) & (vin < (start + 0.1 + 1e-3) * vdd)
        slope = np.polyfit(vin[inside], out[inside], 1)[0]
        gain = 10 ** (np.interp(start + 0.05, LEVELS, a0_db) / 20)
        finite = -slope / gain
        input_current = -R_SOURCE * np.polyfit(vin[inside], current[inside], 1)[0]
        offset = slope - 1 - finite - input_current
        rows.append([name, f"{start:.0%}-{start + 0.1:.0%}", f"{100 * (slope - 1):+.2f}", f"{100 * finite:+.2f}",
                     f"{100 * offset:+.2f}", f"{100 * input_current:+.2f}"])
    return rows


# SLEW: the rising step is t = CL * integral of de / I(e) from 90 % to 10 % of the way
def rising_slew(net, error):
    inside = (error >= 0.1 * STEP) & (error <= 0.9 * STEP)
    if np.any(net[inside] <= 0):
        return 0.0
    time = C_LOAD * np.trapezoid(1 / net[inside], error[inside])
    return 0.8 * STEP / time / 1e3


def slew_budget(folder, corner):
    sweep = read(folder / "pullup.dat")
    error, net = sweep["error"], sweep["pullup"]

    # M14 copies the diode M13, which carries M15's current and M20's, so M20's share of
    # I13 is the boosted share of I14
    i13, i14, i20 = (np.abs(sweep[name]) for name in ("i13", "i14", "i20"))
    boost = i14 * i20 / np.maximum(i13, 1e-15)
    pullup = i14 - boost

    # M18 and M19 at 3 sigma move the trip, referred to the input through x1a's slope
    sizes = {name: float(value[0]) * 1e6 for name, value in read(folder / "trip.dat").items()}
    area = lambda device: sizes[f"{probe(device, 'x1')}[w]"] * sizes[f"{probe(device, 'x1')}[l]"]
    x1a_slope = abs(np.gradient(sweep["v(x1.x1a)"], error)[np.searchsorted(error, 0.0)])
    sigma_x1a = math.hypot(kit_sigma("pfet", area("xsre.xm18")), kit_sigma("nfet", area("xsre.xm19")))
    shift = 3 * sigma_x1a / x1a_slope
    late = net - boost + np.interp(error - shift, error, boost, left=0.0)
    half = error[np.argmax(boost >= 0.5 * boost.max())] if boost.max() > 0 else float("nan")
    return [corner, f"{1e6 * np.interp(0.02, error, pullup):.2f}", f"{1e6 * np.interp(0.06, error, pullup):.2f}",
            f"{1e6 * boost.max():.2f}", f"{1e3 * half:.0f}", f"{1e3 * shift:.1f}",
            f"{rising_slew(net - boost, error):.3f}", f"{rising_slew(net, error):.3f}", f"{rising_slew(late, error):.3f}"]


# OFF CURRENT, ONE LINE PER LEAKING DEVICE
def off_lines(folder):
    point = {name: float(value[0]) for name, value in read(folder / "off.dat").items()}
    rows = [[name, f"{1e9 * abs(point[probe(name, 'x1') + '[id]']):.2f}"]
            for name in ("xin.xm1", "xin.xm2", "xbias.xmr", "xbias.xmc", "xmir.xm6", "xout.xm13", "xout.xm14",
                         "xout.xmcg", "xout.xmcw", "xsre.xm20")]
    listed = sum(float(row[1]) for row in rows)
    total = -1e9 * point["i(vdd1)"]
    rows += [["junctions and the rest", f"{total - listed:.2f}"], ["supply, total", f"{total:.2f}"]]
    return rows


def main():
    folders = {corner: simulate(corner) for corner in CORNERS}
    folders.update({f"{corner} {at}": simulate(corner, at) for corner, at in CROSSINGS})
    cases = list(folders)
    points = {(case, level): rest(folders[case], level) for case in cases for level in LEVELS}

    header = ["corner", "in", "|Vgs| MR", "M5", "M13", "Vgs M7", "M11", "Vds M9", "|Vds| M1", "I pair nA",
              "I15 nA", "I14 nA", "I17 nA", "I20 nA", "Iq uA"]
    rows = [[corner, f"{level:.0%}", *(f"{1e3 * p[key]:.0f}" for key in ("vgs_mr", "vgs_m5", "vgs_m13", "vgs_m7",
                                                                             "vgs_m11", "vds_m9", "vds_m1")),
             *(f"{1e9 * p[key]:.0f}" for key in ("i_pair", "i_m15", "i_m14", "i_m17", "i_m20")), f"{1e6 * p['iq']:.2f}"]
            for (corner, level), p in points.items()]
    print_table("OPERATING POINTS, line held at the input (mV, nA)", header, rows)

    rows = []
    for corner in cases:
        for level in LEVELS:
            p = points[(corner, level)]
            rows.append([corner, f"{level:.0%}", f"{1e9 * p['i_pair'] / 2:.0f}", f"{1e3 * p['pin']:.0f}",
                         f"{p['i_m14'] / p['i_m13']:.1f}", f"{p['i_m17'] / p['i_m11']:.1f}",
                         f"{p['i_m11'] / p['i_m10']:.3f}", f"{p['a2']:.1f}"])
        side = [points[(corner, level)]["i_pair"] for level in LEVELS]
        rows.append([corner, "spread", f"{100 * (max(side) - min(side)) / min(side):.1f} %", "", "", "", "", ""])
    print_table("CURRENTS AND RATIOS: pair current per side, the bias pin, the class-AB mirrors and the x3 surplus",
                ["corner", "in", "I1 nA", "pin mV", "I14/I13", "I17/I11", "I11/I10", "A2"], rows)

    rows = []
    for corner in cases:
        frequencies = [poles(folders[corner], level) for level in LEVELS]
        highest = max(ugf for ugf, _, _ in frequencies)
        lowest = min(min(x3, nw14) for _, x3, nw14 in frequencies)
        rows.append([corner, *(f"{1e-3 * ugf:.1f}" for ugf, _, _ in frequencies),
                     *(f"{1e-3 * x3:.0f}" for _, x3, _ in frequencies), *(f"{1e-3 * nw14:.0f}" for _, _, nw14 in frequencies),
                     f"{lowest / highest:.1f}"])
    print_table("POLES AT 4.7 nF, kHz: open-loop unity-gain frequency, x3 and nw14 stages at 30, 50 and 70 %, "
                "and the lowest pole over the highest unity-gain frequency (plan: 4)",
                ["corner", "UGF 30", "50", "70", "x3 30", "50", "70", "nw14 30", "50", "70", "ratio"], rows)

    measured = {corner: open_loop_db(folders[corner]) for corner in cases}
    rows = [[corner, f"{level:.0%}", f"{p['x']:.2f}", f"{p['a1']:.2f}", f"{p['a2']:.1f}", f"{p['a3']:.0f}",
             f"{p['a0_db']:.1f}", f"{measured[corner][LEVELS.index(level)]:.1f}"]
            for (corner, level), p in points.items()]
    print_table("GAIN SPLIT: A1 = gmb1/G/(1 - x), A2 = 2 gm10/(gm11 + gmb11), A3 = (gm17 + gmb17 + gmb14) ro3, "
                "beside the open-loop A0", ["corner", "in", "x", "A1", "A2", "A3", "A0 dB", "open loop dB"], rows)

    rows = [row for case in SPLIT_CASES for row in gain_split(folders[case], case)]
    print_table("GAIN ERROR SPLIT, slope - 1 of each window in %: -(1/A0) dout/dvin, dVos/dvin and -R diin/dvin",
                ["corner", "window", "slope - 1", "1/A0", "offset", "input current"], rows)

    rows = [slew_budget(folders[corner], corner) for corner in SLEW_CORNERS]
    print_table("RISING SLEW, 10 nF, from the pull-up against the input error (uA, mV, V/ms)",
                ["corner", "I14 20mV", "I14 60mV", "boost peak", "e half", "3sig shift", "M14 alone", "with boost",
                 "boost 3sig late"], rows)

    print_table("OFF CURRENT AT TT, line held at mid-supply (nA)", ["device", "leakage"], off_lines(folders["tt"]))


if __name__ == "__main__":
    main()
