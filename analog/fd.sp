* Complementary three-state frequency detector

* Two-input NOR
* Nhold ties the stack node low while A is high. A stack node between two off devices has too
* little leakage at -40 C for ngspice to find the operating point.
.subckt fd_nor2 VDD VSS A B Y
Nna Y A VSS VSS nmos_lvt nfin=2 l=20n
Nnb Y B VSS VSS nmos_lvt nfin=2 l=20n
Npa N1 A VDD VDD pmos_lvt nfin=4 l=20n
Npb Y B N1 VDD pmos_lvt nfin=4 l=20n
Nhold N1 A VSS VSS nmos_lvt nfin=1 l=20n
Cw1 N1 VSS {cw}
.ends fd_nor2

* Static flip-flop set by a rising CK and cleared while RST is high
* Latch A arms while CK is low; latch Q sets when CK rises on an armed A.
.subckt fd_setff VDD VSS CK CKB RST Q QB
Xs1 VDD VSS CK RST S1 fd_nor2
Xab VDD VSS S1 A AB fd_nor2
Xa VDD VSS RST AB A fd_nor2
Xs2 VDD VSS CKB AB S2 fd_nor2
Xqb VDD VSS S2 Q QB fd_nor2
Xq VDD VSS RST QB Q fd_nor2
Cw1 S1 VSS {cw}
Cw2 AB VSS {cw}
Cw3 A VSS {cw}
Cw4 S2 VSS {cw}
.ends fd_setff

* One input: flip-flop of the three-state detector and the filter that passes only long states
.subckt fd_side VDD VSS IN RST ENB Q QB OUT
Nckn CKB IN VSS VSS nmos_lvt nfin=2 l=20n
Nckp CKB IN VDD VDD pmos_lvt nfin=2 l=20n
Xff VDD VSS IN CKB RST Q QB fd_setff

* threshold delay
* Q charges the RC slowly and QB empties it at once, so only a state held longer than about
* 0.7 RC reaches the output, from about 0.3 ns (ff) to 0.8 ns (ss).
Rd Q DLY {rvar*20k}
Cd DLY VSS {cvar*34f}
Nclr DLY QB VSS VSS nmos_lvt nfin=2 l=20n
Ndn DLYB DLY VSS VSS nmos_lvt nfin=2 l=20n
Ndp DLYB DLY VDD VDD pmos_lvt nfin=2 l=20n

* output: Q, held past the threshold, while enabled
Non1 OUT QB VSS VSS nmos_lvt nfin=2 l=20n
Non2 OUT DLYB VSS VSS nmos_lvt nfin=2 l=20n
Non3 OUT ENB VSS VSS nmos_lvt nfin=2 l=20n
Nop1 N1 QB VDD VDD pmos_lvt nfin=6 l=20n
Nop2 N2 DLYB N1 VDD pmos_lvt nfin=6 l=20n
Nop3 OUT ENB N2 VDD pmos_lvt nfin=6 l=20n
Nhold1 N1 QB VSS VSS nmos_lvt nfin=1 l=20n
Nhold2 N2 DLYB VSS VSS nmos_lvt nfin=1 l=20n

Cw1 CKB VSS {cw}
Cw2 DLY VSS {cw}
Cw3 DLYB VSS {cw}
Cw4 N1 VSS {cw}
Cw5 N2 VSS {cw}
.ends fd_side

.subckt fd VDD VSS REF FB EN UP DN
Xref VDD VSS REF RST ENB QU QUB UP fd_side
Xfb VDD VSS FB RST ENB QD QDB DN fd_side

* enable
Nenn ENB EN VSS VSS nmos_lvt nfin=2 l=20n
Nenp ENB EN VDD VDD pmos_lvt nfin=2 l=20n

* reset when both are set, or while disabled
* Three inverters stretch RST so that both latches of each flip-flop clear before it ends.
Xboth VDD VSS QUB QDB BOTH fd_nor2
Xclr VDD VSS BOTH ENB RSTB fd_nor2
Nr1n RST1 RSTB VSS VSS nmos_lvt nfin=2 l=20n
Nr1p RST1 RSTB VDD VDD pmos_lvt nfin=2 l=20n
Nr2n RST2 RST1 VSS VSS nmos_lvt nfin=2 l=20n
Nr2p RST2 RST1 VDD VDD pmos_lvt nfin=2 l=20n
Nr3n RST RST2 VSS VSS nmos_lvt nfin=2 l=20n
Nr3p RST RST2 VDD VDD pmos_lvt nfin=2 l=20n

Cw1 ENB VSS {cw}
Cw2 QU VSS {cw}
Cw3 QUB VSS {cw}
Cw4 QD VSS {cw}
Cw5 QDB VSS {cw}
Cw6 BOTH VSS {cw}
Cw7 RSTB VSS {cw}
Cw8 RST1 VSS {cw}
Cw9 RST2 VSS {cw}
Cw10 RST VSS {cw}
.ends fd
