"""Tests of the split's netlist transform (scripts/split_blocks.py): in a known netlist only the
named devices keep their mismatch, each other kit device sits under a subcircuit that sets
mismatch_factor and keeps its line and order; a name that is not there, and a garbled netlist,
must fail."""
import os
import re
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
from split_blocks import SplitError, parse, select, wrap_devices  # noqa: E402

CASES = os.path.join(HERE, "cases", "split")
KIT = re.compile(r"sky130_fd_pr__\w+")


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def bodies(text):
    """{subckt name: [lines]} of a netlist, continuations joined."""
    out, name = {}, None
    for line in text.replace("\n+", " ").splitlines():
        w = line.split()
        if w and w[0].lower() == ".subckt":
            name = w[1]
            out[name] = []
        elif w and w[0].lower() == ".ends":
            name = None
        elif w and name:
            out[name].append(line)
    return out


def test_only_named_devices_keep_their_mismatch():
    text = wrap_devices(case("cells.spice"), {("pair", "xm1"), ("ramp", "x0")})
    cells = bodies(text)
    # the kept devices stay in their cells with their own lines
    assert any(l.startswith("XM1 out1 vg s1 vdd sky130_fd_pr__pfet_01v8_lvt") for l in cells["pair"])
    assert any(l.startswith("X0 ramp vss sky130_fd_pr__cap_mim_m3_1") for l in cells["ramp"])
    # every other kit device is an instance of its own wrapper, on its own nodes, in its place
    assert [l.split()[0] for l in cells["pair"]] == ["XM1", "XR1", "XM2", "XR2", "Cw0"]
    assert "XR1 s1 vdd mmfactor_pair_1_xr1" in cells["pair"]
    assert "XM2 out2 vg s2 vdd mmfactor_pair_2_xm2" in cells["pair"]
    assert "X2 ramp ia mmfactor_ramp_2_x2" in cells["ramp"]      # node 0 stays global
    assert "X1 vss mmfactor_ramp_1_x1" in cells["ramp"]
    wrappers = {k: v for k, v in cells.items() if k.startswith("mmfactor_")}
    assert sorted(wrappers) == ["mmfactor_pair_1_xr1", "mmfactor_pair_2_xm2", "mmfactor_pair_3_xr2",
                                "mmfactor_ramp_1_x1", "mmfactor_ramp_2_x2"]
    for body in wrappers.values():
        assert body[0] == ".param mismatch_factor=0"
        assert len(body) == 2 and KIT.search(body[1])
    # kit devices outside wrappers: only the two kept
    raw = [l for k, v in cells.items() if not k.startswith("mmfactor_") for l in v
           if KIT.search(l)]
    assert [l.split()[0] for l in raw] == ["XM1", "X0"]
    # the parents are untouched
    assert cells["top"] == ["xp vdd vss vg ia n2 pair", "xr vdd vss ia ramp ramp"]
    # and the result parses again
    parse(text)


def test_factor_and_everything_wrapped():
    text = wrap_devices(case("cells.spice"), set(), factor=1)
    assert text.count(".param mismatch_factor=1") == 7
    assert "mismatch_factor=0" not in text


def test_group_by_model_and_by_name():
    _, cells = parse(case("cells.spice"))
    assert select(cells, {"ramp": "sky130_fd_pr__cap_mim_m3_1"}) == {("ramp", "x0"), ("ramp", "x1")}
    assert select(cells, {"pair": ["XM1", "XR1"]}) == {("pair", "xm1"), ("pair", "xr1")}


@pytest.mark.parametrize("keep", [{("pair", "xm9")}, {("ramp", "xm1")}, {("nocell", "xm1")}])
def test_name_not_found_fails(keep):
    with pytest.raises(SplitError):
        wrap_devices(case("cells.spice"), keep)


@pytest.mark.parametrize("group", [{"pair": ["XM9"]}, {"nocell": ["XM1"]},
                                   {"pair": "sky130_fd_pr__cap_mim_m3_1"}])
def test_group_not_found_fails(group):
    _, cells = parse(case("cells.spice"))
    with pytest.raises(SplitError):
        select(cells, group)


@pytest.mark.parametrize("text", [
    case("garbled.spice"),
    case("unknown_cell.spice"),
    ".subckt a x y\nXM1 x y x x sky130_fd_pr__nfet_01v8 l=1 w=1\n",          # no .ends
    ".ends a\n",                                                               # no .subckt
    ".subckt a x\n.subckt b x\n.ends b\n.ends a\n",                          # nested
    "XM1 x y x x sky130_fd_pr__nfet_01v8 l=1 w=1\n",                         # outside a cell
    ".subckt a x\nXM1 x l=1 sky130_fd_pr__nfet_01v8 w=1\n.ends a\n",          # nodes not read
    "+ w=1\n",                                                                # continuation first
    ".subckt a x\n%% x\n.ends a\n",                                          # not SPICE
])
def test_garbled_netlist_fails(text):
    with pytest.raises(SplitError):
        wrap_devices(text, set())
