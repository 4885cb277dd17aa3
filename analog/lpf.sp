* Loop filter with preset buffer

.subckt lpf VDD VSS VCTRL VC1 PRE VPRE

* filter
R1 VCTRL VC1 {rvar*630}
C1 VC1 VSS {cvar*127p}
C2 VCTRL VSS {cvar*4p}

* preset control
Nprei PREB PRE VSS VSS nmos_lvt nfin=2 l=20n
Nprep PREB PRE VDD VDD pmos_lvt nfin=2 l=20n

* buffer bias, off while PRE is low
Nbsw BTOP PREB VDD VDD pmos_lvt nfin=4 l=20n
Rb BTOP BIAS {rvar*20k}
Nbdio BIAS BIAS VSS VSS nmos_lvt nfin=2 l=20n
Nboff BIAS PREB VSS VSS nmos_lvt nfin=1 l=20n

* buffer input
* The RC keeps the input pair's gate kick off the weak VPRE node.
Rin VPRE VIN {rvar*10k}
Cin VIN VSS {cvar*1p}

* buffer: follower from VPRE, sensing VC1 behind the switch
Ntail TAIL BIAS VSS VSS nmos_lvt nfin=300 l=20n $ about 0.9 mA, so C1 reaches VPRE within about 60 ns at tt
Ninp MIR VIN TAIL VSS nmos_slvt nfin=300 l=20n $ low threshold keeps the tail above 0.1 V
Ninn BUF VC1 TAIL VSS nmos_slvt nfin=300 l=20n
Nmird MIR MIR VDD VDD pmos_lvt nfin=480 l=80n $ long for gain
Nmiro BUF MIR VDD VDD pmos_lvt nfin=480 l=80n
Nmiroff MIR PRE VDD VDD pmos_lvt nfin=2 l=20n

* preset switch
* With PRE low the buffer side is held at VDD, so the switch sees a negative gate-source voltage
* from VC1 and its leakage stays small over the whole control window.
Nsw BUF PRE VC1 VSS nmos_lvt nfin=240 l=20n $ passes 1 mA with 0.3 V of gate drive at ss
Nclamp BUF PRE VDD VDD pmos_lvt nfin=2 l=20n

* wire loads
Cw1 PREB VSS {cw}
Cw2 BTOP VSS {cw}
Cw3 BIAS VSS {cw}
Cw4 TAIL VSS {cw}
Cw5 MIR VSS {cw}
Cw6 BUF VSS {cw}
Cw7 VIN VSS {cw}
.ends lpf
