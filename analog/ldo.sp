* Ring supply regulator, PMOS pass

.subckt ldo VDD VSS EN VREF VREG

* enable
Nenn ENB EN VSS VSS nmos_lvt nfin=1 l=20n
Nenp ENB EN VDD VDD pmos_lvt nfin=1 l=20n

* amplifier bias, 10 uA mirrored four times into the tail
Nbsw BTOP ENB VDD VDD pmos_lvt nfin=1 l=20n
Rb BTOP BIAS {rvar*40k}
Nbdio BIAS BIAS VSS VSS nmos_lvt nfin=1 l=20n
Nboff BIAS ENB VSS VSS nmos_lvt nfin=1 l=20n
Ntoff TAIL ENB VSS VSS nmos_lvt nfin=1 l=20n

* error amplifier
Ntail TAIL BIAS VSS VSS nmos_lvt nfin=4 l=20n
Ninf MIR FB TAIL VSS nmos_slvt nfin=32 l=60n $ low threshold keeps the tail in saturation with inputs at 0.37 V
Ninr GATE VREF TAIL VSS nmos_slvt nfin=32 l=60n
Nmird MIR MIR VDD VDD pmos_lvt nfin=8 l=80n $ long for gain
Nmiro GATE MIR VDD VDD pmos_lvt nfin=8 l=80n

* pass device, off while disabled
Npass VREG GATE VDD VDD pmos_rvt nfin=4000 l=20n $ high threshold keeps its leakage at 125 C under the divider current
Ngoff GATE EN VDD VDD pmos_lvt nfin=2 l=20n

* feedback, VREG = 1.49 VREF
* The divider's 90 uA keeps the pass device's gate within the amplifier's swing at 125 C, so
* VREG holds with no load.
Rtop VREG FB {rvar*1.96k}
Rbot FB VSS {rvar*4k}

* output capacitor
* The series resistance puts a zero near the loop's crossover to keep its phase margin at full load.
Cout VREG NESR {cvar*4n}
Resr NESR VSS {rvar*1}
Chf VREG VSS {cvar*50p}

* wire loads
Cw1 ENB VSS {cw}
Cw2 BTOP VSS {cw}
Cw3 BIAS VSS {cw}
Cw4 TAIL VSS {cw}
Cw5 MIR VSS {cw}
Cw6 GATE VSS {cw}
Cw7 FB VSS {cw}
Cw8 NESR VSS {cw}
.ends ldo
