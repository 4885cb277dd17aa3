Design review
=============

The plan was reviewed before design by working concrete cases through it by arithmetic. A second
reading of the plan added cases S1 to S5. Each row gives the failing case, its severity, the fix (or
the reason for none) and the test or run that covers it. "Not built yet" means the part is missing,
and its key stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - CNTCLK taken after the prescaler is CK/4 only while MC holds divide-by-2, so at N = 23 it
       counts 64 instead of 92 in 16 reference cycles and LOCK never asserts.
     - breaks the product
     - CNTCLK is taken from the prescaler's input by its own two toggle stages.
     - row ``cntclk_n23`` of the divider bench (92 +- 1 with MC switching every cycle)
   * - R2
     - The search ends one band too fast, so the count is off and CAL_FAIL is set.
     - breaks the product
     - Count bands c and c+1 and keep the nearer, band step at most 25% of a band's width.
     - logic bench: band c + 1 kept 0.9 step below c at N = 24, 2% and 8% beyond band 0 lock,
       12% sets CAL_FAIL, NDIV written at each step
   * - R3
     - A strong frequency-detector pump into R1 throws VCTRL to a rail, the ring outruns the
       divider and the loop latches.
     - breaks the product
     - fd_cp drives C1 alone at about three times I_eq, vco_gm clamps the tail current, and the
       divider's headroom is measured from band 0 at VCTRL = VDD.
     - vco bench prints ``f_vctrl_vdd_ghz``, ``f_vctrl_0_ghz`` and ``div_headroom_pct``
   * - R4
     - A bias current with a high temperature coefficient moves the ring out of its window as the
       chip warms.
     - breaks the product
     - The floor current is referenced to a capacitor switched by REF, so the ring no longer
       follows the bias current. It still drifts 8.1% (tt), 5.0% (ss) and 17.9% (ff) from -40 to
       125 C at a fixed band and VCTRL, so pll_ctrl tracks the band while locked and steps it when
       VCTRL nears an edge of its window.
     - drift bench (stretch row ``drift``, listed as ``drift``); the model's track run (rows
       ``track_lock_held``, ``track_no_restart``, ``track_steps``, ``track_phase``) and the logic
       bench's tracking cases
   * - R5
     - Counter flops on CNTCLK get no clock during reset, and the REF side can wait forever.
     - breaks logic rows
     - Asynchronous reset released synchronously, 32-cycle handshake time-out.
     - logic bench: CNTCLK held low through reset, and stopped between counts, ends in CAL_FAIL;
       the reset test with CNTCLK and DIV held low
   * - R6
     - A settling tail reads as static error, and a VCTRL ramp swamps the spur.
     - breaks two rows' measurement
     - Hold starts once the phase drifts under 0.1 ps a cycle, and trends are removed before the
       spur is taken.
     - ``tests/test_measure.py`` on synthetic edge records with a known offset plus a tail and with
       a known modulation
   * - R7
     - Converter imbalance and pump or switch leakage exceed I_eq/400 near the window's ends.
     - breaks static_phase_error
     - pd_vi's output currents matched by replica feedback, the idle pump disconnected.
     - pd bench ``window_error_ps`` over VCTRL 0.20, 0.35 and 0.50 V at every corner
   * - R8
     - A divider duty other than 50% makes the second detector version charge between falling
       edges.
     - degrades static error and spur
     - Charging windows set by rising edges only.
     - pd bench with feedback duty 40% and 60%, worst printed
   * - R9
     - A loop on every transistor takes over 30 minutes a corner.
     - breaks CI
     - CI uses the two runs (settling with behavioural oscillator and dividers, ten transistor
       cycles started in lock); the whole transistor loop is ``make loop-full``.
     - CPU time of each bench run, printed by CI
   * - R10
     - The tail reference's noise frequency-modulates the ring.
     - breaks jitter
     - Floor current filtered below 100 kHz, tail reference at a higher current.
     - noise bench (rows ``jitter``, ``jitter_2x``, unmet and listed); its tail group
   * - R11
     - A detector linear over only 40 to 85 ps makes acquisition slow.
     - breaks lock_time
     - t_lin at least 80 ps, measured transfer curve in the model.
     - pd bench ``t_lin_ps``; model bench ``lock_time_us`` (cold start with the logic)
   * - R12
     - A weak VPRE takes microseconds to charge C1.
     - breaks lock_time
     - VCTRL is precharged through a buffer in the filter block.
     - row ``precharge`` of the fd_lpf bench: VCTRL and VC1 within 5 mV of VPRE 200 ns after PRE
   * - R13
     - Charge sharing into the converter's input leaves a memory that costs phase margin.
     - breaks pm on transistors
     - Cs/(Cs + C_in) at least 0.8, or the hold node reset before transfer.
     - pd bench ``memory_pct``
   * - S1
     - The floor current's 100 kHz filter needs microseconds to settle from cold, so the band
       search runs on a slow ring.
     - breaks lock_time
     - vco_gm has a fast-start switch across its filter resistor, held on by an RC from VREG for
       the first part of start-up.
     - a vco_gm and ring run with bench sources for IREF and VREG (tail within 2% at 67 ns);
       ``vco.py --startup`` with the real bias and regulator settles in 113 ns (tt) and 173 ns
       (ss, -40 C) against 100 ns, outside the sign-off and listed as ``startup``
   * - S2
     - In lock, DIV and REF edges coincide, so jitter alone makes a count window read one off and
       restarts the loop.
     - breaks the product
     - Count windows bounded by REF's falling edge, half a period from DIV's rising edge.
     - logic bench: 8 ps of jitter around zero phase error for 20 us gives no loss of lock
   * - S3
     - Temperature drift and band steps together need more than the control window.
     - breaks the product
     - Band step at most 25% of a band's width, drift at most 2%.
     - row ``band_step`` of the vco bench (unmet, listed); drift bench (stretch row, listed as
       ``drift``) and band tracking in pll_ctrl
   * - S4
     - The search counts only at the preset, so it can reject 4.0 or 6.0 GHz although the range
       rows pass.
     - breaks the product
     - Band 0 must reach 6.0 GHz and band 31 4.0 GHz at the preset voltage; the search skips the
       c+1 test at band 31.
     - rows ``preset_band0`` and ``preset_band31`` of the vco bench; the loop bench's search
   * - S5
     - LOCK can assert with almost half a period of error while neither detector acts.
     - breaks the product
     - Frequency-detector threshold below 1 ns at every corner, and a phase window before LOCK.
     - row ``fd_threshold`` of the fd_lpf bench; logic bench: 0.5 and 0.45 of a period held with
       idle detectors keeps LOCK off

Review of the first transistor loop
-----------------------------------

The first loop that locked at tt was read block by block, with the pd and loop benches run at tt
and the bias block run alone at ss and -40 C. Rows D1 to D9 are the faults behind figures that
passed, and P1 to P5 came from a second reading of the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The vco bench fed vco_gm an ideal 10 uA, but the bias gives 6.8 uA (ss, -40 C) to 15.3 uA
       (ff, 125 C). On the real bias band 0 misses 6.0 GHz at ss, -40 C with doubled loads and band
       31 stays above 4.0 GHz at ff, 125 C. The fd_lpf bench fed the pump the same ideal source.
     - breaks the product
     - The bias block feeds vco_gm and the ldo in the vco bench, and the pump in the fd_lpf bench.
       The floor current is referenced to a 108 fF capacitor switched by REF, with a servo holding
       its node at VREF, so band 0 at the preset moves -4.8% and +6.9% for R and C at 1.2 and 0.8
       where the old floor moved -27% and +38%.
     - vco bench rows ``range_low``, ``range_high``, ``band_overlap``, ``div_headroom``,
       ``preset_band0``, ``preset_band31`` at both temperatures and both wire loads;
       ``doc/spread_budget.rst``
   * - D2
     - The regulator was stable only with a 4 nF output capacitor and a 1 ohm series resistor,
       neither of which can be built on chip.
     - breaks the product
     - Compensation on chip: the dominant pole is the output's, with 150 pF on VREG, and the pass
       gate sits on 5 kohm to VDD so that it follows the supply. No series resistor.
     - supply bench rows ``ldo_pm``, ``ldo_psrr``, ``ldo_error`` with the running ring as load
       (band 0, VCTRL 0.50 V and the clamp), and the project row ``vreg_cap`` (at most 200 pF)
   * - D3
     - The model kept seed values for the detector, converter and pump. Only the oscillator was
       fitted, so the 8.6% agreement at tt was luck, and ss and ff missed by 59% and 54%.
     - breaks model_agreement
     - Every model parameter is fitted from block runs at the same corner in the same script
       (``model/corner_fit.py``). The gap is now 0.8% at tt and 5.2% at ss.
     - loop bench row ``model_agreement`` with the fitted parameters printed beside it
   * - D4
     - The detector's enable transient pushed VCTRL up about 2 mV whatever the phase error, and
       run 2 read it as a correction of the right sign.
     - breaks the product
     - pd and pd_vi are biased from start-up and EN gates only charging and transfer. Run 2 starts
       with EN high and makes a zero-error case and cases of both signs.
     - pd bench ``vctrl_kick_mv``; loop bench ``correction_ok`` (opposite moves within a factor of
       two of the expected size)
   * - D5
     - A deck-wide 1 Gohm shunt pulled vco_gm's filter node and slowed the ring 1.5%, and run 2
       trimmed VCTRL by 42 mV before it started, so no transistor run pulled in a frequency error.
     - breaks the two-run form
     - No deck-wide shunt in the loop bench. The band curve is fitted under the loop's own bias and
       options, run 1 starts from the searched band and predicted VCTRL, and a trim outside the
       window fails.
     - loop bench ``start_freq_error_pct`` and ``vctrl_trim_mv``
   * - D6
     - The spur was read over the nine cycles right after run 2's 20 ps step.
     - breaks ref_spur's margin
     - The spur comes from a settled zero-error case, with run 1's VCTRL-ripple estimate printed
       beside it.
     - loop bench rows ``ref_spur`` and ``ref_spur_2x``, ``ref_spur_vctrl_dbc``
   * - D7
     - The whole-loop record was written by an older script with a shorter hold.
     - breaks a record
     - Rerun ``make loop-full`` at the current revision from the preset, with the bench's hold rule.
     - ``doc/loop_full.rst`` (not rerun yet, listed)
   * - D8
     - pd_vi's current lagged its held input by about 1 ns, so the first cycle delivered 75% of its
       charge, and the memory figure averaged only the end of the cycle.
     - degrades pm and the model
     - The converter's lag is fitted into the model from a kick run, and memory is taken over the
       whole next cycle. Faster mirrors were tried and dropped, because they raised the offset
       sigma by 24%. The kick fit gives a pole 1.5 times slower than the pd bench's lag deck
       measures (N13).
     - pd bench ``memory_pct``, ``hold_memory_pct``, ``pd_vi_pole_mhz``; model bench ``pm``
   * - D9
     - The spur row at wring 1 and 2 ran the whole loop twice at every corner.
     - breaks CI's budget
     - The limits give ``ref_spur`` at the drawn loads and ``ref_spur_2x`` at doubled loads.
     - the project's copy of the limits (``signoff lock``)
   * - P1
     - The ring's current on VREG moves 2.4 mA/V with VCTRL, and a 200 pF regulator has about
       80 ohm at 10 MHz, so supply pushing adds phase lag that the model does not see.
     - breaks pm
     - A dummy tail in vco_gm takes the transconductor's complement, so VREG's load stays constant.
       Pushing and VREG's impedance are measured.
     - project row ``vreg_load_flat`` of the vco bench (at most 100 uA over the window, worst
       68 uA); supply bench ``vreg_z10_ohm`` and pushing, fitted into the model
   * - P2
     - Starting run 1 at VPRE makes it an acquisition of up to 4.6%, not the 50 ps step the row is
       defined on.
     - breaks model_agreement and CI time
     - Run 1 starts at the predicted VCTRL with a 50 ps phase error.
     - loop bench ``start_error_ps`` and ``start_freq_error_pct``
   * - P3
     - A 300 ns detector lead in run 2 costs about 50 minutes a case, and both cases began with a
       step.
     - breaks ref_spur and CI time
     - EN high at run 2's operating point, a zero-error case for spur and power, then short cases
       of each sign.
     - loop bench CPU time (``cpu_s``)
   * - P4
     - A capacitance-referenced floor with a resistor-degenerated slope gives Kvco/f as 1/(RC), 0.69
       times at ss and 1.56 at ff.
     - keeps loop_locked at ss unmet
     - The spread budget covers Kvco/f. A degeneration servoed to a switched-capacitor replica was
       tried and removed, because it compressed the curve at ff and 125 C and carried the
       reference's ripple into the tail. Open: Kvco/f is 0.29 to 0.77 /V.
     - vco bench ``kvco_rel_per_v`` at every corner; ``doc/spread_budget.rst``; listed as
       ``loop_gain_spread``
   * - P5
     - A lock point up to 0.47 V plus 4% of drift reaches vco_gm's clamp.
     - loses lock over temperature
     - Drift at most 2% with 25% band steps, or band tracking. The drift stays at 5 to 18%, so
       pll_ctrl tracks the band.
     - the model's track run (rows ``track_lock_held``, ``track_phase``; at ss it slips three
       cycles, listed as ``pll:spec:track_phase``); the VCTRL comparators are listed as
       ``vctrl_comparators``

Findings in the control logic
-----------------------------

Found while the logic and its testbench were written. Each fix was checked by running the testbench
without it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - On a restart from lock, LOCK stayed high for one cycle with cal_done low, because the flags
       were registered a cycle apart.
     - degrades status
     - Every output is registered together from the state.
     - logic bench invariant: LOCK only with cal_done, no CAL_FAIL and PRE low
   * - L2
     - A counter whose clock stops after a handshake leaves its acknowledge high, so REF could take
       a stale count.
     - breaks logic rows
     - The acknowledge counts only after it was seen low once the window opened.
     - logic bench case ``cntclk_stops``, which ends in CAL_FAIL with or without the guard and so
       does not tell the two apart
   * - L3
     - With half a period of error, the frequency exact and both detectors idle, DIV still counts
       64 in a window.
     - breaks the product
     - A phase window: REF and DIV are sampled on CNTCLK, and each rising edge must find its
       partner within one CNTCLK cycle.
     - six ``half_period`` cases of the logic bench; four fail without the window
   * - L4
     - A target beyond the end bands failed only through the 1 us time-out.
     - degrades lock time
     - The choice of c or c+1 sets CAL_FAIL when the count is more than 10% off.
     - logic bench: CAL_FAIL within 1.2 us of reset at 12% beyond band 0 and beyond band 31

Findings while repairing the first loop
---------------------------------------

Found while the first loop's faults were repaired.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - A switched-capacitor floor has no DC operating point, so any deck that holds vco_gm and
       starts from one gets a wrong floor.
     - breaks every bench with the ring
     - Each deck starts from a 400 ns power-up warm-up with REF running, and the servo's and
       filter's voltages are loaded with ``.ic`` (``floor_start`` in the vco bench).
     - vco, supply, loop and model benches
   * - N2
     - REF's and FB's buffers shared one subcircuit in the offset run, so both drew the same
       mismatch and hid an offset source.
     - hides an offset
     - FB's buffer is drawn as its own copy.
     - ``tests/test_pd.py``; pd bench ``offset_3sigma_ps``
   * - N3
     - With a 1 ps fall delay, a frequency-detector pulse under the threshold left the model's
       delayed copy high, so UP and DN pulsed every cycle in lock and the logic never asserted LOCK.
     - degrades lock_time in the model
     - Both edges are delayed alike.
     - model bench: LOCK asserts at tt, ss and ff
   * - N4
     - The converter's gain falls to 0.35 of tt at ss and rises to 2.2 times at ff, and Kvco/f
       spreads from 0.29 to 0.77 /V, so the crossover runs from about 2 MHz (ss) to 22 MHz (ff).
     - keeps the loop slow at ss and thin in margin at ff
     - Open: the converter's gain and the slope should follow the switched-capacitor reference.
     - model bench ``bw_corners`` and ``pm_corners``; listed as ``loop_gain_spread``
   * - N5
     - The acquisition from half a period of error takes VCTRL to within 0.05 V of both rails at
       every corner, because the pump at about 3.4 times I_eq drives C1 alone.
     - degrades div_headroom margin
     - None yet. The divider's headroom is measured from band 0 at VCTRL = VDD, which covers it.
     - model bench ``vctrl_min_v`` and ``vctrl_max_v``; vco bench ``div_headroom_pct``
   * - N6
     - At ss run 1 settled into a slow creep of about 0.02 ps a cycle after an undershoot, and a
       hold that began where the drift first fell under 0.1 ps a cycle read halves 1.04 ps apart,
       so the loop was reported as unsettled.
     - breaks loop_locked and static_phase_error at ss
     - The hold starts where its two halves agree within 1 ps, and run 1 is as long as the model
       fitted at the corner needs from the same start, plus 10%, carried on from its last state
       while no hold is settled (see N10).
     - loop bench at ss: ``hold_cycles``, ``hold_shift_ps``, ``static_phase_error_ps``;
       ``tests/test_measure.py``
   * - N7
     - Run 2's spur lies about 18 dB above run 1's estimate from its VCTRL ripple at tt and ss.
       Run 2's own VCTRL and VREG tones at 250 MHz explain at most -79.8 dBc at tt against the
       -70.3 dBc measured, so most of the spur takes another path into the ring. At ff the VCTRL
       tone alone explains the spur.
     - leaves ref_spur's source unexplained, although the row is met by over 30 dB
     - Open. The candidates are the floor's switched capacitor on the tail, clocked by REF, and
       the divider's load on the ring as its modulus switches; they are not separated yet.
     - loop bench ``core_vctrl_tone_uv``, ``core_vreg_tone_uv`` and
       ``ref_spur_core_vctrl_dbc``; vco bench ``floor_spur_dbc``; listed as ``spur_gap``
   * - N8
     - VREG is set at 1.49 times VREF, and VREF follows the beta multiplier's current, which goes
       as 1/R squared. At ss with low resistors and capacitors, and at ff with high ones, VREG
       leaves the ring's range.
     - breaks range_low or range_high at the crossings of process and passives
     - Open. VREF should come from a reference that does not follow the resistor.
     - ``make crossings`` (doc/crossings.rst); listed under ``crossings``
   * - N9
     - The loop bench took up to 17 minutes of one core a corner and the supply bench up to 15,
       so CI used 185 core-minutes against 150.
     - breaks CI's budget
     - Run 1's length follows the fitted model's settling at the corner instead of a fixed
       1040 ns retry, run 2's closed run starts at the step its free run got through, and the
       loop bench's model leaves out the frequency detector and precharge, which run 1 never
       uses (its UP and DN pulses are counted and must be none). The
       supply bench's start-up runs the ring at band 31, which draws the same current at a
       longer step, and the load is read from two short runs started from its state.
     - ``benches/cpu_report.py`` at the end of ``make test``. In the clean-clone CI run of
       5c87f1e the whole CI took 24.8 minutes and the sign-off 174 core-minutes, with loop
       bench runs of 473 to 557 s. With 90 cold starts a corner, the run of 78ee368 took 86
       minutes and 455 core-minutes, outside the budget again

Review of the loop at every corner
----------------------------------

Once the loop locked at tt, ss and ff, its netlists, benches and the waveforms of a sign-off run
at ss were read as at a design review, and the reading stopped at five faults. Each was worked
from the run's logs and data. None breaks a row as it stands.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N10
     - At ss run 1's hold still drifts by 0.022 ps a cycle (halves -1.09 and -2.07 ps, last
       cycles -2.1 to -2.3 ps), so the static error of 1.58 ps is the mean of a ramp and the
       halves rule passes at 0.983 ps against 1.0.
     - weakens loop_locked and static_phase_error at ss, and goal_static_phase_error reads met
     - A hold must also have a fitted slope under 0.005 ps a cycle, at which the error would move
       by another 1 ps within 200 cycles. Run 1 is carried on from its last state (every node
       from ``wrnodev``, the fitted oscillator's phase as its start error) until it has one, up
       to 260 cycles, or the loop is not called settled. At ss the hold then reads 2.1 ps.
     - loop bench ``hold_slope_ps_per_cycle``, ``static_phase_error_ps``;
       ``tests/test_measure.py`` (a hold ramping 0.022 ps a cycle is not settled)
   * - N11
     - Run 2 at ss does not start still. VCTRL climbs 0.20 mV over the six zero-error cycles, so
       the ahead and behind moves are read against a moving base, and the behind move reaches 57%
       of its expected size against a floor of 50%.
     - weakens correction_ok, on which loop_locked at ss rests
     - Open. Starting pd and pd_vi from every node of run 1's end left the drift as it was,
       because it comes from the ring and VREG still settling after the operating point, and at
       ff no operating point was found with those nodes held. Reading each case from the level
       ahead of it, less the zero case's drift, then put the ahead move at ff at 179% of its
       expected size, near the factor of two. Neither change is in the bench.
     - loop bench at ss ``vctrl_move_behind_mv`` against ``vctrl_expected_behind_mv``; listed as
       ``run2_start``
   * - N12
     - At ss the model bench takes the loop gain in bands 7 (N = 20) and 3 (N = 24) from its
       interpolated curves at VPRE, while the cold start with the logic ends in bands 6 and 2.
       At N = 24 that gives 2.32 MHz and 53.3 degrees at 0.43 V instead of 2.50 MHz and 54.7
       degrees at 0.28 V.
     - weakens bw_corners and pm_corners, which read a band the chip does not use
     - Open.
     - model bench at ss ``band_n20``, ``band_n24`` against ``cold_band_n20``,
       ``cold_band_n24``; listed as ``model_band``
   * - N13
     - The model's converter lag comes from a kick run, 1328 ps at ss (1150 at tt, 1045 at ff),
       while the pd bench's lag deck gives 888 ps (824, 817) for the same cells. The model's phase
       margin then reads about 1 to 2 degrees low.
     - weakens pm and the model's agreement
     - Open. The two runs hold the converter's output at different voltages, which is the first
       thing to compare.
     - loop bench ``fit_tau_vi_ps``; pd bench ``pd_vi_lag_ps``; listed as ``converter_lag``
   * - N14
     - The model's frequency-detector pump is one symmetric 1.755 mA at ss, the mean of up and
       down measured at VC1 = 0.35 V (1649 and 1861 uA). The ss cold start drives VCTRL to 0.010
       and 0.612 V, where the pump was never measured and is already 34% weaker at the window's
       edge. The pump is 7.0 times I_eq at ss against 3.3 at tt.
     - weakens lock_time_corners at ss
     - Fixed. The pump drives about 0.3 mA into VCTRL (E10), and the model fits up and down each
       as a quintic over VCTRL from 0.05 to 0.65 V, off no measured point by over 3% of that
       side's largest current.
     - model bench ``fit_pump_up_miss_ua``, ``fit_pump_dn_miss_ua``, ``vctrl_min_v``,
       ``vctrl_max_v``; fd_lpf bench ``cp_up_ua``, ``cp_dn_ua``

Review of the corners, the logic, the model and the noise budget
----------------------------------------------------------------

Held once the logic, the fitted model, the loop at ss and ff and the noise bench had landed. The
netlists, benches and figures were read, the noise bench was rerun at tt with its loop gain and
shaping rebuilt by hand, the stock flow was run on pll_ctrl, and loop cases that no bench makes
were run. Lock at tt and ss, the ends of the N range at ss, the model's cold start at ss and the
noise bench's arithmetic held. Rows E1 to E12 are the faults behind the figures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Run 2's free run at ff found no operating point. It started from .ic values on nodes with
       no DC path (VCTRL, VC1, the ring's outputs, vco_gm's floor) and on VDP and VDN, which
       EN_PD = 0 clamps to ground, so Newton's outcome moved with VCTRL's last digits. The four
       rows met at ff earlier were then moved into the pending list.
     - a met row parked
     - Run 2 starts from the end states of two converged transients at the corner, the searched
       band's oscillator run and run 1, merged node by node onto pll_core, with VCTRL and VC1 at
       the trim and VDP and VDN at ground in the free run. Every node is held at its start
       through the operating point. uic was tried first and left out, because the kit's OSDI
       transistors then start from zero charge and kicked VREG by 5 mV. The four rows left the
       pending list.
     - loop bench at ff (locked, 0.37 ps, -61.0 dBc, 4.4%); ``make loop-start``: the ff free
       run with VCTRL moved 0.5 mV each way reaches its end with the ring running (Start of the
       loop bench's runs)
   * - E2
     - REFIN was driven through 100 ohm into about 1 fF, a 0.1 ps node. The ff free run, run 1
       at 40% and 60% REF duty and a pull-in with the frequency detector acting all stopped with
       too small a time step there.
     - breaks a bench's numerics
     - REF comes from a pad: a 50 ohm source with 10 ps ramps into 200 fF, which gives 23.6 ps
       edges (10 to 90%) at REFIN at tt, ss and ff. Every bench that drives REFIN uses it, and the
       pd bench gives FB's buffer the same input edge so that the sources add no offset.
     - ``make loop-start``: run 1 at tt with REF at 40% and 60% duty runs through, static error
       within 0.05 ps of 50%; the spur at 40% is 6.1 dB off against 3 dB, listed as
       ``ref_duty_spur``
   * - E3
     - The loop gain spreads 16 to 1 over the corners. pd_vi's pair sits in weak inversion, so
       its gm follows the bias current, the charging current follows the bias resistor and loses
       59 to 84 mV in the source-side switch, and Kvco/f follows 1/(RC). The model gives
       2.3 MHz at ss and 23 MHz with 37 degrees at ff.
     - breaks bw and pm at corners
     - Open. The converter's G R1 becomes a ratio, the charging current is referenced to a
       capacitor switched by REF, and the slope's gain is servoed against the capacitor
       reference (architecture, Frequency plan and loop).
     - stretch rows ``bw_corners`` and ``pm_corners``; listed as ``loop_gain_spread``
   * - E4
     - The bank adds equal capacitance at every code, so a step is 6.3% of the frequency at band 0
       and 2.1% at band 31 (ss, 125 C, doubled loads), 66% of a fast band's width. The switch's
       on-resistance gives 6 to 10 ps of RC against a stage delay of 30 ps.
     - breaks band_step
     - Open. Six bits over a range trimmed to 4 to 6 GHz at every corner plus about 4% at each
       end, three-fin switches.
     - row ``band_step`` at every corner, both temperatures and both loads (unmet, listed)
   * - E5
     - The tail's noise was 7.84 of the 8.54 ps. The 100 kHz filter sits before every current gain,
       its own resistor is 94% of ITAIL's noise at 100 kHz, and the mirrors' white floor near the
       crossover gives 7.1 ps alone. The open noise_shaping item blamed the shaping, which is
       right: a 1/f^2 source under a type-II loop is flat below the filter's zero.
     - breaks jitter
     - The shaping item is closed with that explanation, which the noise tests check against
       the closed form. Open: the tail split with its filter at each cell's tail gate and 1:1
       mirrors after it.
     - noise bench ``jitter_tail_ps`` and ``tail_white_ps``; rows ``jitter`` and ``jitter_2x``
       (unmet, listed)
   * - E6
     - The budget left out the dividers, cml2cmos and refbuf, the replica amplifier's noise on
       VBP and the ring's common mode, did not say that flicker comes from BSIM-CMG's default
       parameters, and its known-answer test sent result and expectation through the same
       transfer function.
     - the estimate is a lower bound
     - The dividers and buffers enter as a time error shaped by G/(1 + G) (the output buffer
       unshaped), VBP is kicked with ITAIL and VREG and the replica amplifier's noise enters
       through that sensitivity, and the flicker source is printed beside the figure. The
       estimate rose from 8.54 to 12.6 ps at tt, 9.36 ps of it from VBP. The ring's common-mode
       noise is still left out, and the bench says so.
     - ``tests/test_noise.py``: 1/(1 + G) against its closed form (+40 dB a decade below the
       zero, +20 between zero and crossover) and a 100 kHz Lorentzian's in-band plateau worked
       by hand; noise bench at tt
   * - E7
     - make loop-full read 11.1 ps and still moved, against -0.4 ps for run 1. VCTRL ramps
       16 mV/us because vco_gm's floor filter creeps from a start about 1 mV off its settled
       value, and a type-II loop under that ramp holds (C1 + C2) dV/dt T / I_eq.
     - static error not measured on the transistor loop
     - The whole-loop record prints the error with the ramp's term removed beside the raw
       figure, and starts the floor's filter node at its settled value, fitted from a 3 us
       warm-up with the filter's own time constant. Open: the circuit's cure (the fast start
       released by pll_ctrl, the floor precharged while EN is low).
     - ``make loop-full`` at tt (Whole transistor loop, written from the rerun's saved runs):
       0.94 ps over the hold and 0.15 ps with the ramp's term removed, against run 1's 0.33 ps;
       ``tests/test_loop_full.py``; the circuit's cure listed as ``loop_full``
   * - E8
     - doc/wire_loads.py wrote its own met and unmet verdicts and called lock_time unmet, and
       benches/crossings.py parsed signoff's table, whose copy a test kept.
     - a judge beside the sign-off
     - The wire-load table prints values and margins at both loads and takes each row's status
       from report.json. The crossings record lists values and signoff's exit status, and points
       to each run's log for the verdict. The copy of signoff's table and the tests that parsed it
       are gone.
     - ``tests/test_wire_loads.py`` (margins only), ``tests/test_crossings.py``
   * - E9
     - benches/vco.py replaced a missing bias, VREF, VREG, REF or prescaler by an ideal source or
       an inverter, pd.py set the leakage to 0 when fd_cp or lpf was missing, every band-curve run
       loaded the divider's buffer with an inverter, the supply bench loaded VREG with an ideal
       current sink, and model/bench.py read an environment switch that ran the model rows on
       another pll_ctrl.
     - stand-ins not disclosed
     - A missing block stops its bench with an error naming it. Band curves load the buffer with
       the prescaler (frequencies moved by under 0.003% at tt). The regulator decks load VREG
       with the ring's equivalent (its current, its conductance from two VREG levels in the push
       run, 2.39 mS at tt, and its netlist capacitance, which is none). The switch is gone.
       vreg_cap and floor_spur say that they are a sum of netlist capacitors and an estimate.
       The noise bench's regulator deck carries the same equivalent at each lock point, and the
       bench prints the small-signal set-ups of its .noise decks beside the jitter figure.
     - the vco, pd, supply, drift and noise bench figures; the unit tests of each bench's decks
   * - E10
     - A pull-in at tt from a ring 1% slow locks in 1.48 us, but VCTRL swings from 0.044 to
       0.635 V and the loop slips about 22 cycles, because the frequency detector's pump drives C1
       alone.
     - slow, cycle-slipping acquisition
     - The pump drives about 0.3 mA into VCTRL, so R1 damps the frequency path. Pull-ins from 1%
       and 3% are not built yet.
     - the model's cold starts (row ``cold_locked``); pull-ins listed as ``fd_pullins``
   * - E11
     - The swing is 0.55 VREG, so the ring follows 1/VREG (-4.9 GHz/V), and a 150 pF regulator
       cannot reach 5 ohm at the crossover. The regulator's share of the jitter is 2.2 to 3.0 ps.
     - supply pushing
     - Open. The swing referenced to VREF through a VREF/R current into the load's replica.
     - supply bench pushing; listed as ``vreg_impedance`` and ``swing_on_vref``
   * - E12
     - Every gate in the kit's cells is 20 nm, and devices at l = 40 to 200 nm lie outside the
       model card's fit.
     - device lengths
     - Stated in Blocks and their interfaces (Device lengths). ``make lengths`` compares each long
       device with its stack of 20 nm gates in DC and .noise at tt, ss and ff: a stack carries
       0.39 to 0.94 of the current, and its white noise relative to the current is up to 51%
       higher. No margin smaller than that rests on a long device's current or noise.
     - ``make lengths`` (recorded in Blocks and their interfaces)
   * - E13
     - Cold starts released only with DIV late hid misses: DIV early at tt locked after 2 us or
       never.
     - breaks lock_time
     - Pump into VCTRL, detectors armed on REF, window restarted at a pulse, one retry.
     - model bench, every N, both signs

Planted faults
--------------

Each planted fault is a slip that a designer could make, kept as a patch under ``tests/faults/``
and applied by signoff to a copy of the project. Every entry names the row that must fail on its
printed figure. The figures below come from ``signoff sim`` of the row's bench on a patched copy,
beside the same command on the unpatched project.

.. list-table::
   :header-rows: 1
   :widths: 16 26 14 12 16 16

   * - Fault
     - Slip
     - Caught by
     - Clean
     - With the fault
     - Run
   * - ``lpf_r1_swapped_digits``
     - R1 of the loop filter entered as 360 ohm, its digits swapped from 630 ohm.
     - ``bw_min``
     - 9.67 MHz
     - 6.28 MHz (``pm`` 49.8 against 57.1 degrees)
     - model bench at tt, model fitted to the schematic
   * - ``fd_cp_lvt_switches``
     - The pump's output switches drawn as lvt devices in place of rvt.
     - ``pump_idle``
     - 7716 at ss (1.17e6 at tt, 2.13e6 at ff)
     - 1618 at ss (1.69e5 at tt, 1.05e6 at ff)
     - fd_lpf bench at tt, ss and ff, schematic
   * - ``pll_ctrl_farther_band``
     - The compare that keeps the nearer of the last two bands counted written the wrong way
       round, so the search keeps the farther one.
     - ``logic_pass``
     - 0
     - 19 failed checks (14 of the loop testbench, 5 of the boundary testbench)
     - logic bench in Icarus, RTL

The loop gain of the clean fit at tt with R1 alone set to 360 ohm gave the same 6.28 MHz and 49.8
degrees before the bench was run. In the fault stage of the clean-clone CI run of 78ee368 the
patched model bench read the same 6.28 MHz and 49.8 degrees, and its 90 cold starts at tt all
locked, the worst at 1.51 us against 1.45 us clean, so lock_time cannot catch it. The lvt switches
leak 130 nA at ss against 25.8 nA, so only ss fails. In the loop testbench the farther-band fault
fails the cases 2% and 8% beyond band 0, the case 0.9 of a step below band c, one NDIV write
during the search and the lock before the band-0 tracking case. In the boundary testbench it
fails both too-fast cases and both band-0 end cases. The 19 checks are from ``signoff sim
signoff/pll.toml logic`` on a patched copy of the project.

Six smaller slips in pll_ctrl used to pass the logic bench: the debounce one cycle longer, the
release timeout one cycle later, the 10% end limit or the too-fast compare taken with equality,
a tie between the two bands resolved the other way, and a synchroniser cut to one stage. The
first five move a boundary by one cycle or count, or break a tie, and the boundary testbench now
drives each boundary from one count or cycle on either side. A one-stage synchroniser on the
frequency detector's pulses also moves the pulse-to-LOCK timing by a cycle, which the boundary
testbench now sees, and every crossing's stages are counted in the Yosys netlist as well (row
``logic_sync``), since metastability itself shows in no RTL simulation. Four more slips came
with the enables on REF's falling edge, the lock window restarted at a pulse and the retry after a
release timeout: the enables back on the rising edge, a window that a pulse does not restart,
pulses that still cut a window after the timeout, and a retry that a register restart does not
give back. Each slip is kept as a patch under ``tests/cases/``, and the logic bench's unit tests
apply it to a copy and check that it fails. Control logic, Slips on a copy, gives the figure each
one fails.
