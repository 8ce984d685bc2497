# The logic's flow: `flow/`

The stock OpenROAD flow (under `$FLOW_HOME`) takes the logic, `rtl/jarlo_ctrl.sv` with `rtl/jarlo_pkg.sv`, to a
routed ASAP7 layout. It is the command bench `flow` of the sign-off configuration (rows flow_setup, flow_hold
and flow_drc, at tt, with `no_corners`: the flow times the logic at its own slow and fast library corners).

| file | what |
|---|---|
| `config.mk` | the flow's design configuration |
| `constraint.sdc` | the timing constraints, in the platform's units (ps, fF) |
| `run.sh` | the bench: runs `make finish` of the stock flow in an empty work folder with one thread, then `flow_report.py` |
| `flow_report.py` | reads the figures from the flow's own reports; a missing or unparsed report fails the bench |
| `test_flow_report.py` | its tests (in `make test`'s pytest line): known answers, both orders of unequal slacks, garbled reports that must fail |
| `layout_png.py` | draws `doc/jarlo_ctrl_layout.png` from the flow's final GDS with KLayout's Python module, in batch |

    flow/run.sh build/flow                          # the flow alone; or `make flow`
    signoff sim signoff/jarlo.toml flow --corner tt # as the sign-off run runs it
    make flow-layout                                # the flow, then the layout's PNG (needs $PYTHON_EXE)

The GDS, ODB and every other result of the flow stay under `build/`; only the PNG is committed, with its
generator `layout_png.py`.

**No LVS.** The stock flow's `make lvs` fails as installed on this machine, so neither the bench nor
`make flow-layout` calls it: the logic's layout is not checked against its netlist here.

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
- A comment line: cell area, die area and cell count from the flow's final metrics (`6_report.json`), and
  the total power at each corner from `6_finish.rpt`'s `report_power`. That power uses OpenSTA's default
  switching activities, not a simulated activity of the logic, and the slow and fast libraries (no typical
  corner is loaded): it is an estimate.

## Known warnings

- The fast corner's SIMPLE library (`asap7sc7p5t_SIMPLE_RVT_FF_nldm_250407`) is a later release than the slow
  one (`..._SS_nldm_211120`): OpenSTA warns (STA-1111) that the XOR2, XNOR2 and HAxp5 cells' combinational
  arcs of the fast library are not found in the slow one. One corner loaded at a time on the final netlist,
  parasitics and SDC (OpenSTA in `openroad`, a cross-check not in the bench) gave the same setup slack at slow
  (1191.27 ps) and 23.98 ps of hold slack at fast against the flow's 23.50 ps, in the run of the next section;
at slow, `check_setup -unconstrained_endpoints -generated_clocks -loops` and the slew, capacitance and fanout
checks on the final netlist reported nothing (without parasitics).

## Results

Run of the flow alone (`flow/run.sh` in `build/flow`, one thread, 2026-12-21; the configuration as committed):
7 min 4 s wall, 6 min 35 s user CPU; setup slack 1.191 ns at slow, hold slack 0.0235 ns at fast, 0 DRC
violations (the router's iterations: 495, 31, 21, 0), 0 antenna violations; 2,573 cells (262 flip-flops,
238 tap cells, 263 tie cells, 26 clock buffers, 14 clock inverters, 100 repair buffers; fill cells not
counted), cell area 292.5 µm² in a 29.9 × 29.9 µm die (893 µm²); power 0.173 mW at slow and 0.274 mW at fast
(default activities). `doc/jarlo_ctrl_layout.png` is drawn from this run's GDS.

Through the sign-off tool (`signoff sim signoff/jarlo.toml flow --corner tt`, 2026-12-21, the committed bench,
one thread, while another sign-off run held the machine): rows flow_setup (1.19127 ns), flow_hold (0.02350 ns)
and flow_drc (0) met; the flow 422 s, the whole bench 7 min 3 s wall and 6 min 37 s user CPU; the same final
netlist as the run above.
