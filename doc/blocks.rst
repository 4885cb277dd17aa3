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
