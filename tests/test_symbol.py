# xschem symbols against the subcircuits

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SYMBOLS = ROOT / "xschem"
CIRCUITS = ROOT / "circuits"

MIXER_DIRECTIONS = {
    "RFP": "in",
    "RFN": "in",
    "LOP": "in",
    "LON": "in",
    "IFP": "out",
    "IFN": "out",
    "IREF": "in",
    "RANGE": "in",
    "VDD": "inout",
    "VSS": "inout",
    "VSSRF": "inout",
}

# pin box on layer 5 with its attributes
PIN = re.compile(r"^B 5 \S+ \S+ \S+ \S+ \{(.*)\}\s*$")
ATTRIBUTE = re.compile(r"(\w+)=(\S+)")


def subckt_ports(path, name):
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise AssertionError(f"no .subckt {name} in {path}")


def symbol_block(text):
    match = re.search(r"(?ms)^K \{(.*?)^\}", text)
    assert match, "symbol has no K block"
    return match[1]


def symbol_pins(path):
    pins = []
    for line in path.read_text().splitlines():
        match = PIN.match(line)
        if match:
            attributes = dict(ATTRIBUTE.findall(match[1]))
            assert "sim_pinnumber" not in attributes, f"{path.name} reorders pins with sim_pinnumber"
            pins.append((attributes["name"], attributes.get("dir")))
    return pins


@pytest.mark.parametrize("cell", ["mixer", "rf_gate_loads", "if_pin_loads"])
def test_symbol_netlists_as_subcircuit(cell):
    block = symbol_block((SYMBOLS / f"{cell}.sym").read_text())
    print(f"{cell}.sym:\n{block}")
    assert re.search(r"(?m)^type=subcircuit$", block)
    assert re.search(r'(?m)^format="@name @pinlist @symname"$', block)
    assert re.search(r"(?m)^spice_primitive=true$", block)
    assert re.search(r'(?m)^template="name=x', block)


@pytest.mark.parametrize("cell", ["mixer", "rf_gate_loads", "if_pin_loads"])
def test_symbol_pin_order(cell):
    ports = subckt_ports(CIRCUITS / f"{cell}.spice", cell)
    pins = [name for name, _ in symbol_pins(SYMBOLS / f"{cell}.sym")]
    print(f"{cell}: subcircuit {' '.join(ports)}")
    print(f"{cell}: symbol     {' '.join(pins)}")
    assert pins == ports


def test_mixer_pin_directions():
    pins = dict(symbol_pins(SYMBOLS / "mixer.sym"))
    ports = subckt_ports(CIRCUITS / "mixer.spice", "mixer")
    assert sorted(MIXER_DIRECTIONS) == sorted(ports), "direction table and subcircuit ports differ"
    for name in ports:
        print(f"{name}: {pins.get(name)}, expected {MIXER_DIRECTIONS[name]}")
    assert {name: pins.get(name) for name in ports} == MIXER_DIRECTIONS


def test_testbench_places_mixer_once():
    text = (SYMBOLS / "mixer_tb.sch").read_text()
    placed = re.findall(r"(?m)^C \{mixer\.sym\} .*\{name=(\S+?)[ }]", text)
    print(f"mixer instances: {placed}")
    assert placed == ["xdut"]


def lef_pins(path):
    pins = re.findall(r"(?m)^  PIN (\S+)\n    DIRECTION (\S+) ;", path.read_text())
    assert pins, f"{path.name} has no PIN"
    return pins


def test_lef_pins_follow_symbol():
    lef = lef_pins(ROOT / "layout" / "mixer.lef")
    symbol = symbol_pins(SYMBOLS / "mixer.sym")
    print(f"LEF:    {' '.join(name for name, _ in lef)}")
    print(f"symbol: {' '.join(name for name, _ in symbol)}")
    assert [name for name, _ in lef] == [name for name, _ in symbol]
    lef_direction = {"in": "INPUT", "out": "OUTPUT", "inout": "INOUT"}
    assert [direction for _, direction in lef] == [lef_direction[direction] for _, direction in symbol]
