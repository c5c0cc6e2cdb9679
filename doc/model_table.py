import csv
import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
RECORD = Path("build/signoff/ataslewbuffer/spec/model")
UNITS = {
    "vos0": ("mV", 1e3), "vos1": ("mV/V", 1e3), "vos2": ("mV/V2", 1e3), "fp2": ("kHz", 1e-3), "ve2": ("mV", 1e3),
    "i3": ("nA", 1e9), "gx3": ("uA/V", 1e6), "kx3": ("uA/V2", 1e6), "ix3": ("uA", 1e6), "ix3n": ("nA", 1e9),
    "vx": ("mV", 1e3), "c3": ("pF", 1e12), "v3": ("mV", 1e3), "nvt3": ("mV", 1e3), "fw": ("kHz", 1e-3),
    "vcm": ("mV", 1e3), "pcm": ("", 1), "tfall": ("us", 1e6), "trise": ("us", 1e6), "qpu": ("", 1),
    "r17": ("", 1), "vbody": ("mV", 1e3), "ipu": ("uA", 1e6), "gpu": ("uA/V", 1e6), "kpu": ("uA/V2", 1e6),
    "rout": ("kohm", 1e-3), "iq": ("uA", 1e6), "istb": ("uA", 1e6), "ioff": ("nA", 1e9),
    "ileak_stb": ("nA", 1e9), "ileak_off": ("nA", 1e9), "rbias": ("Mohm", 1e-6),
}


def read(corner):
    path = RECORD / corner / "parameters.csv"
    if not path.is_file():
        sys.exit(f"model_table: {path} is missing; run signoff run signoff/ataslewbuffer.toml first")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != ["parameter", "value"]:
        sys.exit(f"model_table: {path} has no parameter,value header")
    values = {}
    for row in rows[1:]:
        if len(row) != 2 or row[0] not in UNITS:
            sys.exit(f"model_table: {path}: unexpected line {row}")
        try:
            values[row[0]] = float(row[1])
        except ValueError:
            sys.exit(f"model_table: {path}: {row[1]} is not a number")
    missing = set(UNITS) - set(values)
    if missing:
        sys.exit(f"model_table: {path}: no {', '.join(sorted(missing))}")
    return values


# VALIDITY
# case: (transistors' figure, model's figure, error figure or None, unit)
CASES = [
    ("rising slew, 4.7 nF", "slew_rise_4n7_vpms", "slew_rise_4n7_model_vpms", "slew_rise_4n7_error_pct", "V/ms"),
    ("rising slew, 10 nF (fitted case)", "slew_rise_vpms", "slew_rise_model_vpms", "slew_rise_error_pct", "V/ms"),
    ("rising slew, 22 nF", "slew_rise_22n_vpms", "slew_rise_22n_model_vpms", "slew_rise_22n_error_pct", "V/ms"),
    ("falling slew, 4.7 nF", "slew_fall_4n7_vpms", "slew_fall_4n7_model_vpms", "slew_fall_4n7_error_pct", "V/ms"),
    ("falling slew, 10 nF", "slew_fall_vpms", "slew_fall_model_vpms", "slew_fall_error_pct", "V/ms"),
    ("falling slew, 22 nF", "slew_fall_22n_vpms", "slew_fall_22n_model_vpms", "slew_fall_22n_error_pct", "V/ms"),
    ("overshoot, 4.7 nF", "overshoot_4n7_mv", "overshoot_4n7_model_mv", None, "mV"),
    ("unity-gain frequency, 10 nF", "ugf_khz", "ugf_model_khz", None, "kHz"),
    ("phase margin, 10 nF", "pm_deg", "pm_model_deg", None, "deg"),
    ("THD, 200 mVpp at 500 Hz, 10 nF", "thd_transistors_pct", "thd_pct", None, "%"),
    ("supply current at rest", "iq_ua", "iq_model_ua", None, "uA"),
]
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")


def figures(corner):
    """The figures that the model testbench printed at one corner, as 'name = number'."""
    path = RECORD / corner / "command.log"
    if not path.is_file():
        sys.exit(f"model_table: {path} is missing; run signoff run signoff/ataslewbuffer.toml first")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                sys.exit(f"model_table: {path}: {line!r} is not a number")
    wanted = {name for case in CASES for name in case[1:4] if name} | {"thd_agreement"}
    missing = wanted - set(found)
    if missing:
        sys.exit(f"model_table: {path}: no {', '.join(sorted(missing))}")
    return found


def validity_lines():
    runs = {corner: figures(corner) for corner in CORNERS}
    lines = ["| case | unit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for case, transistors, model, error, unit in CASES:
        cells = []
        for corner in CORNERS:
            run = runs[corner]
            cell = f"{run[transistors]:.3g} / {run[model]:.3g}"
            if error:
                cell += f" ({run[error]:.1f} %)"
            elif case.startswith("THD"):
                cell += f" ({run['thd_agreement']:.2f})"
            cells.append(cell)
        lines.append(f"| {case} | {unit} | " + " | ".join(cells) + " |")
    return lines


def write_validity(path=Path("doc/datasheet.md")):
    """Replace the lines between '<!-- validity: written by' and '<!-- end of validity -->'."""
    document = path.read_text().splitlines()
    starts = [i for i, line in enumerate(document) if line.startswith("<!-- validity: written by")]
    ends = [i for i, line in enumerate(document) if line.strip() == "<!-- end of validity -->"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        sys.exit(f"model_table: {path} needs one validity block")
    document[starts[0] + 1:ends[0]] = [""] + validity_lines() + [""]
    path.write_text("\n".join(document) + "\n")


def main():
    sets = {corner: read(corner) for corner in CORNERS}
    lines = [
        "# Model parameters",
        "",
        "Written by doc/model_table.py (`make model-table`) from the parameter sets that the testbench",
        "`model` wrote in the run `signoff run signoff/ataslewbuffer.toml`, on the extracted layout.",
        "The names are those of models/ataslewbuffer.va, where each parameter's comment says what it",
        "stands for. The leakage currents are positive into the line.",
        "",
        "| parameter | unit | " + " | ".join(CORNERS) + " |",
        "|---|---|" + "---|" * len(CORNERS),
    ]
    for name, (unit, scale) in UNITS.items():
        cells = " | ".join(f"{sets[corner][name] * scale:.4g}" for corner in CORNERS)
        lines.append(f"| {name} | {unit} | {cells} |")
    Path("doc/model_parameters.md").write_text("\n".join(lines) + "\n")
    write_validity()


if __name__ == "__main__":
    main()
