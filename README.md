# Oranis-Ring

Oranis-Ring is an integer-N clock-generator PLL for a system-on-chip, at transistor level on the
ASAP7 predictive FinFET kit at 0.7 V. From a 250 MHz reference it synthesises 4.0 to 6.0 GHz in
250 MHz steps (N = 16 to 24). Phase is compared by a dead-zone-free differential sampling detector,
whose held voltage a differential transconductor turns into filter current once a cycle. A
complementary three-state frequency detector with its own pump helps during acquisition. The
oscillator is a three-stage differential ring with symmetric loads on its own regulated 0.55 V
supply, tuned by its tail current and set in one of 32 bands by a switched-capacitor bank.

```
 REFIN ─refbuf─┬───────────► pd ──VDP/VDN──► pd_vi ──► VCTRL ─ R1 ─ VC1 (C1), C2 on VCTRL
               │        ┌──► fd ──UP/DN────► fd_cp ───────────────► VC1
               │       DIV ◄─ swallow ◄─ prescaler ◄─ cml2cmos ◄─ ring ◄─ vco_gm ◄─ VCTRL
               │                S<3:0>  MC     └─► CNTCLK (CK/4)   ▲ BAND<4:0>
               │                                                   └─ cml2cmos ─► CLKOUT
   bias ─► IREF0..3, VREF ─► ldo ─► VREG (ring, vco_gm);  VPRE ─► lpf precharge buffer
```

Every block is a hand-written SPICE subcircuit in `analog/` (one block a file), connected in
`analog/pll_core.sp`. Ports, levels and the loop numbers are in `doc/blocks.rst`. The behavioural
model (Verilog-A through OpenVAF, XSPICE) is in `model/`, the benches in `benches/`.

## Results

Figures from `signoff run signoff/pll.toml` unless another run is named. "Schematic" means the
transistor netlists with wire loads; "model" means the behavioural loop. Each row's limit is the
specification's.

RESULTS_TABLE

Rows not yet met, and parts of the specification not built yet, are listed with their reasons in
`signoff/pending`, which CI prints. Design failures met on the way are in `doc/failures.rst`, and
the review of the plan with the test that covers each fault is in `doc/design_review.rst`.

## Running it

The project needs the ASAP7 kit under `$PDK_ROOT`, ngspice 45 with OSDI, OpenVAF and the sign-off
command `signoff`, which judges every figure against the locked limits in `signoff/pll.limits.toml`.
Only a last line of `SIGNOFF PASS` from `signoff` is signed off; `SIGNOFF OPEN` means that every
failure is on the pending list.

On a fresh machine, the main job (the closed loop at the typical corner, printing its figures):

    make setup loop

and the tests (unit tests of the measurement code, then `signoff run` on every bench and corner):

    make setup test

`.ci/run` calls `make test`. Other targets: `make vco`, `make pd` (one bench at `CORNER`, default
tt) and `make loop-full`, which runs the whole loop on every transistor for about an hour and writes
`doc/loop_full.rst`.

## Layout of the project

| Folder | Contents |
|---|---|
| `analog/` | one SPICE subcircuit a block, and `pll_core.sp` above them |
| `benches/` | the benches that `signoff` runs, and the measurement code |
| `model/` | Verilog-A and XSPICE behavioural blocks and the model loop |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests; `cases/` holds inputs written here, `fixtures/` files taken from elsewhere |
| `doc/` | block interfaces, design review, failures, the whole-loop record and plots |
