import numpy as np
import pytest

from meas import model as bench
from meas.waves import MeasureError
from model import parameters, phasor

BUFFER = {"delay_deg": 0.0, "delay_deg_per_v": 0.0, "reference_v": 0.15, "gain": 1.5, "compression": 1.0}


def ideal_branches(amplitude=0.15):
    return phasor.branch_phasor(22.5 * np.arange(phasor.BRANCHES), amplitude)


def angle(z):
    return float(np.degrees(np.angle(z)))


# phasor sums

def test_code_map_moves_one_tail_a_step():
    print("code map: every step, 31 to 0 included, moves one tail by one branch")
    for code in range(phasor.CODES):
        now, after = phasor.code_branches(code), phasor.code_branches((code + 1) % phasor.CODES)
        moved = [(old, new) for old, new in zip(now, after) if old != new]
        assert len(moved) == 1
        assert (moved[0][1] - moved[0][0]) % phasor.BRANCHES == 1
    assert phasor.code_branches(1) == (0, 1)
    assert phasor.code_branches(31) == (15, 0)


def test_equal_phasors_sum_halfway():
    print("two equal phasors 22.5 deg apart sum at 11.25 deg")
    total = phasor.code_phasor(1, ideal_branches(), 1.0)
    assert angle(total) == pytest.approx(11.25, abs=1e-9)
    assert abs(total) == pytest.approx(0.15 * np.cos(np.radians(11.25)), rel=1e-9)


@pytest.mark.parametrize("heavier, expected", [(0, 7.4573), (1, 22.5 - 7.4573)])
def test_double_amplitude_pulls_the_sum(heavier, expected):
    print("a branch of twice the amplitude pulls the sum to atan(sin 22.5 / (2 + cos 22.5)) from it")
    branches = ideal_branches()
    branches[heavier] *= 2
    assert angle(phasor.code_phasor(1, branches, 1.0)) == pytest.approx(expected, abs=1e-3)


def test_native_code_is_its_branch():
    branches = ideal_branches()
    assert phasor.code_phasor(6, branches, 0.5 + 0.5j) == branches[3]


def test_split_factor_turns_only_midpoints():
    print("a split factor turned by -1 deg moves every midpoint code by -1 deg and no native code")
    turned = np.exp(1j * np.radians(-1.0))
    phases = phasor.output_phases(ideal_branches(), turned, BUFFER)
    errors = phasor.grid_error(phases)
    assert phasor.split_deg(errors) == pytest.approx(-1.0, abs=1e-9)
    assert errors[1] - errors[0] == pytest.approx(-1.0, abs=1e-9)


def test_ideal_branches_have_no_error():
    errors = phasor.grid_error(phasor.output_phases(ideal_branches(), 1.0, BUFFER))
    assert np.max(np.abs(errors)) < 1e-9


def test_buffer_delay_sign_and_amplitude_slope():
    print("the buffer adds its delay, and less of it for a larger input when its slope is negative")
    buffer = dict(BUFFER, delay_deg=10.0, delay_deg_per_v=-20.0)
    small = phasor.buffer_output(phasor.branch_phasor(30.0, 0.15), buffer)
    large = phasor.buffer_output(phasor.branch_phasor(30.0, 0.25), buffer)
    assert angle(small) == pytest.approx(40.0, abs=1e-9)
    assert angle(large) == pytest.approx(38.0, abs=1e-9)
    assert abs(small) == pytest.approx(0.225, rel=1e-9)


def test_buffer_compression():
    buffer = dict(BUFFER, compression=0.5)
    assert abs(phasor.buffer_output(0.6, buffer)) == pytest.approx(1.5 * 0.15 * 2.0, rel=1e-9)


def test_grid_error_sign_and_offset():
    print("a code late by 1 deg reads +1 deg less the common offset")
    phases = 11.25 * np.arange(phasor.CODES) + 40.0
    phases[5] += 1.0
    errors = phasor.grid_error(phases)
    assert errors[5] == pytest.approx(1.0 - 1.0 / 32, abs=1e-3)
    assert errors[6] == pytest.approx(-1.0 / 32, abs=1e-3)


def test_area_turns_p_against_n():
    print("extra area on a p-side instance turns its branch one way, on an n-side instance the other")
    areas = np.ones((phasor.BRANCHES, 2, 4))
    areas[3, 0, 1] = 1.1
    areas[7, 1, 2] = 1.2
    turns = phasor.area_turns_deg(areas, 0.5)
    assert turns[3] == pytest.approx(0.05)
    assert turns[7] == pytest.approx(-0.1)
    assert np.count_nonzero(turns) == 2


# noise to jitter

def test_integrated_rms_of_a_flat_density():
    frequency = np.logspace(6, 8, 21)
    assert phasor.integrated_rms(frequency, np.full(21, 2e-9)) == pytest.approx(2e-9 * np.sqrt(99e6), rel=1e-9)


def test_integrated_rms_needs_the_whole_band():
    with pytest.raises(ValueError):
        phasor.integrated_rms(np.logspace(6, 7, 5), np.ones(5))


def test_jitter_of_load_noise_over_slope():
    print("10 nV/rtHz over 10 mV/ps gives 1 as/rtHz")
    frequency = np.logspace(6, 8, 21)
    noise = {"tail": np.zeros(21), "reference": np.zeros(21), "load": np.full(21, 10e-9)}
    state = {"tail_a_deg_per_ua": 0.0, "tail_b_deg_per_ua": 0.0, "common_deg_per_ua": 0.0, "slope_v_per_s": 1e10}
    parts = phasor.jitter_rms(phasor.jitter_density(noise, state, 5e9), frequency)
    assert parts["load"] == pytest.approx(1e-18 * np.sqrt(99e6), rel=1e-9)
    assert parts["total"] == pytest.approx(parts["load"], rel=1e-9)


def test_jitter_of_tail_noise_through_its_sensitivity():
    print("1 pA/rtHz on each tail at 0.36 deg/uA: 1e-6 uA x 0.36 deg is 200 as at 5 GHz, each")
    frequency = np.logspace(6, 8, 21)
    noise = {"tail": np.full(21, 1e-12), "reference": np.zeros(21), "load": np.zeros(21)}
    state = {"tail_a_deg_per_ua": 0.36, "tail_b_deg_per_ua": -0.36, "common_deg_per_ua": 0.0, "slope_v_per_s": 1e10}
    density = phasor.jitter_density(noise, state, 5e9)["tail"]
    assert density[0] == pytest.approx(np.sqrt(2) * 0.2e-18, rel=1e-9)


# parameter tables

def sample_values():
    values = {name: 1.0 for name in parameters.SCALARS}
    values.update({f"branch{b}_phase_deg": 22.5 * b for b in range(phasor.BRANCHES)})
    values.update({f"branch{b}_amplitude_v": 0.15 for b in range(phasor.BRANCHES)})
    values["frequency_hz"] = 5e9
    return values


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.csv"
    parameters.write_parameters(path, sample_values())
    values = parameters.read_parameters(path)
    assert values["branch3_phase_deg"] == pytest.approx(67.5)
    assert np.allclose(parameters.branches(values), ideal_branches())


def test_parameters_missing_file(tmp_path):
    with pytest.raises(parameters.ParameterError, match="missing"):
        parameters.read_parameters(tmp_path / "parameters.csv")


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if not line.startswith("split_gain,")], "no value for split_gain"),
    (lambda lines: [line.replace("branch4_phase_deg,90", "branch4_phase_deg,9O") for line in lines], "not a number"),
    (lambda lines: lines + ["split_gain,1"], "twice"),
    (lambda lines: lines + ["split_gian,1"], "unknown"),
    (lambda lines: [line.replace("split_turn_deg,1", "split_turn_deg,nan") for line in lines], "not finite"),
    (lambda lines: [line.replace("split_turn_deg,1", "split_turn_deg,1,2") for line in lines], "fields"),
    (lambda lines: ["parameter,value"] + lines[1:], "header"),
    (lambda lines: [line.replace("branch2_amplitude_v,0.15", "branch2_amplitude_v,-0.15") for line in lines],
     "not positive"),
    (lambda lines: lines[:1], "no rows"),
])
def test_parameters_garbled(tmp_path, change, message):
    path = tmp_path / "parameters.csv"
    parameters.write_parameters(path, sample_values())
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(parameters.ParameterError, match=message):
        parameters.read_parameters(path)


def test_write_parameters_needs_every_value(tmp_path):
    values = sample_values()
    del values["area_sensitivity_deg"]
    with pytest.raises(parameters.ParameterError):
        parameters.write_parameters(tmp_path / "parameters.csv", values)


def noise_columns():
    frequency = np.logspace(6, 8, 5)
    return {"frequency_hz": frequency, "tail_a_per_rthz": np.full(5, 1e-11),
            "reference_a_per_rthz": np.full(5, 1e-12), "load_v_per_rthz": np.full(5, 1e-8)}


def test_noise_round_trip(tmp_path):
    path = tmp_path / "noise.csv"
    parameters.write_noise(path, noise_columns())
    noise = parameters.read_noise(path)
    assert noise["load_v_per_rthz"][2] == pytest.approx(1e-8)


@pytest.mark.parametrize("change", [
    lambda lines: [lines[0], lines[2], lines[1]] + lines[3:],
    lambda lines: [lines[0].replace("load_v_per_rthz", "load")] + lines[1:],
    lambda lines: lines[:2],
    lambda lines: lines[:3] + [lines[3].replace("1e-08", "-1e-08")],
    lambda lines: lines[:3] + [lines[3] + ",1"],
])
def test_noise_garbled(tmp_path, change):
    path = tmp_path / "noise.csv"
    parameters.write_noise(path, noise_columns())
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(parameters.ParameterError):
        parameters.read_noise(path)


# bench measurements

def test_fundamental_of_a_sine():
    print("fundamental of 0.2 sin(wt + 30 deg) over two periods")
    time = np.linspace(0, 400e-12, 801)
    value = 0.2 * np.cos(2 * np.pi * 5e9 * time + np.radians(30)) + 0.05 * np.cos(2 * np.pi * 15e9 * time)
    amplitude = bench.fundamental(time, value + 1.0, 0.0, 400e-12, 5e9)
    assert abs(amplitude) == pytest.approx(0.2, rel=1e-4)
    assert angle(amplitude) == pytest.approx(30.0, abs=0.05)


def test_crossing_slope_of_a_sine():
    time = np.linspace(0, 400e-12, 2001)
    value = 0.2 * np.sin(2 * np.pi * 5e9 * time)
    assert bench.crossing_slope(time, value, 50e-12, 400e-12) == pytest.approx(2 * np.pi * 5e9 * 0.2, rel=1e-3)


def test_crossing_slope_needs_a_crossing():
    time = np.linspace(0, 400e-12, 2001)
    with pytest.raises(MeasureError):
        bench.crossing_slope(time, 0.1 + 0 * time, 0.0, 400e-12)


def test_step_sensitivity_takes_out_a_steady_drift():
    print("a step of +0.3 deg on a drift of 0.1 deg a window reads 0.3 deg, not 0.35")
    windows = {"a_base0": {"out_deg": 10.0}, "a_step": {"out_deg": 10.4}, "a_base1": {"out_deg": 10.2}}
    assert bench.step_sensitivity(windows, "a", "step", 2.0) == pytest.approx(0.15)
    windows = {"a_base0": {"out_deg": 179.9}, "a_step": {"out_deg": -179.5}, "a_base1": {"out_deg": -179.9}}
    assert bench.step_sensitivity(windows, "a", "step", 1.0) == pytest.approx(0.5)


def test_schedule_steps_sit_between_plain_windows():
    windows = bench.schedule()
    names = [name for name, _, _ in windows]
    assert names[:32] == [f"code{c}" for c in range(32)]
    for number, (name, code, held) in enumerate(windows):
        if held:
            assert not windows[number - 1][2] and not windows[number + 1][2]
            assert windows[number - 1][1] == code == windows[number + 1][1]
            assert "settle" not in names[number - 1]


def test_gate_waveform_makes_before_break():
    print("the new gate rises as its window opens, the old one falls 400 ps later")
    starts = [0.0, 1e-9, 2e-9]
    new = bench.gate_waveform([0, 1, 1], starts, 1.8)
    old = bench.gate_waveform([1, 0, 0], starts, 1.8)
    assert new == [(0.0, 0), (1e-9, 0), (1e-9 + bench.RISE_S, 1.8)]
    assert old == [(0.0, 1.8), (1e-9 + bench.OVERLAP_S, 1.8), (1e-9 + bench.OVERLAP_S + bench.RISE_S, 0)]


def test_held_phases_at_a_midpoint_crossing():
    print("at 11.25 deg, phase 0 is as far above its crossing as phase 1 is below")
    levels = bench.held_phase_levels(11.25)
    assert levels[0] == pytest.approx(-levels[1])
    assert levels[0] > 0.05
    assert bench.held_phase_levels(0.0)[0] == pytest.approx(0.0)


RAW = """Title: noise
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 6
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage-density
\t2\tonoise_n.xcore.x7.nsg13_hv_nmos\tvoltage-density
\t3\tonoise_n.xcore.x7.nsg13_hv_nmos_flicker\tvoltage-density
\t4\tonoise_n.xbias.xfilter.nr1\tvoltage-density
\t5\tonoise_n.xbias.xfilter.nr1_body thermal noise\tvoltage-density
Values:
 0\t1e6
\t5e-12
\t3e-12
\t2e-12
\t4e-12
\t4e-12
 1\t1e8
\t5e-12
\t4e-12
\t1e-12
\t3e-12
\t3e-12
"""


def test_device_totals_and_groups(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    totals = bench.device_totals(bench.read_raw(path))
    assert sorted(totals) == ["onoise_n.xbias.xfilter.nr1", "onoise_n.xcore.x7.nsg13_hv_nmos"]
    groups = bench.grouped(totals, ["x7"])
    assert groups["tail"][0] == pytest.approx(3e-12)
    assert groups["reference"][1] == pytest.approx(3e-12)
    assert np.all(groups["load"] == 0)


def test_device_totals_must_add_up(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW.replace("\t5e-12\n\t3e-12", "\t9e-12\n\t3e-12", 1))
    with pytest.raises(MeasureError, match="add up"):
        bench.device_totals(bench.read_raw(path))


@pytest.mark.parametrize("change", [lambda text: text.replace("No. Points: 2", "No. Points: 3"),
                                    lambda text: text.replace("\t4e-12\n 1", "\tfour\n 1"),
                                    lambda text: text.replace("Values:", "Numbers:")])
def test_read_raw_garbled(tmp_path, change):
    path = tmp_path / "noise.raw"
    path.write_text(change(RAW))
    with pytest.raises(MeasureError):
        bench.read_raw(path)


NETLIST = """* cells
.subckt pi_core a b nbias tail_a vss
Xmerged0 tail_a nbias vss vss sg13_hv_nmos w=500u
+ l=2u
Xmerged5 emitter9 nbias vss vss sg13_hv_nmos w=2.5u
Xmerged2 emitter7 ga7 tail_a vss sg13_hv_nmos w=128u
.ends
.subckt cml_buf a b
.ends
"""


def test_tail_devices(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    assert bench.tail_devices(path) == ["xmerged0", "xmerged5"]


def test_compose_inlines_and_drops_netlist_cells(tmp_path, monkeypatch):
    root = tmp_path / "root"
    (root / "benches").mkdir(parents=True)
    (root / "cells").mkdir()
    (root / "cells" / "cml_buf.sp").write_text(".subckt cml_buf a b\n.ends\n")
    (root / "cells" / "top.sp").write_text(".subckt top a\nxbuf a a cml_buf\nxnew a tm_buf\n.ends\n")
    (root / "cells" / "tm_buf.sp").write_text(".subckt tm_buf a\n.ends\n")
    (root / "benches" / "deck.sp").write_text("* title\n.include cells/top.sp\n.include cells/cml_buf.sp\n"
                                              ".include drive.inc\nxdut a top\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "drive.inc").write_text("vdrive a 0 1\n")
    monkeypatch.setattr(bench, "ROOT", root)
    with pytest.raises(MeasureError, match="tm_buf"):
        bench.compose("benches/deck.sp", folder, "header.spice", netlist)
    netlist.write_text(NETLIST + ".subckt tm_buf a\n.ends\n")
    bench.compose("benches/deck.sp", folder, "header.spice", netlist)
    text = (folder / "run.sp").read_text().splitlines()
    assert text[:3] == ["* title", ".include header.spice", f".include {netlist}"]
    assert ".subckt top a" in text and "vdrive a 0 1" in text
    assert not any("cml_buf.sp" in line for line in text)


def test_compose_missing_include(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "deck.sp").write_text("* title\n.include benches/gone.inc\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    with pytest.raises(MeasureError, match="missing"):
        bench.compose("benches/deck.sp", tmp_path / "run", "header.spice", netlist)


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_comparison_in_both_orders(first, second):
    print("the gap is the largest per-code difference, whichever side is larger")
    model = np.zeros(32)
    transistors = np.zeros(32)
    pair = [model, transistors]
    pair[first][7] = 0.6
    pair[second][8] = -0.2
    figures = bench.comparison(model, transistors)
    assert figures["error_gap_deg"] == pytest.approx(0.6)
    assert figures["split_gap_deg"] == pytest.approx((0.6 - 0.2) / 16)


def test_comparison_needs_32_codes():
    with pytest.raises(MeasureError):
        bench.comparison(np.zeros(31), np.zeros(32))
