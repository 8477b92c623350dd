import numpy as np
import pytest

from flerm import gm_standin


def listing(path, series, resistance, capacitance):
    frequency = np.logspace(7, np.log10(2e9), 50)
    w = 2 * np.pi * frequency
    impedance = 1 / (1j * w * series) + resistance / (1 + 1j * w * resistance * capacitance)
    np.savetxt(path, np.column_stack([frequency, impedance.real, frequency, impedance.imag]))
    return path


def test_known_network_recovered(tmp_path):
    frequency, impedance = gm_standin.read_impedance(listing(tmp_path / "z.txt", 59e-12, 610, 1.78e-12))
    series, resistance, capacitance, error = gm_standin.fit_network(frequency, impedance)
    assert series == pytest.approx(59e-12, rel=1e-3)
    assert resistance == pytest.approx(610, rel=1e-3)
    assert capacitance == pytest.approx(1.78e-12, rel=1e-3)
    assert error < 1e-3


def test_doubled_resistance_seen(tmp_path):
    frequency, impedance = gm_standin.read_impedance(listing(tmp_path / "z.txt", 59e-12, 1220, 1.78e-12))
    assert gm_standin.fit_network(frequency, impedance)[1] == pytest.approx(1220, rel=1e-3)


def test_garbled_and_missing_listings_fail(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e7 600 1e7\n2e7 nan\n")
    with pytest.raises(ValueError):
        gm_standin.read_impedance(garbled)
    with pytest.raises(ValueError):
        gm_standin.read_impedance(tmp_path / "missing.txt")
