"""The model bench: block simulations of the Gm stage and the core give the parameters of
model/flerm.va at one corner, the model runs the band, and its gain, IIP3 and held-phase transfer
are printed beside the transistors' own runs."""
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from flerm import fit, kit, measure
from flerm.iip3 import without_aux

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "flerm.osdi"
FIXTURE = ROOT / "benches" / "fixture.inc"
HELD = ROOT / "benches" / "dut_held.inc"

# the gate swing of two -15 dBm tones peaks near 0.15 V
GM_SPAN = 0.2
# the op-amp is fitted where the summing node's impedance sets the current split
OPAMP_LOW, OPAMP_HIGH = 1e5, 3e8
# the fixture's baseband load, capacitance per side and resistance across the outputs
LOAD_CAPACITANCE, LOAD_RESISTANCE = 2e-12, 10e3
# differential current into the summing nodes, enough to drive the outputs into their rails
TIA_SWEEP = 1.4e-3
# the current is ramped to one end and then across to the other, slowly against the TIA's loops
TIA_RAMP_START, TIA_RAMP_END = 5e-6, 15e-6
# drain common mode moved about its operating point
CM_SWEEP = 0.02
BAND = (48, 100, 200, 500, 860)
GAIN_ONLY = (70, 150, 300, 700)
XFER_MHZ = 197.5
# the window of benches/gain.sp, which the transistor gain is read over
GAIN_START, GAIN_LENGTH = 0.5e-6, 0.8e-6
BAND_START, BAND_LENGTH = 0.5e-6, 2e-6
# two IF tones of current into the summing nodes at two levels, whose output tones bracket those
# of the iip3 bench at every corner
TONE_CURRENTS = (0.35e-3, 0.30e-3)
TONE_MHZ = (2.5, 3.5)
TONE_START, TONE_LENGTH = 0.5e-6, 2e-6
# the part of the commutation counted as its transition, and the LO edges used: the falling one
# at half a period and the rising one at a period, after the first has left the operating point
EDGE_LEVEL = 0.8
EDGE_START, EDGE_STOP = 0.3, 1.15


class BenchError(RuntimeError):
    pass


def printed(log, name):
    match = re.search(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", log)
    if not match:
        raise BenchError(f"the log prints no {name}")
    return float(match[1])


def run(folder, name, text, model=False, timeout=1200):
    return kit.run_ngspice(text, folder, name, timeout=timeout, osdi=(OSDI,) if model else (), scan=True)


def bench_lines(path, parameters=None):
    """A deck's lines with its includes from benches/ read in and the others made absolute, so that
    nothing is left relative to the run folder; parameters replaces its .param prf1 line."""
    lines = []
    for line in Path(path).read_text().split("\n"):
        include = re.match(r"(?i)\.include\s+(\S+)", line)
        if include:
            lines += bench_lines(ROOT / include[1]) if include[1].startswith("benches/") \
                else [f".include {ROOT / include[1]}"]
        elif parameters and line.startswith(".param prf1"):
            lines.append(parameters)
        else:
            lines.append(line)
    return lines


def fixture(**values):
    settings = {"prf1": -30, "prf2": -300, "frf1": 100e6, "frf2": 101e6, "flo": 97.5e6, "flo2": 97.5e6,
                "loswitch": 1, "lodc": 0, "lostart": 0, "rfstart": 0, "acrf": 0}
    settings.update(values)
    return ".param " + " ".join(f"{name}={value}" if isinstance(value, str) else f"{name}={value:.10g}"
                                for name, value in settings.items())


# 200 iterations a dc point, because with the default 50 the held core's switch-drop sweep lost its
# operating point at ss_cold once the miller zero was retuned
DC_ITERATIONS = ".option itl2=200"


def held_deck(title, header, netlist, body, **values):
    """The whole analog chain in the bench fixture with the RF silent and the LO held: high at DC,
    and for a transient low from the start, its edges put off past the run."""
    settings = dict(prf1=-300, lodc="{vdd}", lostart=1, loswitch=1)
    settings.update(values)
    return "\n".join([title, f".include {header}", f".include {netlist}", fixture(**settings),
                      *bench_lines(FIXTURE), *bench_lines(HELD), DC_ITERATIONS, body, ".end", ""])


def tone_lines(plus, minus, current):
    return [f"itone{number} {minus} {plus} dc 0 sin(0 {current:.6g} {mhz}e6)"
            for number, mhz in enumerate(TONE_MHZ, 1)] + [
        ".control", f"tran 1n {TONE_START + TONE_LENGTH:.6g} 0 2n", "set numdgt=15",
        "wrdata tones.txt v(outp)-v(outn)", ".endc"]


def tone_im3(folder):
    time, (out,) = measure.read_waves(folder / "tones.txt", 1)
    return fit.im3_dbc(time, out, TONE_MHZ[0] * 1e6, TONE_MHZ[1] * 1e6, TONE_START, TONE_LENGTH)


def transistor_tones(folder, header, netlist):
    """IM3 of the closed TIA with the LO held, from two IF tones of current into its summing nodes,
    at each level of TONE_CURRENTS."""
    found = []
    for level, current in enumerate(TONE_CURRENTS):
        place = folder / f"core_tones_{level}"
        run(place, "run", held_deck("core with the lo held, two if tones", header, netlist,
                                    "\n".join(tone_lines("xdut.sump", "xdut.sumn", current))))
        found.append(tone_im3(place))
    return found


def model_tones(folder, parameters, vdd, current):
    text = "\n".join([
        "flerm model, two if tones", f".param vdd={vdd}", fixture(prf1=-300, lostart=1, loswitch=1),
        *bench_lines(FIXTURE), "rbiasload ibias 0 1k", "rclkload clk 0 1meg",
        model_card(parameters), "nmix rfp rfn lop lon xp xn sump sumn outp outn flerm",
        ".option reltol=1e-4 trtol=1", *tone_lines("sump", "sumn", current), ".end", ""])
    run(folder, "run", text, model=True)
    return tone_im3(folder)


def tia_limit(folder, parameters, vdd, targets):
    """The headroom and knee at which the model's closed TIA gives the transistors' IF IM3 at both
    tone levels, starting from the DC fit."""
    steps = iter(range(1, 1000))

    def im3(headroom, knee, level):
        trial = dict(parameters, headroom=headroom, knee=knee)
        return model_tones(folder / f"model_trial_{next(steps)}", trial, vdd, TONE_CURRENTS[level])

    return fit.matched_limit(im3, targets, parameters["headroom"], parameters["knee"])


def block_deck(title, header, netlist, body):
    """Blocks of the netlist on the fixture's supply-free part: bias current, RF source, LO and load."""
    return "\n".join([title, f".include {header}", f".include {netlist}", fixture(prf1=-300),
                      *bench_lines(FIXTURE), "vsup vdd 0 {vdd}", DC_ITERATIONS, body, ".end", ""])


def subckt_lines(netlist_text, name):
    lines, inside = [], False
    for line in netlist_text.split("\n"):
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == name
        elif words[:1] and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0][0].lower() == "x":
            lines.append(words)
    if not lines:
        raise BenchError(f"the netlist has no subcircuit {name}")
    return lines


# passives read from the netlist, each group of devices across one pair of nets
PASSIVES = {
    "rf": ("flerm_core", "outp", "sump", "rppd"),
    "cf": ("flerm_core", "outp", "sump", "cap_cmim"),
    "rs": ("flerm_core", "sump", "vss", "rppd"),
    "rz": ("flerm_core", "gp", "zp", "rppd"),
    "cz": ("flerm_core", "gp", "zp", "cap_cmim"),
    "cmiller": ("flerm_core", "zp", "oap", "cap_cmim"),
    "cb": ("flerm_core", "ap", "sump", "cap_cmim"),
    "cc": ("flerm_gm", "dp", "xp", "cap_cmim"),
    "cin": ("flerm_gm", "gp", "rfp", "cap_cmim"),
    "rg": ("flerm_gm", "vg", "gp", "rppd"),
    "cwire": ("flerm_gm", "xp", "vss", "cparasitic"),
}


def passives_deck(header, netlist_text):
    body = []
    for name, (cell, first, second, device) in PASSIVES.items():
        found = 0
        for words in subckt_lines(netlist_text, cell):
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            if device not in nodes or set(nodes[:2]) != {first, second}:
                continue
            found += 1
            terminals = ["t" + name if node == first else "0" for node in nodes[:2]]
            rest = ["0"] * (nodes.index(device) - 2)
            params = [word for word in words[1:] if "=" in word]
            body.append(" ".join([f"x{name}{found}", *terminals, *rest, device, *params]))
        if not found:
            raise BenchError(f"{cell} has no {device} from {first} to {second}")
        body.append(f"v{name} t{name} 0 dc 0 ac 1")
    control = [".control", "ac lin 1 1e6 1e6"]
    for name in PASSIVES:
        admittance = f"(-i(v{name}))"
        value = f"1 / real({admittance})" if name.startswith("r") else f"imag({admittance}) / (2 * pi * 1e6)"
        control += [f"let {name} = {value}", f"print {name}"]
    return "\n".join(["passives read from the netlist", f".include {header}", *body, *control,
                      ".endc", ".end", ""])


def read_passives(folder, header, netlist_text):
    log = run(folder, "passives", passives_deck(header, netlist_text))
    return {name: printed(log, name) for name in PASSIVES}


GM_FIXTURE = """
* the fixture's output load has no block to drive here
vholdp outp 0 0
vholdn outn 0 0
xbias vdd 0 vdd ibias rdy nb pb pre_open pq_open flerm_bias
vpre pre 0 0
vpq pq 0 {vdd}
xgm vdd 0 rfp rfn xp xn cms cms nb pb pre pq flerm_gm
"""


def gm_block(folder, header, netlist):
    """Gate ratio and bias from an .op and .ac with the pins driven and XP/XN held, then the
    branch current's terms from a .dc sweep of both the gate and the drain difference, and the
    drains' common-mode conductance, with the gates and drains forced about that bias."""
    first = block_deck("gm stage, bias and gate ratio", header, netlist, GM_FIXTURE + """
vrp rfp 0 dc 0 ac 0.5
vrn rfn 0 dc 0 ac -0.5
vxp xp 0 0.32
vxn xn 0 0.32
.control
op
let vgq = v(xgm.gp)
print vgq
let vdq = v(xgm.dp)
print vdq
ac lin 1 100e6 100e6
let ratio = mag(v(xgm.gp) - v(xgm.gn))
print ratio
.endc""")
    log = run(folder, "gm_bias", first)
    vgq, vdq, ratio = (printed(log, name) for name in ("vgq", "vdq", "ratio"))

    second = block_deck("gm stage, forced gates and drains", header, netlist, GM_FIXTURE + f"""
rxp xp xcm 1g
rxn xn xcm 1g
vxcm xcm 0 0.32
vgq gq 0 {vgq}
vdq dqa 0 {vdq}
vvc dq dqa dc 0
vvg vgd 0 dc 0
vvd vdd2 0 dc 0 ac 1
egp xgm.gp gq vgd 0 0.5
egn xgm.gn gq vgd 0 -0.5
edp ndp dq vdd2 0 0.5
edn ndn dq vdd2 0 -0.5
vmp xgm.dp ndp 0
vmn xgm.dn ndn 0
.control
dc vvg -0.3 0.3 0.02 vvd -{GM_SPAN} {GM_SPAN} {GM_SPAN / 4}
let branch = (i(vmn) - i(vmp)) / 2
set numdgt=12
wrdata gm_surface.txt branch v(vdd2)
dc vvc -{CM_SWEEP} {CM_SWEEP} {CM_SWEEP / 4}
let common = (i(vmp) + i(vmn)) / 2
wrdata gm_common.txt common
ac lin 1 100e6 100e6
let cd = imag(-i(vmp) / 0.5) / (2 * pi * 100e6)
print cd
.endc""")
    log = run(folder, "gm_forced", second)
    gate, (branch, drain) = fit.read_listing(folder / "gm_surface.txt", 2)
    terms = fit.gm_surface(gate, drain, branch, GM_SPAN)
    # the source's current flows out of each drain, so the drains draw its negative
    v, (common,) = fit.read_listing(folder / "gm_common.txt", 1)
    gcm = -fit.slope(v, common)
    if gcm <= 0:
        raise BenchError(f"the drains' common-mode conductance is {gcm:.3g} S, not positive")
    return dict(terms, gcm=gcm, cd=printed(log, "cd"), gate_ratio=ratio)


def core_block(folder, header, netlist):
    """With the LO held: the switch resistance and output offset from an .op and .dc, the output
    stage's limit from a .dc of the closed TIA, and the op-amp's gain and first-stage ratio from an
    .ac over its summing nodes. With both quads off: the stray at XP/XN."""
    held = held_deck("core with the lo held", header, netlist, f"""
ixd xdut.xn xdut.xp dc 0
itia xdut.sumn xdut.sump dc 0 pwl(0 0 {TIA_RAMP_START} -{TIA_SWEEP} {TIA_RAMP_END} {TIA_SWEEP})
isp 0 xdut.sump dc 0 ac 0.5
isn 0 xdut.sumn dc 0 ac -0.5
.control
op
let vos = v(outp) - v(outn)
print vos
let xcm = v(xdut.xp)
print xcm
dc ixd -40u 40u 10u
let drop = (v(xdut.xp) - v(xdut.xn)) - (v(xdut.sump) - v(xdut.sumn))
wrdata core_drop.txt drop
* a slow ramp in time rather than a dc sweep, because the sweep from one end lost its operating
* point at its second step at tt once the miller zero was retuned
* the calibration clock is stopped, because its edges set most of the ramp's time steps
alter @vclk[pulse] = [ 0 0 50n 1n 1n 49n 100n ]
tran 20n {TIA_RAMP_END} 0 20n
let vin = v(xdut.sump) - v(xdut.sumn)
let vout = v(outp) - v(outn)
set numdgt=12
wrdata core_limit.txt vin vout
ac dec 20 1k 1g
let gain = -(v(outp) - v(outn)) / (v(xdut.sump) - v(xdut.sumn))
let first = (v(xdut.xcore.gp) - v(xdut.xcore.gn)) / (v(xdut.sump) - v(xdut.sumn))
wrdata core_gain.txt gain first
.endc""")
    log = run(folder, "core_held", held)
    vos, xcm = printed(log, "vos"), printed(log, "xcm")
    current, (drop,) = fit.read_listing(folder / "core_drop.txt", 1)
    ron = fit.slope(current, drop) / 2
    time, (vin, vout) = fit.read_listing(folder / "core_limit.txt", 2)
    across = time >= TIA_RAMP_START
    vin, vout = vin[across], vout[across]
    limit = fit.output_limit(vin, vout)
    frequency, (gain, first) = fit.read_listing(folder / "core_gain.txt", 2)

    off = block_deck("core with both quads off", header, netlist, f"""
ven en 0 {{vdd}}
vloff loff 0 0
xbias vdd 0 en ibias rdy nb pb pre pq flerm_bias
xlo vdd 0 en loff loff lo lob flerm_lo
xcore vdd 0 xp xn lo lob sump sumn outp outn outp outn nb pb flerm_core
xdac vdd 0 en 0 0 0 0 0 vdd 0 sump sumn nb pb ibias flerm_dac
vxp xp 0 dc {xcm} ac 0.5
vxn xn 0 dc {xcm} ac -0.5
.control
ac lin 1 100e6 100e6
let cx = imag(-i(vxp) / 0.5) / (2 * pi * 100e6)
print cx
.endc""")
    log = run(folder, "core_off", off)
    return {"ron": ron, "vos": vos, "cx": printed(log, "cx"), "xcm": xcm, "headroom": limit["headroom"],
            "knee": limit["knee"], "gain_grid": frequency, "gain": gain, "first": first}


def switch_block(folder, header, netlist, vdd, xcm):
    """The commutation scale vlo. A .dc of the core with one gate swept gives a switch's conductance
    against its gate voltage, and a transient of the LO drivers from the bench's LO gives the gate
    voltages at the switches; together they give the split between the quad's two paths over an
    edge, whose transition the model's tanh must take as long to make."""
    sweep = block_deck("switch conductance against gate voltage", header, netlist, f"""
ven en 0 {{vdd}}
xbias vdd 0 en ibias rdy nb pb pre pq flerm_bias
xcore vdd 0 xp xn lo lob sump sumn outp outn outp outn nb pb flerm_core
xdac vdd 0 en 0 0 0 0 0 vdd 0 sump sumn nb pb ibias flerm_dac
vgate lo 0 dc 0
vgateb lob 0 dc 0
vxp xp 0 {xcm + 0.005}
vxn xn 0 {xcm - 0.005}
.control
dc vgate 0 {vdd} {vdd / 120}
let conductance = -i(vxp) / (v(xp) - v(sump))
wrdata switch_g.txt conductance
.endc""")
    run(folder, "switch_g", sweep)
    gate, (conductance,) = fit.read_listing(folder / "switch_g.txt", 1)

    edge = block_deck("lo drivers into the core", header, netlist, f"""
ven en 0 {{vdd}}
xbias vdd 0 en ibias rdy nb pb pre pq flerm_bias
xlo vdd 0 en lop lon lo lob flerm_lo
xcore vdd 0 xp xn lo lob sump sumn outp outn outp outn nb pb flerm_core
xdac vdd 0 en 0 0 0 0 0 vdd 0 sump sumn nb pb ibias flerm_dac
vxp xp 0 {xcm}
vxn xn 0 {xcm}
.control
tran 1p {EDGE_STOP / 97.5e6:.6g} 0 5p
set numdgt=15
wrdata lo_gates.txt v(lo) v(lob) v(lop)-v(lon)
.endc""")
    run(folder, "lo_gates", edge)
    time, (lo, lob, drive) = measure.read_waves(folder / "lo_gates.txt", 3)
    return fit.commutation_scale(time, lo, lob, drive, gate, conductance, start=EDGE_START / 97.5e6, level=EDGE_LEVEL)


def cb_pole(ron, cb, rf, cf, grid, gain, tolerance=1e-6, limit=50):
    """The corner of Cb with R0 = 2 (Ron + Zin), where Zin = Zf / (1 + A) is the TIA's input
    impedance a side from the simulated op-amp gain; |R0| meets 1 / (2 pi f Cb) there."""
    frequency = 40e6
    for _ in range(limit):
        zf = 1 / (1 / rf + 2j * math.pi * frequency * cf)
        zin = zf / (1 + fit.at(frequency, grid, gain))
        r0 = abs(2 * (ron + zin))
        following = 1 / (2 * math.pi * r0 * cb)
        if abs(following - frequency) <= tolerance * frequency:
            return following, r0, abs(zin)
        # the plain step overshoots by nearly its own size when the op-amp is weak
        frequency = math.sqrt(frequency * following)
    raise BenchError(f"the Cb corner has not settled in {limit} steps (last {frequency / 1e6:.4g} MHz)")


MODEL_NAMES = ("cin", "rg", "cg", "g1", "g3", "go1", "go3", "g21", "g12", "gcm", "cd", "cc", "cx", "ron", "vlo",
               "cb", "rf", "cf", "rs", "gfirst", "rfirst", "cfirst", "asecond", "rsecond", "rz", "cz", "cmiller", "vos",
               "headroom", "knee")


def model_card(parameters, aux=1):
    values = " ".join(f"{name}={parameters[name]:.6g}" for name in MODEL_NAMES)
    return f".model flerm flerm_model ({values} aux={aux})"


def model_waves(folder, name, parameters, vdd, frf, two_tone):
    """The model through the bench's own source, LO and load, as (time, output, pins)."""
    flo = frf - 2.5e6
    # a coarser step leaves a numerical floor near -70 dBc in the IF bins, and linear resampling
    # of the pins reads low below 100 points an RF period
    step = min(1 / (20 * flo), 1 / (100 * frf), 50e-12)
    text = "\n".join([
        f"flerm model, {frf / 1e6:g} MHz", f".param vdd={vdd}",
        fixture(prf1=-15 if two_tone else -30, prf2=-15 if two_tone else -300, frf1=frf, frf2=frf + 1e6,
                flo=flo, flo2=flo),
        *bench_lines(FIXTURE),
        "rbiasload ibias 0 1k", "rclkload clk 0 1meg",
        model_card(parameters),
        "nmix rfp rfn lop lon xp xn sump sumn outp outn flerm",
        ".option reltol=1e-4 trtol=1",
        ".control", f"tran 10p 2.5u 0.45u {step:.4g}",
        "set numdgt=15",
        "wrdata waves.txt v(outp)-v(outn) v(rfp)-v(rfn)", ".endc", ".end", ""])
    folder = folder / name
    run(folder, "run", text, model=True)
    time, (out, pins) = measure.read_waves(folder / "waves.txt", 2)
    return time, out, pins


def model_tran(folder, name, parameters, vdd, frf, two_tone):
    """Gain and, for two tones, IIP3 of the model over the band window."""
    time, out, pins = model_waves(folder, name, parameters, vdd, frf, two_tone)
    flo = frf - 2.5e6
    if two_tone:
        figures = measure.two_tone(time, out, pins, frf, frf + 1e6, flo, -15.0, start=BAND_START,
                                   length=BAND_LENGTH)
        return figures["gain_db"], figures["iip3_dbm"]
    return measure.conversion_gain(time, out, pins, frf, flo, start=BAND_START, length=BAND_LENGTH), None


def model_gain(folder, parameters, vdd):
    """The model's gain at 100 MHz over the transistor gain bench's own window."""
    time, out, pins = model_waves(folder, "model_100", parameters, vdd, 100e6, False)
    return measure.conversion_gain(time, out, pins, 100e6, 97.5e6, start=GAIN_START, length=GAIN_LENGTH)


def model_xfer(folder, parameters, vdd, aux):
    text = "\n".join([
        "flerm model, held-phase transfer", f".param vdd={vdd}", fixture(prf1=-300, lodc="{vdd}"),
        *bench_lines(FIXTURE), "rbiasload ibias 0 1k", "rclkload clk 0 1meg",
        model_card(parameters, aux), "nmix rfp rfn lop lon xp xn sump sumn outp outn flerm",
        "ixd xn xp dc 0 ac 1",
        ".control", f"ac lin 1 {XFER_MHZ}e6 {XFER_MHZ}e6",
        "let xfer = db((v(sump) - v(sumn)) / (v(xp) - v(xn)))", "print xfer", ".endc", ".end", ""])
    return printed(run(folder, f"model_xfer_aux{aux}", text, model=True), "xfer")


def transistor_xfer(folder, header, netlist, name):
    text = held_deck("held-phase transfer", header, netlist, f"""
ixd xdut.xn xdut.xp dc 0 ac 1
.control
ac lin 1 {XFER_MHZ}e6 {XFER_MHZ}e6
let xfer = db((v(xdut.sump) - v(xdut.sumn)) / (v(xdut.xp) - v(xdut.xn)))
print xfer
.endc""")
    return printed(run(folder, name, text), "xfer")


def transistor_gain(folder, header, netlist):
    folder = folder / "transistor_gain"
    run(folder, "run", "\n".join(["transistor gain at 100 MHz", f".include {header}",
                                  f".include {netlist}", *bench_lines(ROOT / "benches" / "gain.sp")[1:]]))
    time, (out, pins) = measure.read_waves(folder / "waves.txt", 2)
    return measure.conversion_gain(time, out, pins, 100e6, 97.5e6, start=GAIN_START, length=GAIN_LENGTH)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist_text = netlist.read_text()
    blocks = folder / "blocks"
    failures = (BenchError, kit.SpiceError, measure.MeasureError)
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            gain_run = pool.submit(transistor_gain, folder, header, netlist)
            blocks.mkdir(parents=True, exist_ok=True)
            parameters = read_passives(blocks, header, netlist_text)
            parameters.update(gm_block(blocks, header, netlist))
            core = core_block(blocks, header, netlist)
            parameters["vlo"] = switch_block(blocks, header, netlist, vdd, core["xcm"])
            im3_transistor = transistor_tones(blocks, header, netlist)
            no_aux = folder / "without_aux.spice"
            no_aux.write_text(without_aux(netlist_text))
            xfer_transistor = {1: transistor_xfer(blocks, header, netlist, "xfer_aux1"),
                               0: transistor_xfer(blocks, header, no_aux, "xfer_aux0")}
            transistor_gain_db = gain_run.result()

        parameters.update({name: core[name] for name in ("ron", "vos", "knee")})
        network = dict(parameters, cload=LOAD_CAPACITANCE, rload=LOAD_RESISTANCE)
        stage = fit.two_stage(core["gain_grid"], core["gain"], core["first"], network, OPAMP_LOW, OPAMP_HIGH)
        parameters.update({name: stage[name] for name in fit.STAGE_NAMES})
        # the DC transfer limits at the outputs, the model's stage at its own drive before the divider
        parameters["headroom"] = core["headroom"] / fit.output_divider(stage, network)
        parameters["cg"] = parameters["cin"] * (1 / parameters["gate_ratio"] - 1)
        parameters["cx"] = core["cx"] + parameters["cwire"]
        parameters["headroom_dc"], parameters["knee_dc"] = parameters["headroom"], parameters["knee"]
        parameters["headroom"], parameters["knee"] = tia_limit(blocks, parameters, vdd, im3_transistor)
        im3_model = [model_tones(blocks / f"model_tones_{level}", parameters, vdd, current)
                     for level, current in enumerate(TONE_CURRENTS)]
        pole, r0, zin = cb_pole(parameters["ron"], parameters["cb"], parameters["rf"], parameters["cf"],
                                core["gain_grid"], core["gain"])

        runs = [(frf, True) for frf in BAND] + [(frf, False) for frf in GAIN_ONLY]
        with ThreadPoolExecutor(max_workers=2) as pool:
            gain_model = pool.submit(model_gain, folder, parameters, vdd)
            results = list(pool.map(lambda item: model_tran(folder, f"model_{item[0]}{'_two' if item[1] else ''}",
                                                            parameters, vdd, item[0] * 1e6, item[1]), runs))
            gain_model_db = gain_model.result()
        xfer_model = {aux: model_xfer(blocks, parameters, vdd, aux) for aux in (1, 0)}
    except failures as error:
        print(f"model: {error}", file=sys.stderr)
        return 2

    band = {frf: iip3 for (frf, two_tone), (_, iip3) in zip(runs, results) if two_tone}
    rows = sorted((frf, gain, iip3) for (frf, _), (gain, iip3) in zip(runs, results))
    with open(folder / "band.csv", "w") as out:
        out.write("frequency_mhz,gain_db,iip3_dbm\n")
        for frf, gain, iip3 in rows:
            out.write(f"{frf:g},{gain:.4f},{'' if iip3 is None else f'{iip3:.4f}'}\n")
    with open(folder / "parameters.csv", "w") as out:
        out.write("name,value\n")
        for name, value in parameters.items():
            out.write(f"{name},{value:.6g}\n")

    gains = [gain for _, gain, _ in rows]
    for name in ("g1", "g3", "go1", "go3", "g21", "g12", "gcm", "cd", "cg", "cx", "ron", "vlo", *fit.STAGE_NAMES,
                 "rz", "cz", "cmiller", "vos", "headroom_dc", "headroom", "knee_dc", "knee", "rf", "cf", "rs", "cb", "cc",
                 "cin"):
        print(f"param_{name} = {parameters[name]:.6g}")
    for level in range(len(TONE_CURRENTS)):
        print(f"tia_im3_{level}_transistor_dbc = {im3_transistor[level]:.4f}")
        print(f"tia_im3_{level}_model_dbc = {im3_model[level]:.4f}")
    print(f"opamp_fit_rms = {stage['rms']:.4f}")
    print(f"r0_ohm = {r0:.3f}")
    print(f"zin_ohm = {zin:.3f}")
    for frf in BAND:
        print(f"iip3_{frf}_dbm = {band[frf]:.4f}")
    print(f"flat_db = {max(gains) - min(gains):.4f}")
    print(f"gain_model_db = {gain_model_db:.4f}")
    print(f"gain_transistor_db = {transistor_gain_db:.4f}")
    print(f"gain_err_db = {abs(gain_model_db - transistor_gain_db):.4f}")
    print(f"cb_pole_mhz = {pole / 1e6:.4f}")
    print(f"xfer_model_db = {xfer_model[1]:.4f}")
    print(f"xfer_transistor_db = {xfer_transistor[1]:.4f}")
    print(f"xfer_err_db = {abs(xfer_model[1] - xfer_transistor[1]):.4f}")
    print(f"xfer_noaux_err_db = {abs(xfer_model[0] - xfer_transistor[0]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
