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
     - not built yet (logic)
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
     - Low temperature coefficient for the tail reference, drift target 4% over -40 to 125 C.
     - not built yet (``make drift``)
   * - R5
     - Counter flops on CNTCLK get no clock during reset, and the REF side can wait forever.
     - breaks logic rows
     - Asynchronous reset released synchronously, 32-cycle handshake time-out.
     - not built yet (logic)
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
     - not built yet (noise bench)
   * - R11
     - A detector linear over only 40 to 85 ps makes acquisition slow.
     - breaks lock_time
     - t_lin at least 80 ps, measured transfer curve in the model.
     - pd bench ``t_lin_ps``; model lock time not built yet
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
     - a vco_gm and ring run with bench sources for IREF and VREG (tail within 2% at 67 ns); the
       start-up run with the real bias and regulator is not built yet
   * - S2
     - In lock, DIV and REF edges coincide, so jitter alone makes a count window read one off and
       restarts the loop.
     - breaks the product
     - Count windows bounded by REF's falling edge, half a period from DIV's rising edge.
     - not built yet (logic)
   * - S3
     - Temperature drift and band steps together need more than the control window.
     - breaks the product
     - Band step at most 25% of a band's width, drift at most 2%.
     - row ``band_step`` of the vco bench (unmet, listed); drift not built yet (``make drift``)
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
     - row ``fd_threshold`` of the fd_lpf bench; the LOCK window is not built yet (logic)
