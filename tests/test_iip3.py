from pathlib import Path

import pytest

from flerm import iip3
from flerm.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def names(netlist, subcircuit):
    lines = netlist.split("\n")
    start = next(k for k, line in enumerate(lines) if line.lower().startswith(f".subckt {subcircuit}"))
    end = next(k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends"))
    return [line.split()[0] for line in lines[start + 1:end] if line.strip()]


def test_aux_quad_and_cb_taken_out_of_the_extracted_core():
    netlist = (CASES / "extracted_core.spice").read_text()
    kept = iip3.without_aux(netlist)
    assert names(kept, "flerm_core") == ["X0", "X5", "C2"]
    assert names(kept, "flerm_gm") == ["X0"]


def test_schematic_core_loses_four_switches_and_twelve_cb_units():
    netlist = (Path(__file__).parent.parent / "cells" / "flerm_core.spice").read_text()
    removed = set(names(netlist, "flerm_core")) - set(names(iip3.without_aux(netlist), "flerm_core"))
    assert {name for name in removed if name.startswith("xaux")} == {"xaux1", "xaux2", "xaux3", "xaux4"}
    assert len([name for name in removed if name.startswith("xcb")]) == 12
    assert removed <= {name for name in removed if name.startswith(("xaux", "xcb"))}


def test_core_without_aux_nets_fails():
    with pytest.raises(MeasureError):
        iip3.without_aux(".subckt flerm_core XP SUMP\nX0 XP SUMP cap_cmim l=1u w=1u\n.ends\n")
