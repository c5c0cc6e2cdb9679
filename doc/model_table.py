import csv
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
RECORD = Path("build/signoff/ataslewbuffer/spec/model")
UNITS = {
    "gm": ("uA/V", 1e6), "vos0": ("mV", 1e3), "vos1": ("mV/V", 1e3), "vos2": ("mV/V2", 1e3),
    "ipu": ("uA", 1e6), "kpu": ("uA/V2", 1e6), "ipd": ("uA", 1e6), "kpd": ("uA/V2", 1e6),
    "fp2": ("kHz", 1e-3), "rout": ("kohm", 1e-3), "iq": ("uA", 1e6), "istb": ("uA", 1e6),
    "ioff": ("nA", 1e9), "ileak_stb": ("nA", 1e9), "ileak_off": ("nA", 1e9), "rbias": ("Mohm", 1e-6),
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


def main():
    sets = {corner: read(corner) for corner in CORNERS}
    lines = [
        "# Model parameters",
        "",
        "Written by doc/model_table.py (`make model-table`) from the parameter sets that the testbench",
        "`model` wrote in the run `signoff run signoff/ataslewbuffer.toml`, on the extracted layout.",
        "The pull-down does not saturate within the sweep, so ipd is the fitted limit beyond the",
        "largest sunk current seen. The leakage currents are positive into the line.",
        "",
        "| parameter | unit | " + " | ".join(CORNERS) + " |",
        "|---|---|" + "---|" * len(CORNERS),
    ]
    for name, (unit, scale) in UNITS.items():
        cells = " | ".join(f"{sets[corner][name] * scale:.4g}" for corner in CORNERS)
        lines.append(f"| {name} | {unit} | {cells} |")
    Path("doc/model_parameters.md").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
