* vco_gm: control voltage to ring tail current

.subckt vco_gm VREG VSS VCTRL IREF ITAIL
* reference and its 100 kHz filter
Nref IREF IREF VSS VSS nmos_lvt nfin=4 l=40n
RFILT IREF NF {rvar*1.6meg}
CFILT NF VSS {cvar*1p} $ 100 kHz with RFILT, and charged by IREF alone in 35 ns

* fast start
* The filter would take microseconds to charge through RFILT. The PMOS shorts it until START has
* charged from VREG, about 60 ns after the regulator comes up. This relies on the bias being
* enabled before the regulator.
Nstart IREF START NF VREG pmos_slvt nfin=8 l=20n
RSTART VREG START {rvar*1meg}
CSTART START VSS {cvar*200f}

* floor current, 1:5 and then 1:2
Nfloor PD NF VSS VSS nmos_lvt nfin=20 l=40n
Nfd PD PD VREG VREG pmos_lvt nfin=40 l=40n $ lvt, since wide slvt leaks 3 uA into ITAIL at 125 C
Nfo ITAIL PD VREG VREG pmos_lvt nfin=80 l=40n

* transconductor, 1:4
* The source resistor sets the gain and keeps the device working down to 0.2 V. Its drain sits on a
* wide, weakly driven PMOS diode near 0.42 V, so it stays saturated to the top of the window and
* goes into triode above about 0.55 V, which clamps the current when a pump drives VCTRL to a rail.
Ngm PG VCTRL SG VSS nmos_slvt nfin=16 l=40n
RGM SG VSS {rvar*60k}
Ngd PG PG VREG VREG pmos_slvt nfin=24 l=40n
Ngo ITAIL PG VREG VREG pmos_slvt nfin=96 l=40n

CNF NF VSS {cw}
CSTARTW START VSS {cw}
CPD PD VSS {cw}
CPG PG VSS {cw}
CSG SG VSS {cw}
.ends
