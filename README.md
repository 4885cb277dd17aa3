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

"Schematic" means the transistor netlists with estimated wire loads; "model" means the behavioural
loop. Each row's limit is the specification's.

All figures below come from the CI run of `signoff run signoff/pll.toml` on this revision, over
tt, ss and ff (and, for the oscillator rows, -40 and 125 C and single and doubled ring wire loads),
unless another run is named. "Worst" is the worst value over the runs that hold the row.

| Row | Limit | Worst (where) | Worst at tt | Run | From |
|---|---|---|---|---|---|
| range_low | at most 4.0 GHz | 3.52 GHz (ff, 125 C) | 2.65 GHz | vco bench | schematic |
| range_high | at least 6.0 GHz | 6.73 GHz (ss, 125 C, doubled loads) | 8.02 GHz | vco bench | schematic |
| band_overlap | at least 10% | 42.8% (ss, 125 C, doubled loads) | 51.2% | vco bench | schematic |
| div_headroom | at least 15% | 79% (ff, 125 C) | 127% | vco bench (divider checked to 20 GHz only) | schematic |
| out_duty | at most 5% | 2.34% (ss, -40 C) | 1.42% | vco bench | schematic |
| pd_offset (tt) | at most 10 ps | 8.46 ps | 8.46 ps | pd bench, 32 seeds, duty 40 and 60% | schematic |
| static_error_window | at most 10 ps | **11.3 ps (ss), unmet** | 0.27 ps | pd bench | schematic |
| pd_deadzone | at least 80% | 90.2% (ff) | 93.5% | pd bench | schematic |
| bias_start | at most 200 ns | 102 ns (ss) | 66 ns | supply bench | schematic |
| ldo_error | at most 5% | 2.51% (tt) | 2.51% | supply bench | schematic |
| ldo_psrr | at least 20 dB | 23.3 dB (ss) | 25.0 dB | supply bench | schematic |
| ldo_pm | at least 45 deg | 50.2 deg (ff) | 57.2 deg | supply bench | schematic |
| loop_locked_tt | 1 | 1 | 1 | loop bench, runs 1 and 2 | fitted oscillator and dividers, the rest schematic (1); schematic (2) |
| loop_locked | 1 at every corner | **0 (ss), unmet** | 1 | loop bench, runs 1 and 2 | as above |
| static_phase_error | at most 10 ps | **not measured at ss (not settled)**; 0.74 ps at ff | 1.25 ps | loop bench, run 1 | fitted oscillator and dividers, the rest schematic |
| ref_spur | at most -32 dBc | -58.6 dBc (ff) | -62.3 dBc | loop bench, run 2 | schematic |
| model_agreement | at most 20% | **58.7% (ss), unmet**; 53.5% at ff | 8.6% | loop bench, run 1 against the model | model and schematic |
| power_analog (tt) | at most 11 mW | 1.41 mW | 1.41 mW | loop bench, run 2 | schematic |
| lock_time, bw_min, bw_max, pm | | not built yet | | model bench | model |
| jitter | at most 5 ps | not built yet | | noise budget | estimate |
| logic_pass, logic_reset, flow rows, power_logic | | not built yet | | logic bench and flow | |

Run 1 of the loop bench is the settling run: the oscillator and dividers are the behavioural model
fitted to the vco bench's band curve at that corner, every other block is transistors, and the loop
starts at the preset band and VCTRL with a 50 ps phase error. Run 2 is ten reference cycles with every
block on transistors, started in lock from run 1's VCTRL, with REF 20 ps ahead of DIV; it shows the
divider's count of 23 in every cycle and VCTRL moving the right way, and gives the spur and the power.
The whole loop on every transistor (`make loop-full`, recorded in `doc/loop_full.rst`) locked at tt
with 1.13 ps of static phase error.

The project's own rows add band 0 reaching 6.0 GHz and band 31 reaching 4.0 GHz at the 0.35 V preset
(worst 6.37 and 3.75 GHz), the frequency detector's threshold (0.32 to 0.81 ns, at most 1 ns), the
filter's precharge, the pump's idle leakage, the divider's CNTCLK count at N = 23 (92) and its ratios,
and a band step of at most 25% of a band's width, which is unmet (26 to 59%). How each margin moves
with doubled ring wire loads is in `doc/wire_loads.rst`.


Rows not yet met, and parts of the specification not built yet, are listed with their reasons in
`signoff/pending`, which CI prints. Design failures met on the way are in `doc/failures.rst`, and
the review of the plan with the test that covers each fault is in `doc/design_review.rst`.

## Known misses

The loop does not yet hold at ss: the converter's transconductance halves at ss and 125 C and
Kvco/f falls to 0.31 /V, so the crossover sits near the filter's zero, and the settling run has not
settled after 340 ns. The band curves that start the loop are measured with a 10 uA bench reference,
where the bias block gives 8.0 uA at ss, so the all-transistor run at ss starts far from 5.75 GHz.
Model and transistors part by 59% (ss) and 54% (ff) of the step, against 20%.

The whole CI run took 35 minutes on 8 cores and 230 core-minutes, over the 200 core-minutes aimed
for. Each loop bench run takes 14 to 22 minutes of one core (about 8 of them in the ten
all-transistor cycles, at about 20 ms a time step for some 470 BSIM-CMG devices), against the 10
minutes aimed for. `benches/cpu_report.py` prints the CPU time of every bench run after sign-off.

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
