import math

import numpy as np
import pytest

from flerm import measure

CASES = __import__("pathlib").Path(__file__).parent / "cases"
F1, F2, FLO = 100e6, 101e6, 97.5e6
START, LENGTH = 0.5e-6, 2e-6


def synthetic(f1=F1, f2=F2, fund=0.2, im_low=2e-3, im_high=1e-3, pin=0.0795, stop=2.5e-6, step=20e-12):
    time = np.arange(0, stop + step / 2, step)
    if1, if2 = abs(f1 - FLO), abs(f2 - FLO)
    low, high = abs(2 * f1 - f2 - FLO), abs(2 * f2 - f1 - FLO)
    out = (fund * np.cos(2 * np.pi * if1 * time) + fund * np.cos(2 * np.pi * if2 * time + 0.3)
           + im_low * np.cos(2 * np.pi * low * time + 1.1) + im_high * np.cos(2 * np.pi * high * time - 0.7))
    pins = pin * np.cos(2 * np.pi * f1 * time) + pin * np.cos(2 * np.pi * f2 * time + 0.5)
    return time, out, pins


def expected_iip3(fund, im3, prf=-15.0):
    return prf + (20 * math.log10(fund) - 20 * math.log10(im3)) / 2


def test_known_iip3_lower_product_worse():
    time, out, pins = synthetic(im_low=2e-3, im_high=1e-3)
    figures = measure.two_tone(time, out, pins, F1, F2, FLO, -15.0, START, LENGTH)
    assert figures["iip3_dbm"] == pytest.approx(expected_iip3(0.2, 2e-3), abs=0.02)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.2 / 0.0795), abs=0.02)


def test_known_iip3_upper_product_worse():
    time, out, pins = synthetic(im_low=1e-3, im_high=4e-3)
    figures = measure.two_tone(time, out, pins, F1, F2, FLO, -15.0, START, LENGTH)
    assert figures["iip3_dbm"] == pytest.approx(expected_iip3(0.2, 4e-3), abs=0.02)


def test_tone_order_swapped():
    time, out, pins = synthetic(f1=F2, f2=F1, im_low=3e-3, im_high=1e-3)
    figures = measure.two_tone(time, out, pins, F2, F1, FLO, -15.0, START, LENGTH)
    assert figures["iip3_dbm"] == pytest.approx(expected_iip3(0.2, 3e-3), abs=0.02)
    forward = measure.two_tone(time, out, pins, F1, F2, FLO, -15.0, START, LENGTH)
    assert forward["iip3_dbm"] == pytest.approx(figures["iip3_dbm"], abs=0.02)


def test_factor_of_two_in_im3_is_seen():
    time, out, pins = synthetic(im_low=2e-3, im_high=0)
    base = measure.two_tone(time, out, pins, F1, F2, FLO, -15.0, START, LENGTH)["iip3_dbm"]
    time, out, pins = synthetic(im_low=4e-3, im_high=0)
    double = measure.two_tone(time, out, pins, F1, F2, FLO, -15.0, START, LENGTH)["iip3_dbm"]
    assert base - double == pytest.approx(3.01, abs=0.05)


def test_conversion_gain_and_sign_of_offset():
    time = np.arange(0, 1.3e-6, 20e-12)
    pins = 0.01 * np.cos(2 * np.pi * 100e6 * time)
    out = 0.05 * np.sin(2 * np.pi * 2.5e6 * time) - 0.004
    gain = measure.conversion_gain(time, out, pins, 100e6, 97.5e6, 0.5e-6, 0.8e-6)
    assert gain == pytest.approx(20 * math.log10(5), abs=0.02)
    assert measure.mean_level(time, out, 0.5e-6, 0.8e-6) == pytest.approx(-0.004, abs=1e-5)


def test_truncated_waveform_fails():
    time, out, pins = synthetic(stop=2.0e-6)
    with pytest.raises(measure.MeasureError, match="window"):
        measure.two_tone(time, out, pins, F1, F2, FLO, -15.0, START, LENGTH)


def test_window_must_hold_whole_periods():
    time, out, pins = synthetic()
    with pytest.raises(measure.MeasureError, match="whole number"):
        measure.two_tone(time, out, pins, F1, F2, FLO, -15.0, START, 1.9e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no waveform"):
        measure.read_waves(tmp_path / "absent.txt", 2)


def test_garbled_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_waves(CASES / "garbled_waves.txt", 2)


def test_wrdata_file_reads(tmp_path):
    time, out, pins = synthetic(stop=2.6e-6, step=50e-12)
    path = tmp_path / "waves.txt"
    np.savetxt(path, np.column_stack([time, out, time, pins]))
    read_time, (read_out, read_pins) = measure.read_waves(path, 2)
    figures = measure.two_tone(read_time, read_out, read_pins, F1, F2, FLO, -15.0, START, LENGTH)
    assert figures["iip3_dbm"] == pytest.approx(expected_iip3(0.2, 2e-3), abs=0.05)


def step_response(settle_at, cm=0.6, dm=0.004, stop=700e-9, ready_at=150e-9):
    time = np.arange(0, stop, 0.5e-9)
    envelope = np.where(time < settle_at, 1.0, 0.0)
    outp = cm + dm / 2 + 0.1 * envelope
    outn = cm - dm / 2 + 0.05 * envelope
    ready = np.where(time >= ready_at, 1.2, 0.0)
    return time, outp, outn, ready


def gate_bias(time, event, tau, final=0.5):
    return np.where(time < event, 0.0, final * (1 - np.exp(-(time - event) / tau)))


def test_settle_time_takes_the_latest_of_output_and_ready():
    time, outp, outn, ready = step_response(settle_at=260e-9, ready_at=150e-9)
    assert measure.settle_time(time, outp, outn, ready, 101e-9) == pytest.approx(159e-9, abs=1e-9)
    time, outp, outn, ready = step_response(settle_at=120e-9, ready_at=300e-9)
    assert measure.settle_time(time, outp, outn, ready, 101e-9) == pytest.approx(199e-9, abs=1e-9)


def test_settle_time_of_a_gate_bias_to_one_percent():
    time, outp, outn, ready = step_response(settle_at=120e-9, ready_at=130e-9)
    gate = gate_bias(time, 101e-9, 20e-9)
    expected = 20e-9 * math.log(100)
    settled = measure.settle_time(time, outp, outn, ready, 101e-9, bias=[gate, gate, gate])
    assert settled == pytest.approx(expected, abs=1e-9)


def test_settle_time_takes_the_slowest_bias_trace():
    time, outp, outn, ready = step_response(settle_at=120e-9, ready_at=130e-9)
    fast, slow = gate_bias(time, 101e-9, 10e-9), gate_bias(time, 101e-9, 40e-9, final=0.45)
    settled = measure.settle_time(time, outp, outn, ready, 101e-9, bias=[fast, slow, fast])
    assert settled == pytest.approx(40e-9 * math.log(100), abs=1e-9)


def test_settle_time_fails_when_a_gate_bias_never_settles():
    time, outp, outn, ready = step_response(settle_at=120e-9, ready_at=130e-9)
    gate = gate_bias(time, 101e-9, 620e-9)
    with pytest.raises(measure.MeasureError, match="bias trace 1"):
        measure.settle_time(time, outp, outn, ready, 101e-9, bias=[gate_bias(time, 101e-9, 5e-9), gate])


def test_settle_time_common_mode_to_one_percent():
    time, outp, outn, ready = step_response(settle_at=120e-9, ready_at=130e-9)
    outp = outp + 0.007 * (time < 200e-9)
    outn = outn + 0.007 * (time < 200e-9)
    assert measure.settle_time(time, outp, outn, ready, 101e-9) == pytest.approx(99e-9, abs=1e-9)
    outp = outp - 0.002 * (time < 200e-9)
    outn = outn - 0.002 * (time < 200e-9)
    assert measure.settle_time(time, outp, outn, ready, 101e-9) == pytest.approx(29e-9, abs=1e-9)


def test_startup_post_with_missing_file_fails(tmp_path):
    from flerm import post
    with pytest.raises(measure.MeasureError, match="no waveform"):
        post.startup(tmp_path)


def test_startup_post_reads_both_events(tmp_path, capsys):
    from flerm import post
    for name, event in (("ramp", 200e-9), ("enable", 101e-9)):
        time, outp, outn, ready = step_response(settle_at=event + 40e-9, ready_at=event + 60e-9)
        gate = gate_bias(time, event, 10e-9 if name == "ramp" else 20e-9)
        columns = [outp, outn, ready, gate, gate, gate]
        np.savetxt(tmp_path / f"{name}.txt", np.column_stack([c for values in columns for c in (time, values)]))
    post.startup(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["ramp_ns"]) == pytest.approx(60, abs=2)
    assert float(printed["enable_ns"]) == pytest.approx(92.1, abs=2)
    assert float(printed["settle_ns"]) == pytest.approx(92.1, abs=2)


def test_settle_time_fails_when_ready_never_rises():
    time, outp, outn, _ = step_response(settle_at=200e-9)
    with pytest.raises(measure.MeasureError, match="RDY"):
        measure.settle_time(time, outp, outn, np.zeros_like(time), 101e-9)


def test_settle_time_fails_when_still_moving():
    time, outp, outn, ready = step_response(settle_at=690e-9)
    with pytest.raises(measure.MeasureError, match="settled"):
        measure.settle_time(time, outp, outn, ready, 101e-9)


def test_headroom_to_either_rail():
    time = np.arange(0, 1e-6, 1e-9)
    outp = 0.6 + 0.5 * np.sin(2 * np.pi * 5e6 * time)
    outn = 0.6 - 0.45 * np.sin(2 * np.pi * 5e6 * time)
    supply = np.full_like(time, 1.2)
    assert measure.headroom(time, [outp, outn], supply, 0.1e-6, 0.8e-6) == pytest.approx(0.1, abs=1e-3)


def test_settle_time_ignores_lo_ripple():
    time, outp, outn, ready = step_response(settle_at=200e-9)
    ripple = 0.01 * np.sin(2 * np.pi * 97.5e6 * time)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, outp + ripple, outn + ripple, ready, 101e-9)
    settled = measure.settle_time(time, outp + ripple, outn + ripple, ready, 101e-9, period=1 / 97.5e6)
    assert settled == pytest.approx(99e-9, abs=12e-9)


def test_whole_without_waves_gives_no_gain(tmp_path, capsys, code_file):
    from flerm import post
    code_file(tmp_path / "code.txt", 31)
    assert post.main(["whole", "--dir", str(tmp_path)]) == 2
    out = capsys.readouterr().out
    assert "trim_code = 31" in out
    assert "gain_db" not in out


@pytest.mark.parametrize("code", [0b100110, 0b011001, 0, 63])
def test_trim_code_read_most_significant_first(tmp_path, code, code_file):
    time, (*bits, supply) = measure.read_waves(code_file(tmp_path / "code.txt", code), 7)
    assert measure.code_word(bits, float(supply[-1])) == code


def test_trim_code_bit_between_levels_fails():
    bits = [np.array([1.2])] * 5 + [np.array([0.6])]
    with pytest.raises(measure.MeasureError):
        measure.code_word(bits, 1.2)


def test_trim_code_without_its_file_fails(tmp_path):
    from flerm import post
    with pytest.raises(measure.MeasureError):
        post.trim_code(tmp_path)
