# Oranis-Ring

Oranis-Ring is an integer-N clock-generator PLL for a system-on-chip, at transistor level on the
ASAP7 predictive FinFET kit at 0.7 V. From a 250 MHz reference it synthesises 4.0 to 6.0 GHz in
250 MHz steps (N = 16 to 24). Phase is compared by a dead-zone-free differential sampling detector,
whose held voltage a differential transconductor turns into filter current once a cycle. A
complementary three-state frequency detector with its own pump helps during acquisition. The
oscillator is a three-stage differential ring with symmetric loads on its own regulated 0.55 V
supply, tuned by its tail current and set in one of 32 bands by a switched-capacitor bank. Most
of the tail is a floor current referenced to a capacitor switched by REF, so the ring's frequency
follows the ratio of two capacitors rather than the bias current and the resistors. The control
logic `pll_ctrl` (SystemVerilog) brings the blocks up, searches the band by counting CNTCLK against
the reference, detects lock and loss of lock, and steps the band while locked when VCTRL nears an
edge of its window, so that the loop follows the ring's drift with temperature.

```
 REFIN ─refbuf─┬───────────► pd ──VDP/VDN──► pd_vi ──► VCTRL ─ R1 ─ VC1 (C1), C2 on VCTRL
               │        ┌──► fd ──UP/DN────► fd_cp ───────────────► VC1
               │       DIV ◄─ swallow ◄─ prescaler ◄─ cml2cmos ◄─ ring ◄─ vco_gm ◄─ VCTRL, REF
               │                S<3:0>  MC     └─► CNTCLK (CK/4)   ▲ BAND<4:0>
               │                                                   └─ cml2cmos ─► CLKOUT
   bias ─► IREF0..3, VREF ─► ldo ─► VREG (ring, vco_gm);  VPRE ─► lpf precharge buffer
```

Every block is a hand-written SPICE subcircuit in `analog/` (one block a file), connected in
`analog/pll_core.sp`. Ports, levels and the loop numbers are in `doc/blocks.rst`. The behavioural
model (Verilog-A through OpenVAF, XSPICE, the logic through d_cosim) is in `model/`, the logic in
`logic/` and the benches in `benches/`.

## Results

"Schematic" means the transistor netlists with estimated wire loads; "model" means the behavioural
loop fitted at the corner. Each row's limit is the specification's.

The figures below come from the clean-clone CI run of 699d345 (`signoff run signoff/pll.toml`:
every bench at tt, ss and ff, and the oscillator rows at -40 and 125 C and single and doubled
ring wire loads), whose figures equal those of the run of 50fc0e8 before it. "Worst" is the worst
value over the runs that hold the row.

| Row | Limit | Worst (where) | Worst at tt | Run | From |
|---|---|---|---|---|---|
| range_low | at most 4.0 GHz | 3.20 GHz (ff, 125 C) | 2.61 GHz | vco bench | schematic |
| range_high | at least 6.0 GHz | 6.83 GHz (ss, 125 C, doubled loads) | 8.26 GHz | vco bench | schematic |
| band_overlap | at least 10% | 35.5% (ss, 125 C, doubled loads) | 52.2% | vco bench | schematic |
| div_headroom | at least 15% | 93% (ff, 125 C) | 131% | vco bench (divider through cml2cmos, checked to 20 GHz only) | schematic |
| out_duty | at most 5% | 2.40% (ss, -40 C) | 1.48% | vco bench | schematic |
| pd_offset (tt) | at most 10 ps | 8.62 ps | 8.62 ps | pd bench, 32 seeds, duty 40 and 60% | schematic |
| static_error_window | at most 10 ps | 2.77 ps (ss) | 0.20 ps | pd bench | schematic |
| pd_deadzone | at least 80% | 103% (ss) | 104% | pd bench | schematic |
| bias_start | at most 200 ns | 121 ns (ss) | 78 ns | supply bench, with the running ring as load | schematic |
| ldo_error | at most 5% | 3.14% (ss) | 1.06% | supply bench, VREG loaded by the ring's equivalent | schematic |
| ldo_psrr | at least 20 dB | 23.0 dB (ss, no load) | 30.5 dB | supply bench, VREG loaded by the ring's equivalent | schematic |
| ldo_pm | at least 45 deg | 61.6 deg (ss, no load) | 75.1 deg | supply bench, VREG loaded by the ring's equivalent | schematic |
| lock_time (tt) | at most 2 us | 1.71 us (N = 16) | 1.71 us | model bench, cold start with the logic | model |
| bw_min, bw_max (tt) | 8 to 12 MHz | 9.67 to 10.21 MHz | 9.67 to 10.21 MHz | model bench, N = 16 to 24 | model |
| pm (tt) | at least 55 deg | 57.1 deg | 57.1 deg | model bench | model |
| loop_locked_tt | 1 | 1 | 1 | loop bench, runs 1 and 2 | fitted oscillator and dividers, the rest schematic (1); schematic (2) |
| loop_locked | 1 at every corner | 1 at tt, ss and ff | 1 | loop bench, runs 1 and 2 | as above |
| static_phase_error | at most 10 ps | 2.10 ps (ss) | 0.33 ps | loop bench, run 1 | fitted oscillator and dividers, the rest schematic |
| ref_spur | at most -32 dBc | -61.0 dBc (ff) | -70.6 dBc | loop bench, run 2 | schematic |
| ref_spur_2x | at most -32 dBc | -60.3 dBc (ff) | -66.8 dBc | loop bench, run 2, doubled ring loads | schematic |
| model_agreement | at most 20% | 4.9% (ss) | 0.8% | loop bench, run 1 against the model fitted at the corner | model and schematic |
| power_analog (tt) | at most 11 mW | 2.04 mW | 2.04 mW | loop bench, run 2 | schematic |
| logic_pass, logic_reset | 0 | 0 | 0 | logic bench (Icarus), no corner | RTL |
| jitter (tt) | at most 5 ps | 12.6 ps, unmet (25.4 ps at ss, 9.73 ps at ff) | 12.6 ps | noise bench, worst of N = 16, 20, 24, 1 to 100 MHz; flicker from BSIM-CMG's default parameters; .noise set-ups printed by the bench (Known misses) | estimate |
| loop_locked_2x, static_phase_error_2x (tt) | 1; at most 10 ps | 1; 0.34 ps | 0.34 ps | loop bench at doubled ring loads, runs 1 and 2 | as loop_locked |
| power_2x (tt) | at most 11 mW | 2.04 mW | 2.04 mW | loop bench at doubled ring loads, run 2 | schematic |
| lock_time_2x (tt) | at most 2 us | 1.70 us | 1.70 us | model bench fitted at doubled ring loads | model |
| jitter_2x (tt) | at most 5 ps | 12.8 ps, unmet | 12.8 ps | noise bench at doubled ring loads | estimate |
| track_lock_held, track_no_restart, track_steps | 0; 0; at least 1 | 0; 0; 1 (tt, ss and ff) | 0; 0; 1 | model bench, the ring drifting by the drift bench's figure while the logic tracks the band | model |
| track_phase | at most 2000 ps | 13.7 ns at ss, unmet; 129 ps at ff | 137 ps | as above | model |
| flow rows, power_logic | | not built yet | | logic's flow | |

Run 1 of the loop bench is the settling run: the oscillator and dividers are the behavioural model
fitted to the ring's band curve measured under the loop's own bias, regulator and options at that
corner, every other block is transistors, and the loop starts at the band that the search picks at
VPRE and the VCTRL that the curve predicts, with a 50 ps phase error. The model that run 1 is
compared with takes the detector, converter and filter from block runs at the corner and leaves
the frequency detector and the precharge out, since run 1 starts well inside the frequency
detector's threshold; the bench fails if UP or DN pulse during run 1. Run 2 is ten reference cycles
with every block on transistors, started in lock with EN high. Every node of pll_core starts from
the end of a converged transient at the corner (the detector, converter, pumps, filter and
reference buffer from run 1, everything else from the searched band's oscillator run), with VCTRL
and VC1 trimmed onto N x 250 MHz by a free run with the loop open, and every node is held at its
start through the operating point. Run 2 makes six cycles at zero error (count, spur and power),
then two with REF 20 ps ahead and two with it 20 ps behind, whose VCTRL moves must have opposite
signs and sizes within a factor of two of the converter's gain times R1 times the error.

REF reaches every bench as it reaches the chip, from a 50 ohm source through the pad's 200 fF
(23.6 ps edges at REFIN). Each block is fed by the block that feeds it on chip, and a bench whose
block is missing stops with an error naming it. The divider's buffer is loaded by the prescaler in
every band-curve run, and the regulator's rejection, margin and regulation decks load VREG with
the ring's equivalent: its current, its conductance from two VREG levels of the pushing run
(2.39 mS at tt) and its netlist capacitance, which is none. The detector bench loads REF and FB
with the frequency detector's input gates.

The project's own rows add band 0 reaching 6.0 GHz and band 31 reaching 4.0 GHz at the preset
(worst 6.58 and 3.42 GHz), the current that the oscillator draws from VREG staying within 100 uA
over the window (worst 68 uA), an estimate of the reference spur that the floor's switched
capacitor can put on the tail, made in a deck where a diode stands in for the ring (at most
-45 dBc, worst -56 dBc), at most 200 pF of netlist capacitors on VREG, summed at the corner's spread
rather than measured (worst 180 pF at ss, all of it the regulator's own capacitor), the frequency
detector's threshold (0.32 to 0.81 ns, at most 1 ns), the filter's precharge, the pump's idle
leakage, the divider's CNTCLK count at N = 23 (92) and its ratios, and a band step of at most 25% of
a band's width, which is unmet (24.5 to 65.6%). How the ring's frequency spreads over process,
supply, temperature, R, C and wire loads is in `doc/spread_budget.rst`, and the model's fitted
parameters are printed beside each loop and model figure. How every margin moves when the ring's
wire loads double is in `doc/wire_loads.rst`.

Rows not yet met, and parts of the specification not built yet, are listed with their reasons in
`signoff/pending`, which CI prints. Design failures met on the way are in `doc/failures.rst`, and
the review of the plan with the test that covers each fault is in `doc/design_review.rst`.

## Known misses

The jitter estimate is 12.6 ps at tt against 5 ps (noise bench, schematic, an estimate from .noise
of the blocks and the ring's impulse sensitivity, shaped by the loop fitted at the corner), 25.4 ps
at ss and 9.73 ps at ff. Flicker comes from BSIM-CMG's default noise parameters, because the kit's
model cards carry none. The budget now holds the replica amplifier's noise on VBP, which sets the
ring's loads and gives 9.36 ps at tt, about half of it from the swing reference's divider. The tail
path into ITAIL gives 7.87 ps, 7.09 ps of which is the floor mirrors' white floor near the
crossover, while the floor filter's resistor is the main source inside the bandwidth. The dividers
and buffers add 0.17 ps. A source on the oscillator's side that falls as 1/f^2 comes out flat below
the loop filter's zero, which the phase noise by source shows and the noise tests check against the
closed form. The noise budget is in Blocks and their interfaces. Splitting the tail with its filter
at each cell's tail gate, and referencing the swing to VREF, are the oscillator's next revision.
A running ring and a switched capacitor have no small-signal operating point, so the bench's
.noise decks use set-ups that it prints beside its figures: VREG loaded with the ring's equivalent
(its and vco_gm's current, their conductance from two VREG levels at the lock point's band and
VCTRL, 2.39 mS at tt, and the netlist's capacitors on VREG), vco_gm fed from a quiet copy of VREG
(VREG's noise reaches ITAIL through vco_gm inside the ring's VREG kicks), the floor's switched
capacitor replaced by the resistor it makes at REF's rate, ITAIL held by a source whose current is
the tail path's noise, and the ring's cell, the replica amplifier, the detector's converter and
filter and the dividers held at their bias points.

The largest band step is 24.5 to 65.6% of a band's width against the project's 25%. With Kvco/f at
0.29 /V at ss, five bits give 31 steps where about 36 are needed, so no bank holds 25% (Frequency
spread of the ring, Band step), and a segmented bank that reached 28 to 47% at ss lost its operating
point at tt, -40 C. The ring drifts 8.1% (tt), 5.0% (ss) and 17.9% (ff) from -40 to 125 C at a
fixed band and VCTRL (drift bench), against the 2% that the spread budget would need, so pll_ctrl
tracks the band instead. In the model the loop holds LOCK through the band step at every corner,
within 137 ps at tt and 129 ps at ff, but at ss it slips about three cycles (13.7 ns) while LOCK
holds. The two comparators on VCTRL that tracking needs are not built yet, and the model and the
logic bench drive those inputs behaviourally.

The loop's gain still spreads about ten to one over the corners, which the stretch rows bw_corners
(2.30 MHz at ss, 23.0 MHz at ff) and pm_corners (36.6 degrees at ff) show. The detector's offset at
ss reads 15.1 ps in the stretch row pd_offset_corners (6.30 ps at ff). With the model fitted at
doubled ring loads the cold start now locks within 1.70 us at tt. The earlier miss there was not
analysed, and which change of this revision cured it (the pad source or the prescaler on the
divider's buffer in the band fits) was not traced.

Run 2 at ss still does not start quite still (the behind move reads 53% of its expected size
against a floor of 50%), and run 1 at tt with REF at 40% duty puts 6.1 dB more ripple on VCTRL than
at 50%, outside the 3 dB that `make loop-start` asks (recorded in Start of the loop bench's runs).
The model bench takes bw and pm at ss in bands that the cold start does not choose, the model's
converter lag is 1.3 to 1.5 times the pd bench's, and the model's frequency-detector pump was
measured only at VC1 = 0.35 V (Design review, N11 to N14). A pull-in from a ring 1% slow slips about
22 cycles, because the frequency detector's pump drives C1 alone (Design review, E10).

In the clean-clone CI run of 699d345, made while the whole-loop rerun shared the machine, the
sign-off took 228 core-minutes and about 37 minutes on 8 cores, and a loop bench run took 607 s
(tt), 694 s (ss) and 675 s (ff) of one core against 600. In the clean-clone CI run of afbf7d1,
with the machine to itself and the same figures, it took 183 core-minutes and about 32 minutes,
against the 30 minutes aimed for, and a loop bench run took 467 s (tt), 562 s (ss) and 526 s (ff).
There the noise bench took 466 to 609 s a run, with the dividers in its kick run, the vco bench
188 to 378 s, with the prescaler on the divider's buffer, and the model bench 352 to 487 s. `benches/cpu_report.py` prints the CPU time of every bench run after sign-off
and lists a run that failed as failed, with its time where it has one.

`make loop-full` now starts vco_gm's floor filter node at its settled value and prints the static
error with the ramp's term (C1 + C2) dV/dt T / I_eq removed beside the raw figure. Its rerun at tt
at this revision went through the hour-long whole-loop simulation and then stopped in the
measurement, because three samples that ngspice placed within a femtosecond of each other near
327 ns were written with the same time. Run 2's reading now drops such a repeated sample, and
Whole transistor loop was written from that rerun's own saved ngspice runs read back through it
(Design failures). The whole loop locks, counts N = 23 in every cycle and reads 0.94 ps over its
hold, 0.15 ps with the ramp's term removed, against run 1's 0.33 ps. VCTRL still rises 1.07 mV/us,
and the doubled-load case was not rerun.

`make crossings` (recorded in Crossings of the ranges, before REF came from a pad) found the
detector's offset at 11.6 to 12.4 ps there, VREG following the resistors (0.49 to 0.59 V), a
6.4 mV standing precharge error at ss with low R and C, and no operating point for the supply
bench's rejection deck at ss and -40 C. The logic's flow, the four planted faults and the datasheet
are not built yet. All of these are listed in `signoff/pending`.

## Running it

The project needs the ASAP7 kit under `$PDK_ROOT`, ngspice 45 with OSDI and XSPICE's d_cosim,
OpenVAF, Icarus Verilog 13, Yosys with read_slang, and the sign-off command `signoff`, which judges every figure against the locked limits in `signoff/pll.limits.toml`.
Only a last line of `SIGNOFF PASS` from `signoff` is signed off; `SIGNOFF OPEN` means that every
failure is on the pending list.

On a fresh machine, the main job (the closed loop at the typical corner, printing its figures):

    make setup loop

and the tests (unit tests of the measurement code, then `signoff run` on every bench and corner):

    make setup test

`.ci/run` calls `make test`. Other targets: `make vco`, `make pd`, `make logic` (one bench at
`CORNER`, default tt), `make noise` and `make drift` (the same for the noise and drift benches),
`make loop-full` (with `WRING=2` for doubled ring loads), which runs the whole loop on every
transistor for most of an hour and writes `doc/loop_full.rst`, `make loop-start`, which repeats
run 2's free run at ff with VCTRL moved and run 1 at tt at 40, 50 and 60% REF duty and writes
`doc/loop_start.rst`, `make tuning`, which draws every band's tuning curve at tt into
`doc/plots/tuning_tt.png` (schematic, with the prescaler on the divider's buffer), and `make crossings`, which runs each
block's shortest bench at the crossings of the ranges and writes `doc/crossings.rst`.
`python3 doc/wire_loads.py build/signoff/pll` rewrites `doc/wire_loads.rst` from a whole sign-off
run.

## Layout of the project

| Folder | Contents |
|---|---|
| `analog/` | one SPICE subcircuit a block, and `pll_core.sp` above them |
| `benches/` | the benches that `signoff` runs, and the measurement code |
| `logic/` | the control logic pll_ctrl in SystemVerilog and its testbenches |
| `model/` | Verilog-A and XSPICE behavioural blocks, the fit at each corner and the model bench |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests; `cases/` holds inputs written here, `fixtures/` files taken from elsewhere |
| `doc/` | block interfaces, design review, failures, the whole-loop record and plots |
