* Reference buffer, a copy of the divider's retiming path

.subckt refbuf VDD VSS IN OUT

* retiming flop's evaluate path
* These are the last two stages of the TSPC flop that retimes DIV, so REF rises through the same
* stacks as DIV does. Its data gate and its last clocked gate are tied high, which lets the copy
* fall again without a clock.
Nr1 RB IN VDD VDD pmos_lvt nfin=1 l=20n
Nr2 RB VDD NR1 VSS nmos_lvt nfin=2 l=20n
Nr3 NR1 IN VSS VSS nmos_lvt nfin=2 l=20n
Nr4 RY RB VDD VDD pmos_lvt nfin=2 l=20n
Nr5 RY VDD NR2 VSS nmos_lvt nfin=2 l=20n
Nr6 NR2 RB VSS VSS nmos_lvt nfin=2 l=20n

* output stage, as in swallow
No1 OUTB RY VDD VDD pmos_lvt nfin=2 l=20n
No2 OUTB RY VSS VSS nmos_lvt nfin=2 l=20n
No3 OUT OUTB VDD VDD pmos_lvt nfin=4 l=20n
No4 OUT OUTB VSS VSS nmos_lvt nfin=4 l=20n

* wire loads
Cw1 RB VSS {cw}
Cw2 NR1 VSS {cw}
Cw3 RY VSS {cw}
Cw4 NR2 VSS {cw}
Cw5 OUTB VSS {cw}
.ends refbuf
