import math

import numpy as np
import pytest

from flerm import model

NETLIST = """.subckt flerm_core VDD VSS XP XN LO LOB SUMP SUMN OAP OAN OUTP OUTN NB PB
X1 OUTP SUMP VSS rppd l=15.6u w=3u
X2 OUTP SUMP VSS rppd l=15.6u w=3u
X3 OUTP SUMP cap_cmim l=61.9u w=61.9u
X4 ap SUMP cap_cmim l=64.5u w=64.5u
X5 an SUMN cap_cmim l=64.5u w=64.5u
Cw1 ap SUMP 9e-15
X6 SUMP VSS VSS rppd l=18.55u w=6u
X7 gp zp VSS rppd l=8.325u w=2u
X8 gp zp cap_cmim l=48.3u w=48.3u
X9 zp OAP cap_cmim l=54u w=54u
X10 zp OAP cap_cmim l=54u w=54u
.ends flerm_core
.subckt flerm_gm VDD VSS RFP RFN XP XN CMS CMG NB PB PRE PQ
xccp dp XP cap_cmim w=70u l=70u m=8
xcinp gp RFP cap_cmim w=58u l=58u m=6
xrbp vg gp VSS rppd w=1u l=76u b=0
xcpxp XP VSS cparasitic c=100f
.ends flerm_gm
"""


def test_passives_take_each_group_once():
    deck = model.passives_deck("header.spice", NETLIST)
    assert deck.count(" rppd ") == 5
    assert "xrz1 trz 0 0 rppd l=8.325u w=2u" in deck
    assert "xcmiller1 tcmiller 0 cap_cmim" in deck and "xcmiller2 tcmiller 0 cap_cmim" in deck
    assert "xrs1 trs 0 0 rppd l=18.55u w=6u" in deck
    assert "xrf1 trf 0 0 rppd" in deck and "xrf2 trf 0 0 rppd" in deck
    assert "xcb1 tcb 0 cap_cmim" in deck and "xcb2" not in deck
    assert "xcc1 tcc 0 cap_cmim w=70u l=70u m=8" in deck


def test_passives_missing_group_fails():
    with pytest.raises(model.BenchError):
        model.passives_deck("header.spice", NETLIST.replace("X4 ap SUMP", "X4 ap SUMN"))


def test_cb_pole_of_an_ideal_tia():
    grid = np.logspace(3, 9, 61)
    pole, r0, zin = model.cb_pole(15.0, 25e-12, 700.0, 5.7e-12, grid, 1e9 * np.ones(61))
    assert zin < 1e-3
    assert r0 == pytest.approx(30.0, rel=1e-4)
    assert pole == pytest.approx(1 / (2 * math.pi * 30.0 * 25e-12), rel=1e-4)


def test_cb_pole_falls_with_a_weaker_tia():
    grid = np.logspace(3, 9, 61)
    strong = model.cb_pole(15.0, 25e-12, 700.0, 5.7e-12, grid, 300 / (1 + 1j * grid / 1e6))[0]
    weak = model.cb_pole(15.0, 25e-12, 700.0, 5.7e-12, grid, 30 / (1 + 1j * grid / 1e6))[0]
    assert weak < strong


def test_printed_value_missing_fails():
    assert model.printed("vos = -1.75e-03\n", "vos") == pytest.approx(-1.75e-3)
    with pytest.raises(model.BenchError):
        model.printed("vos = \n", "vos")


def test_cb_pole_that_does_not_settle_fails():
    # an input impedance rising as f^3 puts the damped step on a two-cycle about 30 MHz
    grid = np.logspace(6, 9, 6001)
    cb, rf, cf, corner = 25e-12, 700.0, 5.7e-12, 30e6
    zin = grid ** 3 / (4 * math.pi * cb * corner ** 4)
    zf = 1 / (1 / rf + 2j * math.pi * grid * cf)
    with pytest.raises(model.BenchError, match="settled"):
        model.cb_pole(0.0, cb, rf, cf, grid, zf / zin - 1)


def test_compare_reads_the_supply_and_refuses_other_folders(tmp_path):
    from flerm import compare
    run = tmp_path / "ss_cold"
    run.mkdir()
    (run / "header.spice").write_text("* ss_cold\n.temp -40\n.param vdd=1.14\n")
    assert compare.supply_of(run) == pytest.approx(1.14)
    (run / "header.spice").write_text("* ss_cold\n.temp -40\n")
    with pytest.raises(model.BenchError, match="vdd"):
        compare.supply_of(run)
    other = tmp_path / "iip3"
    other.mkdir()
    with pytest.raises(model.BenchError, match="not a model run folder"):
        compare.compare([other])


def test_compare_report_names_every_miss(tmp_path, capsys):
    from flerm import compare, datasheet
    rows = [["tt", 48, 15.66, 15.65, 10.01, 9.45, 0.56], ["ff_hot", 100, 15.32, 15.35, 8.98, 7.85, 1.13]]
    assert compare.report(rows, tmp_path / "compare.csv") == 1
    assert "100 MHz, ff_hot, is +1.13 dB" in capsys.readouterr().err
    assert datasheet.read_compare(tmp_path / "compare.csv") == [(48.0, 15.65, 9.45)]
    assert compare.report(rows[:1], tmp_path / "compare.csv") == 0
