import importlib.util
from pathlib import Path

import numpy as np
import pytest

from meas.waves import MeasureError

SCRIPT = Path(__file__).parents[1] / "doc" / "input_skew.py"
spec = importlib.util.spec_from_file_location("input_skew", SCRIPT)
input_skew = importlib.util.module_from_spec(spec)
spec.loader.exec_module(input_skew)

COMMAND = "signoff sim signoff/privane.toml rotate --corner tt --samples 0 -j 2 --at extra_phase=0 --at extra_wire=0,10f,20f,40f --out build/input_skew"

# Each sweep gives, for every extra wire in fF, the error of code 0, code 16, the four midpoints next to
# them, the other even codes and the other odd codes (deg). The longer wire raises phase 0's native codes
# by 0.14 deg/fF, or lowers them as fast in the swapped sweep.
RISING = {"0.0": (0.42, 0.30, -0.30, 0.30, -0.30), "10f": (1.82, 1.70, 0.20, 0.12, -0.48),
          "20f": (3.22, 3.10, 0.70, -0.07, -0.67), "40f": (6.02, 5.90, 1.70, -0.44, -1.04)}
FALLING = {"0.0": RISING["0.0"], "10f": (-0.98, -1.10, -0.80, 0.48, -0.12),
           "20f": (-2.38, -2.50, -1.30, 0.67, 0.07), "40f": (-5.18, -5.30, -2.30, 1.04, 0.44)}


def code_errors(pattern):
    zero, sixteen, midpoint, even, odd = pattern
    errors = [even if code % 2 == 0 else odd for code in range(input_skew.CODES)]
    errors[0], errors[16] = zero, sixteen
    for code in (1, 15, 17, 31):
        errors[code] = midpoint
    return errors


def post_log(errors, drop=None, cut=None):
    """A rotate post.log with the table and figures that the record reads."""
    lines = ["code  phase_deg  error_deg  swing_mVpp  duty_pct"]
    for code, error in enumerate(errors):
        line = f"{code:4d}  {(87.87 + 11.25 * code + error) % 360:9.2f}  {error:+9.2f}  {404.3:10.1f}  {50.0:8.2f}"
        if code == cut:
            line = line[:25]
        if code != drop:
            lines.append(line)
    lines += ["codes_ok = 32", f"max_error_deg = {max(abs(error) for error in errors):g}", "swing_min_mvpp = 404.3"]
    return "\n".join(lines) + "\n"


def write_sweep(spec, patterns):
    for wire, pattern in patterns.items():
        folder = spec / "rotate" / f"tt_extra_phase_0.0_extra_wire_{wire}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(post_log(code_errors(pattern)))
    return spec


@pytest.fixture
def rising(tmp_path):
    return write_sweep(tmp_path / "rising", RISING)


@pytest.fixture
def falling(tmp_path):
    return write_sweep(tmp_path / "falling", FALLING)


def sweep(spec, command=COMMAND):
    phase, wires = input_skew.sweep_of(command)
    runs = input_skew.collect(spec, phase, wires)
    return runs, input_skew.analyse(runs, phase)


def clock(delay, period=200e-12, edge=40e-12, step=0.5e-12, stop=3e-9):
    """Straight-edged source and pins, the pins later by delay."""
    time = np.arange(0, stop, step)
    corners = [0, edge, period / 2, period / 2 + edge, period]
    wave = lambda t: 0.1 * np.interp(t % period, corners, [-1, 1, 1, -1, -1])
    return {"time": time, "v(xphase0.src_p)": 1.55 + wave(time), "v(xphase0.src_n)": 1.55 - wave(time),
            "v(ph_p0)": 1.55 + wave(time - delay), "v(ph_n0)": 1.55 - wave(time - delay)}


@pytest.mark.parametrize("text, femtofarads", [("0", 0.0), ("0.0", 0.0), ("5f", 5.0), ("0.02p", 20.0), ("1e-14", 10.0)])
def test_capacitance_reads_spice_units(text, femtofarads):
    assert input_skew.femtofarads(text) == pytest.approx(femtofarads)


def test_capacitance_rejects_a_bad_unit():
    with pytest.raises(MeasureError):
        input_skew.femtofarads("5x")


def test_command_gives_phase_and_values():
    assert input_skew.sweep_of(COMMAND) == (0, [0.0, 10.0, 20.0, 40.0])


def test_command_without_the_matched_run_fails():
    with pytest.raises(MeasureError):
        input_skew.sweep_of(COMMAND.replace("extra_wire=0,", "extra_wire="))


def test_known_slope_and_rule(rising):
    runs, result = sweep(rising)
    print(f"native slope {result['native_slope']:.4f} deg/fF, rule {result['rule']:.2f} fF")
    assert result["native_slope"] == pytest.approx(0.14, abs=0.001)
    assert result["limit"] == pytest.approx(1.42)
    assert result["crossing"] == pytest.approx(1.0 / 0.14, abs=0.05)
    assert result["band"] == pytest.approx(1.0 / 0.14, abs=0.05)
    assert [run["worst"][0] for run in runs] == [0, 0, 0, 0]
    assert runs[-1]["native_shift"] == pytest.approx(40 * 0.14, abs=0.01)


def test_swapped_sign_is_kept(falling):
    runs, result = sweep(falling)
    print(f"native slope {result['native_slope']:.4f} deg/fF, rule {result['rule']:.2f} fF")
    assert result["native_slope"] == pytest.approx(-0.14, abs=0.001)
    assert result["crossing"] == pytest.approx(10 + 0.32 / 1.4 * 10, abs=0.05)
    assert result["band"] == pytest.approx(1.0 / (0.48 * 7 / 26), abs=0.05)
    assert result["rule"] == result["band"]
    assert [run["worst"][0] for run in runs] == [0, 16, 16, 16]
    assert runs[1]["worst"] == (16, pytest.approx(-1.10))


def test_slope_is_taken_at_zero():
    wires = [0.0, 5.0, 10.0, 20.0, 40.0]
    errors = np.array([[0.4 + 0.14 * wire - 0.0005 * wire ** 2, -0.3 - 0.02 * wire] for wire in wires])
    assert input_skew.slopes(wires, errors) == pytest.approx([0.14, -0.02])
    assert input_skew.slopes(wires, -errors) == pytest.approx([-0.14, 0.02])


def test_wire_below_zero_fails():
    with pytest.raises(MeasureError):
        input_skew.sweep_of(COMMAND.replace("extra_wire=0,", "extra_wire=-10f,0,"))


def test_two_values_are_too_few_for_a_slope():
    with pytest.raises(MeasureError):
        input_skew.sweep_of(COMMAND.replace("0,10f,20f,40f", "0,10f"))


def test_band_bound_by_hand():
    slope = np.full(input_skew.CODES, -0.01)
    slope[[0, 16]] = 0.2
    base = np.zeros(input_skew.CODES)
    base[0] = 0.4
    assert input_skew.band_bound(base, slope, 0, 1.4) == pytest.approx(5.0)
    assert input_skew.band_bound(base, -slope, 0, 1.4) == pytest.approx(7.0)
    assert input_skew.band_bound(np.roll(base, 6), np.roll(slope, 6), 3, 1.4) == pytest.approx(5.0)


@pytest.mark.parametrize("errors, expected", [([0.5, -0.6, 0.1], (1, -0.6)), ([-0.6, 0.5, 0.1], (0, -0.6)),
                                              ([0.6, -0.5, 0.1], (0, 0.6)), ([-0.5, 0.6, 0.1], (1, 0.6))])
def test_worst_code_in_both_orders(errors, expected):
    assert input_skew.worst(np.array(errors)) == expected


def test_crossing_between_runs():
    assert input_skew.crossing([0, 5, 10], [0.4, 1.0, 1.6], 1.4) == pytest.approx(5 + 0.4 / 0.6 * 5)
    assert input_skew.crossing([0, 5, 10], [0.4, 0.9, 1.3], 1.4) is None


@pytest.mark.parametrize("delay", [1.5e-12, 4e-12])
def test_pin_delay_reads_back(delay):
    assert input_skew.pin_delay(clock(delay)) == pytest.approx(1e12 * delay, abs=0.01)


def test_pins_that_lead_fail():
    with pytest.raises(MeasureError):
        input_skew.pin_delay(clock(-3e-12))


def test_missing_run_folder_fails(rising):
    with pytest.raises(MeasureError, match="no run folder at 30 fF"):
        sweep(rising, COMMAND.replace("40f", "30f,40f"))


def test_run_without_post_log_fails(rising):
    (rising / "rotate" / "tt_extra_phase_0.0_extra_wire_20f" / "post.log").unlink()
    with pytest.raises(MeasureError, match="missing"):
        input_skew.collect(rising, 0, [0.0, 10.0, 20.0, 40.0])


@pytest.mark.parametrize("damage, message", [({"cut": 7}, "unread line"), ({"drop": 7}, r"codes \[7\] are missing")])
def test_garbled_post_log_fails(rising, damage, message):
    text = post_log(code_errors(RISING["0.0"]), **damage)
    (rising / "rotate" / "tt_extra_phase_0.0_extra_wire_10f" / "post.log").write_text(text)
    with pytest.raises(MeasureError, match=message):
        input_skew.collect(rising, 0, [0.0, 10.0, 20.0, 40.0])


def test_worst_that_disagrees_with_the_table_fails(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    text = post_log(code_errors(RISING["0.0"]))
    (folder / "post.log").write_text(text.replace("max_error_deg = 0.42", "max_error_deg = 0.84"))
    with pytest.raises(MeasureError, match="disagrees"):
        input_skew.read_run(folder / "post.log")
