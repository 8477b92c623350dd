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
    assert deck.count(" rppd ") == 3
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
