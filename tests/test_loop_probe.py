import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
STAB = ROOT / "benches" / "stab.sp"
STAB_CORE = ROOT / "benches" / "stab_core.sp"
LOAD = 10e3
SOURCE = 100.0

# gain and two poles of each known loop: differential, output common mode, gm common mode
LOOPS = {
    "tia_pm_deg": (1000.0, 10e3, 30e6),
    "tia_cm_pm_deg": (300.0, 5e3, 20e6),
    "gm_cm_pm_deg": (100.0, 1e3, 100e6),
}

KNOWN = """\
ed d 0 outp outn 1
bc c 0 v = 0.5 * (v(outp) + v(outn))
{stages}
bp oapi 0 v = {negated} * ({cm_gain} * v(c2) + 0.5 * {dm_gain} * v(d2))
bn oani 0 v = {negated} * ({cm_gain} * v(c2) - 0.5 * {dm_gain} * v(d2))
rop oapi oap {source}
ron oani oan {source}
rlp outp 0 {load}
rln outn 0 {load}
bg cmsi 0 v = {negated} * {gm_gain} * v(g2)
rog cmsi cms {source}
rlg cmg 0 {load}
"""


def stage(name, node_in, node_out, pole):
    return (f"g{name} 0 {node_out} {node_in} 0 1\nr{name} {node_out} 0 1\n"
            f"c{name} {node_out} 0 {1 / (2 * math.pi * pole):.6e}")


def known_deck(sign, path=STAB):
    bench = path.read_text().split("\n")
    params = next(line for line in bench if line.startswith(".param av="))
    start = next(k for k, line in enumerate(bench) if line.startswith("* probes"))
    control = next(k for k, line in enumerate(bench) if line.strip() == ".control")
    end = next(k for k, line in enumerate(bench) if line.strip() == ".endc")
    (dm_gain, dm1, dm2), (cm_gain, cm1, cm2), (gm_gain, gm1, gm2) = LOOPS.values()
    stages = "\n".join([stage("d1", "d", "d1", dm1), stage("d2", "d1", "d2", dm2),
                        stage("c1", "c", "c1", cm1), stage("c2", "c1", "c2", cm2),
                        stage("g1", "cmg", "g1", gm1), stage("g2", "g1", "g2", gm2)])
    circuit = KNOWN.format(stages=stages, negated=-sign, dm_gain=dm_gain, cm_gain=cm_gain, gm_gain=gm_gain,
                           source=SOURCE, load=LOAD)
    return "\n".join(["known loops through the stability bench's probe lines", params, circuit,
                      *bench[start:control], *bench[control:end + 1], ".end", ""])


def expected_margin(gain, pole1, pole2):
    def loop(frequency):
        return gain * LOAD / (LOAD + SOURCE) / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))

    grid = np.logspace(3, 10, 200001)
    unity = grid[np.argmin(abs(abs(loop(grid)) - 1))]
    return 180 + math.degrees(np.angle(loop(unity)))


def test_margins_of_known_loops(tmp_path, spice):
    printed = spice(known_deck(1), tmp_path, tuple(LOOPS))
    for name, poles in LOOPS.items():
        assert printed[name] == pytest.approx(expected_margin(*poles), abs=1.0), name


def test_known_loops_differ():
    margins = [expected_margin(*poles) for poles in LOOPS.values()]
    assert max(margins) - min(margins) > 5


def test_feedback_of_the_wrong_sign_fails(tmp_path, spice):
    printed = spice(known_deck(-1), tmp_path, tuple(LOOPS))
    for name, poles in LOOPS.items():
        assert printed[name] < 0, name
        assert expected_margin(*poles) > 60


# the core's own bench probes the differential loop alone
def test_core_bench_margin_of_a_known_loop(tmp_path, spice):
    printed = spice(known_deck(1, STAB_CORE), tmp_path, ["tia_pm_deg"])
    assert printed["tia_pm_deg"] == pytest.approx(expected_margin(*LOOPS["tia_pm_deg"]), abs=1.0)


def test_core_bench_feedback_of_the_wrong_sign_fails(tmp_path, spice):
    printed = spice(known_deck(-1, STAB_CORE), tmp_path, ["tia_pm_deg"])
    assert printed["tia_pm_deg"] < 0
