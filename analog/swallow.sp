* Pulse-swallow counter: P = 8, S = 0 to 8, DIV retimed to the prescaler

* TSPC flip-flop, inverting: Y takes the complement of D at the rising edge of CK
* The last stage's clocked NMOS sits next to Y, so that Y, which floats while CK is low, does not
* share charge with N3 when B precharges.
.subckt swallow_dff VDD VSS CK D Y
Nd1 P1 D VDD VDD pmos_lvt nfin=2 l=20n
Nd2 A CK P1 VDD pmos_lvt nfin=2 l=20n
Nd3 A D VSS VSS nmos_lvt nfin=1 l=20n
Nd4 B CK VDD VDD pmos_lvt nfin=1 l=20n
Nd5 B A N2 VSS nmos_lvt nfin=2 l=20n
Nd6 N2 CK VSS VSS nmos_lvt nfin=2 l=20n
Nd7 Y B VDD VDD pmos_lvt nfin=2 l=20n
Nd8 Y CK N3 VSS nmos_lvt nfin=2 l=20n
Nd9 N3 B VSS VSS nmos_lvt nfin=2 l=20n
Cw1 P1 VSS {cw}
Cw2 A VSS {cw}
Cw3 B VSS {cw}
Cw4 N2 VSS {cw}
Cw5 N3 VSS {cw}
.ends swallow_dff

* inverted majority, Y = not (A B + C (A + B))
.subckt swallow_majb VDD VSS A B C Y
Nm1 Y A N1 VSS nmos_lvt nfin=1 l=20n
Nm2 N1 B VSS VSS nmos_lvt nfin=1 l=20n
Nm3 Y C N2 VSS nmos_lvt nfin=1 l=20n
Nm4 N2 A VSS VSS nmos_lvt nfin=1 l=20n
Nm5 N2 B VSS VSS nmos_lvt nfin=1 l=20n
Nm6 Y A P1 VDD pmos_lvt nfin=1 l=20n
Nm7 P1 B VDD VDD pmos_lvt nfin=1 l=20n
Nm8 Y C P2 VDD pmos_lvt nfin=1 l=20n
Nm9 P2 A VDD VDD pmos_lvt nfin=1 l=20n
Nm10 P2 B VDD VDD pmos_lvt nfin=1 l=20n
Cw1 N1 VSS {cw}
Cw2 N2 VSS {cw}
Cw3 P1 VSS {cw}
Cw4 P2 VSS {cw}
.ends swallow_majb

.subckt swallow VDD VSS CK S3 S2 S1 S0 MC DIV

* ripple down-counter of prescaler cycles
* Q counts down, so its complement U counts up from 0 to 7 once a DIV period. The ripple settles
* well inside the two input periods that the prescaler allows before it samples MC.
XT0 VDD VSS CK Q0 Q0 swallow_dff
XT1 VDD VSS Q0 Q1 Q1 swallow_dff
XT2 VDD VSS Q1 Q2 Q2 swallow_dff

* modulus control, MC = (U < S)
* The comparison is the carry out of S + not U, with alternate stages in inverted form. S3 alone
* holds MC high, for S = 8.
Ni1 U1 Q1 VDD VDD pmos_lvt nfin=1 l=20n
Ni2 U1 Q1 VSS VSS nmos_lvt nfin=1 l=20n
Ni3 S1B S1 VDD VDD pmos_lvt nfin=1 l=20n
Ni4 S1B S1 VSS VSS nmos_lvt nfin=1 l=20n
Ni5 S3B S3 VDD VDD pmos_lvt nfin=1 l=20n
Ni6 S3B S3 VSS VSS nmos_lvt nfin=1 l=20n
Nc1 C1B S0 VDD VDD pmos_lvt nfin=1 l=20n
Nc2 C1B Q0 VDD VDD pmos_lvt nfin=1 l=20n
Nc3 C1B S0 NC1 VSS nmos_lvt nfin=1 l=20n
Nc4 NC1 Q0 VSS VSS nmos_lvt nfin=1 l=20n
XM2 VDD VSS S1B U1 C1B C2 swallow_majb
XM3 VDD VSS S2 Q2 C2 C3B swallow_majb
Nm1 MC C3B VDD VDD pmos_lvt nfin=2 l=20n
Nm2 MC S3B VDD VDD pmos_lvt nfin=2 l=20n
Nm3 MC C3B NM1 VSS nmos_lvt nfin=2 l=20n
Nm4 NM1 S3B VSS VSS nmos_lvt nfin=2 l=20n

* DIV retimed by the prescaler's edge, high for U = 5, 6, 7 and 0
XR VDD VSS CK Q2 YR swallow_dff

* output stage, repeated in refbuf
No1 DIVB YR VDD VDD pmos_lvt nfin=2 l=20n
No2 DIVB YR VSS VSS nmos_lvt nfin=2 l=20n
No3 DIV DIVB VDD VDD pmos_lvt nfin=4 l=20n
No4 DIV DIVB VSS VSS nmos_lvt nfin=4 l=20n

* wire loads
Cw1 Q0 VSS {cw}
Cw2 Q1 VSS {cw}
Cw3 Q2 VSS {cw}
Cw4 U1 VSS {cw}
Cw5 S1B VSS {cw}
Cw6 S3B VSS {cw}
Cw7 C1B VSS {cw}
Cw8 NC1 VSS {cw}
Cw9 C2 VSS {cw}
Cw10 C3B VSS {cw}
Cw11 NM1 VSS {cw}
Cw12 YR VSS {cw}
Cw13 DIVB VSS {cw}
.ends swallow
