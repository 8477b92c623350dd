"""The model bench: block simulations of the Gm stage and the core give the parameters of
model/flerm.va at one corner, the model runs the band, and its gain and held-phase transfer
are compared with the transistors."""
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from flerm import fit, measure
from flerm.iip3 import without_aux

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "flerm.osdi"
KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# commutation scale, with the 100 ps bench edges a transition of about 25 ps
VLO = 0.15
GCM = 1e-3
# the gate swing of two -15 dBm tones peaks near 0.15 V
GM_SPAN = 0.2
# the op-amp's pole is fitted where the summing node's impedance sets the current split
POLE_LOW, POLE_HIGH = 1e5, 3e8
BAND = (48, 100, 200, 500, 860)
GAIN_ONLY = (70, 150, 300, 700)
XFER_MHZ = 197.5

BENCH = """
vsup vdd 0 {vdd}
ibias 0 ibias 50u
"""

HELD = """
ven en 0 {vdd}
vd5 d5 0 {vdd}
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
vhalf half 0 0
vclk clk 0 0
vlop lop 0 {vdd}
vlon lon 0 0
rsp rfp 0 50
rsn rfn 0 50
rsh rfp rfn 100
cloadp outp 0 2p
cloadn outn 0 2p
rload outp outn 10k
xdut vdd 0 en ibias rfp rfn lop lon clk outp outn outp outn cms cms
+ d0 d1 d2 d3 d4 d5 half cmp rdy flerm_analog
"""


class BenchError(RuntimeError):
    pass


def spiceinit(folder, model=False):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ngbehavior=hsa"]
    lines += [f"osdi {osdi / name}" for name in KIT_OSDI]
    if model:
        if not OSDI.is_file():
            raise BenchError(f"no compiled model {OSDI}: run make model")
        lines.append(f"osdi {OSDI}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(folder, name, text, model=False):
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder, model)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?mi)^\s*(error|fatal)|timestep too small", log):
        raise BenchError(f"ngspice failed in {folder / name}.sp, see its log")
    return log


def printed(log, name):
    match = re.search(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", log)
    if not match:
        raise BenchError(f"the log prints no {name}")
    return float(match[1])


def transistor_deck(title, header, netlist, body):
    return "\n".join([title, f".include {header}", f".include {netlist}",
                      f".include {ROOT / 'cells' / 'flerm_analog.spice'}", body, ".end", ""])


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
    log = simulate(folder, "passives", passives_deck(header, netlist_text))
    return {name: printed(log, name) for name in PASSIVES}


GM_FIXTURE = """
xbias vdd 0 vdd ibias rdy nb pb pre_open pq_open flerm_bias
vpre pre 0 0
vpq pq 0 {vdd}
xgm vdd 0 rfp rfn xp xn cms cms nb pb pre pq flerm_gm
"""


def gm_block(folder, header, netlist):
    """Gate ratio and bias from an .op and .ac with the pins driven and XP/XN held, then the
    cubic fits from .dc sweeps with the gates and drains forced about that bias."""
    first = transistor_deck("gm stage, bias and gate ratio", header, netlist, BENCH + GM_FIXTURE + """
vrp rfp 0 dc 0 ac 0.5
vrn rfn 0 dc 0 ac -0.5
vxp xp 0 {xcm}
vxn xn 0 {xcm}
.control
op
let vgq = v(xgm.gp)
print vgq
let vdq = v(xgm.dp)
print vdq
ac lin 1 100e6 100e6
let ratio = mag(v(xgm.gp) - v(xgm.gn))
print ratio
.endc""".replace("{xcm}", "0.32"))
    log = simulate(folder, "gm_bias", first)
    vgq, vdq, ratio = (printed(log, name) for name in ("vgq", "vdq", "ratio"))

    second = transistor_deck("gm stage, forced gates and drains", header, netlist, BENCH + GM_FIXTURE + f"""
rsp rfp 0 50
rsn rfn 0 50
rxp xp xcm 1g
rxn xn xcm 1g
vxcm xcm 0 0.32
vgq gq 0 {vgq}
vdq dq 0 {vdq}
vvg vgd 0 dc 0
vvd vdd2 0 dc 0 ac 1
egp xgm.gp gq vgd 0 0.5
egn xgm.gn gq vgd 0 -0.5
edp ndp dq vdd2 0 0.5
edn ndn dq vdd2 0 -0.5
vmp xgm.dp ndp 0
vmn xgm.dn ndn 0
.control
dc vvg -0.3 0.3 0.01
let branch = (i(vmn) - i(vmp)) / 2
wrdata gm_gate.txt branch
dc vvd -0.3 0.3 0.01
let branch = (i(vmn) - i(vmp)) / 2
wrdata gm_drain.txt branch
ac lin 1 100e6 100e6
let cd = imag(-i(vmp) / 0.5) / (2 * pi * 100e6)
print cd
.endc""")
    log = simulate(folder, "gm_forced", second)
    v, (branch,) = fit.read_listing(folder / "gm_gate.txt", 1)
    g1, g3 = fit.cubic(v, branch, GM_SPAN)
    v, (branch,) = fit.read_listing(folder / "gm_drain.txt", 1)
    go1, go3 = fit.cubic(v, branch, GM_SPAN)
    return {"g1": g1, "g3": g3, "go1": go1, "go3": go3, "cd": printed(log, "cd"), "gate_ratio": ratio}


def core_block(folder, header, netlist):
    """Switch resistance and output offset from an .op and .dc with the LO held, the op-amp's gain
    from an .ac of its output over its summing nodes, and the stray at XP/XN with both quads off."""
    held = transistor_deck("core with the lo held", header, netlist, BENCH + HELD + """
ixd xdut.xn xdut.xp dc 0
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
ac dec 20 1k 1g
let gain = -(v(outp) - v(outn)) / (v(xdut.sump) - v(xdut.sumn))
wrdata core_gain.txt gain
.endc""")
    log = simulate(folder, "core_held", held)
    vos, xcm = printed(log, "vos"), printed(log, "xcm")
    current, (drop,) = fit.read_listing(folder / "core_drop.txt", 1)
    ron = fit.slope(current, drop) / 2
    frequency, (gain,) = fit.read_listing(folder / "core_gain.txt", 1)
    a0, fp = fit.one_pole(frequency, gain, POLE_LOW, POLE_HIGH)

    off = "\n".join([
        "core with both quads off", f".include {header}", f".include {netlist}", BENCH, f"""
ven en 0 {{vdd}}
xbias vdd 0 en ibias rdy nb pb pre pq flerm_bias
xlo vdd 0 en lop lon lo lob flerm_lo
vlop lop 0 0
vlon lon 0 0
xcore vdd 0 xp xn lo lob sump sumn outp outn outp outn nb pb flerm_core
xdac vdd 0 en 0 0 0 0 0 vdd 0 sump sumn nb pb ibias flerm_dac
vxp xp 0 dc {xcm} ac 0.5
vxn xn 0 dc {xcm} ac -0.5
cloadp outp 0 2p
cloadn outn 0 2p
rload outp outn 10k
.control
ac lin 1 100e6 100e6
let cx = imag(-i(vxp) / 0.5) / (2 * pi * 100e6)
print cx
.endc""", ".end", ""])
    log = simulate(folder, "core_off", off)
    return {"ron": ron, "vos": vos, "a0": a0, "fp": fp, "cx": printed(log, "cx"),
            "gain_grid": frequency, "gain": gain}


def cb_pole(ron, cb, rf, cf, grid, gain):
    """The corner of Cb with R0 = 2 (Ron + Zin), where Zin = Zf / (1 + A) is the TIA's input
    impedance a side from the simulated op-amp gain; |R0| meets 1 / (2 pi f Cb) there."""
    frequency = 40e6
    for _ in range(20):
        zf = 1 / (1 / rf + 2j * math.pi * frequency * cf)
        zin = zf / (1 + fit.at(frequency, grid, gain))
        r0 = abs(2 * (ron + zin))
        frequency = 1 / (2 * math.pi * r0 * cb)
    return frequency, r0, abs(zin)


def model_card(parameters, aux=1):
    names = ("cin", "rg", "cg", "g1", "g3", "go1", "go3", "gcm", "cd", "cc", "cx", "ron", "vlo",
             "cb", "rf", "cf", "a0", "fp", "vos")
    values = " ".join(f"{name}={parameters[name]:.6g}" for name in names)
    return f".model flerm flerm_model ({values} aux={aux})"


def fixture(**values):
    settings = {"prf1": -30, "prf2": -300, "frf1": 100e6, "frf2": 101e6, "flo": 97.5e6, "flo2": 97.5e6,
                "loswitch": 1, "lodc": 0, "lostart": 0, "rfstart": 0, "acrf": 0}
    settings.update(values)
    return ".param " + " ".join(f"{name}={value:.10g}" for name, value in settings.items())


def model_tran(folder, name, parameters, vdd, frf, two_tone):
    """Gain and, for two tones, IIP3 of the model through the bench's own source, LO and load,
    over the same 2 us window after 0.5 us as the transistor benches."""
    flo = frf - 2.5e6
    # a coarser step leaves a numerical floor near -70 dBc in the IF bins, and linear resampling
    # of the pins reads low below 100 points an RF period
    step = min(1 / (20 * flo), 1 / (100 * frf), 50e-12)
    text = "\n".join([
        f"flerm model, {frf / 1e6:g} MHz", f".param vdd={vdd}",
        fixture(prf1=-15 if two_tone else -30, prf2=-15 if two_tone else -300, frf1=frf, frf2=frf + 1e6,
                flo=flo, flo2=flo),
        f".include {ROOT / 'benches' / 'fixture.inc'}",
        "rbiasload ibias 0 1k", "rclkload clk 0 1meg",
        model_card(parameters),
        "nmix rfp rfn lop lon xp xn sump sumn outp outn flerm",
        ".option reltol=1e-4 trtol=1",
        ".control", f"tran 10p 2.5u 0.45u {step:.4g}",
        "set numdgt=15",
        "wrdata waves.txt v(outp)-v(outn) v(rfp)-v(rfn)", ".endc", ".end", ""])
    run = folder / name
    simulate(run, "run", text, model=True)
    time, (out, pins) = measure.read_waves(run / "waves.txt", 2)
    if two_tone:
        figures = measure.two_tone(time, out, pins, frf, frf + 1e6, flo, -15.0, start=0.5e-6, length=2e-6)
        return figures["gain_db"], figures["iip3_dbm"]
    return measure.conversion_gain(time, out, pins, frf, flo, start=0.5e-6, length=2e-6), None


def model_xfer(folder, parameters, vdd, aux):
    text = "\n".join([
        "flerm model, held-phase transfer", f".param vdd={vdd}", model_card(parameters, aux),
        "nmix rfp rfn lo lob xp xn sump sumn outp outn flerm",
        "rsp rfp 0 50", "rsn rfn 0 50", "rsh rfp rfn 100",
        "vlo lo 0 {vdd}", "vlob lob 0 0", "ixd xn xp dc 0 ac 1",
        "cloadp outp 0 2p", "cloadn outn 0 2p", "rload outp outn 10k",
        ".control", f"ac lin 1 {XFER_MHZ}e6 {XFER_MHZ}e6",
        "let xfer = db((v(sump) - v(sumn)) / (v(xp) - v(xn)))", "print xfer", ".endc", ".end", ""])
    return printed(simulate(folder, f"model_xfer_aux{aux}", text, model=True), "xfer")


def transistor_xfer(folder, header, netlist, name):
    text = transistor_deck("held-phase transfer", header, netlist, BENCH + HELD + f"""
ixd xdut.xn xdut.xp dc 0 ac 1
.control
ac lin 1 {XFER_MHZ}e6 {XFER_MHZ}e6
let xfer = db((v(xdut.sump) - v(xdut.sumn)) / (v(xdut.xp) - v(xdut.xn)))
print xfer
.endc""")
    return printed(simulate(folder, name, text), "xfer")


def bench_lines(path, parameters=None):
    """A bench deck's lines after its title, with its includes read in from the project, so that
    no path is left relative to the run folder; parameters replaces its .param line."""
    lines = []
    for line in Path(path).read_text().split("\n"):
        include = re.match(r"(?i)\.include\s+(\S+)", line)
        if include:
            lines += bench_lines(ROOT / include[1], None)[1:] if include[1].startswith("benches/") \
                else [f".include {ROOT / include[1]}"]
        elif parameters and line.startswith(".param prf1"):
            lines.append(parameters)
        else:
            lines.append(line)
    return lines


def transistor_gain(folder, header, netlist):
    run = folder / "transistor_gain"
    simulate(run, "run", "\n".join(["transistor gain at 100 MHz", f".include {header}",
                                     f".include {netlist}", *bench_lines(ROOT / "benches" / "gain.sp")[1:]]))
    time, (out, pins) = measure.read_waves(run / "waves.txt", 2)
    return measure.conversion_gain(time, out, pins, 100e6, 97.5e6, start=0.5e-6, length=0.8e-6)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist_text = netlist.read_text()
    blocks = folder / "blocks"
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            gain_run = pool.submit(transistor_gain, folder, header, netlist)
            blocks.mkdir(parents=True, exist_ok=True)
            parameters = read_passives(blocks, header, netlist_text)
            parameters.update(gm_block(blocks, header, netlist))
            core = core_block(blocks, header, netlist)
            no_aux = folder / "without_aux.spice"
            no_aux.write_text(without_aux(netlist_text))
            xfer_transistor = {1: transistor_xfer(blocks, header, netlist, "xfer_aux1"),
                               0: transistor_xfer(blocks, header, no_aux, "xfer_aux0")}
            transistor_gain_db = gain_run.result()
    except (BenchError, fit.FitError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 2

    parameters.update({name: core[name] for name in ("ron", "vos", "a0", "fp")})
    parameters["cg"] = parameters["cin"] * (1 / parameters["gate_ratio"] - 1)
    parameters["cx"] = core["cx"] + parameters["cwire"]
    parameters.update({"vlo": VLO, "gcm": GCM})
    pole, r0, zin = cb_pole(parameters["ron"], parameters["cb"], parameters["rf"], parameters["cf"],
                            core["gain_grid"], core["gain"])

    try:
        runs = [(frf, True) for frf in BAND] + [(frf, False) for frf in (100,) + GAIN_ONLY]
        with ThreadPoolExecutor(max_workers=2) as pool:
            results = list(pool.map(lambda run: model_tran(folder, f"model_{run[0]}{'_two' if run[1] else ''}",
                                                           parameters, vdd, run[0] * 1e6, run[1]), runs))
            xfer_model = {aux: model_xfer(blocks, parameters, vdd, aux) for aux in (1, 0)}
    except (BenchError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 2

    band = {}
    for (frf, two_tone), (gain_db, iip3_dbm) in zip(runs, results):
        if two_tone:
            band[frf] = [gain_db, iip3_dbm]
    gain_model_db = results[len(BAND)][0]
    rows = sorted([(frf, gain, iip3) for frf, (gain, iip3) in band.items()]
                  + [(frf, result[0], None) for (frf, two_tone), result in zip(runs, results)
                     if not two_tone and frf != 100])
    with open(folder / "band.csv", "w") as out:
        out.write("frequency_mhz,gain_db,iip3_dbm\n")
        for frf, gain, iip3 in rows:
            out.write(f"{frf:g},{gain:.4f},{'' if iip3 is None else f'{iip3:.4f}'}\n")
    with open(folder / "parameters.csv", "w") as out:
        out.write("name,value\n")
        for name, value in parameters.items():
            out.write(f"{name},{value:.6g}\n")

    gains = [gain for _, gain, _ in rows]
    for name in ("g1", "g3", "go1", "go3", "cd", "cg", "cx", "ron", "a0", "fp", "vos", "rf", "cf", "cb", "cc", "cin"):
        print(f"param_{name} = {parameters[name]:.6g}")
    print(f"r0_ohm = {r0:.3f}")
    print(f"zin_ohm = {zin:.3f}")
    for frf in BAND:
        print(f"iip3_{frf}_dbm = {band[frf][1]:.4f}")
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
