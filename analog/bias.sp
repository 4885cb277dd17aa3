* Beta-multiplier bias with reference currents, regulator reference and preset voltage

.subckt bias VDD VSS EN IREF0 IREF1 IREF2 IREF3 VREF VPRE

* enable
Nenn ENB EN VSS VSS nmos_lvt nfin=1 l=20n
Nenp ENB EN VDD VDD pmos_lvt nfin=1 l=20n
Npgoff PG EN VDD VDD pmos_lvt nfin=1 l=20n
Nngoff NG ENB VSS VSS nmos_lvt nfin=1 l=20n
Nsuoff SU ENB VSS VSS nmos_lvt nfin=1 l=20n
Nvgoff VG ENB VSS VSS nmos_lvt nfin=1 l=20n

* core, about 10 uA a branch
Nn1 NG NG VSS VSS nmos_lvt nfin=1 l=60n
Nn2 PG NG NS VSS nmos_lvt nfin=8 l=60n
R1 NS VSS {rvar*14k}
Np1 NG PG VDD VDD pmos_lvt nfin=2 l=60n $ 60 nm puts the core current where it drifts least with temperature
Np2 PG PG VDD VDD pmos_lvt nfin=2 l=60n

* start-up
* SU rises while NG sits near zero and pulls PG down until the core carries current. The long,
* weak pull-up puts the inverter threshold well below NG in operation.
Nsup SU NG SUP VDD pmos_rvt nfin=1 l=200n
Nsuen SUP ENB VDD VDD pmos_lvt nfin=1 l=20n
Nsun SU NG VSS VSS nmos_lvt nfin=2 l=20n
Nsu PG SU VSS VSS nmos_lvt nfin=1 l=20n

* reference currents, 10 uA each
Nout0 IREF0 PG VDD VDD pmos_lvt nfin=2 l=60n
Nout1 IREF1 PG VDD VDD pmos_lvt nfin=2 l=60n
Nout2 IREF2 PG VDD VDD pmos_lvt nfin=2 l=60n
Nout3 IREF3 PG VDD VDD pmos_lvt nfin=2 l=60n

* reference voltage: diode voltage plus a resistor ratio of the core's PTAT voltage
* VG sits near 0.37 V and not at the regulator's 0.55 V, so that its PMOS source keeps 0.3 V of
* drain headroom at 0.665 V. The regulator scales it up by a resistor ratio.
Nrefp VG PG VDD VDD pmos_lvt nfin=2 l=60n
R2 VG VD {rvar*4k}
Nrefd VD VD VSS VSS nmos_lvt nfin=2 l=20n

* VREF filter, bypassed for about 140 ns after EN
* The core passes about a quarter of the supply ripple to VG, so VREF is filtered at 80 kHz. The
* bypass lets VREF settle within the start-up budget.
Rf VG VREF {rvar*4meg}
Cf VREF VSS {cvar*0.5p}
Rt EN ENT {rvar*2meg}
Ct ENT VSS {cvar*100f}
Ntn ENTB ENT VSS VSS nmos_lvt nfin=1 l=20n
Ntp ENTB ENT VDD VDD pmos_lvt nfin=1 l=20n
Nfa FASTB EN NF VSS nmos_lvt nfin=1 l=20n
Nfb NF ENTB VSS VSS nmos_lvt nfin=1 l=20n
Nfc FASTB EN VDD VDD pmos_lvt nfin=1 l=20n
Nfd FASTB ENTB VDD VDD pmos_lvt nfin=1 l=20n
Nfe FAST FASTB VSS VSS nmos_lvt nfin=1 l=20n
Nff FAST FASTB VDD VDD pmos_lvt nfin=1 l=20n
Nbyn VG FAST VREF VSS nmos_rvt nfin=2 l=20n
Nbyp VG FASTB VREF VDD pmos_rvt nfin=2 l=20n

* VPRE
Ra VG VPRE {rvar*50k}
Cp VPRE VSS {cvar*0.2p}

* wire loads
Cw1 ENB VSS {cw}
Cw2 PG VSS {cw}
Cw3 NG VSS {cw}
Cw4 NS VSS {cw}
Cw5 SU VSS {cw}
Cw6 SUP VSS {cw}
Cw7 VG VSS {cw}
Cw8 VD VSS {cw}
Cw9 ENT VSS {cw}
Cw10 ENTB VSS {cw}
Cw11 FASTB VSS {cw}
Cw12 NF VSS {cw}
Cw13 FAST VSS {cw}
.ends bias
