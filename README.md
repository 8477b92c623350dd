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

The figures below come from the whole sign-off run of commit 4f66142 (repeated on commit c7a6fd0, which changes only documents and pending reasons: 28.7 minutes, 167.7 CPU minutes, the same verdicts; and on commit c518982, whose check gave every figure of the table to its digits) on a fresh clone with an empty
HOME (`.ci/run`, which calls `make check`). It ended SIGNOFF PASS for `signoff/flerm_core.toml` and
SIGNOFF OPEN for `signoff/flerm.toml`, whose open rows are listed with their reasons in
`signoff/pending`. flerm_core is simulated from its extracted layout in every bench of the whole
mixer, and flerm_bias, flerm_gm, flerm_lo, flerm_dac and flerm_comp from their schematics, so every
transistor row is on the extracted core except the slow-ramp rows, whose bench holds flerm_bias and
flerm_dac alone (schematic). The model rows come from the Verilog-A model with its parameters from
block runs at the same corner on the same netlists, and the logic and flow rows from the search
logic in Icarus and the stock OpenROAD flow. signoff's own table says "on the schematic" for every
row of a configuration of kind models, whatever netlist ran. No release run was made, and no FLERM
release is cut while rows are open.

The datasheet, `doc/datasheet.rst`, gives the same run's least, typical and greatest figure of every
row and its main curves, made by `make datasheet` from that run and from `make model-compare`.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| gain | gain.gain_db | at least 14 dB | 15.56 | 15.46 | 15.28 | met |
| iip3 | iip3.iip3_dbm | at least +4 dBm | +9.81 | +7.52 | +7.80 | met |
| iip3_stretch | iip3.iip3_dbm | +8 dBm, stretch | +9.81 |  |  | met |
| iip3_aux | iip3.iip3_gain_db | at least 3 dB | 4.32 |  |  | met |
| nf | nf.nf_db (estimate) | at most 15 dB | 13.33 | 13.28 | 14.42 | met |
| offset | offset.offset_mv, 8 samples | at most 8 mV | 0.04 to 1.81 | 0.06 to 2.69 | 0.08 to 1.18 | met |
| offset_budget | offset.offset_mv, 8 samples | at most 4.6 mV (project) | 0.04 to 1.81 | 0.06 to 2.69 | 0.08 to 1.18 | met |
| offset_settle | offset.settle_mv, 8 samples | at most 0.5 mV (project) | 0.05 to 0.09 | 0.04 to 0.21 | 0.11 to 0.19 | met |
| power | power.power_mw | at most 18 mW | 15.79 |  |  | met |
| dac_range | dac.range_mv | at least 60 mV | 72.9 | 78.0 | 68.4 | met |
| main | whole.gain_db | at least 14 dB | 15.56 | 15.45 | 15.26 | met |
| tia_pm | stab.tia_pm_deg | at least 60 deg | 91.7 | 94.4 | 91.8 | met |
| tia_cm_pm | stab.tia_cm_pm_deg | at least 45 deg | 50.3 | 46.7 | 56.8 | met, 1.7 deg to spare at ss_cold |
| gm_cm_pm | stab.gm_cm_pm_deg | at least 45 deg | 104.1 | 100.8 | 111.0 | met |
| startup | startup.settle_ns | at most 150 ns | 103.4 | 137.4 | 82.6 | met |
| rdy_supply | slow_ramp.vdd_at_rdy | 1.00 to 1.10 V | 1.046 | 1.034 | 1.055 | met |
| rdy_supply_mismatch | slow_ramp.vdd_at_rdy, 8 samples | 1.00 to 1.10 V | 1.016 to 1.075 (7 of 8) |  |  | open: sample 4 stops at the detector's snap |
| rdy_falls | slow_ramp.rdy_falls | none (project) | 0 | 0 | 0 | met |
| rdy_falls_mismatch | slow_ramp.rdy_falls, 8 samples | none (project) | 0 (7 of 8) |  |  | open: sample 4 stops at the detector's snap |
| rdy_edges | slow_ramp.rdy_edges | exactly 1 | 1 | 1 | 1 | met |
| rdy_dac | slow_ramp.dac_ratio_at_rdy | 0.99 to 1.01 | 0.996 | 0.996 | 0.992 | met |
| rdy_nb | slow_ramp.nb_ratio_at_rdy | 0.99 to 1.01 | 0.925 | 0.930 | 0.925 | open, six attempts recorded |
| rdy_pb | slow_ramp.pb_ratio_at_rdy | 0.99 to 1.01 | 0.885 | 0.890 | 0.892 | open, six attempts recorded |
| iip3_48 | model.iip3_48_dbm | at least +2 dBm | +9.13 |  |  | met (model) |
| iip3_200 | model.iip3_200_dbm | at least +2 dBm | +9.97 |  |  | met (model) |
| iip3_500 | model.iip3_500_dbm | at least +2 dBm | +10.25 |  |  | met (model) |
| iip3_860 | model.iip3_860_dbm | at least +2 dBm | +10.68 |  |  | met (model) |
| flatness | model.flat_db | 1.5 dB, stretch | 1.04 |  |  | met (model) |
| model_gain | model.gain_err_db | at most 0.5 dB | 0.04 | 0.01 | 0.04 | met (model against the extracted core) |
| cb_pole | model.cb_pole_mhz | at most 48 MHz | 36.9 | 24.4 | 47.6 | met (block runs, extracted core), 0.4 MHz to spare at ff_hot |
| logic_bench | logic.failures | 0 | 0 |  |  | met (Icarus, RTL and routed netlist) |
| logic_reset | logic.unknown_after_reset | 0 | 0 |  |  | met |
| flow_violations | flow.violations | 0 | 0 |  |  | met |
| flow_slack_slow | flow.slack_slow_ns | at least 0 ns | +0.402 |  |  | met |
| flow_slack_fast | flow.slack_fast_ns | at least 0 ns | +0.141 |  |  | met |
| tia_pm_core (flerm_core.toml) | stab.tia_pm_deg | at least 60 deg | 91.9 | 97.2 | 88.4 | met, with DRC at zero and an LVS match |

The NF is an estimate from `.noise` with the LO held in each phase, as the deck's equation states,
because ngspice has no periodic noise analysis. The offset before trim, printed by the same bench on
the settled resting code, is at most 4.53 mV over the 24 samples. Every step of the search settles
within 0.21 mV by its decision, after the TIA's Miller zero moved down to near 5.6 MHz for the 37 pF
of Cb that keeps the Cb pole below 48 MHz at ff_hot (doc/notes/calibration.rst, doc/porting.rst).
Sample 4 ends further from zero than it started at tt and ss_cold (1.81 and 2.69 mV), because its
comparator's offset decides its last bit; both stay within the 4.6 mV budget.

The model's op-amp now has two stages with the Miller network inside, because the one-pole op-amp
put its gain at the IF at 118 against the transistors' 36 and read 2.24 dB low at 860 MHz. On the
retuned core the model gives +9.13, +9.88 and +10.68 dBm at 48, 100 and 860 MHz at tt against
+9.44, +9.81 and +11.51 dBm on the transistors, and +7.96 and +8.01 dBm at 100 MHz at ss_cold and
ff_hot against +7.52 and +7.80 dBm, every point within 1 dB, the worst -0.83 dB at 860 MHz (the
steps of `make model-compare` on commit 4f66142, with the model bench run at -j 3,
doc/notes/model.rst).

The supply-flat bias with a bandgap supply detector, which meets rdy_nb, rdy_pb and every slow-ramp
row, is not in the product: its operating point kept the nf and model benches past their time-outs
and RDY fell again in one offset sample (doc/notes/flerm_bias.rst), so the earlier cell stays.

The four planted faults (a Miller capacitor on the other side's output, a quad switch's gate on the
wrong LO track, an inverted keep decision in the search logic, and the Gm loads' source resistors
left at one unit) are caught by stab, LVS, the logic bench and the model's iip3_48, in the same run.

The whole check took 33.1 minutes on 8 cores and 176.4 CPU minutes by the shell's user time, against
the budget of 200. The model comparison shared the machine for the whole run (two and then three
single-threaded simulations), which slowed the benches that ran beside it. The share of each bench,
taken from the run folders' file times (each run is one single-threaded ngspice process, eight at a
time, and the iip3 bench's tt run holds two simulations one after the other), was:

| Bench | Runs | Minutes each | Minutes in all |
|---|---|---|---|
| offset | 24 | 2.9 to 3.8 | 83.5 |
| iip3 | 3 | 9.5 to 19.1 (tt with and without the auxiliary quad) | 39.4 |
| whole | 3 | 5.3 to 6.1 | 17.1 |
| model | 3 | 4.5 to 6.5 | 16.2 |
| gain | 3 | 4.6 to 4.9 | 14.4 |
| power | 1 | 7.5 | 7.5 |
| nf | 3 | 0.5 to 5.5 | 7.0 |
| startup | 3 | 1.8 to 2.5 | 6.4 |
| dac | 3 | 1.6 to 1.9 | 5.2 |
| stab | 3 | 0.3 to 1.7 | 2.9 |
| slow_ramp | 11 | under 0.1 | 0.9 |
| logic, flow | 1 each | under 0.1 (the flow itself runs in `make all`) | 0.0 |

These file times add up to more than the CPU minutes, because the runs shared the machine with the
model comparison. The rest of the CPU minutes is `make all` (venv, tables, model, layout, extraction and the flow),
the pytest cases, the core's configuration and the three faults of `signoff/flerm.toml` (183 s).
The decks' steps, spans and tolerances, and what each was checked against, are in
doc/notes/benches.rst.

That run was made on a faster host than the later fresh-clone checks of commits 5498020 and fe8bd12,
which took 365.4 and 448.5 CPU minutes, over the budget (bench_cpu in `signoff/pending`); in the
second the nf run at ss_cold passed its 10 minute time-out and the whole mixer ended SIGNOFF FAIL.
The check of commit cb32ba8, with the nf deck's first change, passed in 43.9 minutes on 8 cores and
281.3 CPU minutes of user time, still over the budget.
The nf deck now holds the comparator's clock high, takes both sidebands of a harmonic in one
analysis, and sends phase b's analyses to ngspice's transient op at once. Run six at a time beside
the old deck, it took 138, 158 and 122 CPU seconds at tt, ss_cold and ff_hot against 110, 352 and
104, with the same nf_db to four decimals (13.3253, 13.2824 and 14.4213 dB, `signoff sim` runs on
the extracted core, doc/notes/benches.rst).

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

The search is held in reset while EN and RDY are not both high, and the code rests at 100000, its first trial, while it is held. The comparator is powered from RDY. Counting rising edges of CLK from the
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
| `make model-compare` | runs the model bench at the three corners and compares the model's gain and IIP3 with the transistors' at 48, 100 and 860 MHz at tt and at 100 MHz at ss_cold and ff_hot, writing `build/model_compare/compare.csv`, outside CI |
| `make gm-standin` | writes `benches/gm_standin.inc`, the Gm output network of the core's stability bench, from an .ac of flerm_gm at tt, outside CI |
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
