import numpy as np
import pytest

from flerm import fit


@pytest.mark.parametrize("g3", [-1.8e-3, 2.5e-3])
def test_cubic_recovers_both_signs(g3):
    v = np.linspace(-0.3, 0.3, 61)
    i = 3e-6 + 7.7e-3 * v + 4e-4 * v**2 + g3 * v**3 - 2e-3 * v**5
    g1_fit, g3_fit = fit.cubic(v, i, 0.2)
    assert g1_fit == pytest.approx(7.7e-3, rel=0.01)
    assert g3_fit == pytest.approx(g3, rel=0.01)


def test_cubic_sees_twice_the_g3():
    v = np.linspace(-0.2, 0.2, 41)
    single = fit.cubic(v, 7.7e-3 * v - 1.8e-3 * v**3, 0.2)[1]
    double = fit.cubic(v, 7.7e-3 * v - 3.6e-3 * v**3, 0.2)[1]
    assert double / single == pytest.approx(2.0, rel=0.01)


def test_cubic_needs_the_span():
    v = np.linspace(0, 0.2, 21)
    with pytest.raises(fit.FitError):
        fit.cubic(v, 7.7e-3 * v, 0.2)


NETWORK = {"rz": 1.1e3, "cz": 3.5e-12, "cmiller": 17.5e-12, "rf": 685.0, "cf": 5.75e-12, "cload": 2e-12,
           "rload": 10e3}
STAGE = {"gfirst": 12.5e-3, "rfirst": 2.4e3, "cfirst": 1.5e-12, "asecond": 19.3, "rsecond": 1.28e3}


def op_amp_listing(stage, frequency=np.logspace(3, 9, 121)):
    vfirst, vout = fit.two_stage_response(frequency, stage, NETWORK)
    return frequency, -vout, vfirst


def test_two_stage_recovered():
    found = fit.two_stage(*op_amp_listing(STAGE), NETWORK, 1e5, 3e8)
    for name, value in STAGE.items():
        assert found[name] == pytest.approx(value, rel=0.01)


def test_two_stage_sees_twice_the_second_stage():
    single = fit.two_stage(*op_amp_listing(STAGE), NETWORK, 1e5, 3e8)
    double = fit.two_stage(*op_amp_listing(dict(STAGE, asecond=2 * STAGE["asecond"])), NETWORK, 1e5, 3e8)
    assert double["asecond"] / single["asecond"] == pytest.approx(2.0, rel=0.01)
    assert double["gfirst"] / single["gfirst"] == pytest.approx(1.0, rel=0.01)


def test_two_stage_refuses_a_swapped_first_stage():
    frequency, gain, first = op_amp_listing(STAGE)
    with pytest.raises(fit.FitError, match="does not fit"):
        fit.two_stage(frequency, gain, -first, NETWORK, 1e5, 3e8)


def test_two_stage_of_the_typical_core():
    frequency, (gain, first) = fit.read_listing("tests/cases/core_gain_tt.txt", 2)
    found = fit.two_stage(frequency, gain, first, NETWORK, 1e5, 3e8)
    # the input pair runs 0.73 mA a side at gm/id 16.8
    assert 10e-3 < found["gfirst"] < 15e-3
    assert 15 < found["asecond"] < 25
    assert found["rms"] < 0.03
    assert fit.output_divider(found, NETWORK) == pytest.approx(0.32, abs=0.02)


def test_op_amp_listing_garbled_or_missing(tmp_path):
    with pytest.raises(fit.FitError):
        fit.read_listing("tests/cases/garbled_gain.txt", 2)
    with pytest.raises(fit.FitError):
        fit.read_listing(tmp_path / "core_gain.txt", 2)
    frequency, gain, first = op_amp_listing(STAGE)
    with pytest.raises(fit.FitError, match="complex"):
        fit.two_stage(frequency, gain.real, first, NETWORK, 1e5, 3e8)


def test_listing_complex_and_real(tmp_path):
    path = tmp_path / "ac.txt"
    f = np.logspace(3, 6, 8)
    np.savetxt(path, np.column_stack([f, np.ones(8), 2 * np.ones(8)]))
    sweep, (values,) = fit.read_listing(path, 1)
    assert np.allclose(sweep, f) and np.allclose(values, 1 + 2j)
    real = tmp_path / "dc.txt"
    np.savetxt(real, np.column_stack([f, 3 * np.ones(8), f, 4 * np.ones(8)]))
    sweep, (first, second) = fit.read_listing(real, 2)
    assert np.allclose(first, 3) and np.allclose(second, 4)


def test_listing_missing(tmp_path):
    with pytest.raises(fit.FitError):
        fit.read_listing(tmp_path / "absent.txt", 1)


def test_listing_garbled():
    with pytest.raises(fit.FitError):
        fit.read_listing("tests/cases/garbled_listing.txt", 1)


def test_listing_truncated(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("1 2\n3 4\n5 6 7\n8 9\n10 11\n")
    with pytest.raises(fit.FitError):
        fit.read_listing(path, 1)


def test_at_keeps_real_and_complex():
    grid = np.logspace(3, 9, 61)
    assert fit.at(1e6, grid, 3.0 * np.ones(61)) == pytest.approx(3.0)
    assert isinstance(fit.at(1e6, grid, 3.0 * np.ones(61)), float)
    assert fit.at(1e6, grid, (1 + 2j) * np.ones(61)) == pytest.approx(1 + 2j)


def test_at_outside_the_listing_fails():
    grid = np.logspace(3, 6, 31)
    with pytest.raises(fit.FitError, match="outside"):
        fit.at(2e6, grid, np.ones(31))


def inverting_transfer(headroom, knee, gain=185.0, offset=1e-3):
    drive = np.linspace(-3, 3, 241)
    return offset - drive / gain, fit.limited(drive, headroom, knee)


def test_output_limit_recovered():
    vin, vout = inverting_transfer(1.1, 3.0)
    found = fit.output_limit(vin, vout)
    assert found["headroom"] == pytest.approx(1.1, rel=0.01)
    assert found["knee"] == pytest.approx(3.0, rel=0.01)
    assert found["gain"] == pytest.approx(185, rel=0.01)
    assert found["offset"] == pytest.approx(1e-3, rel=0.01)


def test_output_limit_sees_half_the_headroom():
    vin, vout = inverting_transfer(1.1, 3.0)
    single = fit.output_limit(vin, vout)["headroom"]
    vin, vout = inverting_transfer(0.55, 3.0)
    assert fit.output_limit(vin, vout)["headroom"] / single == pytest.approx(0.5, rel=0.01)


def test_output_limit_of_the_typical_core():
    _, (vin, vout) = fit.read_listing("tests/cases/core_limit_tt.txt", 2)
    found = fit.output_limit(vin, vout)
    assert 1.0 < found["headroom"] < 1.15
    assert 3.0 < found["knee"] < 4.0
    assert 180 < found["gain"] < 190


def test_output_limit_needs_the_rails():
    vin, vout = inverting_transfer(10.0, 3.0)
    with pytest.raises(fit.FitError, match="compress"):
        fit.output_limit(vin, vout)


def test_output_limit_needs_an_inverting_op_amp():
    vin, vout = inverting_transfer(1.1, 3.0)
    with pytest.raises(fit.FitError, match="invert"):
        fit.output_limit(-vin, vout)


def test_limit_listing_garbled_or_missing(tmp_path):
    with pytest.raises(fit.FitError):
        fit.read_listing("tests/cases/garbled_limit.txt", 2)
    with pytest.raises(fit.FitError):
        fit.read_listing(tmp_path / "core_limit.txt", 2)


def lo_edges(scale, periods=4, period=1e-9):
    """Gates swinging about 0.6 V with the bench's 100 ps ramps, and a switch conductance
    exponential in its gate voltage, so that the split is tanh(V(LO,LOB) / (2 scale))."""
    time = np.linspace(0, periods * period, 40001)
    phase = (time % period) / period
    ramp = period / 100e-12 * 2.4
    drive = np.where(phase < 0.5, np.clip((phase - 0.1) * ramp - 1.2, -1.2, 1.2),
                     np.clip(1.2 - (phase - 0.6) * ramp, -1.2, 1.2))
    gate = np.linspace(0, 1.2, 121)
    return time, 0.6 + drive / 2, 0.6 - drive / 2, drive, gate, np.exp(gate / scale)


def test_commutation_scale_recovered():
    assert fit.commutation_scale(*lo_edges(0.05), start=0.5e-9) == pytest.approx(0.1, rel=0.01)


def test_commutation_scale_sees_twice_the_edge():
    single = fit.commutation_scale(*lo_edges(0.05), start=0.5e-9)
    double = fit.commutation_scale(*lo_edges(0.1), start=0.5e-9)
    assert double / single == pytest.approx(2.0, rel=0.02)


def test_commutation_scale_needs_edges():
    time, lo, lob, drive, gate, conductance = lo_edges(0.05)
    with pytest.raises(fit.FitError):
        fit.commutation_scale(time, 0 * lo + 1.2, 0 * lob, drive, gate, conductance)
    with pytest.raises(fit.FitError):
        fit.commutation_scale(time, lo, lob, drive, gate[::-1], conductance)


def surface(g21=1.6e-3, g12=-2.1e-3):
    vg, vd = (axis.ravel() for axis in np.meshgrid(np.linspace(-0.3, 0.3, 31), np.linspace(-0.2, 0.2, 9)))
    i = (2e-6 + 8.3e-3 * vg - 1.5e-3 * vg**3 + 1.1e-3 * vd + 1.2e-3 * vd**3 + g21 * vg**2 * vd
         + g12 * vg * vd**2 + 3e-4 * vg**2 - 1e-3 * vg**5)
    return vg, vd, i


def test_gm_surface_recovers_every_term():
    found = fit.gm_surface(*surface(), 0.2)
    expected = {"g1": 8.3e-3, "g3": -1.5e-3, "go1": 1.1e-3, "go3": 1.2e-3, "g21": 1.6e-3, "g12": -2.1e-3}
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=0.01), name


def test_gm_surface_sees_a_doubled_and_a_swapped_cross_term():
    found = fit.gm_surface(*surface(g21=3.2e-3, g12=2.1e-3), 0.2)
    assert found["g21"] == pytest.approx(3.2e-3, rel=0.01)
    assert found["g12"] == pytest.approx(2.1e-3, rel=0.01)


def test_gm_surface_needs_the_drain_levels():
    vg, vd, i = surface()
    kept = np.abs(vd) < 0.12
    with pytest.raises(fit.FitError, match="drain"):
        fit.gm_surface(vg[kept], vd[kept], i[kept], 0.2)


def limit_im3(headroom, knee, amplitude):
    """IM3 in dBc of two tones of equal amplitude through the output limit alone."""
    time = np.arange(0, 2.5e-6, 1e-9)
    drive = amplitude * (np.sin(2 * np.pi * 2.5e6 * time) + np.sin(2 * np.pi * 3.5e6 * time))
    return fit.im3_dbc(time, fit.limited(drive, headroom, knee), 2.5e6, 3.5e6, 0.5e-6, 2e-6)


LEVELS = (0.5, 0.43)


def test_matched_limit_recovered():
    targets = [limit_im3(1.1, 3.5, level) for level in LEVELS]
    headroom, knee = fit.matched_limit(lambda h, k, level: limit_im3(h, k, LEVELS[level]), targets, 1.0, 3.0,
                                       tolerance=0.01)
    assert headroom == pytest.approx(1.1, rel=0.01)
    assert knee == pytest.approx(3.5, rel=0.02)


def test_matched_limit_sees_twice_the_headroom():
    targets = [limit_im3(2.2, 3.5, 2 * level) for level in LEVELS]
    headroom, knee = fit.matched_limit(lambda h, k, level: limit_im3(h, k, 2 * LEVELS[level]), targets, 1.0, 3.0,
                                       tolerance=0.01)
    assert headroom == pytest.approx(2.2, rel=0.01)
    assert knee == pytest.approx(3.5, rel=0.02)


def test_matched_limit_refuses_a_level_that_does_not_move():
    # a second level that no knee can change is never met
    with pytest.raises(fit.FitError):
        fit.matched_limit(lambda h, k, level: limit_im3(h, 3.5, LEVELS[level]), [-40.0, -30.0], 1.0, 3.0)
