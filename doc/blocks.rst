Blocks and their interfaces
===========================

Oranis-Ring multiplies a 250 MHz reference by N = 16 to 24. The ring oscillator runs from its own
0.55 V regulated supply (VREG), and everything else runs from VDD (0.665 to 0.735 V). Each leaf block
is one subcircuit in ``analog/NAME.sp``. ``analog/pll_core.sp`` connects them and is not a leaf.

Conventions
-----------

Devices are the kit's BSIM-CMG FinFETs (``nmos_lvt``, ``pmos_lvt``, ``nmos_rvt`` and so on), named
with a leading ``N`` and sized by ``nfin`` and ``l``. Resistors and capacitors are ideal and written
``{rvar*...}`` and ``{cvar*...}``. Every local net of a block carries a wire load ``C... net VSS {cw}``,
and every net of the ring and its band bank ``{cw*wring}``. Helper subcircuits inside a block file
take the block's name as a prefix (``swallow_dff``), so that two files never define the same name.
No ``m=`` is used on our own subcircuits; instances are repeated instead.

Bus pins are written out, most significant bit first (``BAND4 BAND3 BAND2 BAND1 BAND0``,
``S3 S2 S1 S0``). Logic levels are CMOS at VDD unless the table says otherwise.

Reference currents
------------------

The bias block sources 10 uA from VDD on each ``IREFk`` pin. The receiving block sinks it in its own
diode-connected NMOS, so the pin sits at one gate-source voltage (about 0.25 to 0.45 V). With EN low
every current is zero.

=======  =========  =================
Pin      Block      Current
=======  =========  =================
IREF0    vco_gm     10 uA
IREF1    pd         10 uA
IREF2    pd_vi      10 uA
IREF3    fd_cp      10 uA
=======  =========  =================

Ports
-----

=========  ==========================================================  ===============================================
Block      Ports                                                       Levels
=========  ==========================================================  ===============================================
bias       VDD VSS EN IREF0 IREF1 IREF2 IREF3 VREF VPRE                VREF 0.37 V for the regulator, VPRE 0.37 V (weak)
ldo        VDD VSS EN VREF VREG                                        VREG = 1.49 VREF (0.55 V), 150 pF on chip, no series R
vco_gm     VDD VREG VSS VCTRL IREF VREF REF ITAIL                      floor from a capacitor switched by REF, ITAIL into the ring
ring       VREG VSS ITAIL BAND4 BAND3 BAND2 BAND1 BAND0 OUTP OUTN      BAND = 0 is the fastest band
cml2cmos   VDD VSS INP INN OUT                                         OUT full swing, drives 20 fF or the prescaler
prescaler  VDD VSS CK MC CNTEN OUT CNTCLK                              MC high divides by 3; CNTCLK = CK/4 while CNTEN
swallow    VDD VSS CK S3 S2 S1 S0 MC DIV                               N = 16 + S, DIV retimed to CK
refbuf     VDD VSS IN OUT                                              same output stage as the divider's
pd         VDD VSS REF FB EN IREF VDP VDN                              held differential sample, about 1 mV/ps
pd_vi      VDD VSS VDP VDN EN IREF OUT                                 current into VCTRL, sign: REF ahead pushes up
fd         VDD VSS REF FB EN UP DN                                     UP when FB is slow by more than the threshold
fd_cp      VDD VSS UP DN IREF OUT                                      about 0.3 mA into VCTRL, idle output disconnected
lpf        VDD VSS VCTRL VC1 PRE VPRE                                  PRE high holds VCTRL and VC1 at VPRE
=========  ==========================================================  ===============================================

The filter has a supply pin that the first plan left out, because its precharge buffer needs one.
VREF sits at 0.37 V instead of the plan's 0.55 V, because a 0.55 V reference leaves its PMOS source
in triode at 0.665 V. The regulator scales it up by a resistor ratio. VPRE is taken from the same
node, so the filter presets VCTRL to about 0.37 V rather than 0.35 V (supply bench).

Loop numbers
------------

The loop is type II and third order. The detector holds about 1 mV per ps of phase error on its
sampling capacitors and is linear over at least 80 ps each way. The converter turns that into a
current held for a whole reference cycle, with a transconductance of about 0.2 mS, so the
equivalent pump current is ::

    I_eq = Gm * (dV/dt) * T_ref = 0.2 mS * 1 mV/ps * 4 ns = 0.8 mA.

With Kvco/f = 0.5 /V at the 250 MHz comparison rate, a 10 MHz crossover needs
I_eq * R1 = 2 pi fc / ((Kvco/f) f_ref) = 0.50 V, so R1 = 630 ohm. The zero sits at fc/5
(C1 = 127 pF) and the extra pole near 6 fc (C2 = 4 pF).

==========  ======================  ============================================
Quantity    Value                   Note
==========  ======================  ============================================
VCTRL       0.20 to 0.50 V          preset 0.35 V
Kvco/f      0.4 to 0.6 /V           flat within 12% over the window
bands       32, 5 bits              step at most 25% of a band's width
I_eq        0.8 mA                  converter saturates at about 16 uA
R1, C1, C2  630 ohm, 127 pF, 4 pF
FD pump     about 0.3 mA            into VCTRL, damped by R1
==========  ======================  ============================================

The frequency detector's pump drives VCTRL, so its charge passes R1 and the filter's zero damps
acquisition (zeta = R1 C1 omega_n / 2 is about 0.7 at Kvco/f = 0.5 /V). A pulse lifts VCTRL by
about I R1 = 0.19 V while it lasts, smoothed by R1 C2 = 2.5 ns. That does no harm, because the
pump acts only on errors beyond the detector's threshold and is idle in lock. The pump mirrors
IREF3 about 30 times, so its current spreads with the bias current, as R1 C1 does. When idle, both
output switches are off and VCTRL sees only their leakage. Each switch's gate swings about 1 fC,
which is at most 0.25 mV on C2 at the hand-off.

During acquisition VCTRL can sit about 0.19 V either side of VC1, so the pump is measured into a
held VCTRL from 0.05 to 0.65 V (fd_lpf bench), and the model carries both curves. Each side fades
toward its own rail, UP toward VDD and DN toward ground.

=========  ======  ======  ======  ======  ======  ======
VCTRL      UP tt   DN tt   UP ss   DN ss   UP ff   DN ff
=========  ======  ======  ======  ======  ======  ======
0.05 V     316     156     266     112     355     196
0.10 V     315     238     265     183     354     275
0.20 V     313     285     262     235     353     315
0.35 V     306     305     250     253     346     341
0.50 V     277     309     199     256     321     347
0.60 V     204     310     101     256     284     348
0.65 V     120     310     26      257     234     348
=========  ======  ======  ======  ======  ======  ======

Currents are in uA. The ss corner is at 0.665 V and 125 C, the ff corner at 0.735 V and -40 C.

Noise budget
------------

Random jitter is an estimate, because ngspice has no periodic noise analysis and its devices are
silent in a transient. The noise bench (``benches/noise.py``) builds the estimate from the blocks'
own noise at their locked bias and from the ring's impulse sensitivity. It shapes every source by
the loop model fitted at the same corner and integrates the output phase noise from 1 to 100 MHz,
at N = 16, 20 and 24. The worst of the three is ``jitter_ps``. The kit's model cards carry no
noise parameters, so the flicker noise in every figure below comes from BSIM-CMG's defaults.

For each N the band is the one that the search picks at VPRE, on band curves measured under the
loop's own bias (both end bands and each band that the search asks for). VCTRL is the lock point
on that band's curve. The detector's transfer curve and memory come from the same block runs that
the model bench uses, so the loop gain G is the model's.

The ring's sensitivity comes from one transient per N, with the ring on the ldo, vco_gm on the
bias, REF coming through refbuf and the divider (cml2cmos, prescaler and the swallow counter set
for N) on the ring's outputs. Small charge kicks land in turn on the three stage outputs
(0.125 fC, differential), on ITAIL (0.5 fC), on VBP (0.1 fC) and on VREG (300 fC), 26 in all.
Each kick's phase step is read from straight lines fitted to the output's rising crossings before
and after it. ITAIL and VBP kicks are read 1.2 ns later and VREG kicks 2.4 ns later, since ITAIL's
node takes about 0.25 ns to pass a kick on to the tails, the replica amplifier about 0.6 ns to
pull VBP back and the regulator about 2 ns to pull VREG back. A VBP or VREG kick's step is divided
by the area of the node's excursion, which gives the sensitivity in rad per volt-second. Three of
the stage kicks are followed by a twin of half the charge at the same phase, and the bench fails
if the twin's sensitivity is off by more than 20%.

=========  ==================================================================  ====================
Group      What is simulated                                                   Enters the loop as
=========  ==================================================================  ====================
ring       .noise of one delay cell held at 12 points of its cycle, outputs    oscillator phase
           shorted to read the differential noise current
tail       .noise of bias and vco_gm into the ring's input diode, ITAIL held   oscillator phase
           at its locked voltage
regulator  .noise of VREG from bias and ldo, loaded by the ring's equivalent   oscillator phase
           (current, conductance from two VREG levels, netlist capacitors)
replica    .noise of VBP from the ring's swing reference, replica and          oscillator phase
           amplifier, with ITAIL and VREG held and the cells' loads on VBP
detector   .noise of pd_vi's output current, and of the pd's charging          current into VCTRL,
           sources over the charge window with kT/C of the capacitors          time error at input
filter     .noise of lpf into VCTRL held at its lock point (R1 mainly)         current into VCTRL
refbuf     edge jitter of each of its stages on REF's rising path              time error at input
prescaler  edge jitter of each of its stages on DIV's rising path              time error at input
swallow    edge jitter of each of its stages on DIV's rising path              time error at input
cml2cmos   the same for the divider's buffer, and for the output buffer on     time error at input,
           CLKOUT's rising path                                                on CLKOUT
=========  ==================================================================  ====================

The dividers and buffers switch, so they have no operating point to run .noise at. Their jitter is
the usual estimate, each stage's noise at its crossing over its slope there. The kick run records
every node of refbuf, the prescaler, the swallow counter and both cml2cmos, and the bench follows
the rising edges of REF, DIV and CLKOUT back stage by stage to the pad or the ring. For DIV these
are the swallow counter's output stage and retiming flop, the prescaler's output stage and modulus
flop, and the buffer's output chain and input inverter. A .noise run then holds every gate node at
its value at each stage's crossing and reads the noise current into the stage's output, its DC
current and its admittance. A rail-to-rail node gathers noise charge over the half swing before
its crossing, and the crossing moves by that charge over the charging current. cml2cmos's
AC-coupled input swings about a third of the supply around its own bias, so its noise voltage
(mostly the 200 kohm feedback resistor) is read over the ring's slope instead. The stages add in
power, and their white part is drawn afresh at every edge that they drive.

The white part of a noise current in the ring folds down through the mean square of the
sensitivity, and its slow part (flicker) through the sensitivity's mean, each averaged over the
cycle. The three stages add in power. A source on the oscillator's side is shaped by 1/(1 + G), a
current into VCTRL by Z(s) Kvco / (N f_ref s (1 + G)) and a time error at the detector's input by
G/(1 + G), where Z is the filter's impedance. The output buffer comes after the loop, so its time
error reaches CLKOUT unshaped. The output phase is 2 pi N f_ref times DIV's time error.

Below the filter's zero (1/(2 pi R1 C1) = 2.0 MHz) G falls as 1/f^2, so 1/(1 + G) rises 40 dB a
decade. A source on the oscillator's side that falls as 1/f^2 as a current, such as the floor's
current after its 100 kHz filter, gives a phase that falls as 1/f^4, and after the loop it comes
out flat below the zero. The tail path's flat stretch from 100 kHz to 2 MHz in the plot is this,
and not a shaping error. Between the zero and the crossover 1/(1 + G) rises 20 dB a decade, so a
white source such as the noise on VBP or VREG rises below the zero and is flat from there to the
crossover.

The figures below come from the noise bench at tt in the clean-clone CI run of 5c87f1e
(``signoff run signoff/pll.toml``, schematic, estimate), the first with the ring's equivalent on
VREG in the regulator deck (2.39 mS at tt), which moved the regulator group from 2.15 to 2.13 ps.
In the same run the estimate is 25.4 ps at ss and 9.73 ps at ff (stretch row jitter_corners).

=====================================  ========================  =========
Figure (estimate, tt)                  default ring wire loads   doubled
=====================================  ========================  =========
jitter, worst N, 1 to 100 MHz          12.6 ps                   12.8 ps
worst N                                20                        20
ring devices                           2.38 ps                   2.65 ps
tail path (vco_gm, bias)               7.87 ps                   7.88 ps
tail path, its white floor alone       7.09 ps                   7.09 ps
regulator (ldo, VREF)                  2.13 ps                   2.19 ps
replica amplifier (VBP)                9.36 ps                   9.46 ps
detector and converter                 0.14 ps                   0.14 ps
filter                                 0.13 ps                   0.13 ps
refbuf                                 0.05 ps                   0.05 ps
prescaler                              0.04 ps                   0.04 ps
swallow counter                        0.05 ps                   0.05 ps
cml2cmos (divider and output buffers)  0.15 ps                   0.15 ps
loop bandwidth (model, worst N)        10.2 MHz                  9.9 MHz
power (bias, ldo, vco_gm, ring,        1.99 mW                   1.99 mW
both cml2cmos, refbuf, pd_vi)
=====================================  ========================  =========

The replica amplifier's noise on VBP is the largest group. The ring's frequency moves by
-20.7 GHz/V with VBP (kicks at N = 20). As a check we ran the bench's N = 20 kick deck once more
with a 0.2 uA step into VBP in place of the kicks, which gave -20.1 GHz/V. A .noise breakdown of
the bench's replica deck at N = 20 puts VBP at 30 nV/rtHz from 1 to 100 MHz, about half of it from
the swing reference's divider (RTOP and RBOT, 12.4 kohm together), a quarter from the amplifier's
input pair and most of the rest from its mirror. This noise is white, so after the loop it is flat
from the zero to the crossover, and from 3 MHz up it lies about 2 dB above the tail path.

The tail path comes next. In the same breakdown of the bench's tail deck the floor filter's own
resistor (RFILT, 1.6 Mohm) gives 94% of ITAIL's noise current at 100 kHz and 82% at 1 MHz, so it is
the main source inside the bandwidth. The filter sits before the floor's current gains (1:5, 1:2
and the ring's 1:4), which carry its noise to the tails at full weight. Near the crossover the
mirrors' white floor takes over. At 10 MHz 64% of ITAIL's noise comes from the floor's output
mirrors (Nfloor, Nfd, Nfo), 13% from the ring's input diode and 12% from the transconductor's PMOS
diode. The tail path's white floor alone gives 7.09 of its 7.87 ps, so it is the main part of the
tail's jitter. The noise is thermal over most of the band, so longer devices alone do not remove
it.

The dividers and buffers add 0.17 ps together, so they do not matter at this level. The figure
leaves out the ring's common-mode noise. For .noise the switched capacitor of the floor is
replaced by the resistor 1/(f_ref C) that it stands for, and that resistor's thermal noise stands
for its sampled noise. VREF's noise reaches both VREG and the floor, and the two paths are added in
power. Just after each crossing a stage's cross-coupled loads regenerate, and there a 0.125 fC
kick reads 15 to 30% less than 0.0625 fC does, so the ring group may read somewhat low.

The shaping has known-answer tests in ``tests/test_noise.py``. The bench's 1/(1 + G) matches the
written-out third-order closed form within 1% from 10 kHz to 1 GHz, rises 40 dB a decade below
the zero at a level worked out by hand, and rises 20 dB a decade between the zero and the
crossover on a loop whose zero is moved to 20 kHz. A white current through a 100 kHz pole into the
tail gives a plateau of (K_t sqrt(S_0) f_L / (f_u f_z))^2 below the zero, where K_t is df/dITAIL,
S_0 the current's level, f_L its pole, f_z the filter's zero and f_u the frequency at which G's
1/f asymptote crosses unity. The bench's shaping meets that plateau within 13% from 300 to 800 kHz.
The edge jitter and the search along each path have known answers of their own. One test runs the
ring alone in ngspice with kicks on ITAIL and compares the free-running phase noise from their
sensitivity with the ring's measured df/dITAIL (within 40% in power).

.. figure:: plots/phase_noise_tt.png

   Phase noise estimate by source from the noise bench at tt, worst N (N = 20), from the
   ``signoff sim`` run above (schematic), with the 1 to 100 MHz band shaded. Drawn by
   ``doc/plots/phase_noise.py`` from the bench's ``phase_noise.txt``.

Device lengths
--------------

Every gate in the kit's cells is 20 nm, and the model card is fitted there. Our devices at
``l = 40n`` and longer (40, 60, 80, 200 and 500 nm) stand for 20 nm gates stacked in series in a
layout. ``make lengths`` runs ``benches/lengths.py``, which puts each long device beside the stack
of 20 nm gates it stands for, four fins each, at the same gate-source voltage (0.30 and 0.40 V) and
0.30 V across the device. It compares the current, gm, gds and the drain-current noise relative to
the current at 1 kHz, 100 kHz and 10 MHz, for the lvt, rvt and slvt devices of both types at tt,
ss and ff. The table gives the range of the stack over the long device (schematic, ``make
lengths`` at this revision).

=========================  ============  ============  ============  ============  ============
Stacked over long          40n, 2 gates  60n, 3 gates  80n, 4 gates  200n, 10      500n, 25
=========================  ============  ============  ============  ============  ============
current                    0.68 to 0.94  0.57 to 0.89  0.51 to 0.85  0.42 to 0.77  0.39 to 0.74
gm                         0.66 to 0.92  0.54 to 0.86  0.47 to 0.83  0.36 to 0.75  0.33 to 0.72
gds                        0.44 to 1.31  0.27 to 1.26  0.20 to 1.02  0.10 to 0.50  0.05 to 0.54
noise / current, 1 kHz     0.94 to 1.01  0.92 to 1.03  0.91 to 1.06  0.91 to 1.17  0.94 to 1.20
noise / current, 100 kHz   0.96 to 1.12  0.96 to 1.18  0.98 to 1.23  1.06 to 1.36  1.08 to 1.44
noise / current, 10 MHz    1.01 to 1.19  1.03 to 1.29  1.05 to 1.35  1.07 to 1.47  1.08 to 1.51
=========================  ============  ============  ============  ============  ============

A stack of two gates carries 6 to 32% less current than the l = 40n device at the same gate
voltage, and its white noise relative to its current is up to 19% higher at 10 MHz. The gap grows
with the length: at 500 nm the stack carries 0.39 to 0.74 of the current and its noise relative to
the current is up to 51% higher. Flicker noise relative to the current agrees within 6% for two
gates and within 20% for 25. Mirrors whose two sides have the same length keep their ratio,
because both sides move together, and the stacks' gds is mostly lower. A figure that rests on the
absolute current of a long device (a tail current, a transconductor's gain or a bias read from its
own size), or on its white noise, is uncertain by those amounts. The jitter estimate's groups that
come from devices of 40 to 80 nm (the tail and the replica amplifier) may read up to about 20% low
for that reason, and no margin smaller than that rests on them.
