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
fd_cp      VDD VSS UP DN IREF OUT                                      about 2.4 mA into VC1, idle output disconnected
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
equivalent pump current is

    I_eq = Gm * (dV/dt) * T_ref = 0.2 mS * 1 mV/ps * 4 ns = 0.8 mA.

With Kvco/f = 0.5 /V at the 250 MHz comparison rate, a 10 MHz crossover needs
I_eq * R1 = 2 pi fc / ((Kvco/f) f_ref) = 0.50 V, so R1 = 630 ohm. The zero sits at fc/5
(C1 = 127 pF) and the extra pole near 6 fc (C2 = 4 pF).

==========  ===================  ============================================
Quantity    Value                Note
==========  ===================  ============================================
VCTRL       0.20 to 0.50 V       preset 0.35 V
Kvco/f      0.4 to 0.6 /V        flat within 12% over the window
bands       32, 5 bits           step at most 25% of a band's width
I_eq        0.8 mA               converter saturates at about 16 uA
R1, C1, C2  630 ohm, 127 pF, 4 pF
FD pump     about 2.4 mA         into C1 alone
==========  ===================  ============================================

Noise budget
------------

Random jitter is an estimate, because ngspice has no periodic noise analysis and its devices are
silent in a transient. The noise bench (``benches/noise.py``) builds the estimate from the blocks'
own noise at their locked bias and from the ring's impulse sensitivity. It shapes every source by
the loop model fitted at the same corner and integrates the output phase noise from 1 to 100 MHz,
at N = 16, 20 and 24. The worst of the three is ``jitter_ps``.

For each N the band is the one that the search picks at VPRE, on band curves measured under the
loop's own bias (both end bands and each band that the search asks for). VCTRL is the lock point
on that band's curve. The detector's transfer curve and memory come from the same block runs that
the model bench uses, so the loop gain G is the model's.

The ring's sensitivity comes from one transient per N, with the ring on the ldo, vco_gm on the
bias and REF running. Small charge kicks land in turn on the three stage outputs (0.125 fC,
differential), on ITAIL (0.5 fC) and on VREG (300 fC), 24 in all. Each kick's phase step is read
from straight lines fitted to the output's rising crossings before and after it. ITAIL and VREG
kicks are read 1.2 and 2.4 ns later, since ITAIL's node takes about 0.25 ns to pass a kick on to
the tails and the regulator about 2 ns to pull VREG back. A VREG kick's step is divided by the
area of VREG's excursion, which gives the sensitivity to VREG in rad per volt-second. Three of the
stage kicks are followed by a twin of half the charge at the same phase, and the bench fails if
the twin's sensitivity is off by more than 20%.

=========  ==================================================================  ====================
Group      What is simulated                                                   Enters the loop as
=========  ==================================================================  ====================
ring       .noise of one delay cell held at 12 points of its cycle, outputs    oscillator phase
           shorted to read the differential noise current
tail       .noise of bias and vco_gm into the ring's input diode, ITAIL held   oscillator phase
           at its locked voltage
regulator  .noise of VREG from bias and ldo, loaded by the ring's current      oscillator phase
detector   .noise of pd_vi's output current, and of the pd's charging          current into VCTRL,
           sources over the charge window with kT/C of the capacitors          time error at input
filter     .noise of lpf into VCTRL held at its lock point (R1 mainly)         current into VCTRL
=========  ==================================================================  ====================

The white part of a noise current folds down through the mean square of the sensitivity, and its
slow part (flicker) through the sensitivity's mean, each averaged over the cycle. The three stages
add in power. A source on the oscillator's side is shaped by 1/(1 + G), a current into VCTRL by
Z(s) Kvco / (N f_ref s (1 + G)) and the detector's time noise by G/(1 + G), where Z is the
filter's impedance. The output phase is 2 pi N f_ref times DIV's time error.

The estimates below come from the noise bench in the clean-clone CI run of 81f6330 (``signoff
run signoff/pll.toml``) on the schematic. Every figure is an estimate from the noise bench, not a
measurement of a noisy transient.

=====================================  =========  =========  =========
Figure (estimate)                      tt         ss         ff
=====================================  =========  =========  =========
jitter, worst N, 1 to 100 MHz          8.54 ps    13.3 ps    7.39 ps
worst N                                16         16         24
ring devices                           2.46 ps    7.05 ps    1.85 ps
tail path (vco_gm, bias)               7.84 ps    11.1 ps    6.80 ps
regulator (ldo, VREF)                  2.30 ps    1.84 ps    2.21 ps
detector and converter                 0.14 ps    0.15 ps    0.16 ps
filter                                 0.13 ps    0.17 ps    0.11 ps
loop bandwidth (model, worst N)        10.3 MHz   2.7 MHz    23.0 MHz
power (bias, ldo, vco_gm, ring,        1.97 mW    1.68 mW    2.20 mW
both cml2cmos, refbuf, pd_vi)
=====================================  =========  =========  =========

The tail path sets the jitter at every corner. At 10 MHz about 64% of ITAIL's noise comes from the
floor's output mirrors (Nfloor, Nfd, Nfo), which sit after the floor's 100 kHz filter, 13% from
the ring's input diode and 12% from the transconductor's PMOS diode. The ring multiplies ITAIL by
12 into its three tails, so this noise reaches the ring at full weight. The noise is thermal over
most of the band, so longer devices alone do not remove it. At ss the loop's bandwidth falls to
2.7 MHz (see the loop gain spread in the open items), and more of the oscillator's noise passes.

The figure leaves out the dividers' and buffers' noise, the replica amplifier's noise on VBP and
the ring's common-mode noise. For .noise the switched capacitor of the floor is replaced by the
resistor 1/(f_ref C) that it stands for, and that resistor's thermal noise stands for its sampled
noise. VREF's noise reaches both VREG and the floor, and the two paths are added in power. Just
after each crossing a stage's cross-coupled loads regenerate, and there a 0.125 fC kick reads 15
to 30% less than 0.0625 fC does, so the ring group may read somewhat low.

The known-answer test in ``tests/test_noise.py`` injects white current noise on ITAIL of a ring
fed by a bench current. The jitter from the kicks' sensitivity agrees within 20% with the one
from the ring's measured df/dITAIL (Kvco arithmetic) through the same loop.

.. figure:: plots/phase_noise_tt.png

   Phase noise estimate by source from the noise bench at tt, worst N, with the 1 to 100 MHz band
   shaded (drawn by ``doc/plots/phase_noise.py`` from the bench's ``phase_noise.txt``).
