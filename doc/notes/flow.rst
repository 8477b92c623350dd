Search logic flow
=================

The search logic (``rtl/flerm_sar.sv``) is built by the stock OpenROAD-flow-scripts of the
ihp-sg13g2 platform, from synthesis with Yosys's ``read_slang`` through placement, clock tree,
routing and fill to the final GDS. ``make flow`` runs ``flow/run.sh``, which empties
``build/flow``, calls the flow with ``flow/config.mk`` and ``flow/flerm_sar.sdc`` on two cores,
and then times the routed block once for each corner with that corner's Liberty alone
(``flow/corner.tcl``). ``make all`` includes it. The final odb, GDS, netlist and SPEF are written to
``build/flow/results/ihp-sg13g2/flerm_sar/base`` and the reports to
``build/flow/reports/ihp-sg13g2/flerm_sar/base``.

Settings
--------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - ``CORNERS``
     - slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
     - The flow repairs only the corner it is given, so both ends are loaded for setup and hold.
   * - ``HOLD_SLACK_MARGIN``
     - 0.1 ns
     - Hold is repaired with some margin over the corner reports.
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 30 %, 0.6
     - The block is small and routes in few iterations with this much room.
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 um
     - Liberty's fanout limit of 8 binds the clock tree too, at the leaves and at the root.
   * - ``MAKE_TRACKS``
     - pitch 0.48 um in x and 0.42 um in y on Metal1 to Metal5
     - The platform's tracks miss the cells' pin grid.
   * - ``FASTROUTE_TCL``
     - layer adjustment 0.3 on Metal2 to Metal5
     - Global routing leaves room for the detailed router.
   * - ``FILL_CELLS``
     - ``sg13g2_fill_1``, ``sg13g2_fill_2``
     - The fill is placed after detailed routing, and the decap cells carry Metal1 inside them.
   * - ``SYNTH_HDL_FRONTEND``
     - slang
     - The RTL is SystemVerilog.

Constraints
-----------

The SDC applies derates of 0.95 (early) and 1.05 (late) to cell and net delays. The clock
uncertainty is 0.2 ns for setup and 0.05 ns for hold.

.. list-table::
   :header-rows: 1

   * - Port
     - Constraint
     - Reason
   * - ``clk``
     - 100 ns period, driven by ``sg13g2_buf_4``
     - 10 MHz calibration clock
   * - ``cmp``
     - input delay 50 ns (min) and 60 ns (max), driven by ``sg13g2_buf_1``
     - The comparator decides on the falling edge and its latch holds for a whole period.
   * - ``en``, ``rdy``
     - input delay 0, hold false path, driven by ``sg13g2_buf_1``
     - They clear the registers at once, and only the synchroniser acts on their release, so
       recovery is timed and removal is not.
   * - ``code[5:0]``, ``busy``, ``done``
     - output delay 90 ns (max) and 0 (min), 10 fF load
     - Outputs that settle 10 ns after the edge leave the DAC and the TIA 40 ns before the
       comparator decides.

The flow's final report loads both corners in one session. The corner figures are therefore taken
from ``corner_slow.rpt`` and ``corner_fast.rpt``, each from one openroad session that reads the
final odb, one Liberty, the SDC and the flow's SPEF, with the clock propagated. The SPEF comes from
OpenRCX with the platform's single set of rules, so both corners use nominal wire RC and no
minimum or maximum RC corner is applied.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Command
     - Figures
   * - flow
     - ``.venv/bin/python3 -m flerm.flow``
     - ``violations``, ``slack_slow_ns``, ``slack_fast_ns``
   * - logic
     - ``make -s logic-bench``
     - ``failures``, ``unknown_after_reset``

The flow bench runs ``make flow`` first when an output is missing or older than the RTL or a file
in ``flow/``. ``violations`` is the count of the final detailed route's DRC report
(``5_route_drc.rpt``), which must agree with the last count in the route log, plus the net
violations of the antenna check after the route. Each slack is the worse of the setup and hold
slack at that corner. A missing report, a count that disagrees with the log, or a corner without a
constrained path stops the bench with an error.

The logic bench runs ``tests/logic/flerm_sar_tb.sv`` twice in Icarus: on the RTL, and on the
flow's ``6_final.v`` with the kit's cell models (``sg13g2_stdcell.v`` and ``sg13g2_udp.v``) at
zero delay. The final netlist already leaves out the fill cells, which have no logic. It prints the
sum of both runs' failed checks and unknown outputs, and exits non-zero when the netlist does not
compile or a run ends without its figures. Icarus reports "ifnone with an edge-sensitive path is not
supported" for the registers' specify blocks, which a zero-delay run does not use; these messages
go to ``build/logic/gate_compile.log``. Note that the zero-delay run is free of races only
because every register sits two buffers down the clock tree.

Results
-------

Measured on commit 5cc8833 with ``rm -rf build/flow && /usr/bin/time -v make flow``, then
``signoff sim signoff/flerm.toml flow`` and ``signoff sim signoff/flerm.toml logic``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Routing DRC violations
     - 0
   * - Antenna violations
     - 0
   * - Slack at slow (worst of setup 8.8387 ns and hold)
     - 0.4278 ns
   * - Slack at fast (worst of setup 9.3987 ns and hold)
     - 0.1501 ns
   * - Cells
     - 88, of which 13 registers, 3 clock buffers and 17 port and repair buffers, plus 710 fill cells
   * - Cell area
     - 1321 um2 in a core of 3832 um2 and a die of 98.94 x 98.94 um
   * - CPU time
     - 119 s (102.8 s user, 16.3 s system), 85 s elapsed
   * - Logic bench
     - failures = 0, unknown_after_reset = 0 (RTL and gate level)

The worst path at both corners is a hold path (``code[4]`` to itself); the worst setup path is
``busy`` to its output port. Detailed routing takes 59 s of the CPU time, most of it in one
stubborn-tiles iteration that clears four Metal2 spacing violations left after the third
iteration. Three runs from an empty ``build/flow`` gave the same odb checksum after every step and
the same netlist, DEF and corner reports. Only the GDS and the SPEF differ, in their date stamps.

With ``tests/faults/logic_keep_polarity.patch`` applied in a copy of the project,
``make -s logic-bench`` rebuilt the flow and printed ``failures = 136``, 68 from each run.

The flow's own KLayout DRC and LVS were not run (``make lvs`` fails as installed), and the fill
cells, placed after the route, are not checked by the detailed router.
