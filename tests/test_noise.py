import math

import numpy as np
import pytest

from flerm import noise
from flerm.measure import MeasureError

CASES = __import__("pathlib").Path(__file__).parent / "cases"
SOURCE = 4 * noise.BOLTZMANN * 290 * 100
GRID = np.logspace(np.log10(5e5), np.log10(8e8), 400)
FLAT = np.ones_like(GRID)
FOLDED = sum(1 / n ** 2 for n in noise.HARMONICS)


def factor(rf_density, baseband=(0.0, 0.0), h=1.0, zt=700.0):
    phase = {n: (rf_density, rf_density) for n in noise.HARMONICS}
    return noise.noise_factor([phase, phase], list(baseband), GRID, h * FLAT, GRID, zt * FLAT, 97.5e6)


def test_source_alone_folds_from_every_harmonic():
    assert factor(SOURCE)["nf_db"] == pytest.approx(10 * math.log10(FOLDED), abs=1e-6)


def test_shunt_doubles_the_rf_side_and_is_taken_out():
    figures = factor(2 * SOURCE)
    assert figures["nf_db"] == pytest.approx(10 * math.log10(2 * FOLDED), abs=1e-6)
    assert figures["nf_noshunt_db"] == pytest.approx(10 * math.log10(FOLDED), abs=1e-6)


def test_baseband_noise_referred_by_conversion_gain():
    gain = (2 / math.pi) * 2.0
    power = SOURCE * gain ** 2
    figures = factor(0.0, baseband=(power, power), h=2.0)
    assert figures["nf_db"] == pytest.approx(10 * math.log10(0.5), abs=1e-6)
    doubled = factor(0.0, baseband=(4 * power, 4 * power), h=2.0)
    assert doubled["nf_db"] - figures["nf_db"] == pytest.approx(6.02, abs=0.01)


def test_phases_are_averaged_in_either_order():
    gain = 2 / math.pi
    one, other = factor(0.0, baseband=(0.0, 2 * SOURCE * gain ** 2)), factor(0.0, baseband=(2 * SOURCE * gain ** 2, 0.0))
    assert one["nf_db"] == pytest.approx(other["nf_db"], abs=1e-9)
    assert one["nf_db"] == pytest.approx(10 * math.log10(0.5), abs=1e-6)


def test_split_counts_each_device_once_and_sorts_sides():
    listing = noise.read_raw(CASES / "noise_listing.txt")
    rf, baseband = noise.split_sources(listing)
    assert rf == pytest.approx(3e-16 ** 2 + 4e-16 ** 2, rel=1e-9)
    assert baseband == pytest.approx(6e-16 ** 2 + 2e-16 ** 2, rel=1e-9)
    assert noise.referred(listing) == pytest.approx(rf / (listing["onoise_spectrum"] / listing["inoise_spectrum"]) ** 2)


def test_contributions_that_do_not_add_up_fail():
    listing = noise.read_raw(CASES / "noise_listing.txt")
    listing["onoise_spectrum"] *= 2
    with pytest.raises(MeasureError, match="sum"):
        noise.split_sources(listing)


def test_listing_too_short_fails():
    phase = {n: (SOURCE, SOURCE) for n in noise.HARMONICS}
    with pytest.raises(MeasureError, match="outside"):
        noise.noise_factor([phase] * 2, [0, 0], GRID[:100], FLAT[:100], GRID, FLAT, 97.5e6)


def test_missing_or_garbled_listing_fails(tmp_path):
    with pytest.raises(MeasureError):
        noise.from_folder(tmp_path)
    (tmp_path / "bad.raw").write_text("Title: x\nNo. Variables: 3\nNo. Points: 1\nVariables:\n")
    with pytest.raises(MeasureError, match="raw"):
        noise.read_raw(tmp_path / "bad.raw")


def sidebands(flo, shift=0.0):
    return {n: ({"frequency": n * flo - 1e6}, {"frequency": n * flo + 1e6 + shift}) for n in noise.HARMONICS}


def test_lo_taken_from_the_listings():
    assert noise.sideband_lo(sidebands(197.5e6)) == pytest.approx(197.5e6)
    assert noise.sideband_lo(sidebands(47.5e6)) == pytest.approx(47.5e6)


def test_sideband_off_its_harmonic_fails():
    with pytest.raises(MeasureError):
        noise.sideband_lo(sidebands(97.5e6, shift=2e6))


def listing_folder(folder):
    """A run folder whose every listing is the test case, with flat transfers."""
    text = (CASES / "noise_listing.txt").read_text()
    header, values = text.split("Values:\n")
    for phase in ("a", "b"):
        for n in noise.HARMONICS:
            below, above = (values.replace("9.6500000000e+07", f"{frequency:.10e}")
                            for frequency in (n * 97.5e6 - 1e6, n * 97.5e6 + 1e6))
            pair = header.replace("No. Points: 1", "No. Points: 2") + "Values:\n" + below + above.replace(" 0\t", " 1\t", 1)
            (folder / f"rf_{phase}_{n}.raw").write_text(pair)
        (folder / f"bb_{phase}.raw").write_text(text)
    rows = "\n".join(f"{f:.6e} 2.0" for f in np.logspace(np.log10(5e5), np.log10(8e8), 20))
    (folder / "h_a.txt").write_text(rows + "\n")
    (folder / "zt_a.txt").write_text(rows.replace(" 2.0", " 700.0") + "\n")
    return folder


def test_device_shares_add_up_to_the_noise_factor(tmp_path):
    folder = listing_folder(tmp_path)
    parts = noise.shares(folder)
    assert sum(parts.values()) == pytest.approx(10 ** (noise.from_folder(folder)["nf_db"] / 10), rel=1e-9)
    # the summing node's sources count only in the baseband listing, the rest only in the rf ones
    assert set(parts) == {"onoise_rsrcp", "onoise_n.xgm.xmp.nsg13_lv_nmos", "onoise_n.xcore.xmain1.nsg13_lv_nmos",
                          "onoise_n.xcore.xrfp.nr1"}


def test_groups_sort_devices_and_keep_the_total(tmp_path):
    assert noise.group_of("onoise_rshunt") == "source and shunt"
    assert noise.group_of("onoise_n.xgm.xrsp.nr1") == "Rs"
    assert noise.group_of("onoise_n.xgm.xmlp.nsg13_lv_pmos") == "Gm loads"
    assert noise.group_of("onoise_n.xgm.xmrep.nsg13_lv_nmos") == "bias"
    assert noise.group_of("onoise_n.xcore.xaux3.nsg13_lv_nmos") == "switches"
    assert noise.group_of("onoise_n.xcore.xinn.nsg13_lv_pmos") == "op-amp pair"
    assert noise.group_of("onoise_n.xcore.xcmln.nsg13_lv_nmos") == "op-amp loads"
    assert noise.group_of("onoise_n.xcore.xsinkoutp.nsg13_lv_nmos") == "second stage"
    assert noise.group_of("onoise_n.xcore.xsinkn.nr1") == "sinks"
    assert noise.group_of("onoise_n.xdac.xsink_sump0.nsg13_lv_nmos") == "DAC"
    assert noise.group_of("onoise_n.xcomp.xload_p.nr1") == "other"
    parts = noise.shares(listing_folder(tmp_path))
    table = noise.grouped(parts)
    assert list(table)[0] == "source and shunt" and list(table)[-1] == "other"
    assert sum(table.values()) == pytest.approx(sum(parts.values()), rel=1e-12)
    assert table["Rf"] == pytest.approx(parts["onoise_n.xcore.xrfp.nr1"], rel=1e-12)


def test_two_point_listing_gives_both_sidebands_in_order(tmp_path):
    for phase in ("a", "b"):
        for n in noise.HARMONICS:
            (tmp_path / f"rf_{phase}_{n}.raw").write_text((CASES / "noise_sidebands.txt").read_text())
    below, above = noise.read_sidebands(tmp_path, "a")[1]
    assert below["frequency"] == pytest.approx(96.5e6) and above["frequency"] == pytest.approx(98.5e6)
    assert below["onoise_spectrum"] == pytest.approx(3e-16) and above["onoise_spectrum"] == pytest.approx(5e-16)


def test_sideband_listing_with_one_point_or_a_short_row_fails(tmp_path):
    (tmp_path / "rf_a_1.raw").write_text((CASES / "noise_listing.txt").read_text())
    with pytest.raises(MeasureError, match="two sidebands"):
        noise.read_sidebands(tmp_path, "a")
    short = (CASES / "noise_sidebands.txt").read_text().rsplit("\n\t", 1)[0] + "\n"
    (tmp_path / "rf_a_1.raw").write_text(short)
    with pytest.raises(MeasureError, match="values"):
        noise.read_sidebands(tmp_path, "a")
    with pytest.raises(MeasureError, match="one point"):
        noise.read_raw(CASES / "noise_sidebands.txt")
