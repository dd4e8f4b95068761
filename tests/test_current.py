"""Tests of the current bench's measurement code (benches/current.py): reading ngspice wrdata
files, averaging a supply current over a window, finding osc edges."""
import math
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import current  # noqa: E402

CASES = os.path.join(HERE, "cases")


def write_case(name, text):
    os.makedirs(CASES, exist_ok=True)
    path = os.path.join(CASES, name)
    with open(path, "w") as f:
        f.write(text)
    return path


def test_average_of_a_known_pulse_train():
    # ngspice's source current is negative into the circuit: -10 uA for 1 ns of every 8 ns on
    # top of -2 uA gives a supply current of 2 + 10/8 = 3.25 uA
    t, i = [], []
    for k in range(8):
        base = k * 8e-9
        for dt, amp in ((0, 2e-6), (1e-12, 12e-6), (1e-9, 12e-6), (1e-9 + 1e-12, 2e-6)):
            t.append(base + dt)
            i.append(-amp)
    t.append(64e-9)
    i.append(-2e-6)
    text = "time i(vdd)\n" + "".join(f"{a:.15e} {b:.15e}\n" for a, b in zip(t, i))
    cols = current.read_wrdata(write_case("pulse_train.txt", text))
    y = current.supply_current_ua(cols, "i(vdd)")
    avg = current.average(cols["time"], y, 0.0, 64e-9)
    assert avg == pytest.approx(3.25, rel=1e-3)


def test_average_interpolates_window_edges():
    # a ramp from 0 to 10 over 10 s: the mean from 2 s to 4 s is 3
    t = [0.0, 10.0]
    y = [0.0, 10.0]
    assert current.average(t, y, 2.0, 4.0) == pytest.approx(3.0)


def test_rising_edges_of_a_sine():
    t = [k * 1e-9 for k in range(2001)]
    v = [0.9 + 0.9 * math.sin(2 * math.pi * x / 500e-9) for x in t]
    edges = current.rising_edges(t, v, 0.9)
    # the sine crosses mid-level upwards at 500, 1000, 1500 and 2000 ns (not at t = 0)
    assert [round(e * 1e9) for e in edges] == [500, 1000, 1500, 2000]


def test_analog_average_between_osc_edges():
    # current 40 uA except 100 uA before the 6th edge; the figure must ignore the start-up
    t, v, i = [], [], []
    period = 1e-6
    for k in range(12):
        t += [k * period, k * period + 1e-9, k * period + 0.5 * period, k * period + 0.5 * period + 1e-9]
        v += [0.0, 1.8, 1.8, 0.0]
        amp = 100e-6 if k < 5 else 40e-6
        i += [-amp] * 4
    text = "time i(vdd) v(osc)\n" + "".join(f"{a:.12e} {b:.12e} {c:.12e}\n" for a, b, c in zip(t, i, v))
    cols = current.read_wrdata(write_case("analog_edges.txt", text))
    assert current.analog_current_ua(cols, 1.8) == pytest.approx(40.0, rel=1e-6)


def test_missing_file_raises():
    with pytest.raises(current.MeasureError):
        current.read_wrdata(os.path.join(CASES, "no_such_file.txt"))


def test_garbled_file_raises():
    path = write_case("garbled.txt", "time i(vdd)\n0 -1e-6\n1e-9 abc\n2e-9 -1e-6\n")
    with pytest.raises(current.MeasureError):
        current.read_wrdata(path)


def test_short_row_raises():
    path = write_case("short_row.txt", "time i(vdd) v(osc)\n0 -1e-6 0\n1e-9 -1e-6\n2e-9 -1e-6 0\n")
    with pytest.raises(current.MeasureError):
        current.read_wrdata(path)


def test_nan_raises():
    path = write_case("nan.txt", "time i(vdd)\n0 -1e-6\n1e-9 nan\n2e-9 -1e-6\n")
    with pytest.raises(current.MeasureError):
        current.read_wrdata(path)


def test_window_outside_data_raises():
    with pytest.raises(current.MeasureError):
        current.average([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)


def test_too_few_osc_edges_raises():
    path = write_case("few_edges.txt", "time i(vdd) v(osc)\n0 -1e-6 0\n1e-6 -1e-6 1.8\n2e-6 -1e-6 0\n")
    with pytest.raises(current.MeasureError):
        current.analog_current_ua(current.read_wrdata(path), 1.8)


def test_time_running_backwards_raises():
    path = write_case("backwards.txt", "time i(vdd)\n0 -1e-6\n2e-9 -1e-6\n1e-9 -1e-6\n")
    with pytest.raises(current.MeasureError):
        current.read_wrdata(path)


# Per-block currents: the sensor's levels flattened, each block's vdd through an ammeter

ANALOG = """* test input: a two-level sensor
.subckt arits_analog vdd vss run chop osc
xlatch vdd vss run pd osc arits_latch
xcore  vdd vss pd chop ith
+ rdy arits_core
cw_pd pd vss 20f
.ends arits_analog
"""
CORE = """.subckt arits_core vdd vss pd chop ith rdy
xptat vdd vss pd vg arits_ptat
xop   vdd vss pd vg chop arits_opamp
cw_vg vg vss 5f
.ends arits_core
"""


def test_sensor_blocks_flatten_the_core_and_put_each_vdd_on_an_ammeter():
    lines, blocks = current.sensor_blocks(ANALOG, CORE)
    assert blocks == ["latch", "ptat", "op"]
    assert "vi_latch vdd vdd_latch 0" in lines
    assert "xlatch vdd_latch vss run pd osc arits_latch" in lines
    # core ports mapped to the analog level's nets, inner nets prefixed
    assert "xptat vdd_ptat vss pd core_vg arits_ptat" in lines
    assert "xop vdd_op vss pd core_vg chop arits_opamp" in lines
    assert "cw_vg core_vg vss 5f" in lines
    assert "cw_pd pd vss 20f" in lines


@pytest.mark.parametrize("analog, core", [
    (ANALOG.replace("vdd vss run chop osc", "vdd vss run osc"), CORE),
    (ANALOG, CORE.replace("xop   vdd", "xop   vss")),
    (ANALOG, CORE.replace(".ends arits_core", "")),
    (ANALOG.replace("cw_pd", "lw_pd"), CORE),
])
def test_sensor_blocks_of_a_changed_sensor_fail(analog, core):
    with pytest.raises(current.MeasureError):
        current.sensor_blocks(analog, core)


def block_cols(block_ua):
    """Ten osc edges 1 us apart (rising at k us), the supply at 30 uA, the blocks as given."""
    t, osc = [], []
    for k in range(12):
        t += [k * 1e-6, k * 1e-6 + 1e-9, k * 1e-6 + 0.5e-6, k * 1e-6 + 0.5e-6 + 1e-9]
        osc += [0.0, 1.8, 1.8, 0.0]
    cols = {"time": t, "v(osc)": osc, "i(vdd)": [-30e-6] * len(t)}
    for name, amps in block_ua.items():
        cols[f"i(vi_{name})"] = [amps * 1e-6] * len(t)
    return cols


def test_block_currents_known_answer():
    cols = block_cols({"ptat": 4.0, "op": 6.0, "bias": 20.0})
    total = current.analog_current_ua(cols, 1.8)
    assert total == pytest.approx(30.0)
    got = current.block_currents_ua(cols, 1.8, ["ptat", "op", "bias"], total)
    assert got == {"ptat": pytest.approx(4.0), "op": pytest.approx(6.0), "bias": pytest.approx(20.0)}


def test_block_currents_that_do_not_add_up_fail():
    cols = block_cols({"ptat": 4.0, "op": 6.0, "bias": 10.0})
    with pytest.raises(current.MeasureError):
        current.block_currents_ua(cols, 1.8, ["ptat", "op", "bias"], 30.0)
    with pytest.raises(current.MeasureError):
        current.block_currents_ua(cols, 1.8, ["ptat", "op", "bias", "latch"], 30.0)


def flop_netlist(path, masters):
    """A synthesised subcircuit with one flop of each given master, Q nets q0, q1, ..."""
    lines = [".subckt arits_ctrl vdd vss clk"]
    for k, master in enumerate(masters):
        lines.append(f"x_{k}_ ck d{k} rn vss vss vdd vdd q{k} {master}")
    lines.append("x_n_ a b vss vss vdd vdd y sky130_fd_sc_hd__nand2_1")
    lines.append(".ends arits_ctrl")
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_flops_of_both_kinds_are_read_with_their_masters(tmp_path):
    masters = ["sky130_fd_sc_hd__dfrtp_1"] * 85 + ["sky130_fd_sc_hd__dfstp_1"]
    flops = current.ctrl_flops(flop_netlist(tmp_path / "c.spice", masters))
    assert len(flops) == 86
    assert flops[0] == ("x_0_", "q0", "sky130_fd_sc_hd__dfrtp_1")
    assert flops[-1] == ("x_85_", "q85", "sky130_fd_sc_hd__dfstp_1")
    # Q follows the first node, the others are its inverse
    assert current.FLOP_NODES["sky130_fd_sc_hd__dfstp_1"] == ("a_1032_413#", ["a_1182_261#", "a_1602_47#"])


def test_a_flop_of_unknown_slave_nodes_fails(tmp_path):
    masters = ["sky130_fd_sc_hd__dfrtp_1"] * 85 + ["sky130_fd_sc_hd__dfxtp_1"]
    with pytest.raises(current.MeasureError, match="dfxtp"):
        current.ctrl_flops(flop_netlist(tmp_path / "c.spice", masters))


def test_too_few_flops_fail(tmp_path):
    with pytest.raises(current.MeasureError, match="only 40 flops"):
        current.ctrl_flops(flop_netlist(tmp_path / "c.spice", ["sky130_fd_sc_hd__dfrtp_1"] * 40))


def test_start_values_cover_the_synthesised_flops():
    # every flop of build/synth/arits_ctrl.spice (made by `make synth`, which a clean clone has not
    # run) has a start value and every value a flop
    proc = subprocess.run(["make", "-s", "synth"], cwd=os.path.dirname(HERE), capture_output=True,
                          text=True, timeout=600)
    assert proc.returncode == 0 and os.path.exists(current.CTRL_SPICE), proc.stdout + proc.stderr
    bits = current.start_bits()
    qs = {q for _, q, _ in current.ctrl_flops(current.CTRL_SPICE)}
    assert qs == set(bits)
