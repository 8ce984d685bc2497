# Jarlo

Jarlo is an integer-N charge-pump clock PLL on ASAP7 (0.7 V ±5 %, −40 to 125 °C, pre-layout, predictive
BSIM-CMG models). From a 250 MHz reference it makes the 4 GHz quadrature forwarded clock of a die-to-die
link: four phases from 3.5 to 4.5 GHz, N = 14–18, loop bandwidth 10 MHz. Its first promise is steady loop
dynamics (10 MHz ±30 %, phase margin ≥ 55° at every corner, band and ratio), kept by self-calibration: a
band search and a pump-gain trim. The oscillator is the low-gain, wide-range two-stage differential ring
(NMOS pair, cross-coupled PMOS load, control transistor) with a 6-bit band DAC and a PTAT bias term.

```
 ref ─200Ω─►┌──────┐ up/dn ┌─────────┐ vcp ┌──────────┐ vctrl ┌───────────────────────┐ p0 p90 p180 p270
 250 MHz    │ PFD  │──────►│ pump    │────►│ 3rd-order│──────►│ ring: 2 diff. cells   │──►[obuf x4]──► lane
            │ +late│       │ +trim 6b│     │ filter   │       │ + band DAC 6 b + PTAT │           driver
            └──────┘       │ +enable │     │ (vc2)    │       └──────────┬────────────┘
               ▲ fdiv      └─────────┘     └────▲─────┘                  │ p0, p90
               │                                │ V_A V_M V_B            ├──► cal counter 11 b + quadrant latch
         ┌─────┴──────────────────────┐   cal tap (sel)                  │
         │ program P, swallow S  ◄── TSPC ÷4/5 prescaler ◄───────────────┘
         └────────────────────────────┘
         logic (SystemVerilog, next): sequencer, band search, gain trim, lock/lol, registers
```

## Results

RESULTS_TABLE

## Commands

    make          # netlists the xschem leaves and runs the typical whole-loop lock, printing its figures
    make test     # the measurement tests, then `signoff run signoff/jarlo.toml`, then signoff/pending

The project needs the machine's sign-off tool `signoff` (with ngspice 45, xschem and the ASAP7 kit under
PDK_ROOT). `make test` runs `signoff run signoff/jarlo.toml`; only its last line `SIGNOFF PASS` is signed
off. Until then the run ends `SIGNOFF OPEN`, and everything not met or not built is listed, with its
reason, in `signoff/pending`, which `make test` prints.

## Layout

`xschem/` leaf schematics and symbols (one block a file; conventions in `xschem/README.md`); `spice/` the
hand-written levels above them (`jarlo_ring`, `jarlo_div`, `jarlo_core`); `bench/` Tcl deck generators and
their templates (`osc`, `loop`, block benches, the behavioural loop) and the measurement module
`bench/measure.py` with its tests; `rtl/jarlo_pkg.sv` the calibration constants; `signoff/` the sign-off
configuration, the locked limits copy and the pending list; `doc/` plots and the review tables;
`notes/failures.md` design failures met on the way, with cause and fix.

RUNTIME
