from pathlib import Path

import pytest

from flerm import merge_fingers
from flerm.merge_fingers import NetlistError

CASES = Path(__file__).parent / "cases"


def devices(text):
    found = {}
    for line in text.split("\n"):
        if line[:1] and line[0] in "xX":
            name, nets, model, params = merge_fingers.parse_device(line)
            found[name] = (nets, model, params)
    return found


def test_fingers_in_both_orientations_become_one_device():
    text, count = merge_fingers.merge((CASES / "fingers.spice").read_text())
    merged = devices(text)
    assert count == 3
    nets, model, params = merged["X0"]
    assert nets == ["SUMP", "LO", "XP", "VSS"] and model == "sg13_lv_nmos"
    assert int(params["ng"]) == 3
    assert merge_fingers.number(params["w"]) == pytest.approx(18e-6)
    # X0 and X2 have their drain on XP, X1 on SUMP: SUMP is the merged drain
    assert merge_fingers.number(params["ad"]) == pytest.approx(5e-12)
    assert merge_fingers.number(params["as"]) == pytest.approx(4e-12)
    assert merge_fingers.number(params["pd"]) == pytest.approx(30e-6)


def test_other_gate_or_length_stays_apart_and_passives_are_kept():
    text, _ = merge_fingers.merge((CASES / "fingers.spice").read_text())
    merged = devices(text)
    assert int(merged["X3"][2]["ng"]) == 1 and merged["X3"][0][1] == "LOB"
    assert merged["X4"][2]["l"] == "0.26u"
    assert {"X5", "X6"} <= set(merged)
    assert "C0 SUMP VSS 40.2f" in text


def test_garbled_transistor_fails():
    with pytest.raises(NetlistError):
        merge_fingers.merge("X0 XP LO VSS sg13_lv_nmos w=6u l=0.13u\n")
    with pytest.raises(NetlistError):
        merge_fingers.merge("X0 XP LO SUMP VSS sg13_lv_nmos w=six l=0.13u\n")


def test_missing_file_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 2
