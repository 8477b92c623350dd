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


def test_one_pole_recovered():
    f = np.logspace(3, 9, 61)
    gain = 185 / (1 + 1j * f / 0.57e6)
    a0, fp = fit.one_pole(f, gain, 1e4, 3e8)
    assert a0 == pytest.approx(185, rel=0.01)
    assert fp == pytest.approx(0.57e6, rel=0.01)


def test_one_pole_refuses_a_high_pass():
    f = np.logspace(3, 9, 61)
    with pytest.raises(fit.FitError):
        fit.one_pole(f, 1j * f / 1e6 / (1 + 1j * f / 1e6), 1e4, 3e8)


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
