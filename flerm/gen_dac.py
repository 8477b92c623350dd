"""Writes cells/flerm_dac.spice: 63 unit cells, their switches and the half cell, repeated instance by instance."""
import argparse
from pathlib import Path

parser = argparse.ArgumentParser()
parser.add_argument("--rf", type=float, default=630.0, help="TIA feedback resistance in ohm")
args = parser.parse_args()

# 27 uA into sixteen reference units at rf of 630 ohm, for a range of 65 mV at ff_hot; the mirror
# narrows as rf grows, so the range stays put.
MIRROR_W = 6.12 * 630.0 / args.rf
# cascode width a unit
CASCODE_W = 2

lines = []
add = lines.append
add("* written by flerm/gen_dac.py, do not edit by hand")
add(".subckt flerm_dac VDD VSS EN D0 D1 D2 D3 D4 D5 HALF SUMP SUMN NB PB IBIAS")
add("")
add("* enable")
add("xen_inv_n en_b EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1")
add("xen_inv_p en_b EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1")
add("")
add("* cascode gate biases, off with nb and pb")
add("* casc_n is fed by six cascoded units, because a feed from pb rose 25 % from 1.0 to 1.26 V")
add("* and took casc_n with it")
for k in range(6):
    add(f"xcasc_n_unit{k} casc_n_top unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1")
add(f"xcasc_n_cascode casc_n casc_p casc_n_top VDD sg13_lv_pmos w={6 * CASCODE_W}u l=1u ng=2")
add("* 0.1 uA from pb holds the loop out of its off state")
add("xcasc_n_start casc_n PB VDD VDD sg13_lv_pmos w=0.3u l=3u ng=1")
add("* 20 uA from pb into casc_n until two unit copies outrun 1 uA from nb")
add("* without it the loop took 0.9 us from en to start at ss_cold")
add("xkick_source kick_top PB VDD VDD sg13_lv_pmos w=16u l=1u ng=2")
add("xkick_switch casc_n kick_on kick_top VDD sg13_lv_pmos w=2u l=0.13u ng=1")
add("xkick_sense0 kick_on unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1")
add("xkick_sense1 kick_on unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1")
add("xkick_sink kick_on NB VSS VSS sg13_lv_nmos w=0.2u l=1u ng=1")
add("* ibias-like diode plus 0.15 V, so the ibias mirror keeps about 0.25 V of vds")
add("* a diode alone sat in weak inversion and left the mirror at 80 mV at ss_cold")
add("xcasc_n_res casc_n casc_n_mid VSS rppd w=1u l=53u b=0")
add("xcasc_n_diode casc_n_mid casc_n_mid VSS VSS sg13_lv_nmos w=2u l=1u ng=1")
add("xcasc_n_off casc_n en_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1")
add("* unit-density diode plus 0.3 V, so every unit keeps about 0.2 V of vsd at ss_cold")
add("* 60 uA, because casc_p carries 2 pF of cascode gates and 15 uA left the units 20 % high")
add("* for 60 ns after en")
add("xcasc_p_feed casc_p NB VSS VSS sg13_lv_nmos w=12u l=1u ng=4")
add("xcasc_p_res casc_p_mid casc_p VSS rppd w=1u l=19u b=0")
add("xcasc_p_diode casc_p_mid casc_p_mid VDD VDD sg13_lv_pmos w=36u l=2u ng=4")
add("xcasc_p_off casc_p EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1")
add("")
add("* reference from ibias")
add(f"* copy of the 5 uA/um ibias diode, tuned to rf of {args.rf:.0f} ohm")
add(f"xref_mirror ref_drain IBIAS VSS VSS sg13_lv_nmos w={MIRROR_W:.3f}u l=1u ng=2")
add("* cascoded, because the drain at the pmos diode follows the supply")
add("xref_cascode unit_gate casc_n ref_drain VSS sg13_lv_nmos w=32u l=1u ng=4")
add("xgate_off unit_gate EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1")
add("xwire_gate unit_gate VSS cparasitic c=60f")
add("")
add("* reference diode, sixteen units over their cascode")
for k in range(16):
    if k == 0:
        add("* w 1 l 2, gm/id 7 at 1.7 uA, tt table")
        add("* twice the units of a bit 3 group, so the gate settles in about 10 ns")
    add(f"xref{k} ref_top unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1")
add(f"xref_top_cascode unit_gate casc_p ref_top VDD sg13_lv_pmos w={16 * CASCODE_W}u l=1u ng=4")
add("")
add("* sink bias, eight units")
for k in range(8):
    add(f"xfeed{k} feed_top unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1")
add(f"xfeed_cascode sink_gate casc_p feed_top VDD sg13_lv_pmos w={8 * CASCODE_W}u l=1u ng=2")
add("* 1.5 uA/um, vdsat 0.12 V at ss_cold")
add("xsink_diode sink_gate sink_gate VSS VSS sg13_lv_nmos w=8u l=1u ng=2")
add("xsink_off sink_gate en_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1")
add("")
add("* common sinks, 32 units a side")
for side in ("SUMP", "SUMN"):
    for k in range(4):
        add(f"xsink_{side.lower()}{k} {side} sink_gate VSS VSS sg13_lv_nmos w=8u l=1u ng=2")
add("")
for bit in range(6):
    n = 2 ** bit
    width = n
    ng = max(1, n // 4)
    add(f"* bit {bit}, {n} unit{'s' if n > 1 else ''}")
    if bit == 0:
        add("* minimum inverters, switch gates are light")
    add(f"xinv{bit}a d{bit}_b D{bit} VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1")
    add(f"xinv{bit}b d{bit}_b D{bit} VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1")
    add(f"xinv{bit}c d{bit}_buf d{bit}_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1")
    add(f"xinv{bit}d d{bit}_buf d{bit}_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1")
    for k in range(n):
        add(f"xunit{bit}_{k} top{bit} unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1")
    add(f"xcascode{bit} group{bit} casc_p top{bit} VDD sg13_lv_pmos w={n * CASCODE_W}u l=1u ng={ng}")
    add("* 1 um a unit, vsg near 0.5 V at ss_cold")
    add(f"xswitch{bit}_p SUMP d{bit}_b group{bit} VDD sg13_lv_pmos w={width}u l=0.13u ng={ng}")
    add(f"xswitch{bit}_n SUMN d{bit}_buf group{bit} VDD sg13_lv_pmos w={width}u l=0.13u ng={ng}")
    add("")
add("* half unit")
add("xhalf_inv_a half_b HALF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1")
add("xhalf_inv_b half_b HALF VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1")
add("xhalf_inv_c half_buf half_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1")
add("xhalf_inv_d half_buf half_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1")
add("* two units in series give half the current")
add("xhalf_top half_mid unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1")
add("xhalf_bot half_top unit_gate half_mid VDD sg13_lv_pmos w=1u l=2u ng=1")
add(f"xhalf_cascode half_group casc_p half_top VDD sg13_lv_pmos w={CASCODE_W / 2}u l=1u ng=1")
add("xswitch_half_p SUMP half_buf half_group VDD sg13_lv_pmos w=0.5u l=0.13u ng=1")
add("xswitch_half_n SUMN half_b half_group VDD sg13_lv_pmos w=0.5u l=0.13u ng=1")
add("")
add("xwire_sump SUMP VSS cparasitic c=30f")
add("xwire_sumn SUMN VSS cparasitic c=30f")
add(".ends flerm_dac")
(Path(__file__).resolve().parent.parent / "cells" / "flerm_dac.spice").write_text("\n".join(lines) + "\n")
