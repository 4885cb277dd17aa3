* ring: three-stage differential ring oscillator with a 32-band capacitor bank

* delay cell
.subckt ring_cell VREG VSS NB VBP INP INN OUTP OUTN
* pair
Npa OUTN INP TAIL VSS nmos_slvt nfin=56 l=20n $ weak inversion, a 0.25 V swing steers the tail
Npb OUTP INN TAIL VSS nmos_slvt nfin=56 l=20n
Ntail TAIL NB VSS VSS nmos_slvt nfin=72 l=40n $ long for flicker noise, saturated at 0.12 V

* symmetric loads
Ndp OUTP OUTP VREG VREG pmos_slvt nfin=48 l=20n $ natural swing near the replica's 0.30 V
Nbp OUTP VBP VREG VREG pmos_slvt nfin=48 l=20n
Ndn OUTN OUTN VREG VREG pmos_slvt nfin=48 l=20n
Nbn OUTN VBP VREG VREG pmos_slvt nfin=48 l=20n
* The cross-coupled pair is off on the low side, so it leaves the replica's low level alone and
* only adds gain around the crossing. The plain symmetric load has too little at ss and 125 C.
Nxp OUTP OUTN VREG VREG pmos_slvt nfin=40 l=20n
Nxn OUTN OUTP VREG VREG pmos_slvt nfin=40 l=20n

CTAIL TAIL VSS {cw*wring}
.ends

* one node of the bank, BAND high adds capacitance
.subckt ring_bank VSS NODE BAND4 BAND3 BAND2 BAND1 BAND0
* CFIX sets both ends of the bank at the preset: band 0 clears 6 GHz at ss -40 C and band 31
* stays below 4 GHz at ff 125 C, each by about 6%.
CFIX NODE VSS {cvar*24.5f}
C4 NODE S4 {cvar*38.4f}
C3 NODE S3 {cvar*19.2f}
C2 NODE S2 {cvar*9.6f}
C1 NODE S1 {cvar*4.8f}
C0 NODE S0 {cvar*2.4f}
Ns4 S4 BAND4 VSS VSS nmos_slvt nfin=32 l=20n
Ns3 S3 BAND3 VSS VSS nmos_slvt nfin=16 l=20n
Ns2 S2 BAND2 VSS VSS nmos_slvt nfin=8 l=20n
Ns1 S1 BAND1 VSS VSS nmos_slvt nfin=4 l=20n
Ns0 S0 BAND0 VSS VSS nmos_slvt nfin=2 l=20n $ on-resistance times capacitance about 1 ps
CS4 S4 VSS {cw*wring}
CS3 S3 VSS {cw*wring}
CS2 S2 VSS {cw*wring}
CS1 S1 VSS {cw*wring}
CS0 S0 VSS {cw*wring}
.ends

.subckt ring VREG VSS ITAIL BAND4 BAND3 BAND2 BAND1 BAND0 OUTP OUTN
* tail mirror, 1:4 into each cell
Ndiode ITAIL ITAIL VSS VSS nmos_slvt nfin=18 l=40n

* swing reference, low level at 0.45 of VREG
RTOP VREG VLOW {rvar*27.5k}
RBOT VLOW VSS {rvar*22.5k}

* replica quarter cell
Nrpair REP VREG RTAIL VSS nmos_slvt nfin=14 l=20n
Nrtail RTAIL ITAIL VSS VSS nmos_slvt nfin=18 l=40n
Nrdiode REP REP VREG VREG pmos_slvt nfin=12 l=20n
Nrbias REP VBP VREG VREG pmos_slvt nfin=12 l=20n

* replica amplifier, holds the low level at VLOW
* A fixed swing makes the frequency follow the tail current alone. With the plain diode replica the
* load's threshold sets the swing, which halves from -40 to 125 C. The amplifier must settle well
* inside the loop bandwidth, since every VCTRL step moves VBP.
Nain AMIRR REP ATAIL VSS nmos_slvt nfin=8 l=40n
Naref VBP VLOW ATAIL VSS nmos_slvt nfin=8 l=40n
Natail ATAIL ITAIL VSS VSS nmos_slvt nfin=8 l=40n
Namd AMIRR AMIRR VREG VREG pmos_slvt nfin=4 l=40n
Namo VBP AMIRR VREG VREG pmos_slvt nfin=4 l=40n

* stages, crossed once to close the loop
X1 VREG VSS ITAIL VBP OUTN OUTP A1 B1 ring_cell
X2 VREG VSS ITAIL VBP A1 B1 A2 B2 ring_cell
X3 VREG VSS ITAIL VBP A2 B2 OUTP OUTN ring_cell

* bank on every stage output
XBA1 VSS A1 BAND4 BAND3 BAND2 BAND1 BAND0 ring_bank
XBB1 VSS B1 BAND4 BAND3 BAND2 BAND1 BAND0 ring_bank
XBA2 VSS A2 BAND4 BAND3 BAND2 BAND1 BAND0 ring_bank
XBB2 VSS B2 BAND4 BAND3 BAND2 BAND1 BAND0 ring_bank
XBA3 VSS OUTP BAND4 BAND3 BAND2 BAND1 BAND0 ring_bank
XBB3 VSS OUTN BAND4 BAND3 BAND2 BAND1 BAND0 ring_bank

CITAIL ITAIL VSS {cw*wring}
CVLOW VLOW VSS {cw*wring}
CREP REP VSS {cw*wring}
CRTAIL RTAIL VSS {cw*wring}
CAMIRR AMIRR VSS {cw*wring}
CATAIL ATAIL VSS {cw*wring}
CVBP VBP VSS {cw*wring}
CA1 A1 VSS {cw*wring}
CB1 B1 VSS {cw*wring}
CA2 A2 VSS {cw*wring}
CB2 B2 VSS {cw*wring}
COUTP OUTP VSS {cw*wring}
COUTN OUTN VSS {cw*wring}
.ends
