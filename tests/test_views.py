import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELL = "ataslewbuffer"
SYMBOL = ROOT / "views" / f"{CELL}.sym"
STUB = ROOT / "views" / f"{CELL}.v"
DIRECTIONS = {"vdd": "inout", "vss": "inout", "inp": "in", "inn": "in", "out": "out",
              "ibias": "in", "pd": "in", "en": "in"}


def tool(name):
    """A tool that the test needs, so that a missing one fails instead of skipping."""
    path = shutil.which(name)
    assert path, f"{name} is not on the PATH, so this view cannot be checked"
    return path


@pytest.fixture(scope="module")
def ports():
    for line in (ROOT / "cells" / f"{CELL}.spice").read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == CELL:
            return words[2:]
    pytest.fail(f"no .subckt {CELL} in cells/{CELL}.spice")


def test_ports_are_the_pin_table(ports):
    assert ports == list(DIRECTIONS)


# SYMBOL

def symbol_attributes():
    text = SYMBOL.read_text()
    block = re.search(r"^K \{(.*?)^\}", text, re.S | re.M)
    assert block, "the symbol has no K block"
    return block.group(1), text


def test_symbol_pins_follow_the_subcircuit(ports):
    attributes, text = symbol_attributes()
    assert re.search(r"^type=subcircuit$", attributes, re.M)

    pins = re.findall(r"^B 5 .*\{name=(\S+) dir=(\S+)\}$", text, re.M)
    assert [name for name, _ in pins] == ports
    assert dict(pins) == DIRECTIONS

    format_string = re.search(r'^format="(.*)"$', attributes, re.M).group(1).split()
    assert format_string[0] == "@name" and format_string[-1] == "@symname"
    assert format_string[1:-1] == [f"@@{port}" for port in ports]


def test_symbol_netlists_in_port_order(ports, tmp_path):
    """xschem netlists a schematic that places the symbol with a named net on every pin."""
    xschem = tool("xschem")
    cases = ROOT / "tests" / "cases" / "views"
    nets = {"vdd": "supply", "vss": "ground", "inp": "reference", "inn": "feedback", "out": "line",
            "ibias": "bias", "pd": "sleep", "en": "drive"}

    # HOME moves so that xschem neither reads nor writes the user's own settings
    result = subprocess.run([xschem, "--rcfile", str(cases / "xschemrc"), "-n", "-s", "-q", "-x", "--no_x",
                             "-o", str(tmp_path), "-N", "placed.spice", str(cases / "placed.sch")],
                            cwd=tmp_path, capture_output=True, text=True, timeout=60,
                            env={**os.environ, "HOME": str(tmp_path)})
    assert result.returncode == 0, result.stdout + result.stderr
    netlist = (tmp_path / "placed.spice").read_text()

    instances = [line.split() for line in netlist.splitlines() if line.startswith("x1 ")]
    assert instances == [["x1", *[nets[port] for port in ports], CELL]], netlist
    assert not re.search(rf"^\.subckt {CELL}\b", netlist, re.M | re.I), \
        "xschem wrote an empty subcircuit that would hide the real one"


# VERILOG

def test_stub_ports_follow_the_subcircuit(ports, tmp_path):
    yosys = tool("yosys")
    result = subprocess.run([yosys, "-q", "-p", f"read_verilog -sv {STUB}; write_json {tmp_path / 'stub.json'}"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    modules = json.loads((tmp_path / "stub.json").read_text())["modules"]
    assert list(modules) == [CELL]

    # a blackbox loses its body in yosys, so the text is read for one
    code = re.sub(r"//[^\n]*|/\*.*?\*/", "", STUB.read_text(), flags=re.S)
    assert re.search(r"\)\s*;\s*endmodule\s*$", code), "the stub has a body"

    module = modules[CELL]
    expected = {"in": "input", "out": "output", "inout": "inout"}
    assert [(name, port["direction"]) for name, port in module["ports"].items()] == \
        [(port, expected[DIRECTIONS[port]]) for port in ports]


def test_stub_parses_in_iverilog(tmp_path):
    iverilog = tool("iverilog")
    result = subprocess.run([iverilog, "-g2012", "-o", str(tmp_path / "stub.vvp"), str(STUB)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr


# LEF

def test_lef_has_every_port_on_metal(ports, tmp_path):
    """The layout script runs in a scratch folder, and its abstract is read back."""
    magic = tool("magic")
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    assert rcfile.exists(), f"no Magic set-up for the kit at {rcfile}"
    result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile),
                             str(ROOT / "layout" / f"{CELL}.tcl")],
                            cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    lef = tmp_path / "build" / "layout" / f"{CELL}.lef"
    assert lef.exists(), result.stdout[-2000:] + result.stderr[-2000:]

    pins = {}
    for name, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", lef.read_text(), re.S | re.M):
        direction = re.search(r"DIRECTION (\w+) ;", body)
        layers = re.findall(r"LAYER (\S+) ;\s+RECT", body)
        pins[name] = (direction.group(1) if direction else None, layers)
    assert list(pins) == ports

    expected = {"in": "INPUT", "out": "OUTPUT", "inout": "INOUT"}
    for port in ports:
        direction, layers = pins[port]
        assert direction == expected[DIRECTIONS[port]], port
        assert layers and all(re.fullmatch(r"met\d", layer) for layer in layers), (port, layers)
