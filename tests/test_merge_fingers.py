import os

import pytest

from scripts.merge_fingers import NetlistError, merge, number

CASE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "fingers.spice")


def devices(lines):
    found = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("X"):
            found[fields[0]] = (fields[1:6], dict(field.split("=") for field in fields[6:] if "=" in field))
    return found


def test_parallel_fingers_become_one_device():
    with open(CASE) as handle:
        merged = devices(merge(handle.readlines()))
    nets, values = merged["X0"]
    assert nets == ["a", "b", "vss", "vss", "sky130_fd_pr__nfet_01v8"]
    assert float(values["w"]) == 30 and float(values["nf"]) == 3 and float(values["l"]) == 0.15
    assert float(values["ad"]) == pytest.approx(5.15) and float(values["as"]) == pytest.approx(4.55)
    assert float(values["pd"]) == pytest.approx(32.72) and float(values["ps"]) == pytest.approx(30.91)
    assert "X1" not in merged and "X2" not in merged


def test_other_gate_or_width_stays_apart():
    with open(CASE) as handle:
        merged = devices(merge(handle.readlines()))
    assert float(merged["X3"][1]["nf"]) == 1 and merged["X3"][0][1] == "c"
    assert float(merged["X4"][1]["w"]) == 5


def test_narrow_fingers_resistors_and_capacitors_kept():
    with open(CASE) as handle:
        lines = merge(handle.readlines())
    merged = devices(lines)
    assert "X5" in merged and "X6" in merged and merged["X5"][1]["w"] == "0.42"
    assert merged["X7"][0][3] == "sky130_fd_pr__res_high_po_0p35"
    assert any(line.startswith("C0 a vss 1.2f") for line in lines)
    assert lines[-1].startswith(".ends")


def test_suffixes():
    assert number("1.84832k") == pytest.approx(1848.32)
    assert number("2.5u") == pytest.approx(2.5e-6)
    assert number("3meg") == pytest.approx(3e6)
    with pytest.raises(NetlistError):
        number("1.2x")


@pytest.mark.parametrize(
    "bad",
    [
        ".subckt cell a b\nX0 a b a a sky130_fd_pr__nfet_01v8 w=1 l=0.15\n+ ad=1\n.ends cell\n",
        ".subckt cell a b\nX0 a b a a sky130_fd_pr__nfet_01v8 l=0.15\n.ends cell\n",
        ".subckt cell a b\nX0 a b a a sky130_fd_pr__nfet_01v8 w=1 l=0.15 junk\n.ends cell\n",
        ".subckt cell a b\nM0 a b a a nmos w=1 l=0.15\n.ends cell\n",
        ".subckt cell a b\nX0 a b a a sky130_fd_pr__nfet_01v8 w=1 l=0.15\n",
        "",
    ],
)
def test_garbled_netlist_fails(bad):
    with pytest.raises(NetlistError):
        merge(bad.splitlines(True))
