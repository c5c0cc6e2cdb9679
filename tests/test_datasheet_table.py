import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

from datasheet_table import (DatasheetError, main, markdown, parse_run, read_log, read_values,  # noqa: E402
                             replace_block, summarise)

FUNCTION = ["standby_ua", "off_supply_na", "standby_leak_up_na", "standby_leak_down_na"]


@pytest.fixture
def tree(cases, tmp_path):
    """A copy of the tiny record, configuration and datasheet, to damage at will."""
    shutil.copytree(cases / "datasheet", tmp_path / "datasheet")
    return tmp_path / "datasheet"


def run(tree):
    return main(["--config", str(tree / "buffer.toml"), "--record", str(tree / "record"),
                 "--doc", str(tree / "datasheet.md")])


def table(tree):
    """{(quantity, condition): cells} of the written table."""
    lines = {}
    for line in (tree / "datasheet.md").read_text().splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if line.startswith("|") and len(cells) == 8:
            lines[(cells[0], cells[1])] = cells[2:]
    return lines


# KNOWN ANSWER

def test_values(cases):
    values = read_values(cases / "datasheet" / "record" / "spec" / "values.csv")
    assert values["slew"] == [("tt", (), 1.7, "V/ms", "configured"), ("ss_cold", (), 0.9, "V/ms", "configured")]
    assert values["phase_margin"][3][:3] == ("ss_cold", (("cload", "22n"),), 80.0)


def test_log(cases):
    figures = read_log(cases / "datasheet" / "record" / "spec" / "function" / "tt" / "run.log", FUNCTION)
    assert figures == {"standby_ua": 2.3, "off_supply_na": 400.0,
                       "standby_leak_up_na": 4.0, "standby_leak_down_na": -5.0}


def test_run_folder():
    corners = ["tt", "ss_cold"]
    assert parse_run("ss_cold_cload_4.7n", corners) == ("ss_cold", (("cload", "4.7n"),))
    assert parse_run("tt", corners) == ("tt", ())


def test_whole_table(tree, capsys):
    assert run(tree) == 0
    lines = table(tree)
    assert lines[("Slew rate, smaller of rise and fall", "200 mVpp step at mid-supply, 10 nF")][:5] == \
        ["0.900", "1.70", "1.70", "V/ms", "at least 0.5"]
    assert lines[("Quiescent supply current", "active, tt, 0.5 V, 0 to 70 C")][:3] == ["1.50", "2.00", "2.50"]
    # the mean of -4 and 8 mV
    assert lines[("Input offset, mean and 3 sigma", "mismatch, 30 samples, tt, 0.45 and 0.55 V, 0 to 70 C")][:3] == \
        ["-4.00", "2.00", "8.00"]
    assert lines[("Phase margin", "no load current, 4.7 nF")][:3] == ["60.0", "70.0", "70.0"]
    assert lines[("Phase margin", "no load current, 22 nF")][:3] == ["80.0", "85.0", "85.0"]
    assert lines[("Phase margin", "3 uA sourced, 22 nF")][:3] == ["28.0", "32.0", "32.0"]
    assert lines[("Wake glitch", "held 4.7 nF line")][4] == "at most 10, project target"
    assert lines[("Supply current in off", "line held, input 100 mV from it")][:3] == ["30.0", "400", "400"]
    assert lines[("Rising-slew error of the model", "Verilog-A model against transistors, 10 nF")][:3] == \
        ["not built"] * 3

    # the wake glitch row holds its figure at every corner, so it is printed again only at the
    # temperatures of the function_temperature runs, each named
    assert sorted(condition for quantity, condition in lines if quantity == "Wake glitch") == \
        ["held 4.7 nF line", "held 4.7 nF line, 0 C", "held 4.7 nF line, 70 C"]
    assert lines[("Wake glitch", "held 4.7 nF line, 70 C")][:3] == ["4.00", "5.00", "5.00"]

    text = (tree / "datasheet.md").read_text()
    assert "old table" not in text
    assert "Text between the tables stays." in text
    assert "signoff run " in text

    # 10 nF x 10 mV over 2 nA in standby and 1 nA in off at tt, 0 C, and over 80 and 60 nA at 70 C
    assert "| tt | 0 | 2.00 | 50.0 | 1.00 | 100 | 3.00 | 4.00 |" in text
    assert "| tt | 70 | 80.0 | 1.25 | 60.0 | 1.67 | 40.0 | 45.0 |" in text
    assert "| ss_cold | 0 | 0.500 | 200 | 0.200 | 500 | 2.00 | 2.50 |" in text
    assert "| ss_cold | 70 | 20.0 | 5.00 | 30.0 | 3.33 | 15.0 | 20.0 |" in text
    # the nominal runs are not hold lines
    assert "| tt | 5.00 |" not in text


def test_model_rows_when_built(tree):
    with (tree / "buffer.toml").open("a") as config:
        config.write('\n[[bench]]\nname = "model"\ndeck = "model.sp"\n')
    with (tree / "record" / "spec" / "values.csv").open("a") as values:
        values.write("model_slew,tt,-7.5,%,configured\nmodel_slew,ss_cold,12.0,%,configured\n")
    assert run(tree) == 0
    cells = table(tree)[("Rising-slew error of the model", "Verilog-A model against transistors, 10 nF")]
    assert cells[:3] == ["-7.50", "-7.50", "12.0"]
    assert cells[5] == "model"


# BOTH ORDERS

@pytest.mark.parametrize("tt, ss", [(2.0, 1.0), (1.0, 2.0)])
@pytest.mark.parametrize("reverse", [False, True])
def test_min_and_max(tt, ss, reverse):
    entries = [("tt", (), tt), ("ss_cold", (), ss)]
    entries = entries[::-1] if reverse else entries
    assert summarise(entries, {"temp": 27, "vdd": 0.5}) == (1.0, tt, 2.0)


def test_record_order(tree):
    values = tree / "record" / "spec" / "values.csv"
    header, *lines = values.read_text().splitlines()
    values.write_text("\n".join([header] + lines[::-1]) + "\n")
    assert run(tree) == 0
    assert table(tree)[("Phase margin", "no load current, 4.7 nF")][:3] == ["60.0", "70.0", "70.0"]


def test_no_typical_run():
    entries = [("tt", (("vdd", "0.45"),), 1.0), ("tt", (("vdd", "0.55"),), 2.0)]
    assert summarise(entries, {"temp": 27, "vdd": 0.5})[1] == "no run at vdd=0.5"


# MISSING OR GARBLED INPUT

def test_missing_record(tree, capsys):
    (tree / "record" / "spec" / "values.csv").unlink()
    assert run(tree) == 1
    assert "no record at" in capsys.readouterr().err


def test_missing_corner(tree, capsys):
    values = tree / "record" / "spec" / "values.csv"
    values.write_text("".join(line for line in values.open() if not line.startswith("slew,ss_cold")))
    assert run(tree) == 1
    assert "row slew has 0 values at ss_cold" in capsys.readouterr().err


def test_missing_run(tree, capsys):
    shutil.rmtree(tree / "record" / "spec" / "loop_gain" / "ss_cold_cload_22n")
    assert run(tree) == 1
    assert "no run at ss_cold cload=22n" in capsys.readouterr().err


def test_missing_figure(tree, capsys):
    log = tree / "record" / "spec" / "function" / "ss_cold" / "run.log"
    log.write_text("".join(line for line in log.open() if not line.startswith("off_leak_down_na")))
    assert run(tree) == 1
    assert "no line for off_leak_down_na" in capsys.readouterr().err


def test_model_configured_but_missing(tree, capsys):
    with (tree / "buffer.toml").open("a") as config:
        config.write('\n[[bench]]\nname = "model"\ndeck = "model.sp"\n')
    assert run(tree) == 1
    assert "row model_slew has no value in the record" in capsys.readouterr().err


def test_garbled_record(cases):
    with pytest.raises(DatasheetError, match=":3: 4 fields"):
        read_values(cases / "datasheet_garbled.csv")


def test_garbled_log(cases):
    with pytest.raises(DatasheetError, match=r"standby_ua is '2\.3x'"):
        read_log(cases / "datasheet_garbled.log", ["standby_ua"])


def test_truncated_log_line(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("standby_ua =\n")
    with pytest.raises(DatasheetError, match="cannot read"):
        read_log(log, ["standby_ua"])


def test_missing_marker(tree, capsys):
    document = tree / "datasheet.md"
    before = document.read_text().replace("<!-- end of table -->\n", "")
    document.write_text(before)
    assert run(tree) == 1
    assert "end of table" in capsys.readouterr().err
    assert document.read_text() == before


def test_marker_kept():
    text = replace_block("a\n<!-- table: written by x -->\nold\n<!-- end of table -->\nb\n", "table", ["new"])
    assert text == "a\n<!-- table: written by x -->\n\nnew\n\n<!-- end of table -->\nb\n"


def test_bar_in_a_cell_is_escaped():
    lines = markdown(["Row", "Worst"], [["|Vgs| of MR", "43.3"]])
    assert lines[2] == "| \\|Vgs\\| of MR | 43.3 |"
    assert len(lines[2].replace("\\|", "").split("|")) == 4
