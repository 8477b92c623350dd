import cmath
import math
import resource
import shutil
import subprocess
from pathlib import Path

import pytest

from flerm import fit, measure

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "flerm.osdi"

TYPICAL = {
    "cin": 30e-12, "rg": 20e3, "g1": 8e-3, "g3": -0.05, "go1": 1e-3, "go3": 0.0, "gcm": 1e-3,
    "cd": 2e-12, "cc": 59e-12, "cx": 0.5e-12, "ron": 20.0, "vlo": 0.15, "aux": 1.0, "cb": 25e-12,
    "rf": 700.0, "cf": 5.7e-12, "gfirst": 12.5e-3, "rfirst": 2.4e3, "cfirst": 1.5e-12, "asecond": 19.0,
    "rsecond": 1.3e3, "rz": 1.1e3, "cz": 3.5e-12, "cmiller": 17.5e-12, "vos": 0.0,
}
STAGE = {name: TYPICAL[name] for name in fit.STAGE_NAMES}
# the DC gain with the outputs unloaded
A0 = TYPICAL["gfirst"] * TYPICAL["rfirst"] * TYPICAL["asecond"]

# a near-ideal op-amp: a 1 S first stage integrates on cmiller, about 3600 at the IF, and a stiff
# output stage keeps its own pole far above that loop
STIFF = {"gfirst": 1.0, "rfirst": 1e6, "rsecond": 1.0}

# main quad alone into an ideal current-source Gm and the near-ideal op-amp
LINEAR = dict(TYPICAL, g3=0.0, go1=0.0, go3=0.0, cd=0.0, cx=0.0, aux=0.0, **STIFF)

FIF = 2.5e6
SOURCE_OHM = 100.0
SHUNT_OHM = 100.0


@pytest.fixture(scope="session")
def osdi():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    result = subprocess.run(["make", "-C", str(ROOT), "model"], capture_output=True, text=True)
    if result.returncode != 0 or not OSDI.is_file():
        pytest.fail(f"make model failed:\n{result.stdout}\n{result.stderr}")
    return OSDI


def run(folder, name, body, osdi):
    """Run one deck in folder and return its CPU time in seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n")
    (folder / f"{name}.sp").write_text(body)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout.lower():
        pytest.fail(f"ngspice failed on {name}.sp:\n{result.stdout[-3000:]}\n{result.stderr[-3000:]}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def model_card(params):
    return ".model mix flerm_model " + " ".join(f"{key}={value:.6g}" for key, value in params.items())


def tone_deck(params, frf, prf1, prf2, stop, start, step):
    flo = frf - FIF
    return f"""flerm_model through the bench fixture
.param vdd=1.2
.param prf1={prf1} prf2={prf2} frf1={frf:.9g} frf2={frf + 1e6:.9g} flo={flo:.9g} flo2={flo:.9g}
+ loswitch=1 lodc=0 lostart=0 rfstart=0 acrf=0
.include {ROOT / "benches" / "fixture.inc"}
* the fixture's bias current has no block to feed here
rbias ibias 0 1k
* the default tolerances leave a numerical floor near -60 dBc in every IF bin, which moves a
* -30 dBc IM3 product by 0.3 dB
.option reltol=1e-4 trtol=1
{model_card(params)}
nmix rfp rfn lop lon xp xn sump sumn outp outn mix
.control
set numdgt=15
tran 10p {stop:.6g} {start:.6g} {step:.6g}
wrdata waves.txt v(outp)-v(outn) v(rfp)-v(rfn)
.endc
.end
"""


def gain_run(folder, osdi, params, frf=100e6):
    """Conversion gain at -30 dBm over five IF periods after 0.5 us. The pins are resampled
    linearly, so the step is held to a hundredth of the RF period (3e-3 dB) or 50 ps."""
    step = min(50e-12, 0.01 / frf)
    run(folder, "gain", tone_deck(params, frf, -30, -300, 2.5e-6, 0.45e-6, step), osdi)
    time, (out, pins) = measure.read_waves(folder / "waves.txt", 2)
    return measure.conversion_gain(time, out, pins, frf, frf - FIF, start=0.5e-6, length=2e-6)


def two_tone_run(folder, osdi, params, frf=100e6, steps_per_period=20):
    """Two -15 dBm tones at frf and frf + 1 MHz, the LO 2.5 MHz below, 2 us window after 0.5 us."""
    flo = frf - FIF
    cpu = run(folder, "iip3", tone_deck(params, frf, -15, -15, 2.5e-6, 0.45e-6, 1 / flo / steps_per_period),
              osdi)
    time, (out, pins) = measure.read_waves(folder / "waves.txt", 2)
    figures = measure.two_tone(time, out, pins, frf, frf + 1e6, flo, -15.0, start=0.5e-6, length=2e-6)
    figures["cpu_s"] = cpu
    return figures


def gate_per_emf(params, frequency):
    """Differential gate voltage over source EMF: source and shunt, then cin into rg on each side."""
    w = 2 * math.pi * frequency
    side = params["rg"] + 1 / (1j * w * params["cin"])
    pins = 1 / (1 / SHUNT_OHM + 1 / (2 * side))
    return abs(pins / (SOURCE_OHM + pins) * params["rg"] / side)


def emf_amplitude(prf_dbm):
    return math.sqrt(8 * SOURCE_OHM * 10 ** ((prf_dbm - 30) / 10))


def textbook_iip3(params, frequency):
    """sqrt(4/3 |g1/g3|) at the gates, referred back to available source power in dBm."""
    gate = math.sqrt(4 / 3 * abs(params["g1"] / params["g3"]))
    emf = gate / gate_per_emf(params, frequency)
    return 10 * math.log10(emf ** 2 / (8 * SOURCE_OHM) * 1e3)


def cubic_iip3(params, frequency, prf_dbm=-15.0):
    """The figure two_tone reads from a pure cubic, whose fundamental carries (9/4) g3 A^3."""
    amplitude = emf_amplitude(prf_dbm) * gate_per_emf(params, frequency)
    g1, g3 = params["g1"], params["g3"]
    fundamental = abs(g1 * amplitude + 9 / 4 * g3 * amplitude ** 3)
    im3 = abs(3 / 4 * g3 * amplitude ** 3)
    return prf_dbm + 10 * math.log10(fundamental / im3)


def test_linear_gain_matches_hand_formula(tmp_path, osdi):
    # Square commutation puts 2/pi of the branch current g1*vg at the IF into each summing node,
    # and the branch current leaves through Rf on both sides, so Vout = 2 Zf (2/pi) g1 vg.
    # The gates see vpins * jw cin rg / (1 + jw cin rg), and Zf = rf / (1 + jw rf cf) at the IF.
    p = LINEAR
    w_rf, w_if = 2 * math.pi * 100e6, 2 * math.pi * FIF
    tau = p["cin"] * p["rg"]
    coupling = abs(1j * w_rf * tau / (1 + 1j * w_rf * tau))
    feedback = abs(p["rf"] / (1 + 1j * w_if * p["rf"] * p["cf"]))
    expected = 20 * math.log10(4 / math.pi * p["g1"] * feedback * coupling)

    measured = gain_run(tmp_path, osdi, p)
    print(f"\nlinear gain: measured {measured:.4f} dB, formula {expected:.4f} dB")

    # The tanh edge lasts about 12 ps of the 10.26 ns LO period (1e-5 dB of the fundamental), a0 = 1e6
    # leaves 1e-5 of error, and 50 ps steps resampled to 10 ps bias the pin amplitude by about 1e-3 dB,
    # so 0.02 dB is left for the integration.
    assert measured == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("sign", [-1, 1])
def test_iip3_of_the_cubic_gm_and_its_slope(tmp_path, osdi, sign):
    single = dict(LINEAR, g3=0.05 * sign)
    double = dict(LINEAR, g3=0.1 * sign)
    first = two_tone_run(tmp_path / "single", osdi, single)
    second = two_tone_run(tmp_path / "double", osdi, double)
    book = textbook_iip3(single, 100e6)
    exact = [cubic_iip3(single, 100e6), cubic_iip3(double, 100e6)]
    drop = first["iip3_dbm"] - second["iip3_dbm"]
    print(f"\ng3 {single['g3']:+.2f}: IIP3 {first['iip3_dbm']:+.3f} dBm, textbook {book:+.3f}, "
          f"with compression {exact[0]:+.3f}; doubled {second['iip3_dbm']:+.3f} dBm, "
          f"drop {drop:.3f} dB (with compression {exact[0] - exact[1]:.3f}); "
          f"CPU {first['cpu_s']:.2f} s")

    assert first["iip3_dbm"] == pytest.approx(book, abs=1.0)
    assert first["iip3_dbm"] == pytest.approx(exact[0], abs=0.1)
    assert second["iip3_dbm"] == pytest.approx(exact[1], abs=0.1)

    # at -15 dBm the fundamental is compressed (or expanded) by (9/4) g3 A^2, 0.8 dB and 1.7 dB here,
    # so the drop differs from 3 dB by about 0.4 dB
    assert drop == pytest.approx(3.0, abs=0.5)
    assert drop == pytest.approx(exact[0] - exact[1], abs=0.1)


def held_deck(params, frequencies):
    lines = [
        "flerm_model held phase, XP/XN driven, LO high",
        model_card(params),
        "vlop lop 0 dc 1.2",
        "vlon lon 0 dc 0",
        "rlop lop lo 50",
        "rlon lon lob 50",
        "vrfp rfp 0 dc 0",
        "vrfn rfn 0 dc 0",
        "vxp xp 0 dc 0 ac 0.5",
        "vxn xn 0 dc 0 ac 0.5 180",
        "cloadp outp 0 2p",
        "cloadn outn 0 2p",
        "rload outp outn 10k",
        "nmix rfp rfn lo lob xp xn sump sumn outp outn mix",
        ".control",
        "set numdgt=15",
    ]
    for index, frequency in enumerate(frequencies):
        lines += [f"ac lin 1 {frequency:.9g} {frequency:.9g}",
                  f"wrdata ac{index}.txt v(sump)-v(sumn)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def held_transfer(folder, osdi, params, frequencies):
    """V(sump, sumn) / V(xp, xn) in dB with the LO held high, one figure per frequency."""
    run(folder, "held", held_deck(params, frequencies), osdi)
    figures = []
    for index in range(len(frequencies)):
        _, real, imaginary = (float(part) for part in (folder / f"ac{index}.txt").read_text().split())
        figures.append(20 * math.log10(abs(complex(real, imaginary))))
    return figures


def test_aux_quad_cancels_the_held_phase_leakage(tmp_path, osdi):
    # With the LO high, the main quad ties XP to SUMP and the auxiliary one ties XN to SUMP through
    # Cb, so a differential drive at XP/XN cancels at SUMP where Cb is a low impedance and passes at
    # the IF, where Cb is not.
    frequencies = [197.5e6, FIF]
    with_aux = held_transfer(tmp_path / "aux", osdi, TYPICAL, frequencies)
    without = held_transfer(tmp_path / "noaux", osdi, dict(TYPICAL, aux=0.0), frequencies)
    print(f"\nheld XP-to-SUM at 197.5 MHz: {with_aux[0]:.2f} dB with aux, {without[0]:.2f} dB without; "
          f"at 2.5 MHz {with_aux[1]:.2f} and {without[1]:.2f} dB")
    assert with_aux[0] < without[0] - 3
    assert abs(with_aux[1] - without[1]) < 1


def test_two_tone_step_and_cpu_time(tmp_path, osdi):
    for frf in (100e6, 860e6):
        coarse = two_tone_run(tmp_path / "coarse", osdi, TYPICAL, frf, 20)
        fine = two_tone_run(tmp_path / "fine", osdi, TYPICAL, frf, 40)
        shift = fine["iip3_dbm"] - coarse["iip3_dbm"]
        print(f"\n{frf / 1e6:.0f} MHz: IIP3 {coarse['iip3_dbm']:+.4f} dBm at 1/20 of the LO period "
              f"({coarse['cpu_s']:.2f} s CPU), {fine['iip3_dbm']:+.4f} dBm at 1/40 ({fine['cpu_s']:.2f} s)")
        assert abs(shift) < 0.1
        assert coarse["cpu_s"] < 10


def test_band_with_and_without_aux(tmp_path, osdi):
    # go3 = 0 leaves the gate cubic as the one nonlinearity, and nothing feeds back to the gates,
    # so IIP3 must read the cubic's own figure at every frequency, with the auxiliary quad or not.
    # The typical op-amp has a gain of only 20 to 40 over the IF products, so its transimpedance
    # differs between them by up to 0.3 dB, and the near-ideal one is used instead.
    rows = []
    for frf in (48e6, 100e6, 200e6, 500e6, 860e6):
        for aux in (1.0, 0.0):
            params = dict(TYPICAL, aux=aux, **STIFF)
            gain = gain_run(tmp_path / "gain", osdi, params, frf)
            figures = two_tone_run(tmp_path / "iip3", osdi, params, frf)
            rows.append((frf, aux, gain, figures["iip3_dbm"], figures["cpu_s"]))
            assert figures["iip3_dbm"] == pytest.approx(cubic_iip3(params, frf), abs=0.3)
    print("\nRF MHz  aux  gain dB  IIP3 dBm  CPU s")
    for frf, aux, gain, iip3, cpu in rows:
        print(f"{frf / 1e6:6.0f}  {aux:3.0f}  {gain:7.3f}  {iip3:+8.3f}  {cpu:5.2f}")


def test_offset_and_output_sign(tmp_path, osdi):
    # At DC the summing nodes see only Rf, Cc and Cb being open, so the TIA follows its own offset
    # with gain a0 / (1 + a0), the unloaded a0. A current into SUMP must leave through Rf and pull
    # OUTP down.
    offset = dict(TYPICAL, vos=5e-3)
    body = "\n".join([
        "flerm_model offset and sign at DC",
        model_card(offset).replace(" mix ", " withoffset "),
        model_card(TYPICAL).replace(" mix ", " plain "),
        "vlo1 lo1 0 dc 1.2",
        "vlo2 lo2 0 dc 1.2",
        "n1 0 0 lo1 0 xp1 xn1 sp1 sn1 op1 on1 withoffset",
        "n2 0 0 lo2 0 xp2 xn2 sp2 sn2 op2 on2 plain",
        "iinject 0 sp2 dc 1u",
        ".control",
        "set numdgt=15",
        "op",
        "print v(op1)-v(on1) v(op2)-v(on2) v(op2)",
        ".endc",
        ".end",
        "",
    ])
    run(tmp_path, "dc", body, osdi)
    text = (tmp_path / "dc.log").read_text()
    values = {}
    for line in text.splitlines():
        if "=" in line and line.strip().startswith("v(op"):
            name, value = line.split("=")
            values[name.strip()] = float(value)
    a0 = A0
    print(f"\noutput offset {values['v(op1)-v(on1)'] * 1e3:.4f} mV for 5 mV at the input; "
          f"{values['v(op2)-v(on2)'] * 1e3:.4f} mV, OUTP {values['v(op2)'] * 1e3:.4f} mV, for 1 uA into SUMP")
    assert values["v(op1)-v(on1)"] == pytest.approx(5e-3 * a0 / (1 + a0), rel=1e-3)
    assert values["v(op2)-v(on2)"] == pytest.approx(-1e-6 * TYPICAL["rf"], rel=0.01)
    assert values["v(op2)"] < 0


def test_drain_cubic_shows_the_aux_benefit_above_the_cb_corner(tmp_path, osdi):
    # The auxiliary quad lowers the drain swing only where Cb conducts, so a cubic in the drain
    # voltage alone must gain from it at 200 and 860 MHz
    figures = {}
    for frf in (48e6, 200e6, 860e6):
        for aux in (1.0, 0.0):
            params = dict(TYPICAL, g3=0.0, go3=0.05, aux=aux)
            figures[frf, aux] = two_tone_run(tmp_path, osdi, params, frf)["iip3_dbm"]
    print("\ndrain cubic go3 = 0.05, IIP3 with aux / without: " + ", ".join(
        f"{frf / 1e6:.0f} MHz {figures[frf, 1.0]:+.2f} / {figures[frf, 0.0]:+.2f} dBm"
        for frf in (48e6, 200e6, 860e6)))
    for frf in (200e6, 860e6):
        assert figures[frf, 1.0] > figures[frf, 0.0] + 2


def limit_transfer(folder, osdi, headroom, knee):
    """The model's TIA alone at DC, a differential current swept into the summing nodes. The sinks
    are in, as in the core, because once the output stage limits the current has no other way out
    and the summing nodes run away, pulling the outputs back through Rf."""
    params = dict(TYPICAL, headroom=headroom, knee=knee, rs=814.0)
    body = "\n".join([
        "flerm_model output limit at DC",
        model_card(params),
        "vlo lo 0 dc 1.2",
        "n1 0 0 lo 0 xp xn sp sn op on mix",
        "itia sn sp dc 0",
        ".control",
        "set numdgt=15",
        "dc itia -1.4m 1.4m 12u",
        "wrdata limit.txt v(sp)-v(sn) v(op)-v(on)",
        ".endc",
        ".end",
        "",
    ])
    run(folder, "limit", body, osdi)
    _, (vin, vout) = fit.read_listing(folder / "limit.txt", 2)
    return fit.output_limit(vin, vout)


def test_output_limit_is_the_one_fitted(tmp_path, osdi):
    # the same fit that reads the transistors' closed TIA must give back the model's own law, seen
    # at the outputs through the divider of rsecond and Rf
    found = limit_transfer(tmp_path, osdi, 3.2, 3.5)
    network = {name: TYPICAL[name] for name in ("rz", "cz", "cmiller", "rf", "cf")}
    divider = fit.output_divider(STAGE, dict(network, cload=0.0, rload=math.inf))
    print(f"\nheadroom 3.2 V, knee 3.5 given; {found['headroom'] / divider:.4f} V, {found['knee']:.3f} read, "
          f"gain {found['gain']:.2f} against {A0 * divider:.2f}")
    assert found["headroom"] / divider == pytest.approx(3.2, rel=0.01)
    assert found["knee"] == pytest.approx(3.5, rel=0.02)
    assert found["gain"] == pytest.approx(A0 * divider, rel=0.01)


def test_output_limit_sets_the_iip3(tmp_path, osdi):
    # with a linear Gm the output limit alone sets IIP3, and half the headroom lowers it further
    linear = dict(TYPICAL, g3=0.0, go3=0.0)
    plain = two_tone_run(tmp_path / "plain", osdi, linear)["iip3_dbm"]
    wide = two_tone_run(tmp_path / "wide", osdi, dict(linear, headroom=3.4, knee=3.5))["iip3_dbm"]
    narrow = two_tone_run(tmp_path / "narrow", osdi, dict(linear, headroom=1.7, knee=3.5))["iip3_dbm"]
    print(f"\nIIP3 at 100 MHz: {plain:+.2f} dBm linear, {wide:+.2f} with 3.4 V headroom, "
          f"{narrow:+.2f} with 1.7 V")
    assert wide < plain - 1
    assert narrow < wide - 3
