# FLERM

FLERM is a current-mode passive downconversion mixer for the direct-conversion TV tuner of an
automotive receiver, on IHP SG13G2 `sg13_lv` devices at 1.2 V. A degenerated Gm stage drives a main
switching quad into a transimpedance amplifier (TIA). An identical auxiliary quad of opposite LO
phase shares the quad inputs and reaches the TIA summing nodes through the blocking capacitor Cb, so
that RF leakage and the RF+LO products cancel at the summing nodes while the IF passes (*A Passive
Mixer for a Wideband TV Tuner*, Section II). A 6-bit current DAC, a preamplified StrongARM
comparator and a successive-approximation search in SystemVerilog trim the output offset after
enable.

```
 RFP/RFN --[flerm_gm]-- XP/XN --+-- main quad (LO, LOB) ----------+-- SUMP/SUMN --[TIA]-- OUTP/OUTN
  100 ohm   Cin, bias,          +-- aux quad (LOB, LO) -- Cb -----+       ^
  source    NMOS pair + Rs,                                          [flerm_dac] <-- code[5:0], HALF
  + shunt   PMOS loads, CMFB      LOP/LON --[flerm_lo]-- LO/LOB        [flerm_comp] --> cmp
                                                   flerm_sar (SystemVerilog) <-- CLK, EN, RDY
 IBIAS --[flerm_bias]-- NB, PB, RDY                 quads, Cb and TIA form flerm_core
```

## Results

The figures below come from the whole sign-off run of commit d6deae8 on a fresh clone with an empty
HOME (`.ci/run`, which calls `make check`), which ended SIGNOFF PASS for `signoff/flerm_core.toml`
and SIGNOFF OPEN for `signoff/flerm.toml`. The transistor figures are the same to the last printed
digit as in the run of commit 451d41f, because no circuit changed between the two. flerm_core is simulated from its extracted layout in every bench of the whole
mixer, and the other blocks from their schematics, so every transistor row below is on the extracted
core except the slow-ramp rows, whose bench holds flerm_bias and flerm_dac alone. The model rows come
from the Verilog-A model with its parameters from block runs at the same corner on the same netlists,
and the logic and flow rows from the search logic in Icarus and the stock OpenROAD flow. Rows marked
open are listed with their reasons in `signoff/pending`.
The release runs, `signoff run signoff/flerm_core.toml --release` and `signoff run
signoff/flerm.toml --release`, were run once on the same clone of commit d6deae8 after that check
(the commits after it change only documents, the datasheet's plots, `signoff/pending` and an unused import in `flerm/model.py`). The core's
ended SIGNOFF PASS. The whole mixer's ended SIGNOFF FAIL, because a release admits no open row and
three rows are open: rdy_nb and rdy_pb, missed at every corner with three attempts recorded in
doc/notes/flerm_bias.rst, and rdy_supply_mismatch, which one of its eight samples does not measure.
Every other row was met, and the four faults were caught again. No FLERM release is cut.

The datasheet, `doc/datasheet.rst`, gives the same run's least, typical and greatest figure of every
row and its main curves, made by `make datasheet` from that run.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| gain | gain.gain_db | at least 14 dB | 15.67 | 15.62 | 15.35 | met |
| iip3 | iip3.iip3_dbm | at least +4 dBm | +9.80 | +6.89 | +7.85 | met |
| iip3_stretch | iip3.iip3_dbm | +8 dBm, stretch | +9.80 | | | met |
| iip3_aux | iip3aux.iip3_gain_db | at least 3 dB | 8.37 | | | met |
| iip3_48, iip3_200, iip3_500, iip3_860 | model.iip3_*_dbm | at least +2 dBm | +14.68, +14.76, +14.77, +14.89 | | | met (model); the transistors give +9.45 and +9.67 dBm at 48 and 860 MHz (doc/notes/model.rst) |
| flatness | model.flat_db | 1.5 dB, stretch | 0.70 | | | met (model) |
| nf | nf.nf_db (estimate) | at most 15 dB | 13.02 | 12.65 | 14.17 | met |
| offset | offset.offset_mv, worst of 8 samples | at most 8 mV | 3.94 | 5.45 | 1.56 | met |
| power | power.power_mw | at most 18 mW | 15.76 | | | met |
| dac_range | dac.range_mv | at least 60 mV | 72.9 | 77.9 | 68.5 | met |
| main_tt, main | whole.gain_db | at least 14 dB | 15.66 | 15.62 | 15.34 | met, within 0.01 dB of gain |
| tia_pm | stab.tia_pm_deg | at least 60 deg | 83.8 | 72.8 | 86.8 | met |
| tia_cm_pm | stab.tia_cm_pm_deg | at least 45 deg | 52.9 | 51.1 | 56.1 | met |
| gm_cm_pm | stab.gm_cm_pm_deg | at least 45 deg | 104.1 | 100.9 | 111.0 | met |
| startup | startup.settle_ns | at most 150 ns | 103.4 | 137.0 | 82.4 | met, set by RDY at every corner |
| rdy_supply | slow_ramp.vdd_at_rdy | 1.00 to 1.10 V | 1.046 | 1.034 | 1.055 | met |
| rdy_supply_mismatch | slow_ramp.vdd_at_rdy, 8 samples | 1.00 to 1.10 V | 1.016 to 1.075 (7 of 8) | | | open: one sample stops at the detector's snap |
| rdy_edges | slow_ramp.rdy_edges | exactly 1 | 1 | 1 | 1 | met |
| rdy_dac | slow_ramp.dac_ratio_at_rdy | 0.99 to 1.01 | 0.996 | 0.996 | 0.992 | met |
| rdy_nb, rdy_pb | slow_ramp.nb_ratio_at_rdy, pb_ratio_at_rdy | 0.99 to 1.01 | 0.925, 0.885 | 0.930, 0.890 | 0.925, 0.892 | open: the constant-gm core is not cascoded, three attempts recorded |
| logic_bench, logic_reset | logic.failures, logic.unknown_after_reset | 0 | 0, 0 | | | met (Icarus, RTL and the flow's final netlist) |
| model_gain | model.gain_err_db | at most 0.5 dB | 0.04 | 0.00 | 0.08 | met (model against the extracted core) |
| cb_pole | model.cb_pole_mhz | at most 48 MHz | 32.6 | 22.4 | 43.3 | met (block runs, extracted core) |
| flow_violations, flow_slack_slow, flow_slack_fast | flow.* | 0, at least 0 ns | 0, +0.428 ns, +0.150 ns | | | met (routed search logic) |
| tia_pm_core (flerm_core.toml) | stab.tia_pm_deg | at least 60 deg | 83.1 | 83.0 | 77.4 | met, with DRC at zero and an LVS match |

The NF is an estimate from `.noise` with the LO held in each phase, as the deck's equation states,
because ngspice has no periodic noise analysis. IIP3 at ss_cold leaves 0.085 V across the TIA output
devices. The offset before trim, printed by the same bench, is at most 7.6 mV over the 24 samples.
Two samples end further from zero than they started (tt sample 6, 1.0 mV before trim and 3.94 mV after, and ss_cold sample 5). The worst trimmed offset, 5.45 mV at ss_cold sample 5, is a search that moved away from zero: the
offset was 3.19 mV before trim and the code ended at 31, one step below mid-scale, so the first
decision went the wrong way in that sample while the five after it all pointed back up. The same sample gave 5.4462 mV with the deck's largest
step at 0.1 ns instead of 0.5 ns, so the step size is not the cause. The mismatch samples are not the
same draws as in earlier runs, whose worst was 3.30 mV, and no separate mismatch run of the
comparator has been made.

The model's IIP3 is the Gm stage's alone, because its TIA output stage is linear, so it reads about
5 dB above the transistors across the band; its gain agrees with the transistors within 0.15 dB at 48,
100 and 860 MHz at tt, and its held-phase transfer at 197.5 MHz within 0.23 dB at tt and ff_hot and
0.92 dB at ss_cold (1.20 dB without the auxiliary quad). The comparison at 48 and 860 MHz is in
doc/notes/model.rst.

The four planted faults (a Miller capacitor on the other side's output, a quad switch's gate on the
wrong LO track, an inverted keep decision in the search logic, and the Gm loads' source resistors
left at one unit) are caught by stab, LVS, the logic bench and the model's iip3_48 (-0.21 dBm with
the fault).

The whole check took 26.2 minutes on 8 cores, 163.7 CPU minutes by the shell's user time, against a
budget of 210. It includes the flow (about 2 CPU minutes in `make all`) and the faults (165 s for the
three of `signoff/flerm.toml`). The time of each bench's runs, taken from the run folders' file times
(each run is one single-threaded ngspice process, eight at a time, and the model bench runs two at a
time), was:

| Bench | Runs | Minutes each | Minutes in all | Aim a run |
|---|---|---|---|---|
| offset | 24 | 2.4 to 3.2 | 65.4 | 2.5 |
| iip3 | 3 | 8.5 to 9.6 | 27.1 | 10 |
| iip3aux | 1 | 17.9 | 17.9 | 20 |
| whole | 3 | 3.7 to 4.2 | 11.8 | 4 |
| gain | 3 | 2.8 to 2.9 | 8.6 | 4 |
| model | 3 | 2.7 to 3.1 (about 3.4 CPU minutes) | 8.6 | 6 |
| power | 1 | 5.0 | 5.0 | 5 |
| nf | 3 | 1.4 to 1.6 | 4.6 | 1 |
| startup | 3 | 1.2 to 1.3 | 3.8 | 2 |
| dac | 3 | 0.8 to 0.9 | 2.7 | 1 |
| slow_ramp | 11 | 0.04 to 0.07 | 0.6 | 1 |
| stab | 3 | 0.2 | 0.5 | 1 |
| logic | 1 | under 0.1 | 0.0 | 1 |
| flow | 1 | under 0.1 (the flow itself, about 2 CPU minutes, runs in `make all`) | 0.0 | 8 |

No other runs shared the machine. The decks' steps, spans and tolerances, and what each was checked
against, are in doc/notes/benches.rst. The offset deck is still over its aim at tt and ss_cold, where
the calibration ends later, and the whole deck is at its aim; both are listed in signoff/pending as
bench_cpu.

## Pins

| Pin | Description |
|---|---|
| VDD, VSS | supply, 1.14 to 1.26 V |
| RFP, RFN | RF input, 48 to 860 MHz, AC-coupled on chip; driven from 100 ohm differential with a 100 ohm shunt across the pins |
| LOP, LON | complementary 0-to-VDD square LO at fRF - 2.5 MHz, 100 ps edges, 50 ohm each |
| IBIAS | 50 uA pushed into the pin |
| CLK | 10 MHz calibration clock |
| EN | high enables the IP and starts the calibration; low powers it down and resets the search |
| OUTP, OUTN | baseband output, loaded by 2 pF from each pin to VSS and 10 kohm across the pair |
| DONE | asserted once the trim code is set, until EN falls |

The LO must be running before EN rises and must keep running until DONE. The search trims the offset
of the running mixer, so a trim taken with the LO stopped (both phases high joins the summing nodes
through the switches) is wrong, and DONE holds it. If the LO starts after EN, EN must be cycled.
The RF input must be quiet from EN rising until DONE: 800 ns from the first clock edge that sees EN and RDY high, plus the time RDY takes to rise and up to one clock period.

## Calibration

The search is held in reset while EN and RDY are not both high. Counting rising edges of CLK from the
first one that sees EN and RDY high (edge 0), the reset synchroniser releases at edge 1, the search
sets code 100000 and asserts HALF at edge 2, the comparator decides on each falling edge from 2 to 7,
and bits 5 to 0 are kept or cleared at edges 3 to 8. At edge 8 the code is final, HALF falls and DONE
is asserted. A bit is kept while OUTP is above OUTN. The half-LSB cell of the DAC shifts the output by
half a step while HALF is high, so the search rounds instead of truncating.

## Use

A fresh machine needs the tools named below on its PATH and `PDK_ROOT` pointing at the kits.

| Command | What it does |
|---|---|
| `make run` | sets up Python, builds the search logic, and runs the whole circuit (enable, calibration, conversion at 100 MHz) at the typical corner, printing its figures |
| `make check` | sets up, builds, runs the pytest cases, then `signoff run signoff/flerm_core.toml` and `signoff run signoff/flerm.toml` over every corner; this is what `.ci/run` calls |
| `make tables` | writes the gm/ID and inverter delay tables to `build/tables/` |
| `make logic-bench` | runs the self-checking bench of the search logic in Icarus, on the RTL and on the flow's final netlist with the kit's cell models |
| `make model` | compiles the Verilog-A model `model/flerm.va` with OpenVAF into `build/model/flerm.osdi` (part of `make all`) |
| `make flow` | runs the kit's stock OpenROAD flow on the search logic into `build/flow` (part of `make all`) |
| `make model-compare` | runs the model bench at tt and compares the model's gain and IIP3 with the transistors' at 48 and 860 MHz, outside CI |
| `make layout` | draws the core from the kit's PCells into `build/gds/flerm_core.gds` (part of `make all`) |
| `make extract` | extracts the drawn core with `signoff extract` and merges its transistor fingers into `build/extracted/flerm_core_merged.spice`, the netlist that every bench of the whole mixer simulates (part of `make all`) |
| `make layout-picture` | renders the core layout into `doc/flerm_core_layout.png` |
| `make slow-ramp` | runs the 1 ms supply ramp bench (bias and DAC, EN tied high) at each corner |
| `make datasheet RUN="signoff run of commit ..."` | writes the datasheet's table `doc/datasheet_rows.rst` and its plots from `build/signoff/flerm` and `build/signoff/flerm_core`, labelled with the run, outside CI |
| `make crossings` | runs each block's shortest benches at the five crossings of `doc/notes/crossings.rst`, outside CI |
| `signoff run signoff/flerm_core.toml` | DRC, LVS, extraction and the loop's phase margin of the drawn core, in about 20 s |

`signoff` is the project's sign-off tool and is needed to check the design. It runs the benches at
the typical, slow-cold and fast-hot corners, holds every figure to the specification's limits in
`signoff/flerm.limits.toml` and `signoff/flerm_core.limits.toml` (unchanged copies of the locked
limits), and ends with one verdict line.
Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which holds every unmet row and every part not built yet, each with its reason.

Other tools used as installed: ngspice 45 (with the IHP kit's OSDI models), OpenVAF (the model), OpenROAD-flow-scripts with Yosys and OpenROAD (the search logic's flow), Icarus Verilog 13 (also
inside ngspice through d_cosim), KLayout 0.30 (the kit's PCells and DRC), Magic and Netgen (through
signoff's extraction and LVS), GNU make and Python 3.11. Python packages are pinned in
`requirements.txt` and installed into `.venv` by `make setup`.

## Repository

| Folder | Contents |
|---|---|
| cells | one block a file; `flerm_analog.spice` and `flerm.spice` are the wiring levels |
| benches | ngspice decks; `fixture.inc` holds the bench sources and loads |
| rtl, tests/logic | search logic and its self-checking bench |
| layout | the core layout script, its PCell runner and picture script |
| model | the Verilog-A model of the whole mixer |
| flow | the stock OpenROAD flow's script, configuration and constraints for the search logic |
| flerm | measurement (two-tone FFT, gain, noise and its shares), the gm/ID and delay tables, the DAC generator, the finger merge of the extracted core, the crossings runner, the model bench with its parameter fits and band-edge comparison, the flow's report reader and the logic bench's summary, the datasheet generator |
| tests | pytest cases, with `cases/`, `fixtures/` and the planted faults in `faults/` |
| signoff | `flerm.toml` and `flerm_core.toml`, the locked `flerm.limits.toml` and `flerm_core.limits.toml`, `pending` |
| doc | datasheet, design review, porting note, design notes |
