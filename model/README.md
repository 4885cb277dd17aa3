# Behavioural loop model

The model is an ngspice loop in which every analog block is replaced by a behavioural one whose
numbers come from transistor runs at the same corner. The ring with its band bank, prescaler and
swallow counter is a Verilog-A oscillator (`vco_bank.va`). The sampling detector is `pd_sample.va`
followed by an XSPICE table of its measured transfer curve, the converter is `vi_conv.va`, and the
frequency detector is XSPICE flip-flops with a delay for its threshold driving `fd_pump.va`. The
filter is R1, C1 and C2 at the corner's spread, precharged by `preset_buf.va`. The control logic
(`logic/pll_ctrl.sv`) runs in Icarus through d_cosim.

OpenVAF accepts only continuous-time constructs here, so the oscillator integrates the excess of
its frequency over a fixed rate and draws DIV and CNTCLK from the phase with a steep tanh. The
XSPICE gates and bridges all have their delays set in ps.

## Fitting

`corner_fit.fit_corner` measures the blocks through the header and netlist it is given, so under
sign-off it sees exactly the corner and cells of the bench. One fit takes about three minutes of a
core.

| Parameter | Run | Used as |
|---|---|---|
| band curves | vco bench's `band_curves` at bands 0, 4, ..., 28, 31, VCTRL 0.05 to 0.65 V | cubic per band, period interpolated in the code |
| detector curve | pd bench's `transfer_curve`, -1.9 to +1.9 ns | mean converter current against DIV lateness |
| memory, converter pole | one 40 ps cycle after lock, then four at zero | share of the held value kept each transfer, and the time constant that spreads the rest |
| threshold | frequency detector at 0.2 to 1.1 ns each way | delay on both edges of UP and DN |
| pump currents | fd_lpf bench's `pump_curves`, output held at 0.05 to 0.65 V | a quintic for each polarity in VCTRL, taken to zero at its own rail |
| VPRE, precharge time | fd_lpf bench's `run_preset` | buffer target and its slew limit |
| pushing, ring current slope | the ring at VREG 0.55 and 0.57 V from a source | frequency and load change on VREG |
| VREG impedance | ldo with the ring's current, small-signal | R and C in parallel at 1 and 10 MHz |

The band curves are held flat outside 0.05 to 0.65 V, where they were not measured. A regulator
whose impedance rises toward the crossover is taken at its 10 MHz value.

## Model bench

`bench.model_figures` gives the model bench's figures, every one from the model.

| Figure | How it is found |
|---|---|
| lock_time_us | worst cold start over N = 16 to 24 (16, 20 and 24 at doubled ring loads), each released with DIV 0.5, 1.0, 1.5, 1.75 and 1.9 ns early and late (or as near as DIV's period allows, below), taken as the later of LOCK's last rise and the last entry of the phase error into 20 ps; left out where any case never locks |
| cold_locked, cold_locked_n*, cold_misses | 1 where every case (of that N) asserts LOCK, keeps it and holds the phase inside 20 ps to the end of its run; the count of cases that do not |
| lock_time_n*_us, lock_worst_release_n*_ps | each N's worst case and the DIV error it was released with |
| bw_min_mhz, bw_max_mhz | unity-gain frequency of the open-loop gain at N = 16 to 24, each at the band the search keeps and the VCTRL that locks it |
| pm_min_deg | least margin there, with the hold, the memory, the converter pole, C2 and the pushing through VREG |
| vctrl_min_v, vctrl_max_v | VCTRL from the release to the end of every cold start |
| step_check_gap_pct | largest gap between the ngspice model and the per-cycle prediction of the same loop for a 50 ps step at N = 20 |
| precharge_error_n*_mv | VCTRL's distance from VPRE when the search sets its first bit |
| track_lock_drops, track_restarts | falls of LOCK and restarts of the sequence after LOCK first rose, in a run at N = 20 where the ring drifts by the corner's drift (typed in from the drift bench) while the logic tracks the band |
| track_steps, track_band_start, track_band_end | band steps the logic takes in that run, and its first and last band |
| track_phase_max_ps | largest phase error from LOCK's rise to the end of that run, with DIV and REF edges paired in turn so that a slip counts a whole period |
| track_drift_pct, track_ramp_us, track_vctrl_min_v, track_vctrl_max_v | the drift applied, the time it is spread over, and VCTRL's extremes in that run |

For each N a probe run finds DIV's phase and period when the logic raises EN_PD. Each case then
runs the same cold start with a step of DIV's phase 1.5 reference cycles ahead of the release,
after the band search's last count, so that the loop is released with the DIV error it asks for.
Moving the start phase instead moved the search's counts across an edge at ss, and with them the
release by whole cycles. The error is DIV's first edge after EN_PD rises, predicted from its free
period before the release, against REF's first edge after it; the edge itself comes tens of
picoseconds off that where REF comes first, because the detectors already act on it. A case
released more than 50 ps off its error stops the bench, and the cases not yet started are not
run. That first edge falls within one DIV period of the release, so where DIV runs faster than
REF at VPRE (at tt at doubled loads, for one) a release 1.9 ns late cannot be had: the edge
before it would come after the release, and the detectors would see that one first, early. Such a
case is run at the latest error that DIV's period allows with its edges 60 ps clear of the
release, and its folder and line name the error it ran at. A run ends 32 reference cycles after
LOCK rises. Where the phase has not entered its window for good by then, or LOCK has fallen, the
case runs again to 3 us, and a case that still has not locked is printed as "no lock within
3 us". The cases run one at a time, each in its own folder, because the sign-off already runs a
bench on every core. `MODEL_JOBS` runs more at a time on a machine that has the cores free.

The cold start runs at 40 ps steps, with 2 ps steps within 30 ps of DIV's rising edges (the
oscillator's `t_edge_step`), because the XSPICE bridges pass an edge to the logic and the detectors
at the first time point after it. CNTCLK is drawn with edges of about 70 ps (`k_count`), which its
count never notices. Against 5 ps steps throughout, four releases at N = 20 at tt gave the same
LOCK time and entered the phase window within two reference cycles of it, at a third of the CPU,
and 40 ps against 20 ps gave the same LOCK time and an entry one cycle apart.

The open-loop gain is a continuous-time expression with the sampling terms written in
exp(sT). The step check runs both the ngspice model and a per-cycle Python loop, so a sign or a
factor of two in the gain expression shows up as a gap of tens of percent.

`loop_model.step_response` and `matched_step` take a `fit_corner` dict as `fitted`, so the model
compared with the settling run uses the fitted detector, converter, pump and filter. The oscillator
stays the one that the loop bench fitted for its own run.
