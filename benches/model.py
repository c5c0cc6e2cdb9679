import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.common import MeasureError  # noqa: E402
from measure.slew import slews  # noqa: E402
from measure.thd import thd  # noqa: E402
from measure.waveform import read_wrdata, run, vector  # noqa: E402
from models.characterise import (  # noqa: E402
    crossover, discharge_limit, fit_side, input_stage_span, m10_fade, memory_steps, node_capacitance,
    offset_polynomial, output_devices, overshoot, phase_drop_45, pullup_memory, rest_error, rise_settle, second_pole,
    thd_agreement, x3_diode, x3_level)

DECKS = ROOT / "benches" / "model"
SOURCE = ROOT / "models" / "ataslewbuffer.va"
RISE = (1e-3, 4e-3)  # input edges of benches/model/step.sp, in s
FALL = (4e-3, 7e-3)
LOADS = [("4n7", "4"), ("10n", ""), ("22n", "22")]  # loads of benches/model/step.sp and their node suffixes
BIAS_SOURCE_A = 200e-9  # bias_source in benches/fixture.spice: 200 nA with 100 Mohm beside it
BIAS_SOURCE_OHM = 100e6
THD_FREQUENCY = 500.0
# benches/model/level.sp: falls of these shares of vdd ending at LEVEL_EDGE, and a rising ramp of 40 % of vdd
LEVEL_FALLS, LEVEL_EDGE, LEVEL_SETTLE = (0.2, 0.3, 0.4), 11e-6, 4e-6
LEVEL_RAMP_END, LEVEL_RAMP, LEVEL_RISE = 150e-6, 50e-6, 0.4
MEMORY_WINDOW = (15e-6, 100e-6)  # s, where benches/model/memory.sp averages the sourced current
SIDE_FLOOR = 0.5e-3  # V, points of the sweep this close to rest are left out of the side fits


def simulate(folder, deck, outputs):
    shutil.copy(DECKS / deck, folder / deck)
    log = folder / (Path(deck).stem + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"{deck}: ngspice exited with {result.returncode}, see {log}")
    for name in outputs:
        if not (folder / name).is_file():
            raise MeasureError(f"{deck}: wrote no {name}, see {log}")


def read_modes(path):
    fields = path.read_text().split()
    if len(fields) != 9 or fields[0] != "modes":
        raise MeasureError(f"{path}: not the nine fields that the modes testbench writes")
    try:
        values = [float(field) for field in fields[1:]]
    except ValueError:
        raise MeasureError(f"{path}: a field is not a number") from None
    names = ["i_active", "v_out", "v_bias", "i_standby", "v_bias_standby", "i_leak_standby", "i_off", "i_leak_off"]
    return dict(zip(names, values))


def read_memory(path):
    """Lines of benches/model/memory.sp: power, two raised sourced currents and their held ones."""
    try:
        rows = np.array([[float(field) for field in line.split()] for line in path.read_text().splitlines()])
    except ValueError:
        raise MeasureError(f"{path}: a field is not a number") from None
    if rows.ndim != 2 or rows.shape[1] != 5 or rows.shape[0] < 5:
        raise MeasureError(f"{path}: not five or more lines of five fields")
    return rows


def bias_pin(vdd, voltage):
    """Current drawn from the bias pin by the fixture's source, and the pin's resistance to vdd."""
    current = BIAS_SOURCE_A + voltage / BIAS_SOURCE_OHM
    return current, (vdd - voltage) / current


def mode_currents(modes, vdd):
    """Supply currents of the three modes as the model has them: less the bias pin and the line."""
    pin, _ = bias_pin(vdd, modes["v_bias"])
    pin_standby, _ = bias_pin(vdd, modes["v_bias_standby"])
    return {
        "iq": -modes["i_active"] - modes["v_out"] / 10e6 - pin,
        "istb": -modes["i_standby"] - modes["i_leak_standby"] - pin_standby,
        "ioff": -modes["i_off"] - modes["i_leak_off"],
    }


# CHARACTERISATION

def characterise(folder, vdd):
    simulate(folder, "sweep.sp", ["transconductance.dat", "transfer.dat"])
    path = folder / "transconductance.dat"
    scale, columns = read_wrdata(path)
    error = vdd * vector(columns, "v(error)", path)
    source = vector(columns, "isource", path)
    level = vector(columns, "v(x1.x3)", path)
    rest = rest_error(error, source)
    (folder / "rest.spice").write_text(f"* written by benches/model.py\n.param rest_error={rest:.6e}\n")

    simulate(folder, "ac.sp", ["transadmittance.dat"])
    path = folder / "transadmittance.dat"
    scale, columns = read_wrdata(path)
    frequency = columns[scale]
    gm = float(vector(columns, "y_mag", path)[0])
    rout = 1 / float(vector(columns, "g_out", path)[0])
    x3_phase = vector(columns, "x3_phase", path)

    # x3 diode, M17, M14's well and the node's capacitance, from the injection into x3
    simulate(folder, "x3.sp", ["x3_dc.dat", "x3_ac.dat", "x3_step.dat"])
    path = folder / "x3_dc.dat"
    scale, columns = read_wrdata(path)
    injected, x3_held, x3_source = columns[scale], vector(columns, "v(x1.x3)", path), vector(columns, "isource", path)
    i3, v3, nvt3, misfit_diode = x3_diode(injected, x3_held, float(level.max()))
    r17, vbody = output_devices(injected, x3_held, x3_source, i3, v3, nvt3)
    irest = r17 * i3

    path = folder / "x3_ac.dat"
    scale, columns = read_wrdata(path)
    node_phase = vector(columns, "z3_phase", path)
    c3 = node_capacitance(columns[scale], vector(columns, "z3_mag", path), node_phase)
    fw = phase_drop_45(columns[scale], vector(columns, "well_phase", path))
    fp2 = second_pole(frequency, x3_phase, np.interp(frequency, columns[scale], node_phase))

    path = folder / "x3_step.dat"
    scale, columns = read_wrdata(path)
    ix3n = discharge_limit(columns[scale], vector(columns, "v(x2.x3)", path), i3, v3, nvt3, c3, 3 * nvt3)
    falling = error < rest
    ve2, misfit_step = input_stage_span(columns[scale], vector(columns, "v(inp4)", path) - vdd / 2 - rest,
                                        vector(columns, "v(x4.x3)", path), error[falling] - rest, level[falling], fp2)

    # falling side: the mirror current that holds x3 where the sweep found it
    offset_error = error - rest
    down = offset_error <= -SIDE_FLOOR
    mirror = (irest * np.exp((v3 - level) / vbody) - source) / r17
    ix3, gx3, kx3, misfit_down = fit_side(-offset_error[down][::-1], mirror[down][::-1] - i3)

    # rising side: x3 where M10's pull fades near vss, then what M14 adds through its gate
    up = offset_error >= SIDE_FLOOR
    pull = ix3n * np.tanh(gx3 * offset_error[up] / ix3n)
    vx, misfit_fade = m10_fade(offset_error[up], pull, level[up], i3, v3, nvt3)
    model_level = x3_level(pull, i3, v3, nvt3, vx)
    pullup = source[up] + r17 * i3 * np.exp((model_level - v3) / nvt3)
    ipu, gpu, kpu, misfit_up = fit_side(offset_error[up], pullup, irest, np.exp((v3 - model_level) / vbody))

    # bias memory, from the output current after fast falls of the held level and during a rising ramp
    simulate(folder, "level.sp", ["level.dat"])
    path = folder / "level.dat"
    scale, columns = read_wrdata(path)
    time = columns[scale]
    with np.errstate(invalid="ignore", divide="ignore"):
        sink = [np.log(vector(columns, f"sink_{k}", path) / vector(columns, f"sink_ref_{k}", path)) for k in (1, 2, 3)]
    vcm, pcm, tfall, misfit_memory = memory_steps(time, sink, [share * vdd for share in LEVEL_FALLS],
                                                  LEVEL_EDGE, LEVEL_SETTLE)
    trise = rise_settle(time, vector(columns, "sink_rise", path), LEVEL_RAMP_END, LEVEL_RAMP, LEVEL_RISE * vdd, vcm, pcm)
    # time averages over the window, as memory.sp's meas avg takes them: the run's steps are not uniform
    window = (time >= MEMORY_WINDOW[0]) & (time <= MEMORY_WINDOW[1])
    sourced = [float(np.trapezoid(vector(columns, f"source_{k}", path)[window], time[window])
                     / np.trapezoid(vector(columns, f"source_ref_{k}", path)[window], time[window]))
               for k in (2, 3)]

    path = folder / "transfer.dat"
    scale, columns = read_wrdata(path)
    vos0, vos1, vos2 = offset_polynomial(vector(columns, "v(inp2)", path), vector(columns, "v(out2)", path), vdd, gm, rout)

    simulate(folder, "modes.sp", ["modes.txt"])
    modes = read_modes(folder / "modes.txt")
    _, rbias = bias_pin(vdd, modes["v_bias"])
    parameters = {
        "vos0": vos0, "vos1": vos1, "vos2": vos2, "fp2": fp2, "ve2": ve2,
        "i3": i3, "gx3": gx3, "kx3": kx3, "ix3": ix3, "ix3n": ix3n, "vx": vx, "c3": c3, "v3": v3, "nvt3": nvt3,
        "fw": fw, "vcm": vcm, "pcm": pcm, "tfall": tfall, "trise": trise, "qpu": 1.0,
        "r17": r17, "vbody": vbody, "ipu": ipu, "gpu": gpu, "kpu": kpu, "rout": rout,
        **mode_currents(modes, vdd),
        "ileak_stb": modes["i_leak_standby"], "ileak_off": modes["i_leak_off"],
        "rbias": rbias,
    }

    # the pull-up's share of the bias memory: the model's sourced current after the same falls,
    # at trial powers, against the transistors'
    write_parameters(folder, parameters, os.environ["SIGNOFF_CORNER"])
    (folder / "memory.txt").unlink(missing_ok=True)
    simulate(folder, "memory.sp", ["memory.txt"])
    trials = read_memory(folder / "memory.txt")
    qpu, misfit_pullup, fitted = pullup_memory(trials[:, 0], trials[:, [1, 2]] / trials[:, [3, 4]], sourced)
    parameters["qpu"] = qpu

    fits = {"fit_up_pct": 100 * misfit_up, "fit_down_pct": 100 * misfit_down, "fit_x3_pct": 100 * misfit_diode,
            "fit_step_mv": 1e3 * misfit_step, "fit_fade_mv": 1e3 * misfit_fade, "fit_memory": misfit_memory,
            "fit_memory_pullup": misfit_pullup, "qpu_fitted": float(fitted), "gm_ac_us": 1e6 * gm}
    return parameters, fits, modes


def write_parameters(folder, parameters, corner):
    cards = " ".join(f"{name}={value:.6e}" for name, value in parameters.items())
    (folder / "model_parameters.spice").write_text(
        f"* {corner}, written by benches/model.py from the block runs at this corner\n"
        f".model ataslewbuffer_model ataslewbuffer_va {cards}\n")
    lines = ["parameter,value"] + [f"{name},{value:.6e}" for name, value in parameters.items()]
    (folder / "parameters.csv").write_text("\n".join(lines) + "\n")


# COMPARISON

def compare(folder, vdd, transistor_modes):
    figures = {}

    simulate(folder, "step.sp", ["step.dat"])
    path = folder / "step.dat"
    scale, columns = read_wrdata(path)
    time = columns[scale]
    for load, suffix in LOADS:
        transistors = slews(time, vector(columns, f"v(out{suffix})", path), [RISE, FALL])
        model = slews(time, vector(columns, f"v(outm{suffix})", path), [RISE, FALL])
        name = f"_{load}" if suffix else ""
        figures[f"slew_rise{name}_vpms"] = transistors.rise * 1e-3
        figures[f"slew_rise{name}_model_vpms"] = model.rise * 1e-3
        figures[f"slew_rise{name}_error_pct"] = 100 * abs(model.rise / transistors.rise - 1)
        figures[f"slew_fall{name}_vpms"] = transistors.fall * 1e-3
        figures[f"slew_fall{name}_model_vpms"] = model.fall * 1e-3
        figures[f"slew_fall{name}_error_pct"] = 100 * abs(model.fall / transistors.fall - 1)
    figures["slew_load_error_pct"] = max(figures[f"slew_{edge}_{load}_error_pct"]
                                         for edge in ("rise", "fall") for load in ("4n7", "22n"))
    for owner, prefix in (("", "out4"), ("_model", "outm4")):
        signal = vector(columns, f"v({prefix})", path)
        figures[f"overshoot_4n7{owner}_mv"] = 1e3 * max(overshoot(time, signal, *RISE), overshoot(time, signal, *FALL))

    simulate(folder, "loop.sp", ["loop.dat"])
    path = folder / "loop.dat"
    scale, columns = read_wrdata(path)
    frequency = columns[scale]
    ugf, margin = crossover(frequency, vector(columns, "loop_mag", path), vector(columns, "loop_phase", path))
    ugf_model, margin_model = crossover(frequency, vector(columns, "loop_mag_model", path),
                                        vector(columns, "loop_phase_model", path))
    figures.update(ugf_khz=ugf * 1e-3, ugf_model_khz=ugf_model * 1e-3,
                   pm_deg=margin, pm_model_deg=margin_model)

    (folder / "modes.txt").rename(folder / "modes_transistors.txt")
    simulate(folder, "modes_model.sp", ["modes.txt"])
    model_modes = read_modes(folder / "modes.txt")
    (folder / "modes.txt").rename(folder / "modes_model.txt")
    for suffix, modes in (("", transistor_modes), ("_model", model_modes)):
        currents = mode_currents(modes, vdd)
        pin, _ = bias_pin(vdd, modes["v_bias"])
        figures[f"iq{suffix}_ua"] = 1e6 * (currents["iq"] + pin)
        figures[f"standby{suffix}_ua"] = -1e6 * modes["i_standby"]
        figures[f"off{suffix}_na"] = -1e9 * modes["i_off"]

    simulate(folder, "thd.sp", ["thd.dat"])
    path = folder / "thd.dat"
    scale, columns = read_wrdata(path)
    figures["thd_pct"] = thd(columns[scale], vector(columns, "v(out)", path), THD_FREQUENCY)
    figures["thd_input_pct"] = thd(columns[scale], vector(columns, "v(inp)", path), THD_FREQUENCY)
    figures["thd_transistors_pct"] = thd(columns[scale], vector(columns, "v(outt)", path), THD_FREQUENCY)
    figures["thd_agreement"] = thd_agreement(figures["thd_pct"], figures["thd_transistors_pct"])
    return figures


def link_inputs(folder):
    """The decks include header.spice and cells.spice from the run folder."""
    for variable, name in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")):
        source = Path(os.environ[variable]).resolve()
        target = folder / name
        if target.resolve() != source:
            target.unlink(missing_ok=True)
            target.symlink_to(source)


def main():
    def body():
        for variable in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
            if variable not in os.environ:
                raise MeasureError(f"{variable} is not set; run this testbench through signoff")
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        link_inputs(folder)

        # the model is compiled afresh in every run folder
        compiled = subprocess.run(["openvaf", str(SOURCE), "-o", str(folder / "ataslewbuffer.osdi")],
                                  capture_output=True, text=True)
        if compiled.returncode != 0:
            raise MeasureError(f"openvaf failed:\n{compiled.stdout}{compiled.stderr}")

        parameters, fits, modes = characterise(folder, vdd)
        write_parameters(folder, parameters, os.environ["SIGNOFF_CORNER"])
        figures = compare(folder, vdd, modes)
        figures.update(fits)
        figures.update({f"param_{name}": value for name, value in parameters.items()})
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
        return figures

    return run("model", body)


if __name__ == "__main__":
    sys.exit(main())
