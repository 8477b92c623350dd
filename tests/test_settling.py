import math

import numpy as np
import pytest

from flerm import measure, post

VDD = 1.14
TAU = 10e-9
STEPS = [38e-3, -19e-3, 9.5e-3, -4.75e-3, 2.4e-3, -1.2e-3]


def search(steps=STEPS, tau=TAU, ripple=0.0, decisions=6, stop=1.3e-6, step=0.1e-9):
    """Clock at 10 MHz rising at 50 ns, busy over six periods from 450 ns, the output stepping at each
    rising edge while busy and settling exponentially."""
    time = np.arange(0, stop, step)
    phase = np.mod(time - 50e-9, 100e-9)
    clock = np.where(phase < 50e-9, VDD, 0.0)
    start = 450e-9
    busy = np.where((time > start + 0.5e-9) & (time < start + 0.5e-9 + 100e-9 * decisions), VDD, 0.0)
    out = np.full_like(time, 0.08)
    for k, size in enumerate(steps[:decisions]):
        edge = start + 0.5e-9 + 100e-9 * k
        late = time > edge
        out[late] += size * (1 - np.exp(-(time[late] - edge) / tau))
    out += ripple * np.sin(2 * np.pi * 100e6 * time + 0.4)
    return time, out, clock, busy


def expected(size, tau=TAU):
    def left(a, b):
        return size * tau * (math.exp(-a / tau) - math.exp(-b / tau)) / (b - a)
    return abs(left(39.5e-9, 49.5e-9) - left(89.5e-9, 99.5e-9))


def test_largest_change_is_the_first_step():
    time, out, clock, busy = search()
    value = measure.decision_settling(time, out, clock, busy, VDD, period=10e-9)
    assert value == pytest.approx(expected(STEPS[0]), rel=0.03)


def test_a_slower_output_reads_larger():
    time, out, clock, busy = search(tau=20e-9)
    value = measure.decision_settling(time, out, clock, busy, VDD, period=10e-9)
    assert value == pytest.approx(expected(STEPS[0], tau=20e-9), rel=0.03)
    assert value > 5 * expected(STEPS[0])


def test_sign_of_the_step_does_not_matter():
    time, out, clock, busy = search(steps=[-s for s in STEPS])
    value = measure.decision_settling(time, out, clock, busy, VDD, period=10e-9)
    assert value == pytest.approx(expected(STEPS[0]), rel=0.03)


def test_lo_ripple_does_not_count():
    time, out, clock, busy = search(ripple=5e-3)
    value = measure.decision_settling(time, out, clock, busy, VDD, period=10e-9)
    assert value == pytest.approx(expected(STEPS[0]), rel=0.03)


def test_five_decisions_fail():
    time, out, clock, busy = search(decisions=5)
    with pytest.raises(measure.MeasureError, match="5 decisions"):
        measure.decision_settling(time, out, clock, busy, VDD, period=10e-9)


def test_search_that_never_starts_fails():
    time, out, clock, _ = search()
    with pytest.raises(measure.MeasureError, match="busy"):
        measure.decision_settling(time, out, clock, np.zeros_like(time), VDD, period=10e-9)


def test_run_cut_before_the_last_period_ends_fails():
    time, out, clock, busy = search(stop=1.03e-6)
    with pytest.raises(measure.MeasureError):
        measure.decision_settling(time, out, clock, busy, VDD, period=10e-9)


def test_offset_post_prints_settle(tmp_path, capsys, code_file):
    code_file(tmp_path / "code.txt", 33)
    time, out, clock, busy = search()
    supply = np.full_like(time, VDD)
    columns = [out, clock, busy, supply]
    np.savetxt(tmp_path / "search.txt", np.column_stack([c for values in columns for c in (time, values)]))
    post.offset(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["settle_mv"]) == pytest.approx(expected(STEPS[0]) * 1e3, rel=0.03)
    assert printed["trim_code"] == "33"


def test_offset_post_without_waves_fails(tmp_path, capsys):
    assert post.main(["offset", "--dir", str(tmp_path)]) == 2
    assert "settle_mv" not in capsys.readouterr().out


def test_offset_post_with_garbled_waves_fails(tmp_path):
    (tmp_path / "search.txt").write_text("0 1 2\nnot numbers\n")
    with pytest.raises(measure.MeasureError):
        post.offset(tmp_path)
