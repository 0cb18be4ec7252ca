import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_fingers  # noqa: E402

NETLIST = """.subckt core a b vss
X0 tail nb vss vss sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=2u pre_layout=0
X1 vss nb tail vss sg13_hv_nmos ad=5p pd=6u as=7p ps=8u w=10u l=2u pre_layout=0
X2 tail nb vss vss sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=1u pre_layout=0
Cw0 tail vss 2e-15
.ends core
"""


def test_fingers_in_both_orientations_merge():
    text, fingers, devices = merge_fingers.merge(NETLIST)
    assert (fingers, devices) == (3, 2)
    merged = [line for line in text.splitlines() if "l=2u" in line]
    assert len(merged) == 1
    words = dict(word.split("=") for word in merged[0].split()[6:])
    # drain is tail for the first finger and vss for the second, whose areas swap
    drain, source = merged[0].split()[1], merged[0].split()[3]
    assert (drain, source) == ("tail", "vss")
    assert words["w"] == "20u" and words["ng"] == "2"
    assert merge_fingers.number(words["ad"]) == pytest.approx(1e-12 + 7e-12)
    assert merge_fingers.number(words["as"]) == pytest.approx(3e-12 + 5e-12)


def test_other_length_and_wires_kept():
    text, _, _ = merge_fingers.merge(NETLIST)
    assert "l=1u" in text and "Cw0 tail vss 2e-15" in text


def test_garbled_size_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(NETLIST.replace("w=10u l=1u", "w=ten l=1u"))


SCHEMATIC = """.subckt core a b vss
xtail vss nb tail vss sg13_hv_nmos w=20u l=2u ng=2
xshort tail nb vss vss sg13_hv_nmos w=10u l=1u ng=1
.ends core
"""


def test_schematic_name_taken_by_connection_and_length():
    text, _, devices = merge_fingers.merge(NETLIST, SCHEMATIC)
    names = {line.split()[0]: line for line in text.splitlines() if line.startswith("x")}
    assert devices == 2
    assert "l=2u" in names["xtail"] and "l=1u" in names["xshort"]
    assert "Xmerged" not in text


def test_shared_connection_names_neither():
    twins = SCHEMATIC.replace("xshort tail nb vss vss sg13_hv_nmos w=10u l=1u", "xother tail nb vss vss sg13_hv_nmos w=10u l=2u")
    text, _, _ = merge_fingers.merge(NETLIST, twins)
    assert "xtail" not in text and "xother" not in text
    assert text.count("Xmerged") == 2


def test_other_gate_is_not_named():
    text, _, _ = merge_fingers.merge(NETLIST, SCHEMATIC.replace("xtail vss nb tail", "xtail vss a tail"))
    assert "xtail" not in text and "xshort" in text


def test_schematic_without_length_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(NETLIST, SCHEMATIC.replace(" l=2u", ""))
