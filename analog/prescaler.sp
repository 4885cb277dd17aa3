* 2/3 dual-modulus prescaler and count clock, TSPC

* TSPC flip-flop, inverting: Y takes the complement of D at the rising edge of CK
* The last stage's clocked NMOS sits next to Y, so that Y, which floats while CK is low, does not
* share charge with N3 when B precharges.
.subckt prescaler_dff VDD VSS CK D Y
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
.ends prescaler_dff

* TSPC toggle stage with reset
* RST pulls Y low while CK is held low, when the last stage is off, so the pull-down never fights
* and every node of the stopped stage is driven.
.subckt prescaler_tff VDD VSS CK RST Y
Nt1 P1 Y VDD VDD pmos_lvt nfin=2 l=20n
Nt2 A CK P1 VDD pmos_lvt nfin=2 l=20n
Nt3 A Y VSS VSS nmos_lvt nfin=1 l=20n
Nt4 B CK VDD VDD pmos_lvt nfin=1 l=20n
Nt5 B A N2 VSS nmos_lvt nfin=2 l=20n
Nt6 N2 CK VSS VSS nmos_lvt nfin=2 l=20n
Nt7 Y B VDD VDD pmos_lvt nfin=2 l=20n
Nt8 Y CK N3 VSS nmos_lvt nfin=2 l=20n
Nt9 N3 B VSS VSS nmos_lvt nfin=2 l=20n
Nt10 Y RST VSS VSS nmos_lvt nfin=1 l=20n
Cw1 P1 VSS {cw}
Cw2 A VSS {cw}
Cw3 B VSS {cw}
Cw4 N2 VSS {cw}
Cw5 N3 VSS {cw}
.ends prescaler_tff

.subckt prescaler VDD VSS CK MC CNTEN OUT CNTCLK

* modulus flop A
* Its first stage is an AOI gate, so YA' = not (YA or (MC and not YB)), and while MC is high the
* state (0,1) is inserted after (0,0) to make a cycle of three. The clocked PMOS sits next to AA
* so that the gate's stack cannot share charge into AA while CK is high.
Na1 PA1 YA VDD VDD pmos_lvt nfin=2 l=20n
Na2 PA2 MC PA1 VDD pmos_lvt nfin=2 l=20n
Na3 PA2 YBB PA1 VDD pmos_lvt nfin=2 l=20n
Na4 AA CK PA2 VDD pmos_lvt nfin=2 l=20n
Na5 AA YA VSS VSS nmos_lvt nfin=1 l=20n
Na6 AA MC NA1 VSS nmos_lvt nfin=1 l=20n
Na7 NA1 YBB VSS VSS nmos_lvt nfin=1 l=20n
Na8 BA CK VDD VDD pmos_lvt nfin=1 l=20n
Na9 BA AA NA2 VSS nmos_lvt nfin=2 l=20n
Na10 NA2 CK VSS VSS nmos_lvt nfin=2 l=20n
Na11 YA BA VDD VDD pmos_lvt nfin=2 l=20n
Na12 YA CK NA3 VSS nmos_lvt nfin=2 l=20n
Na13 NA3 BA VSS VSS nmos_lvt nfin=2 l=20n

* flop B and its complement
XB VDD VSS CK YA YB prescaler_dff
Nb1 YBB YB VDD VDD pmos_lvt nfin=1 l=20n
Nb2 YBB YB VSS VSS nmos_lvt nfin=1 l=20n

* output buffer
No1 OUTB YA VDD VDD pmos_lvt nfin=2 l=20n
No2 OUTB YA VSS VSS nmos_lvt nfin=2 l=20n
No3 OUT OUTB VDD VDD pmos_lvt nfin=4 l=20n $ drives the swallow counter's four clocked stages
No4 OUT OUTB VSS VSS nmos_lvt nfin=4 l=20n

* count clock gate
Ng1 CKGB CK VDD VDD pmos_lvt nfin=1 l=20n
Ng2 CKGB CNTEN VDD VDD pmos_lvt nfin=1 l=20n
Ng3 CKGB CK NG1 VSS nmos_lvt nfin=2 l=20n
Ng4 NG1 CNTEN VSS VSS nmos_lvt nfin=2 l=20n
Ng5 CKG CKGB VDD VDD pmos_lvt nfin=2 l=20n
Ng6 CKG CKGB VSS VSS nmos_lvt nfin=2 l=20n
Ne1 ENB CNTEN VDD VDD pmos_lvt nfin=1 l=20n
Ne2 ENB CNTEN VSS VSS nmos_lvt nfin=1 l=20n

* CK/4 from the prescaler's input, whatever MC does
XT1 VDD VSS CKG ENB Y1 prescaler_tff
XT2 VDD VSS Y1 ENB Y2 prescaler_tff
Nc1 CNTB Y2 VDD VDD pmos_lvt nfin=1 l=20n
Nc2 CNTB Y2 VSS VSS nmos_lvt nfin=1 l=20n
Nc3 CNTCLK CNTB VDD VDD pmos_lvt nfin=2 l=20n
Nc4 CNTCLK CNTB VSS VSS nmos_lvt nfin=2 l=20n

* wire loads
Cw1 PA1 VSS {cw}
Cw2 PA2 VSS {cw}
Cw3 AA VSS {cw}
Cw4 NA1 VSS {cw}
Cw5 BA VSS {cw}
Cw6 NA2 VSS {cw}
Cw7 YA VSS {cw}
Cw8 NA3 VSS {cw}
Cw9 YB VSS {cw}
Cw10 YBB VSS {cw}
Cw11 OUTB VSS {cw}
Cw12 CKGB VSS {cw}
Cw13 NG1 VSS {cw}
Cw14 CKG VSS {cw}
Cw15 ENB VSS {cw}
Cw16 Y1 VSS {cw}
Cw17 Y2 VSS {cw}
Cw18 CNTB VSS {cw}
.ends prescaler
