# Leaf schematics

One leaf cell a file: `jarlo_NAME.sch` with its symbol `jarlo_NAME.sym`. Pins are `iopin.sym` instances, in the
port order of the architecture's table (SPICE port order is the contract), buses LSB first (`b0 … b5`).

Devices:
- `nfet.sym`, `pfet.sym`: ASAP7 BSIM-CMG FinFETs (`nmos_rvt`, `pmos_rvt`, or the `lvt`/`slvt` flavours), pins
  d g s b, netlisted as `N<name> d g s b <model> l=20n nfin=<nfin> m=<m>`. Gate length is 20 nm; a longer
  channel is a series stack. Fingers are `m` (the design review's run-time finding), never copied instances.
- `res.sym`, `capa.sym` from xschem's devices: every R is `{value*rscale}`, every C `{value*cscale}`, and
  every local net carries its wire load `{0.15f*wire}` to `vss`.

Nets are joined by `lab_pin.sym` labels at the device pins. Each device has a short text beside it giving the
reason for its size.

`make netlist` writes `build/xschem/jarlo_NAME.spice` (a `.subckt` whose ports are the pins) for every leaf.
