# Wire capacitance between blocks

import pytest

from returnlink import wires

TOP = """* top
.subckt mixer A B VSS
xcore A B mid VSS core
xc mid VSS cap_leaf
.ends mixer
.subckt core A B OUT VSS
xa A inner VSS left
xb inner B OUT VSS right
.ends core
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_capacitance_units():
    assert wires.capacitance("1.5f") == pytest.approx(1.5e-15)
    assert wires.capacitance("2e-15") == pytest.approx(2e-15)
    assert wires.capacitance("300a") == pytest.approx(3e-16)
    with pytest.raises(ValueError):
        wires.capacitance("1.5x")


def test_leaf_ports_follow_hierarchy(tmp_path):
    top = write(tmp_path, "top.spice", TOP)
    found = wires.leaf_ports(top)
    print(dict(found))
    assert sorted(found["xcore_inner"]) == [("left", 1), ("right", 0)]
    assert sorted(found["mid"]) == [("cap_leaf", 0), ("right", 2)]
    assert found["A"] == [("left", 0)]


def test_wire_is_macro_less_leaves(tmp_path, capsys):
    top = write(tmp_path, "top.spice", TOP)
    write(tmp_path, "mixer.spice", ".subckt mixer A B VSS\nC0 A VSS 5f\nC1 xcore_inner VSS 12f\n"
          "C2 xcore_inner A 1f\nC3 mid VSS 9f\nC4 B VSS 2f\n.ends\n")
    write(tmp_path, "left.spice", ".subckt left A N VSS\nC0 A VSS 3f\nC1 N VSS 4f\n.ends\n")
    write(tmp_path, "right.spice", ".subckt right N B OUT VSS\nC0 N VSS 5f\nC1 OUT VSS 6f\nC2 B VSS 2f\n.ends\n")
    write(tmp_path, "cap_leaf.spice", ".subckt cap_leaf M VSS\nC0 M VSS 1f\n.ends\n")
    wires.main(tmp_path, top)
    rows = {line.split()[0]: [float(v) for v in line.split()[1:]] for line in capsys.readouterr().out.splitlines()[1:]}
    print(rows)
    assert rows["xcore_inner"] == pytest.approx([13.0, 9.0, 4.0])
    assert rows["A"] == pytest.approx([6.0, 3.0, 3.0])
    assert rows["mid"] == pytest.approx([9.0, 7.0, 2.0])
    assert rows["B"] == pytest.approx([2.0, 2.0, 0.0])


def test_leaf_ports_out_of_order_refused(tmp_path):
    top = write(tmp_path, "top.spice", TOP)
    write(tmp_path, "mixer.spice", ".subckt mixer A B VSS\nC0 A VSS 5f\n.ends\n")
    write(tmp_path, "left.spice", ".subckt left N A VSS\nC0 A VSS 3f\n.ends\n")
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    write(extracted, "left.spice", ".subckt left A N VSS\nC0 A VSS 3f\n.ends\n")
    with pytest.raises(ValueError, match="schematic"):
        wires.leaf_cell(extracted, tmp_path, "left")
