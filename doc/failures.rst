Design failures
===============

Each failure met while building Oranis-Ring, with its cause and the fix. The newest are at the end
of each section.

Behavioural model
-----------------

Oscillator started in phase
   The start phase given to ``idt`` as its initial value was lost. OpenVAF applies the initial
   value to the operating point only, and the transient starts the integral from zero. The start
   phase is now added outside ``idt``.

False static error in the model loop
   The sampled detector's charges were below ngspice's charge tolerance (1e-14 C), so the step
   control never saw errors of a few ps. The loop sat in a 1.3 ps limit cycle with 0.7 ps of false
   static error. The model's ramp and sample nodes now use 1 nF and 100 pF unit capacitances.

Sample lagging the ramp
   Track and transfer were gated at the same level, so they overlapped, the held value drifted on
   falling edges and 4% of gain was lost. The gates now switch at 0.5, 0.7 and 0.85 VDD in turn.

Converter compressing early
   A tanh characteristic already cut the converter's current by 11% at 50 ps. It was replaced by a
   knee of order 4 (3.5% at 50 ps).

Phase detector and converter
----------------------------

Weak charging
   Turning on the charging sources kicked their shared 10 uA bias gate up by 0.2 V, cutting the gain
   to 0.3 mV/ps. A 2 pF decoupling capacitor on that gate fixed it.

Timestep too small at latch edges
   ngspice's default charge tolerance (10 fC) is far above the 0.1 fC on a node of this kit, so
   steps ran across latch edges and then failed. Every bench now sets ``chgtol=1e-17``, which also
   allows 100 ps steps between edges.

Operating point failing at -40 C
   Nodes between two off devices had no DC path, because the OSDI model adds no gmin. Every bench
   now sets ``rshunt=1e11``.

First-cycle glitch under mismatch
   At power-up the latch nodes were held high only by leakage, and some seeds started one current
   at DC. The keeper was made 4 fins, and the hold nodes start at their locked common mode.

Mismatch draw skipping devices
   ``delvtrand`` was appended after a trailing ``$`` comment, so ngspice ignored it. The draw is now
   placed before the comment, and a test covers it.

Latch timing mismatch
   A 2-fin pull-up drove the 32-fin switch gate slowly, turning current mismatch into timing offset.
   Larger latch devices cut the detector's offset sigma from 1.65 to 0.68 ps.

Dead zone after a faster reset
   A shorter overlap cut the small-signal gain to 69% of the large-signal gain. Two more reset
   inverters brought it back to 93%.

Offset moving with the feedback duty
   The transfer switches were stacked in a different order on the two sides. The stacks are now
   symmetric.

Slow mirrors in the converter
   2 um mirrors raised the memory to 25% and cut t_lin to 44 ps. They were taken back to 1 um.

Trim too weak at the window's bottom
   With 2 um trim devices the replica loop could not hold its node at 0.20 V at ss. Shorter, wider
   trim devices fixed it.

Enable kick
   Raising EN pulled both of pd's VBP nodes to VDD and grounded pd_vi's trim node, so every release
   of the loop pushed VCTRL up about 3.6 mV whatever the phase error. Bias and trim now run whenever
   IREF flows, and EN only arms the latches and releases the converter's inputs (0.06 to 0.08 mV).

Trim out of range at ss
   pd_vi's trim node could swing only about 70 mV, so at ss the replica sat at 0.46 V and left
   -0.66 uA at VCTRL = 0.50 V (11.3 ps of window error). Amplifier inputs of rvt and lvt devices and a
   complementary trim pair in place of the fixed excess source brought the residual to 47 nA.

Replica tail running high
   The replica's tail drove its diode directly and saw 0.35 V where the main tail sees 0.20 V, so it
   ran 12% high. A stand-in input device in series gives it the main tail's headroom.

Input pair in triode at ss
   The converter's input pair had its drain above gate plus threshold at ss, which halved its gain
   and bent its curve (t_lin 72 ps). The pair is now rvt with a wider tail (197 ps at ss).

Faster mirrors rejected
   PMOS mirrors at 500 nm cut the converter's lag by a third but raised its offset sigma by 24%,
   which put pd_offset near 9.5 ps at tt. The mirrors stay at 1 um and the pole is measured for the
   model instead.

Operating point of mismatch seeds at ff
   With mismatch drawn in the bias too, some seeds found no operating point at ff even with 1 Gohm
   shunts. A failed operating point now gets a last try with gmin stepping.

Latch without a DC state in the whole loop
   With EN gating only the arming, the latch nodes had no static path while armed with their input
   low, and run 2 at ff found no operating point. Weak PMOS stacks now set both latches idle while
   REF and FB are both low, which adds about 0.01 ps of offset.

Bias and regulator
------------------

Reference headroom
   A 0.55 V reference followed 60% of VDD, because its PMOS source was in triode at 0.665 V. The
   reference now sits at 0.37 V and the regulator scales it by 1.49.

Supply rejection of the reference
   The bias core passes about a quarter of the supply ripple. VREF is filtered at 80 kHz, with a
   switch that bypasses the filter for about 140 ns after EN.

Slow reference start
   The VREF branch charged its filter capacitors from about 5 uA and took over 200 ns. The branch
   current was doubled and the capacitors reduced.

Floating nodes while disabled
   The operating point failed at ss and -40 C with EN low, because the start-up node, the gate
   node of the bias and the regulator's tail floated. They are pulled low while disabled.

Regulator rising at no load
   At 125 C VREG rose 7% with no load, from pass-device leakage and the amplifier's limited swing.
   The pass device is now high-threshold and the feedback divider draws 90 uA.

Regulator phase margin
   The margin was 17 to 35 degrees at 1 to 6 mA. A 4 nF output capacitor with 1 ohm in series, plus
   50 pF directly on VREG, brought it to 50 degrees or more. Neither part can be built on chip, so
   the regulator was compensated again (below).

Miller compensation across the pass device
   Compensating across the pass device tied its gate to VREG, so the pass device carried VDD's
   ripple straight through. The dominant pole is now the output's, with 150 pF on VREG and the pass
   gate on 5 kohm to VDD, so that the gate follows the supply.

Tail ripple on the pass gate
   The first on-chip cut rejected only 3 to 8 dB, because the VDD-fed bias put tail ripple on the
   gate through one side of the fast pair. Both sides of the pair now reach the gate, one sourcing
   and one sinking, and the bias is set from VREF.

Gate following VDD only in part
   The gate followed 0.77 to 0.84 of VDD, because of the sinks' own output resistance. One shared
   cascode with its gate at VREF and a degenerated fast sink fixed it.

Slow sink out of range when hot
   At 125 C the slow sink ran out of range, and at ff and 125 C VREG rose 14% with no load. The sink
   was resized to low-threshold devices and a fixed 60 uA source feeds the gate.

Slow regulator start
   The slow path slewed at about 1.5 V/us into 2 pF and left VREG 5% low at 200 ns. Three times the
   tail current and 1 pF bring it up within 121 ns at ss.

Rejection stuck at 1 MHz
   At ss the rejection at 1 MHz stayed near 21 dB whatever the loop gain, because the slow
   amplifier's output followed VDD through its PMOS mirror. It now has a PMOS input pair with an
   NMOS mirror.

No-load rejection at ss
   With the divider at 250 uA the rejection at no load was 19.5 dB at ss, for lack of pass-device
   gain. The divider now draws 400 uA, which is the regulator's least load.

Supply bench with the running ring
   Trap integration stopped on a too-small step at the EN node once the ring ran, so the start-up
   deck uses gear. That deck also failed its operating point at ff and -40 C with VDD up and EN low,
   so VDD now rises with EN.

Coarse start-up run stopped at EN
   Run at 20 ps steps, the start-up deck stopped on a too-small step about 2 ns after EN, with the
   trouble reported at the EN node under gear and trap alike. A stiffer EN source did not help, but
   leaving out the two output buffers did, since they bias themselves on VDD as it rises. The
   start-up run has no buffers, as they draw nothing from VREG, and the load runs keep them.

Ring left still in the start-up run
   Without kicks at 20 ps steps the ring stayed still at ff and drew 6% less from VREG than when
   running, which would have measured the start-up under a lighter load. The run now kicks the
   ring at band 31, which draws the same current as band 0 within 0.5%, and the bench compares
   the two currents near 206 ns.

Ring load read from the warmed-up floor
   A load run started from the vco bench's warmed-up floor read the ring current 2.3% below the
   start-up run's at ff, because the floor filter is still creeping after 400 ns. The load runs
   start from the start-up run's own slow nodes at the time they are read.

Broken loop-gain bench
   Breaking the regulator loop with a 1 MH inductor gave a -7e16 V operating point with no error
   message. The break is now 1 Gohm and 1 F, and the bench checks the operating point.

Frequency detector, filter and pump
-----------------------------------

Dynamic flip-flops without a DC path
   The first frequency detector used dynamic flip-flops, whose operating point came out as NaN. The
   flip-flops are now static NOR latches, with one small device per stack node tying it low at -40 C.

Threshold too long at ss
   The frequency detector's threshold was 0.95 ns at ss. Its delay capacitor went from 40 to 34 fF,
   giving 0.32 to 0.81 ns over the corners.

Weak UP current
   The pump's UP side gave 1.9 mA mid-window, because its PMOS source had little drain headroom. The
   PMOS mirror ratio was raised to 300.

Precharge buffer offset
   The buffer's offset was 4.4 mV at ss against the 5 mV requirement. The mirror was lengthened to
   80 nm, bringing it to 3.1 mV.

Time steps in the detector runs
   Runs stopped on "timestep too small" at maximum steps of 10 to 100 ps, and an ``.ic`` on a
   resistor-fed gate node did the same. The benches use 5 ps with 2 and 1 ps retries and put no
   ``.ic`` on such nodes.

Undamped acquisition
   The pump drove about 2.3 mA into C1 alone, so the frequency path had no zero and acquisition
   was an undamped double integrator. A release beyond the threshold threw VCTRL across its whole
   range and the loop slipped for a time that depended on the release phase. The model's cold
   start released with DIV early (not run before) gave LOCK at 2.57 us at N = 17 and no lock
   within 3 us at N = 20 and 23 (tt, DIV 1.75 to 1.9 ns early). The pump now drives about 0.3 mA
   into VCTRL, so R1 damps the frequency path and each pulse moves VCTRL by about 0.19 V.

UP current fading inside the window
   The 0.3 mA pump first scaled from the 2.4 mA one (2-fin mirror diodes, 26-fin switches) lost
   30% of its UP current between 0.35 and 0.50 V at ss, because the switch dropped 0.2 V and left
   the PMOS source too little headroom. The mirror diodes went to 8 fins, which lowers the
   sources' saturation voltage, and the switches to 40 and 48 fins. UP now loses 20% at ss and 9%
   at tt, and the idle ratio is 7716 at ss.

Divider
-------

Prescaler ignoring MC
   At N = 23 the divider gave 16 CK cycles per DIV period. In the first flip-flop's AOI stage the
   clocked PMOS sat at the VDD end, and while CK was high the stack's middle node shared charge into
   the output and set the flop. The clocked PMOS was moved next to the output.

Drooping TSPC output
   A high TSPC output fell from 0.69 to 0.56 V while CK was low, sharing charge with the last
   stage's discharged middle node. The clocked NMOS now sits next to the output in every TSPC
   flip-flop, the copy in refbuf included.

Toggle loop operating point
   The operating point of the bare toggle loop failed at ss and -40 C. The divider benches ramp
   every supply from zero over 100 ps and start from all-zero nodes.

Oscillator
----------

Ring latched
   Three non-inverting differential stages latched. The outputs are now crossed once where the ring
   closes.

No oscillation at ss and 125 C
   With plain symmetric loads the stage gain was 1.6, because the diode dominates the load at
   0.55 V. A cross-coupled PMOS pair was added to each load. It is off on the low side, so the
   replica level is unchanged.

Swing following the PMOS threshold
   With a diode-only replica the swing halved from -40 to 125 C and moved band 31 by 21% at ff. A
   replica amplifier now holds the low level at 0.45 VREG.

Slow replica bias
   A 100 fF compensation capacitor left VBP settling for 0.6 ns after each VCTRL step. It was removed
   and the amplifier's current raised, so VBP settles in about 0.5 ns.

Swing collapse at high tail current
   Above about 200 uA of tail current the swing collapsed, and at -40 C the ring stopped. The ring
   now runs at 100 to 135 uA with its capacitance scaled to match.

Transconductor in triode
   The first vco_gm used a differential pair whose drain sat at 0.26 V and entered triode inside the
   window, so Kvco/f varied by 32%. A single degenerated device into a high PMOS diode holds it to
   4 to 6%, and the same diode clamps the current above about 0.55 V.

Tail leakage at 125 C
   A wide slvt output mirror leaked about 3 uA into ITAIL at 125 C. The floor mirror is now lvt.

Slow floor filter
   The first filter (400 kohm, 4 pF) needed 130 ns just to charge from the 10 uA reference. It is now
   1.6 Mohm with 1 pF and a fast-start switch across the resistor.

Operating point of a kicked ring
   An ``.ic`` on the ring's outputs made the bench's operating point fail. The vco bench starts the
   ring with a 50 ps current kick instead.

Thin band margins at the preset
   With a 26 fF fixed bank capacitor, band 0 at the 0.35 V preset cleared 6.0 GHz by only 1.4% at
   ss, -40 C with doubled wire loads, while band 31 had 8% to spare below 4.0 GHz. The fixed
   capacitor was cut to 24.5 fF, which leaves about 6% at both ends.

Floor following the bias and the resistors
   On the real bias the ring missed 6.0 GHz at ss, -40 C with doubled loads and 4.0 GHz at ff,
   125 C, because the floor mirrored a current that goes as 1/(mu R^2) into capacitors that move
   with R. The floor is now VREF over a switched capacitor clocked by REF, servoed and filtered.

Servo holding the wrong voltage
   The servo held its node at 0.21 V because VREF was not a port of vco_gm and floated. VREF is now
   a port, fed from the bias.

Servo ripple
   With 0.2 pF on the servo's node the ripple was 19% and pushed the amplifier out of its linear
   range, so the node averaged 0.40 V against 0.374 V. The node now has 2 pF and the first stage's
   tail is a quarter of IREF.

Warm-up of the floor
   The warm-up's operating point failed at -40 C with VDD up and the enables low, and its transient
   stopped on a small step at 100 ps and, at ff, at 40 ps. VDD and the enables now ramp together
   from zero, at 40 ps steps with one retry at 10 ps.

Degeneration servo dropped
   A triode degeneration servoed to a switched-capacitor replica held Kvco/f to 0.43 to 0.52 /V at
   ss, but it compressed the curve at ff and 125 C (0.14 /V) and carried the reference's ripple
   into the tail. It was removed and the resistor kept, which leaves Kvco/f open.

VREG low at ss
   The vco bench stopped at ss and 125 C on VREG = 0.533 V, because VREF is low at that corner. The
   bench's own tolerance now follows the regulator's 5% row.

Coarse steps in the fast bands
   The binary bank adds the same capacitance at every step, which is a large share of the small
   total capacitance in the fast bands. At ss, 125 C a band is only about 8% wide, and the steps
   there were 3.3 to 5.2% of the frequency, so band_step read 66%. A segmented bank was tried, in
   which BAND4 and BAND3 pick one of four segments and the low bits add weights scaled to the
   segment. It brought the step to 28 to 47% over the ss runs (vco bench, schematic).

Shared segment switches
   Grounding each segment's capacitors through one shared switch left a floating node with about
   40 fF on it. The capacitance that node hid moved with the corner, so the step into band 16 was
   0.3% of the frequency at ff and 6% at ss. Each capacitor then got its own stack, with the
   segment's switch next to the capacitor.

Warm-up ladder at ff, -40 C
   A 40, 20 and 10 ps ladder for the floor's warm-up would have saved about 12 s a warm-up at ff,
   -40 C. It moved the floor's starting voltages by about 7 uV, and with that the drift bench's
   band 16 found no operating point at any step when cold. The warm-up went back to 40 and then
   10 ps. The oscillator decks' operating point at ff, -40 C is that sensitive to their start.

Tail noise from the floor mirrors
   The noise bench put 7.84 of the 8.54 ps at tt in the tail path, mostly from Nfloor, Nfd and Nfo
   behind the 100 kHz filter, the ring's input diode and the 1:4 transconductor mirror.
   Degeneration had no room: Nfo sits at its saturation voltage at ss, 125 C, and Ngm is within
   50 mV of triode at the top of the window. Longer or narrower Nfd and Nfo put Nfo in triode and
   lowered the floor by 6 to 8% at ss. A filter on Nfo's gate (6 Mohm, 3 pF to VREG), a 1:1
   transconductor and a copy of the ring's input diode in vco_gm, which shares a doubled ITAIL with
   the ring, took the tail to 3.23 ps and the estimate to 4.70 ps (noise bench at tt). Filtering
   the gate removed the in-band rise of tail current with VREG that offset the ring's own pushing,
   so the regulator's share rose from 2.30 to 2.99 ps until a 70 fF capacitor from the gate to
   ground restored it. With Npi0 on the unfiltered mirror node, 139 uV of ripple reached VREG, so
   it moved to the filtered gate. This vco_gm lost its operating point in the vco bench at ss,
   -40 C with doubled loads, on a band deck that changed with small edits, and is not in the
   design. A nodeset on the filtered gate, or a 1 Tohm shunt, found that deck's operating point.

Split tail and swing on VREF, held back by the cold start
   A revision with each cell's tail split (a floor device filtered at the ring's tail gates, 1:1
   with vco_gm's reference diode, and a small tuning device), the swing referenced to VREF through
   a VREF/R converter and a compensated divider, and the transconductor into a 1:1 mirror took the
   jitter estimate from 12.6 to 6.25 ps at tt (replica 5.02, ring 2.56, tail 2.37, regulator
   1.27 ps) and met every vco, supply and loop row at tt, ss and ff (signoff sim of each bench).
   Its clean-clone CI run failed lock_time: the model's cold start at tt took 2.29 to 2.86 us
   against 2 us, with VCTRL swinging from 0.03 to 0.69 V while the frequency detector pulled in,
   and the revision without the 1:1 mirror was as slow at N = 20 and 24. Its model fit also
   found no operating point for band 0 at ff, -40 C by source stepping alone. The revision is
   kept out of the design until the slow acquisition is traced. A slope servoed to the
   switched-capacitor reference, tried with it, reached Kvco/f 0.31 to 0.62 /V against 0.45 to
   0.55 /V and needed microseconds to settle after power-up.

Operating point of the segmented bank
   The inner nodes of the switch stacks sit behind off devices. The operating point failed at ss,
   -40 C with doubled loads, and with 10 Mohm bleed resistors it still failed at tt, -40 C. The
   binary bank was kept, and band_step stays open (see Band step in Frequency spread of the ring).

Closed loop
-----------

Settling never read as settled
   The first settling criterion took one-cycle differences of the phase error, and the simulator's
   own scatter of 0.1 to 0.2 ps a cycle kept it from ever falling under 0.1 ps a cycle. The drift is
   now the slope of a line fitted over eight cycles.

Whole-loop operating point
   The operating point of the loop on every transistor failed under every stepping method with
   100 Gohm node shunts, and so did the detectors alone at ff and -40 C. The loop bench uses
   1 Gohm shunts, whose 0.35 nA at VCTRL is far below the 2 uA that 10 ps of static error takes.

Closed run stopping on a small step
   The all-transistor run stopped on "timestep too small" with a 5 ps maximum step, a few ns in.
   It runs at 2 ps; 3 and 4 ps saved under 15% of its time.

Ring slower in the loop than on its bench
   Started at the VCTRL that the vco bench's curve predicts for 5.75 GHz, the ring in the whole loop
   ran 1.2% slow, about 48 ps of phase a reference cycle. The loop bench first measures the ring in
   a free run and trims VCTRL onto 5.75 GHz before it starts REF.

Slow settling at ss
   At ss the loop had not settled within 340 ns. The converter's transconductance falls by half at
   ss and 125 C, and Kvco/f falls to 0.31 /V, so the crossover moves down near the filter's zero and
   the response rings slowly. The bench then reports the loop as not locked.

Detector bench on the real bias
   With the bias block in the pd bench and 100 Gohm shunts, no operating point was found at ff or
   at -40 C, because the detector's latches have nodes with no DC path. The bench starts with
   10 Gohm shunts and reruns a failed operating point at 1 Gohm, which moves the offset by about
   0.005 ps.

Half-set latches at ff
   At -40 C the operating point left the detector's latch nodes at 0.39 V, so the first transfer
   carried twice the charge and some seeds read up to 60 ps off for two cycles. The bench starts
   the latches idle with an ``.ic``.

Band curves measured on a bench reference current
   The vco bench feeds vco_gm from a 10 uA bench source, but the bias block gives 8.0 uA at ss. In
   the whole loop at ss the ring therefore ran far slower than the fitted curve, the free run asked
   for a 0.4 V trim of VCTRL, and the all-transistor run at ss shows no correction of the right
   sign. The loop bench now measures the band curves with the bias, the regulator and REF feeding
   the ring, and the floor follows a switched capacitor instead of the bias current.

A lone DIV edge in run 2
   The counter's first interval after its operating point is short, so a lone DIV edge charged one
   sampling capacitor. REF now follows DIV from its first edge, and that interval is left out of
   the count.

Free-run frequency read high
   The ring's period creeps for about 10 ns after the kick, so a short free run read it fast. The
   free run lasts 12 ns and is read from 8 ns on.

Switched-capacitor floor drifting in the free run
   With REF idle in the free run, the new capacitance-referenced floor drifted and the trim
   overshot. REF now runs in the free run with the detectors off.

Hold mean still moving
   Run 1's static error was the mean of a tail still drifting from -2.7 to -0.8 ps. The run is now
   520 ns long, and the two halves of the hold must agree within 1 ps.

Operating point without the deck-wide shunt
   With 100 Gohm shunts the whole loop's operating point failed in the divider, the bank switches,
   the buffers and the idle converter. 1 Gohm now goes only on the inside nodes of those cells, and
   never on VCTRL, the held nodes or vco_gm.

Unsettled loop at ss
   At ss the settling run had not settled in 520 ns: the crossover is near 2 MHz, close to the
   filter's zero at 1.4 MHz. An unsettled run is now made once more, 1040 ns long.

Correction read against the wrong level at ff
   At ff the zero-error case of run 2 sits at -8 ps, and the moves of the two step cases are taken
   from VCTRL at the end of that case, so comparing them with the absolute errors read the ahead move
   as 2.3 times too large. The expected moves now use each case's change of error from the zero case.

No operating point for the doubled-load spur run at ff
   With doubled ring loads only the spur is run, so there is no run 1 to give the held voltages,
   and at ff the all-transistor free run found no operating point (singular on the converter's trim
   amplifier). Started with the held voltages at the detector's locked common mode (64 mV) the run
   gives -64.3 dBc, but at tt that start found no operating point in turn. The free start is tried
   first and the common-mode start only when it fails.

Hold read inside a slow creep at ss
   The 1040 ns run at ss entered 20 ps within 40 ns, undershot to -16 ps near 200 ns and crept back
   at about 0.02 ps a cycle, flat only from about 840 ns. The hold began where the drift first fell
   under 0.1 ps a cycle, about 500 ns inside the creep, so its halves differed by 1.04 ps and the
   loop was read as unsettled. This was the third attempt at ss. The hold now starts where its two
   halves agree within 1 ps (``measure.settled_hold_start``), and run 1 is as long as the model
   fitted at the corner needs from the same start before that reading stops moving, plus 25%. At ss
   that is 228 cycles, and the loop bench gives a 1.58 ps static error over an 86-cycle hold.

Held detector voltages in the free run at ff
   At ff and -40 C the free run of run 2 found no operating point under either set of methods with
   VDP and VDN held at run 1's 74 mV. In the free run the detector and converter are disabled, and
   without the hold the operating point leaves VDP and VDN at ground, far from the held values.
   A free run that fails this way is made once more without them. The closed run keeps them and
   starts at ff without trouble.

Floor filter started off its settled value
   The whole loop at tt read 11.1 ps over its hold against run 1's 0.7 ps, with VCTRL still rising
   16 mV/us. vco_gm's floor filter node NF is FREF through a 1.6 us filter and is started from the
   400 ns warm-up about 1 mV above FREF's mean, so the tail crept for microseconds and the loop
   tracked it. Starting NF at FREF's mean left the whole loop's free run at tt and the band search
   at ss with doubled loads without an operating point, while values 0.5 mV either side converged,
   so the change was taken back. The floor's start is open, and the 10-cycle run 2 sees under
   0.1 mV of the creep.

   Run 2 now starts with every node held at the merged end states, and ``make loop-full`` starts
   NF at its settled value, 323.422 mV at tt, fitted from a 3 us warm-up with the filter's own
   time constant (1.03 mV below the 400 ns warm-up's value). The rerun at tt went through the band
   search, run 1 and the whole loop's 112 cycles on every transistor, about an hour of one core,
   and then stopped in the measurement with "time: not monotonic". At a breakpoint near 327 ns the
   step control placed three samples within a femtosecond of each other, and wrdata's nine
   significant digits wrote them with the same time, which a measurement that needs strictly
   increasing time refuses. Run 2's reading now drops a sample that repeats the time before it,
   which leaves every record of the clean-clone CI run of 699d345 as it was (none holds a
   repeated time) and reads the whole loop's record without the stop. Whole transistor loop was
   then written from the rerun's own saved ngspice runs: each of its 24 decks, unchanged, was
   read back from its saved log and output instead of being simulated again, and only the
   reading after it is new. The page's CPU figures are those runs' wall times from their files'
   times, an upper bound, since the rerun shared the machine with a CI run. The whole loop reads
   0.94 ps over its 79-cycle hold and 0.15 ps with the ramp's term removed (0.80 ps, VCTRL still
   rising 1.07 mV/us), against run 1's 0.33 ps from the same start. The doubled-load case was not
   rerun.

Frequency detector threshold run at ff
   The model fit's threshold run with the latch options stopped at ff on a small step at 5 and
   2 ps and then on its operating point, so the fit at ff failed. It is now made once more as the
   fd_lpf bench makes it, with every operating-point method and its own steps.

Hold read on a ramp at ss
   The hold passed the halves rule at 0.98 ps while its error still fell 0.022 ps a cycle, so the
   1.58 ps static error was the mean of a ramp. The fitted model shows the same late swing. A hold
   must now also have a fitted slope under 0.005 ps a cycle, and run 1 is carried on from its last
   state (``wrnodev``, with the model's phase passed on as its start error) until it has one, up
   to 260 cycles.

Zero case of run 2 drifting
   VCTRL climbed 0.2 mV over the zero case at ss, and the behind move was read from the zero
   case's end at 57%. Starting pd and pd_vi from run 1's last state left the drift unchanged,
   because it comes from the ring and VREG still settling after the operating point, and at ff
   no operating point was found with those nodes held. Reading each case from the level ahead of
   it, less the zero case's drift, put the ahead move at ff at 179% of its expected size. Both
   were left out of the bench, and the drift stays open.

Closed run carried on from the free run
   Starting the closed run where the free run stopped saved 27 s at ss. The zero case then drifted
   from -0.3 to -9.9 ps, because the free run's REF has its own phase and vco_gm's nodes were left
   at the untrimmed VCTRL. It was taken back.

Run 1 at 100 ps steps
   This gave 13% fewer steps at tt and no clear CPU saving, so the step stays at 50 ps.

Free run's operating point at ff after the slope rule
   With the hold's slope rule the model settles later, and run 1 at ff grew from 63 to 82 cycles.
   Run 2's free run then found no operating point at ff with run 1's held detector voltages,
   without them, or with the detector's locked common mode, in two clean-clone CI runs, and the ff
   loop rows had no value. On the failing deck a kick of 0.45 and 0.25 V on the ring's outputs
   instead of 0.5 and 0.2 V got through the operating point, as did leaving the latches' .ic out,
   but neither has been tried in the bench. The rows stay open at ff.

Run 2 started from an operating point at ff
   Run 2 found its operating point from .ic values on nodes with no DC path (VCTRL, VC1, the
   ring's outputs, vco_gm's floor nodes) and on VDP and VDN, which EN_PD = 0 holds at ground, so
   whether Newton converged moved with VCTRL's last digits. REFIN was also driven through 100 ohm
   into about 1 fF, a 0.1 ps node. REF now comes from a 50 ohm source into the pad's 200 fF, and
   run 2 starts from the end states of two converged transients at the corner, the searched
   band's oscillator run and run 1, merged node by node. VCTRL and VC1 are set to the trim, and
   VDP and VDN start at ground in the free run. Every node is held at its start through the
   operating point, which leaves Newton only the transistors' internal nodes.

   The first version started with uic instead. In ngspice 45 the kit's OSDI transistors then
   start from zero charge whatever the .ic values say, and the kick at ff moved VREG up by 5 mV
   and VCTRL down by 1.7 mV. The ring started 0.68% slow and crept up 0.25% over the 12 ns free
   run, a second free run was needed, and the bench took 756 s of CPU, although it locked
   (0.37 ps in run 1, -62.5 dBc in run 2). Held at its start, the ring at ff runs 0.07% from 5.75 GHz
   and is steady from 2 ns, so the free run now lasts 6 ns.

   At ss the ring from the band search's end slowed by 0.14% from 2 to 20 ns, most of it by
   14 ns. VCTRL, VREG and vco_gm's nodes stayed within 0.1 mV meanwhile, so the drift lies in the
   ring itself, which was not traced further. The trim read over 2 to 6 ns left the zero case
   ramping 4 ps a cycle. The behind move then had the wrong sign and the loop read as not
   locked. A free run whose frequency still moves by more than 0.02% between the two halves of
   its last 4 ns is now carried on from its end, one REF cycle at a time, which at ss stops at
   14 ns and leaves the zero case within 0.6 ps.

   The loop bench (``signoff sim``, one corner at a time) then locks at every corner. The spur
   comes from run 2 (schematic), the static error and the model mismatch from run 1 with the
   fitted oscillator and dividers. The same figures came out of two runs at tt and three at ff,
   whose CPU times differed by up to 17% from run to run, so at ff the 10 minutes were held in
   one run of three.

   ======  ==================  ===========  ============  =============
   Corner  Static error (ps)   Spur (dBc)   Mismatch (%)  CPU (s)
   ======  ==================  ===========  ============  =============
   tt      0.33                -70.6        0.8           515, 560
   ss      2.10                -79.5        4.9           598
   ff      0.37                -61.0        4.4           579, 631, 678
   ======  ==================  ===========  ============  =============

   At ss the run is the one made after the free run was carried on. With doubled ring loads the
   spur is -66.8 dBc at tt, -77.7 dBc at ss and -60.3 dBc at ff. The free run at ff with VCTRL
   moved 0.5 mV each way is recorded in Start of the loop bench's runs, and there run 1 at tt
   with REF at 40% duty put 6.1 dB more ripple on VCTRL than at 50% (-82.1 against -88.2 dBc
   through the fitted gain), outside the project's 3 dB bound. This has not been traced yet.

Band search's operating point at ff with the pad
   With REFIN's source at 50 ohm, the operating point of every band-search deck at ff and of the
   reference path's deck failed under both sets of methods. The same decks converged with 51 and
   100 ohm. A failed operating point is now found again from a .nodeset of the same deck's
   operating point with node shunts a hundred times lower, which converged at every band.

Control logic
-------------

``inside`` in Icarus
   Icarus 13 does not accept the ``inside`` operator. The range checks are plain comparisons.

Ringing testbench loop
   The testbench's analog model rang with a strong frequency-detector pump (0.01 V/ns), missed the
   1 us window and set CAL_FAIL. The model's pump gain is now 0.003 V/ns.

Register writes lost at reset release
   Writes during the two cycles of the reset release were ignored. The testbench now waits three
   cycles after reset before it writes.

Phase moved in the middle of a count
   Moving DIV's phase during a run changed one window's count, which ended in CAL_FAIL. The zero-error
   control of the half-period cases now runs as a case of its own from reset.

Reset test missing a cycle of unknowns
   The reset test sampled the outputs at fixed times and could miss one cycle of x. It now checks
   every change of every output.

Cycle slips at a band step
   Switching the band in one cycle moves the ring by about 4.5% at N = 20. The sampling detector
   saturates near 21 uA, which slews C1 by only 0.17 V/us, so the model slipped 2.5 cycles while
   LOCK stayed high. A precharge to VPRE at the step lost lock, because VPRE sits 0.04 V from the
   new lock point. The logic now dithers between the two bands over 512 cycles, and the phase error
   stays within 133 ps at tt. At ss the glide still asks VCTRL for about 0.1 V/us against the
   0.095 V/us that the detector gives, and the model slips about three cycles there (listed as
   ``pll:spec:track_phase``).

Band stepping back at ss
   After a step the loop overshot past the other comparator and the logic stepped straight back.
   Each comparator must now be seen low after a step before it can step again.

Release-timeout case left to the previous case's DIV
   The first DIV periods for the release-timeout cases of the boundary testbench were chosen while
   a free-running DIV kept its phase from one case to the next, because two stopped cycles were
   shorter than its half period. Run in another order, the third window no longer ended at 249
   cycles. DIV is now stopped for 10 cycles before every case, and the periods (19.7 and 20.8 ns)
   were chosen again. A sweep run forwards and backwards gave the same window ends.

Step delayed by a lock window's end
   The second 16-cycle comparator pulse stepped the band one cycle late, because a lock window
   ended in the step's cycle and the window's result takes priority. Each pair of pulses now
   starts 10 cycles after LOCK rises or a hold ends, which puts the step between two windows' ends.

CNTCLK constrained below the ring's rate
   The logic's first flow set CNTCLK at 500 ps, from the 2 GHz that Ports gives. Band 0 at the
   preset reaches 8.5 GHz at ff and -40 C (vco bench, schematic, CI run of 5c87f1e), so CNTCLK
   runs at 2.1 GHz during the band search and the counter's paths were timed too slow. CNTCLK
   is now declared at 450 ps. The flow bench then read 19.7 ps of setup slack at the slow corner
   (``signoff sim`` of the flow bench, routed netlist), against 22.4 ps at 500 ps.

Frequency detector armed behind REF
   EN_PD and EN_FD were raised on REF's rising edge and arrived just after it, so the three-state
   frequency detector paired DIV with the next REF edge and pumped the wrong way until the phase
   slipped. The enables are now registered on REF's falling edge, at release, relock, a band
   step's re-enable and fd_force.

LOCK only at whole windows
   Lock windows ran back to back and one that saw a frequency-detector pulse was discarded whole,
   so LOCK came at release plus whole windows. A pulse now ends the window, a new one starts after
   the handshake, and LOCK follows the last pulse by 82 cycles.

Permanent CAL_FAIL after a slow acquisition
   A timeout in acquisition went straight to the fail state, which only a reset or a register
   restart leaves. The first timeout now restarts the sequence with a fresh search, and only a
   second one sets CAL_FAIL.

Retry while still pulling in
   A first version counted a window cut by a pulse after the timeout as off target. A loop still
   ringing at 1 us was then retried and locked at 3.4 us (logic bench). Windows now run in full
   once the timeout has passed and are judged by their count.

LOCK invariant at a restart
   With the enables on the falling edge, EN_PD drops half a cycle before LOCK at a restart, and
   the loop testbench's invariant failed. It is now sampled on REF's falling edge, where the
   enables and the status agree.

Retry hidden in the band-override check
   The loop testbench read CAL_DONE 400 cycles after setting band_override and found it low,
   because the acquisition on band 13 had timed out and the retry's precharge cleared it. The case
   now checks CAL_DONE after 60 cycles and follows the retry to CAL_FAIL.

Retry cases raced the status
   CAL_DONE stays high for one cycle after PRE rises, so waits on it returned at once and a
   register restart landed in the retry's precharge. A LOCK time stamp written by an observer in
   the same time step also read stale. The cases now wait for PRE low with CAL_DONE high, and take
   the time themselves.

Model
-----

Pushing run stuck at 1 GHz
   The floor's fast start needs VREG to rise after the bias, which a 0.55 V source never does. The
   pushing run now starts from the regulator-fed warm-up.

Lock point rejected at ff
   The cubic band curve dipped by about 1 MHz near 0.05 V. The fit now asks for exactly one rising
   crossing of the target.

Threshold below the sweep at ff
   The frequency detector's threshold is 0.32 ns at ff, below the lowest error swept. The sweep now
   starts at 0.2 ns.

Search ending in band 0
   CNTCLK was gated by a misnamed node in the model deck. It is gated by the enable the logic drives.

Slips read as half a period
   The track run's phase error was first taken against the nearest REF edge, which wraps at half a
   period, so a run with slips read 1970 ps and passed. DIV and REF edges are now paired in turn
   from LOCK.

Cold start released one way only
   The model bench ran N = 16, 20 and 24 only, each released with DIV late by 1.99 ns, which was
   taken as the worst case for both detectors. It was not: at tt a release with DIV early missed
   2 us or never locked. The bench now runs every N from 16 to 24 with DIV 0.5, 1.0, 1.5, 1.75 and
   1.9 ns early and late, and row ``cold_locked`` holds at every corner.

Run length read as a lock time
   A cold start whose LOCK never rose reported the run's 3 us as its lock time. Such a case now
   has no lock time, ``lock_time_us`` is left out, and the bench says "no lock within 3 us".

Pump measured at one point
   The pump was one symmetric current measured at 0.35 V, while the cold start drives VCTRL from
   near ground to near VDD, where each polarity fades. The model now carries each polarity as a
   quintic over 0.05 to 0.65 V. A cubic missed the DN side's knee near ground by 5% at tt.

Cold start at 5 ps steps throughout
   Ninety cold starts a corner at 5 ps steps would have taken about 25 s of a core each. DIV's
   rising edges now get 2 ps steps and the rest 40 ps, and CNTCLK is drawn with softer edges,
   which brought a case to about 7 s with the same LOCK time.

Sign-off starved by the model bench's threads
   The model bench first ran four cold starts at a time. Under the sign-off, which already runs a
   bench on every core, its runs at four configurations put about twenty simulations on eight
   cores, and the loop bench at tt and the model bench at ff passed their time-outs in the
   clean-clone CI run of f45466a (71 minutes, 410 core-minutes). The cases now run one at a
   time unless MODEL_JOBS says otherwise, and the cold start's step is 40 ps away from DIV's
   edges.

Release error set by the start phase
   The first grid moved the oscillator's start phase to set DIV's error at the release. At ss and
   N = 17 that moved a count of the band search across an edge, the release came cycles later, and
   a release asked for 1.9 ns late came out 1.86 ns early. DIV's phase is now stepped 1.5 cycles
   ahead of the release, after the last count, by DIV's own period as the probe run measured it.

Release error read after the detectors had acted
   With the phase step in place, the clean-clone CI run of 6774297 stopped the model bench at tt:
   N = 16 asked for 1.9 ns late came out 1.84 ns late, and the nine cases before it up to 50 ps off.
   The error was read at DIV's first edge after the release, and where REF comes first the
   detectors pump for up to 1.9 ns before that edge, so the edge itself had moved by 36 ps in
   the probe run and by 95 ps in the 1.9 ns case. The error is now that edge predicted from DIV's
   free period before the release, against REF's next edge. The pool also ran the other 80 cases
   after the failure; the cases not yet started are now cancelled.

Model bench over its time-out
   With 90 cold starts one at a time, signoff sim of the model bench at this revision used 1419 s
   of CPU at tt, and at ss and ff it passed its 20-minute time-out in the band-tracking run after
   its 90 cases had locked (worst 1.93 us at ss, 1.38 us at ff). The bench's time-out is now
   40 minutes.

Noise run over its time-out
   In the clean-clone CI run of 78ee368 the noise run at ff passed its 20-minute time-out, while
   the other noise runs took 978 to 1109 s, about twice their times in the run of 5c87f1e; the
   loop bench's runs slowed as much, and the cause was not traced. The stretch row jitter_corners
   had no figure at ff. The noise bench's time-out is now 30 minutes.

Loop runs over their time-out
   In the clean-clone CI run of 43bb5cf the loop bench's runs at tt and at tt with doubled loads
   passed their 20-minute time-out in run 2, with the machine loaded by eight runs at once, after
   taking 1042 and 993 s of CPU in the run of 78ee368. Every row of those runs had no figure, and
   the sign-off ended in an error. The loop bench's time-out is now 30 minutes.
