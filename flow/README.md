# The logic's flow: `flow/`

The stock OpenROAD flow (under `$FLOW_HOME`) takes the logic, `rtl/jarlo_ctrl.sv` with `rtl/jarlo_pkg.sv`, to a
routed ASAP7 layout. It is the command bench `flow` of the sign-off configuration (rows flow_setup, flow_hold
and flow_drc, at tt, with `no_corners`: the flow times the logic at its own slow and fast library corners).
Every delay is derated by 5 % (late paths 1.05, early paths 0.95), as the specification asks (section 1),
and the slacks of rows flow_setup and flow_hold come from the flow's final timing with that derate.

| file | what |
|---|---|
| `config.mk` | the flow's design configuration |
| `constraint.sdc` | the timing constraints, in the platform's units (ps, fF) |
| `run.sh` | the bench: runs `make finish` of the stock flow in an empty work folder with one thread, then `flow_report.py` |
| `flow_report.py` | reads the figures from the flow's own reports; a missing or unparsed report fails the bench |
| `test_flow_report.py` | its tests (in `make test`'s pytest line): known answers, both orders of unequal slacks, garbled reports and wrong derates that must fail |
| `faults/router_one_iteration.patch` | the planted fault of the flow's inputs (see "Planted fault") |
| `layout_png.py` | draws `doc/jarlo_ctrl_layout.png` from the flow's final GDS with KLayout's Python module, in batch |

    flow/run.sh build/flow                          # the flow alone; or `make flow`
    signoff sim signoff/jarlo.toml flow --corner tt # as the sign-off run runs it
    make flow-layout                                # the flow, then the layout's PNG (needs $PYTHON_EXE)

The GDS, ODB and every other result of the flow stay under `build/`; only the PNG is committed, with its
generator `layout_png.py`.

**No LVS.** The stock flow's ASAP7 platform has no LVS deck (its `config.mk` sets no `KLAYOUT_LVS_FILE`) and
no CDL netlist of its cells (no `CDL_FILE`), so no LVS is run here and the logic's layout is not checked
against its netlist. The stock `make lvs` stops in its first step, writing the CDL netlist (`cdl.tcl`: can't
read "::env(CDL_FILE)"), and without a deck its LVS rule would only write "LVS not supported on this
platform". Neither the bench nor `make flow-layout` calls it.

## Settings and why

- **Reading SystemVerilog.** `SYNTH_HDL_FRONTEND = slang`: the stock synthesis script then calls
  `read_slang` with every file at once (package first). This machine's Yosys has read_slang built in, so no
  plugin is loaded (`YOSYS_FLAGS` left alone); the flow's synthesis log shows the slang frontend reading
  both files. The flow's default front end (`read_verilog -sv`) is not used.
- **Corners.** The platform's default corner is the fast one. `CORNER = WC` synthesises at the slow
  library; `CORNERS = slow fast` with `SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)` and
  `FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)` makes placement, the clock tree's repair and the final report
  time both corners, so that hold is repaired at the fast one; `HOLD_SLACK_MARGIN = 20` (ps).
- **Floorplan.** `CORE_UTILIZATION = 40`, square, 2 µm margin, `PLACE_DENSITY = 0.60`.
- **Derate** (`constraint.sdc`). `set_timing_derate -late 1.05` and `-early 0.95`, with no object or delay
  type, derate every cell and wire delay on clock and data paths (library setup, hold and recovery times are
  not derated). The stock flow copies the SDC at synthesis and rewrites it with `write_sdc` after synthesis
  and several later steps, which keeps both lines, and every step reads the latest copy (`load_design` in
  the flow's `scripts/load.tcl`). The repair after the clock tree and after global routing therefore works
  to the derated timing, and the final report (`scripts/final_report.tcl`) reads `6_1_fill.sdc` with both
  lines in it.
- **Constraints** (`constraint.sdc`). `ref_clk`: 4000 ps (the 250 MHz reference). `fdiv`: 4000 ps, in an
  asynchronous group with `ref_clk`, since the logic crosses between them only through its two-flop readers
  (the Gray slip counter read on the falling reference edge; the reference's Gray count read by fdiv).
  `rst_n` is a false path (asserted at once, released through the logic's own two flops). The other inputs
  and every output: 800 ps (a fifth of the period) outside the block, against `ref_clk`; 20 ps input
  transition; 2 fF output load.
- **One thread** (`NUM_CORES=1`): the bench runs beside the transistor benches in the sign-off run.

## What the bench prints and where each figure comes from

- `setup_slack_ns`: the worst slack of `report_checks -path_delay max` in `6_finish.rpt` (the worst path of
  each path group: ref_clk, fdiv and the asynchronous group's recovery checks), which must lie at corner
  slow; checked against the same report's `report_worst_slack`.
- `hold_slack_ns`: the worst slack of its `report_checks -path_delay min` (hold and removal), which must lie
  at corner fast. If the worst path of either section lay at the other corner, the report would not give the
  named corner's worst slack, and the bench fails.
- `drc_violations`: the detailed router's count (`detailedroute__route__drc_errors` in `5_2_route.json`),
  which must equal the violations listed in `5_route_drc.rpt`.
- A comment line with the derate of the final timing. The bench takes the SDC that the final report read
  from `read_sdc` in its log (`6_report.log`), and fails unless that SDC holds exactly one whole-design
  `-late` factor of 1.05 and one `-early` factor of 0.95 and no narrower derate.
- A comment line: cell area, die area and cell count from the flow's final metrics (`6_report.json`), and
  the total power at each corner from `6_finish.rpt`'s `report_power`. That power uses OpenSTA's default
  switching activities, not a simulated activity of the logic, and the slow and fast libraries (no typical
  corner is loaded): it is an estimate.

## Known warnings

- The fast corner's SIMPLE library (`asap7sc7p5t_SIMPLE_RVT_FF_nldm_250407`) is a later release than the slow
  one (`..._SS_nldm_211120`): OpenSTA warns (STA-1111) that the XOR2, XNOR2 and HAxp5 cells' combinational
  arcs of the fast library are not found in the slow one. One corner loaded at a time on the final netlist,
  parasitics and SDC (OpenSTA in `openroad`, a cross-check not in the bench) gave the same setup slack at slow
  (1191.27 ps) and 23.98 ps of hold slack at fast against the flow's 23.50 ps, in the run of 2026-12-21,
  before the derate. At slow, `check_setup -unconstrained_endpoints -generated_clocks -loops` and the slew,
  capacitance and fanout checks on that final netlist reported nothing (without parasitics). This
  cross-check was not repeated with the derate.

## Results

Both runs below have the derate and one thread. The first ran on the working tree just before commit
dc58cbc, with the same flow settings and constraints, and the second on dc58cbc itself. The machine was
shared with other runs (load average 8 to 17 on 8 cores), so the wall times are longer than the CPU times.

| run | setup slack at slow | hold slack at fast | router DRC | wall / CPU seconds |
|---|---|---|---|---|
| `flow/run.sh build/flow`, 2026-12-22 | 1.06037 ns | 0.02669 ns | 0 | 13 min 46 s / 793 |
| `signoff sim signoff/jarlo.toml flow --corner tt`, 2026-12-22 | 1.06037 ns | 0.02669 ns | 0 | 14 min 20 s / 695 |

In the first run the router left 416, 58, 22 and 0 violations after its four iterations, with 0 antenna
violations. The logic has 2,575 cells (fill cells not counted) and 292.7 µm² of cells in a 29.9 × 29.9 µm
die (893 µm²). The power is 0.173 mW at slow and 0.273 mW at fast (default activities).
`doc/jarlo_ctrl_layout.png` is drawn from this run's GDS.

The derate can be seen in the final timing. Loading that run's final database, SPEF and SDC in `openroad`
(a one-off check, not in the bench) gives the flow's own slacks with the derate, 1060.37 ps of setup at
slow and 26.69 ps of hold at fast. With `unset_timing_derate` on the same layout, the slacks are 1171.80 ps
and 29.54 ps, so the derate costs 111 ps of setup slack and 2.85 ps of hold slack. On the reset
synchroniser's recovery path at slow, every cell and wire delay of the launch clock and the data is 1.05
times its value without the derate (clock to QN 107.875 against 102.738 ps), the capture clock's is 0.95 times
(132.796 against 139.785 ps), and the library recovery time is the same (28.464 ps).

Before the derate (run of 2026-12-21) the slacks were 1.191 ns and 0.0235 ns. Hold is repaired to a 20 ps
margin in both runs, so its slack hardly moves.

## Planted fault

`faults/router_one_iteration.patch` (fault `router_one_iteration` in `signoff/jarlo.toml`, for row
flow_drc) sets `DETAILED_ROUTE_END_ITERATION = 1` in `config.mk`. It is the kind of shortcut you might set
for trial runs and leave in. The router then stops after its first repair iteration, and the layout keeps
the violations left at that point. On a copy of commit dc58cbc with the patch applied, `flow/run.sh
build/flow` (2026-12-22) printed `drc_violations = 58` (13 metal spacing, 4 shorts, 27 end-of-line and cut
spacing, 14 to recheck), so row flow_drc fails. Its slacks were 1.06190 ns and 0.02663 ns, both met, and
the derate line was printed as in the normal run.

Two other slips were considered, and neither is caught by a row:

- The clock period written in ns (`set ref_period 4`) puts the setup paths' capture edges off the 2000 ps
  grid, so the report parser fails the bench and prints no figure. The flow itself was not run with this
  slip.
- A misnamed clock port (`[get_ports ref_clock]`) only gives a warning (STA-0366), and `ref_clk` becomes a
  virtual clock. On the final layout of the first run above, STA with that SDC left 275 endpoints
  unconstrained and met both rows (3693.79 ps of setup at slow on the fdiv paths alone, 27.53 ps of hold at
  fast).

## Run time

The bench runs once in every sign-off run and once more for the planted fault, both with one thread. The
normal run took 793 CPU seconds alone and 695 through the sign-off tool (13 min 46 s and 14 min 20 s wall
on the shared machine). The detailed router takes most of it, 525 CPU seconds in the first run. The
fault's run took 597 CPU seconds (12 min 44 s wall, 359 CPU seconds in the detailed router), less than the
normal run because the router stops early.
