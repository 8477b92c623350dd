from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "comp.sp"
VDD = 1.2

# a latched comparator with a known threshold: q follows the input for 3 ns after each falling
# clock edge and holds between, as the strongarm and its sr latch do
KNOWN = """\
.param vdd={vdd}
vrdy rdy 0 pwl(0 0 100n 0 101n {vdd})
vtrack track 0 pulse(0 1 100.5n 0.1n 0.1n 3n 100n)
bdecide raw 0 v = {vdd} * (v(inp) - v(inn) > {threshold} ? 1 : 0)
bhold 0 q i = 1m * v(track) * (v(raw) - v(q))
chold q 0 1p
rhold q 0 1g
"""


def known_deck(threshold, stuck=False):
    lines = BENCH.read_text().split("\n")
    kept = [line for line in lines[1:] if not line.startswith(("xbias", "xcomp", "ibias", "ven", ".end"))
            or line.startswith((".endc",))]
    circuit = KNOWN.format(vdd=VDD, threshold=threshold)
    if stuck:
        circuit = circuit.replace("v(raw) - v(q)", f"{VDD} - v(q)")
    return "\n".join(["comparator bench with a known comparator", circuit, *kept, ".end", ""])


@pytest.mark.parametrize("threshold_mv", [2.5, -5.3, 0.4])
def test_known_threshold_with_its_sign(tmp_path, threshold_mv, spice):
    printed = spice(known_deck(threshold_mv * 1e-3), tmp_path, ("threshold_mv", "offset_mv", "range_mv"))
    assert printed["threshold_mv"] == pytest.approx(threshold_mv, abs=0.05)
    assert printed["offset_mv"] == pytest.approx(abs(threshold_mv), abs=0.05)


def test_range_of_the_search(tmp_path, spice):
    printed = spice(known_deck(0.0), tmp_path, ("threshold_mv", "offset_mv", "range_mv"))
    assert printed["range_mv"] == pytest.approx(16 * (1 - 0.5 ** 10), abs=1e-3)


def test_comparator_stuck_high_reads_out_of_range(tmp_path, spice):
    printed = spice(known_deck(0.0, stuck=True), tmp_path, ("threshold_mv", "offset_mv", "range_mv"))
    assert printed["offset_mv"] > 15
