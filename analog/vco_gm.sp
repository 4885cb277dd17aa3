* vco_gm: control voltage to ring tail current, floor referenced to a switched capacitor

.subckt vco_gm VDD VREG VSS VCTRL IREF VREF REF ITAIL

* clock phases from REF
* A connects the sampling capacitor to X while REF is high, B grounds it while REF is low. The
* cross-coupled NORs keep the two apart, so X is never shorted to ground.
Nrbp RB REF VDD VDD pmos_lvt nfin=1 l=20n
Nrbn RB REF VSS VSS nmos_lvt nfin=1 l=20n
Napa NA1 RB VDD VDD pmos_lvt nfin=2 l=20n
Napb A B NA1 VDD pmos_lvt nfin=2 l=20n
Nana A RB VSS VSS nmos_lvt nfin=1 l=20n
Nanb A B VSS VSS nmos_lvt nfin=1 l=20n
Nbpa NB1 REF VDD VDD pmos_lvt nfin=2 l=20n
Nbpb B A NB1 VDD pmos_lvt nfin=2 l=20n
Nbna B REF VSS VSS nmos_lvt nfin=1 l=20n
Nbnb B A VSS VSS nmos_lvt nfin=1 l=20n
Nabp AB A VDD VDD pmos_lvt nfin=1 l=20n
Nabn AB A VSS VSS nmos_lvt nfin=1 l=20n

* switched-capacitor resistor, X to ground at 250 MHz
Nsxn X A CT VSS nmos_lvt nfin=2 l=20n
Nsxp X AB CT VDD pmos_lvt nfin=2 l=20n
Nsg CT B VSS VSS nmos_lvt nfin=2 l=20n
CSC CT VSS {cvar*108f} $ 10 uA at VREF = 0.37 V and 250 MHz

* servo, holds X at VREF
* The amplifier and the source into X form a two-stage loop with Miller compensation across the
* second stage. It crosses over near 10 MHz, well below the 250 MHz sampling rate.
Nib IREF IREF VSS VSS nmos_lvt nfin=4 l=40n
Not OT IREF VSS VSS nmos_lvt nfin=1 l=40n $ a quarter of IREF, so the first stage is the slow one
Noa OD X OT VSS nmos_slvt nfin=4 l=40n
Nob G VREF OT VSS nmos_slvt nfin=4 l=40n
Npa OD OD VDD VDD pmos_lvt nfin=2 l=40n
Npb G OD VDD VDD pmos_lvt nfin=2 l=40n
Nsrc X G VDD VDD pmos_lvt nfin=4 l=40n
CM G X {cvar*0.6p}
CX X VSS {cvar*2p} $ holds the ripple on X near 15 mV

* capacitance-referenced current, 1:1
Nsrco FREF G VDD VDD pmos_lvt nfin=4 l=40n
Nref FREF FREF VSS VSS nmos_lvt nfin=4 l=40n

* 100 kHz filter
RFILT FREF NF {rvar*1.6meg}
CFILT NF VSS {cvar*1p}

* fast start
* The filter would take microseconds to charge through RFILT. The PMOS shorts it until START has
* charged from VREG, about 90 ns after the regulator comes up, by which time the servo has settled.
Nstart FREF START NF VREG pmos_slvt nfin=8 l=20n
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

* dummy tail, draws the complement of the transconductor's current from VREG
* A quarter of the floor reference less a quarter of the transconductor's current flows in Ndy,
* and Ndummy repeats it at the ring's own gain from tail to VREG current. The regulator then sees
* a load that stays put as VCTRL moves, so VREG does not follow the tuning.
Npcopy CD PG VREG VREG pmos_slvt nfin=6 l=40n
Ncd CD CD VSS VSS nmos_lvt nfin=2 l=40n
Nsub Y CD VSS VSS nmos_lvt nfin=2 l=40n
Npi0 Y PD VREG VREG pmos_lvt nfin=2 l=40n $ twice the largest share the transconductor can take
Ndy Y Y VSS VSS nmos_lvt nfin=2 l=40n
Ndummy VREG Y VSS VSS nmos_lvt nfin=330 l=40n $ cancels 0.57 mA/V of ring current at tt, 125 C

* wire loads
CRB RB VSS {cw}
CNA1 NA1 VSS {cw}
CA A VSS {cw}
CNB1 NB1 VSS {cw}
CB B VSS {cw}
CAB AB VSS {cw}
CCT CT VSS {cw}
CXW X VSS {cw}
COT OT VSS {cw}
COD OD VSS {cw}
CG G VSS {cw}
CFREF FREF VSS {cw}
CNF NF VSS {cw}
CSTARTW START VSS {cw}
CPD PD VSS {cw}
CPG PG VSS {cw}
CSG SG VSS {cw}
CCD CD VSS {cw}
CY Y VSS {cw}
.ends
