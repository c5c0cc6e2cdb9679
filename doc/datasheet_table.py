import argparse
import csv
import itertools
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HOLD_DROOP = 10e-3   # V, the droop that ends a hold
HOLD_LOAD = 10e-9    # F, the line of the hold figures
HOLD_TEMPERATURES = (0, 70)  # C, the runs of the hold table

# WORDING OF THE ROWS
# row name: (quantity, condition); the load of a row run at several loads is added to the condition
WORDING = {
    "iq": ("Quiescent supply current", "active, tt, 0.5 V, 0 to 70 C"),
    "iq_schematic": ("Quiescent supply current", "active, tt, 0.5 V, 0 to 70 C"),
    "slew": ("Slew rate, smaller of rise and fall", "200 mVpp step at mid-supply, 10 nF"),
    "gain_error": ("Gain error, magnitude", "input 30 to 70 % of vdd, through 100 kohm"),
    "offset": ("Input offset, mean and 3 sigma", "mismatch, 30 samples, tt, 0.45 and 0.55 V, 0 to 70 C"),
    "noise": ("Input noise density", "1 kHz, tt, 0.45 to 0.55 V, 0 to 70 C"),
    "phase_margin": ("Phase margin", "no load current"),
    "startup": ("Output error after start-up", "5 ms after a 100 us supply ramp, 22 nF"),
    "function_tt": ("Settled tracking error", "steps over 30 to 70 % of vdd, 10 nF, tt"),
    "function": ("Settled tracking error", "steps over 30 to 70 % of vdd, 10 nF"),
    "model_slew": ("Rising-slew error of the model", "Verilog-A model against transistors, 10 nF"),
    "psrr": ("DC power-supply rejection", "unity gain"),
    "thd": ("THD of the model", "200 mVpp at 500 Hz, 10 nF"),
    "pm_source_1u": ("Phase margin", "1 uA sourced"),
    "pm_sink_1u": ("Phase margin", "1 uA sunk"),
    "pullup_m14": ("Peak current of M14", "rising 200 mV step, 10 nF"),
    "enhancer_rest": ("Rest current of the enhancer, mean and 3 sigma", "mismatch, 30 samples, tt, 27 C"),
    "enhancer_load": ("Enhancer current, 1 uA sourced over rest", "M20"),
    "off_supply": ("Supply current in off", "line held, input 100 mV from it, tt"),
    "wake_glitch": ("Wake glitch", "held 4.7 nF line"),
    "pm_window": ("Phase margin, least over the input window", "input 30, 50 and 70 % of vdd, no load current"),
    "iq_window": ("Quiescent supply current", "active, input 30 to 70 % of vdd, tt, 0.5 V, 0 to 70 C"),
    "function_temperature": ("Settled tracking error", "steps over 30 to 70 % of vdd, 10 nF, 0 and 70 C"),
    "offset_nominal_supply": ("Input offset, mean and 3 sigma", "mismatch, 30 samples, tt, 0.5 V, 0 to 70 C"),
    "thd_transistors": ("THD of the transistors", "200 mVpp at 500 Hz, 10 nF"),
    "model_fall": ("Falling-slew error of the model", "Verilog-A model against transistors, 10 nF"),
    "model_load_slew": ("Slew error of the model, largest", "Verilog-A model against transistors, rise and fall, 4.7 and 22 nF"),
    "model_thd_agreement": ("THD agreement of the model", "model's THD error over 25 % of the transistors' THD, or over 0.1 % under 0.4 %"),
}

# PRINTED FIGURES
# bench: [(figure, quantity, condition, unit)]. A figure that a row already holds at every corner
# and load is left out.
PRINTED = {
    "function": [
        ("standby_ua", "Supply current in standby", "line held, input 100 mV from it", "uA"),
        ("off_supply_na", "Supply current in off", "line held, input 100 mV from it", "nA"),
        ("standby_droop_mv", "Standby droop", "4.7 nF, input on the line, first 2 ms", "mV"),
        ("standby_drift_mv", "Drift of a released line in standby", "4.7 nF, 4 ms, input on and 100 mV from it", "mV"),
        ("off_drift_mv", "Drift of a released line in off", "4.7 nF, 4.5 ms, input 100 mV from it", "mV"),
        ("standby_leak_up_na", "Output current in standby", "line held, input 100 mV above", "nA"),
        ("standby_leak_down_na", "Output current in standby", "line held, input 100 mV below", "nA"),
        ("off_leak_up_na", "Output current in off", "line held, input 100 mV above", "nA"),
        ("off_leak_down_na", "Output current in off", "line held, input 100 mV below", "nA"),
        ("wake_glitch_mv", "Wake glitch", "held 4.7 nF line", "mV"),
    ],
    "loop_gain": [
        ("pm_source_1u_deg", "Phase margin", "1 uA sourced", "deg"),
        ("pm_sink_1u_deg", "Phase margin", "1 uA sunk", "deg"),
        ("pm_source_3u_deg", "Phase margin", "3 uA sourced", "deg"),
        ("pm_sink_3u_deg", "Phase margin", "3 uA sunk", "deg"),
    ],
}

HEADER = ["Quantity", "Condition", "Min", "Typ (tt)", "Max", "Unit", "Limit", "Netlist"]


class DatasheetError(Exception):
    pass


# CONFIGURATION

def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no configuration at {path}")
    with path.open("rb") as stream:
        try:
            return tomllib.load(stream)
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from error


def read_config(path, root=ROOT):
    """Corners, benches, rows and the label of the configured netlist, with every include."""
    merged = {"corner": [], "bench": [], "spec": [], "cell": []}

    # included files first, so the specification's rows come ahead of the project's
    def load(source):
        data = read_toml(source)
        if "include" in data:
            load(root / data["include"])
        for key in merged:
            merged[key] += data.get(key, [])

    load(Path(path))

    corners = {corner["name"]: corner for corner in merged["corner"]}
    if "tt" not in corners:
        raise DatasheetError(f"{path} has no corner tt, so there is no typical value")

    top = Path(path).stem
    netlist = "schematic"
    for cell in merged["cell"]:
        if cell["name"] == top and "layout" in cell:
            parasitics = cell.get("parasitics", "")
            netlist = "extracted, C only" if parasitics == "c" else f"extracted, {parasitics or 'no'} parasitics"
    return {
        "corners": corners,
        "benches": {bench["name"] for bench in merged["bench"]},
        "rows": merged["spec"],
        "netlist": netlist,
    }


# RECORD

def parse_where(where, context):
    """'tt cload=4.7n, 3sigma of 30 samples' -> ('tt', (('cload', '4.7n'),))."""
    head = where.split(",")[0].split()
    if not head:
        raise DatasheetError(f"{context}: no corner in {where!r}")
    at = []
    for token in head[1:]:
        key, equals, value = token.partition("=")
        if not equals or not key or not value:
            raise DatasheetError(f"{context}: cannot read {token!r} in {where!r}")
        at.append((key, value))
    return head[0], tuple(sorted(at))


def finite(text, context):
    """A finite float, or an error that names where the text came from."""
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{context} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{context} is {text!r}, not finite")
    return value


def read_values(path):
    """values.csv as {row: [(corner, at, value, unit, netlist)]}."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no record at {path}; run signoff first")
    values = {}
    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}:1: header is not row,where,value,unit,netlist")
    for line_number, fields in enumerate(lines[1:], start=2):
        context = f"{path}:{line_number}"
        if len(fields) != 5:
            raise DatasheetError(f"{context}: {len(fields)} fields, expected 5: {fields}")
        row, where, text, unit, netlist = fields
        value = finite(text, f"{context}: value")
        if netlist not in ("configured", "schematic"):
            raise DatasheetError(f"{context}: unknown netlist {netlist!r}")
        corner, at = parse_where(where, context)
        values.setdefault(row, []).append((corner, at, value, unit, netlist))
    return values


FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")


def read_log(path, names):
    """The figures that a run printed as 'name = number', each exactly once."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no log at {path}")
    found = {}
    for line_number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = FIGURE_LINE.match(line)
        if match is None:
            if line.split(" ", 1)[0] in names:
                raise DatasheetError(f"{path}:{line_number}: cannot read {line!r}")
            continue
        name, text = match.groups()
        if name not in names:
            continue
        value = finite(text, f"{path}:{line_number}: {name}")
        if name in found:
            raise DatasheetError(f"{path}:{line_number}: {name} printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{path}: no line for {', '.join(missing)}")
    return found


def parse_run(folder, corners):
    """'ss_cold_cload_4.7n' -> ('ss_cold', (('cload', '4.7n'),))."""
    for corner in sorted(corners, key=len, reverse=True):
        if folder == corner or folder.startswith(corner + "_"):
            rest = folder[len(corner) + 1:].split("_") if folder != corner else []
            if len(rest) % 2:
                break
            return corner, tuple(sorted(zip(rest[::2], rest[1::2])))
    raise DatasheetError(f"run folder {folder!r} does not start with a corner of {sorted(corners)}")


def read_runs(folder, names, corners):
    """Every run of one bench: {(corner, at): {name: value}}, with each corner at every load."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"no runs at {folder}")
    runs = {}
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        runs[parse_run(run.name, corners)] = read_log(run / "run.log", names)
    points = {at for _, at in runs}
    for corner, at in itertools.product(corners, sorted(points)):
        if (corner, at) not in runs:
            raise DatasheetError(f"{folder}: no run at {describe(corner, at)}")
    return runs


# SUMMARY

def describe(corner, at):
    return " ".join([corner] + [f"{key}={value}" for key, value in at])


def same(first, second):
    try:
        return float(first) == float(second)
    except (TypeError, ValueError):
        return str(first) == str(second)


def row_corners(row, corners):
    # mismatch samples run at the typical corner alone unless the row names its corners
    if "corners" in row:
        return row["corners"]
    return ["tt"] if "samples" in row else list(corners)


def expected_points(row, corners):
    names = row_corners(row, corners)
    keys = sorted(row.get("at", {}))
    lists = [row["at"][key] if isinstance(row["at"][key], list) else [row["at"][key]] for key in keys]
    return [(corner, tuple(zip(keys, map(str, combination))))
            for corner in names for combination in itertools.product(*lists)]


def summarise(entries, nominal):
    """(min, typical, max) of [(corner, at, value)]; typical is the tt run at the nominal point,
    or the mean of its pair of values for a 3 sigma row, or a reason when there is none."""
    values = [value for _, _, value in entries]
    typical = [value for corner, at, value in entries
               if corner == "tt" and all(same(value_at, nominal.get(key)) for key, value_at in at)]
    if len(typical) == 1:
        middle = typical[0]
    elif len(typical) == 2:
        middle = sum(typical) / 2
    elif not any(corner == "tt" for corner, _, _ in entries):
        middle = "no tt run"
    else:
        offered = {}
        for _, at, _ in entries:
            for key, value in at:
                offered.setdefault(key, []).append(value)
        missing = [key for key, choices in sorted(offered.items())
                   if not any(same(choice, nominal.get(key)) for choice in choices)]
        middle = "no run at " + " and ".join(f"{key}={nominal.get(key)}" for key in missing)
    return min(values), middle, max(values)


def number(value):
    if isinstance(value, str):
        return value
    if value == 0:
        return "0"
    digits = max(0, 2 - math.floor(math.log10(abs(value))))
    text = f"{value:.{digits}f}"
    return "0" if float(text) == 0 else text


def spice_number(text):
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    try:
        if text[-1:] in scale:
            return float(text[:-1]) * scale[text[-1]]
        return float(text)
    except ValueError:
        return math.inf


def point_text(key, value):
    """'cload', '4.7n' -> '4.7 nF'; 'temp', '70' -> '70 C'; 'vdd', '0.45' -> '0.45 V'."""
    if key == "cload":
        return load_text(value)
    units = {"temp": "C", "vdd": "V"}
    if key not in units:
        raise DatasheetError(f"no wording for a run at {key}={value}")
    return f"{spice_number(value):g} {units[key]}"


def load_text(value):
    return value[:-1] + " nF" if value.endswith("n") else value


def limit_text(row):
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "min" in row:
        text = f"at least {row['min']:g}"
    elif "max" in row:
        text = f"at most {row['max']:g}"
    else:
        text = "none"
    if row.get("stretch"):
        text += ", stretch"
    if "project target" in row.get("about", ""):
        text += ", project target"
    return text


def nominal_point(corner):
    return {"temp": corner["temp"], "vdd": corner["vdd"]}


def row_lines(row, config, values):
    """Table lines of one row, one for each load where the row is run at several."""
    name = row["name"]
    quantity, condition = WORDING.get(name, (row.get("about", name), ""))
    unit = row.get("unit", "") or "-"
    bench = row["figure"].split(".")[0]
    corners = config["corners"]
    if name not in values:
        if bench not in config["benches"]:
            netlist = "model" if bench == "model" else config["netlist"]
            return [[quantity, condition or "-", "not built", "not built", "not built", unit, limit_text(row),
                     netlist]]
        raise DatasheetError(f"row {name} has no value in the record, though bench {bench} is configured")

    entries = values[name]
    pairs = row.get("statistic") == "3sigma"
    for corner, at in expected_points(row, corners):
        count = sum(1 for entry in entries if entry[0] == corner and all(
            any(key == k and same(value, v) for k, v in entry[1]) for key, value in at))
        wanted = 2 if pairs else 1
        if count != wanted:
            raise DatasheetError(f"row {name} has {count} values at {describe(corner, at)}, expected {wanted}")
    labels = {entry[4] for entry in entries}
    if len(labels) != 1:
        raise DatasheetError(f"row {name} mixes netlists {sorted(labels)}")
    netlist = "model" if bench == "model" else config["netlist"] if labels == {"configured"} else "schematic"

    loads = [str(load) for load in row.get("at", {}).get("cload", [])]
    groups = [(load, [entry for entry in entries if any(k == "cload" and same(v, load) for k, v in entry[1])])
              for load in loads] or [(None, entries)]
    lines = []
    for load, group in groups:
        nominal = nominal_point(corners["tt"])
        if load is not None:
            nominal["cload"] = load
        low, middle, high = summarise([(corner, at, value) for corner, at, value, _, _ in group], nominal)
        text = ", ".join(part for part in (condition, load_text(load) if load else "") if part)
        if row_corners(row, corners) not in (["tt"], list(corners)):
            text += (", " if text else "") + " and ".join(row_corners(row, corners))
        lines.append([quantity, text or "-", number(low), number(middle), number(high), unit,
                      limit_text(row), netlist])
    return lines


def held_by_row(bench, figure, at, rows, corners):
    """A printed figure is left out where a row holds it at every corner and at this load."""
    for row in rows:
        if row["figure"] != f"{bench}.{figure}" or row_corners(row, corners) != list(corners):
            continue
        points = {point for _, point in expected_points(row, corners)}
        if at in points:
            return True
    return False


def printed_lines(record, config):
    corners = config["corners"]
    lines, runs_by_bench = [], {}
    for bench, figures in PRINTED.items():
        runs = read_runs(Path(record) / "spec" / bench, [figure for figure, *_ in figures], corners)
        runs_by_bench[bench] = runs
        points = sorted({at for _, at in runs}, key=lambda at: [(key, spice_number(value)) for key, value in at])
        for figure, quantity, condition, unit in figures:
            for at in points:
                if held_by_row(bench, figure, at, config["rows"], corners):
                    continue
                entries = [(corner, at, runs[(corner, at)][figure]) for corner in corners]
                nominal = nominal_point(corners["tt"])
                nominal.update(dict(at))
                low, middle, high = summarise(entries, nominal)
                text = ", ".join([condition] + [point_text(key, value) for key, value in at])
                lines.append([quantity, text, number(low), number(middle), number(high), unit,
                              "printed only", config["netlist"]])
    return lines, runs_by_bench


def hold_lines(runs, corners):
    """Hold of a released line at 0 and 70 C at every corner: leakage, the hold time of a 10 nF
    line for a 10 mV droop from the larger leakage of each mode, and the drift of the 4.7 nF line."""
    lines = []
    for corner in corners:
        for temperature in HOLD_TEMPERATURES:
            found = [figures for (name, at), figures in runs.items()
                     if name == corner and len(at) == 1 and at[0][0] == "temp" and same(at[0][1], temperature)]
            if len(found) != 1:
                raise DatasheetError(f"function: {len(found)} runs at {corner} and {temperature} C, expected 1")
            figures = found[0]
            cells = [corner, str(temperature)]
            for mode in ("standby", "off"):
                leak = max(abs(figures[f"{mode}_leak_up_na"]), abs(figures[f"{mode}_leak_down_na"])) * 1e-9
                hold = HOLD_LOAD * HOLD_DROOP / leak if leak > 0 else math.inf
                cells += [number(leak * 1e9), number(hold * 1e3)]
            cells += [number(figures["standby_drift_mv"]), number(figures["off_drift_mv"])]
            lines.append(cells)
    return lines


def markdown(header, lines):
    # a bar inside a cell (|Vgs|) would split the cell, so it is escaped
    rows = [header, ["---"] * len(header)] + lines
    return ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in cells) + " |" for cells in rows]


# DOCUMENT

def replace_block(text, name, lines):
    """Replace the lines between '<!-- NAME: written by ...' and '<!-- end of NAME -->'."""
    document = text.splitlines()
    starts = [i for i, line in enumerate(document) if line.startswith(f"<!-- {name}: written by")]
    ends = [i for i, line in enumerate(document) if line.strip() == f"<!-- end of {name} -->"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise DatasheetError(f"expected one '<!-- {name}: written by' line and one '<!-- end of {name} -->' "
                             f"after it, found {len(starts)} and {len(ends)}")
    document[starts[0] + 1:ends[0]] = [""] + lines + [""]
    return "\n".join(document) + "\n"


def write_datasheet(config_path, record, document, root=ROOT):
    config = read_config(config_path, root)
    values = read_values(Path(record) / "spec" / "values.csv")
    known = {row["name"] for row in config["rows"]}
    stray = sorted(set(values) - known)
    if stray:
        raise DatasheetError(f"the record has rows that the configuration lacks: {', '.join(stray)}")

    lines = [line for row in config["rows"] for line in row_lines(row, config, values)]
    printed, runs = printed_lines(record, config)
    command = f"signoff run {Path(config_path).as_posix()}"
    if config["netlist"] == "extracted, C only":
        netlist = ("The netlist is the extracted layout of `make layout`, capacitance only, except the rows "
                   "held on the schematic copy.")
    else:
        netlist = f"The configured netlist is {config['netlist']}."
    tt = config["corners"]["tt"]
    intro = [
        f"Every figure comes from `{command}`, read from its record (`spec/values.csv`) and from the logs "
        f"of the {' and '.join(PRINTED)} runs. {netlist} Min and Max are taken over the corners "
        f"{', '.join(config['corners'])} and over every temperature, supply or mismatch bound that the "
        f"condition names. Typ is the tt run at {tt['temp']} C, {tt['vdd']} V and the load named, and the "
        f"mean for a mean and 3 sigma row.",
        "",
    ]
    hold_header = ["Corner", "Temperature (C)", "Standby leakage (nA)", "Standby hold (ms)", "Off leakage (nA)",
                   "Off hold (ms)", "Standby drift, 4.7 nF (mV)", "Off drift, 4.7 nF (mV)"]

    path = Path(document)
    if not path.is_file():
        raise DatasheetError(f"no datasheet at {path}")
    text = replace_block(path.read_text(), "table", intro + markdown(HEADER, lines + printed))
    text = replace_block(text, "hold", markdown(hold_header, hold_lines(runs["function"], config["corners"])))
    path.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the electrical characteristics into the datasheet.")
    parser.add_argument("--config", default="signoff/ataslewbuffer.toml")
    parser.add_argument("--record", default="build/signoff/ataslewbuffer")
    parser.add_argument("--doc", default="doc/datasheet.md")
    arguments = parser.parse_args(argv)
    try:
        write_datasheet(arguments.config, arguments.record, arguments.doc, Path.cwd())
    except DatasheetError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    print(f"datasheet_table: wrote {arguments.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
