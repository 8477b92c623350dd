"""Writes cells/flerm_dac.spice: 63 unit cells, their switches and the half cell, repeated instance by instance."""
import argparse
from pathlib import Path

parser = argparse.ArgumentParser()
parser.add_argument("--rf", type=float, default=630.0, help="TIA feedback resistance in ohm")
args = parser.parse_args()

# 28 uA into sixteen reference units at rf of 630 ohm, for a range of 65 mV at ff_hot; the mirror
# narrows as rf grows, so the range stays put.
MIRROR_W = 5.56 * 630.0 / args.rf

lines = []
add = lines.append
add("* written by flerm/gen_dac.py, do not edit by hand")
add(".subckt flerm_dac VDD VSS EN D0 D1 D2 D3 D4 D5 HALF SUMP SUMN NB PB IBIAS")
add("")
add("* enable")
add("xen_inv_n en_b EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1")
add("xen_inv_p en_b EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1")
add("")
add("* reference from ibias")
add(f"* copy of the 5 uA/um ibias diode, tuned to rf of {args.rf:.0f} ohm")
add(f"xref_mirror ref_drain IBIAS VSS VSS sg13_lv_nmos w={MIRROR_W:.3f}u l=1u ng=2")
add("xref_switch unit_gate EN ref_drain VSS sg13_lv_nmos w=2u l=0.13u ng=1")
add("xgate_off unit_gate EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1")
add("xwire_gate unit_gate VSS cparasitic c=60f")
add("")
add("* reference diode, sixteen units")
for k in range(16):
    if k == 0:
        add("* w 1 l 2, gm/id 7 at 1.7 uA, tt table")
        add("* twice the units of a bit 3 group, so the gate settles in about 10 ns")
    add(f"xref{k} unit_gate unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1")
add("")
add("* sink bias, eight units")
for k in range(8):
    add(f"xfeed{k} sink_gate unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1")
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
        add(f"xunit{bit}_{k} group{bit} unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1")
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
add("xhalf_bot half_group unit_gate half_mid VDD sg13_lv_pmos w=1u l=2u ng=1")
add("xswitch_half_p SUMP half_buf half_group VDD sg13_lv_pmos w=0.5u l=0.13u ng=1")
add("xswitch_half_n SUMN half_b half_group VDD sg13_lv_pmos w=0.5u l=0.13u ng=1")
add("")
add("xwire_sump SUMP VSS cparasitic c=30f")
add("xwire_sumn SUMN VSS cparasitic c=30f")
add(".ends flerm_dac")
(Path(__file__).resolve().parent.parent / "cells" / "flerm_dac.spice").write_text("\n".join(lines) + "\n")
