* ldo: ring supply regulator, PMOS pass compensated on chip

.subckt ldo VDD VSS EN VREF VREG

* enable
Nenn ENB EN VSS VSS nmos_lvt nfin=1 l=20n
Nenp ENB EN VDD VDD pmos_lvt nfin=1 l=20n

* bias, about 10 uA
* The current is set from VREF rather than VDD, because ripple on the tails reaches the gate.
Nbref BREF VREF BDEG VSS nmos_slvt nfin=2 l=20n
Rbdeg BDEG VSS {rvar*18k}
Nbpd BREF BREF VDD VDD pmos_lvt nfin=1 l=20n
Nbpm BIAS BREF VDD VDD pmos_lvt nfin=1 l=20n
Nbsw BREF EN VDD VDD pmos_lvt nfin=1 l=20n
Nbdio BIAS BIAS VSS VSS nmos_lvt nfin=1 l=20n
Nboff BIAS ENB VSS VSS nmos_lvt nfin=1 l=20n

* fast path, 1:8 into GATE from both sides
* One side sources into GATE and the other sinks, so that the tail's common-mode ripple cancels.
Nfta FTAIL BIAS VSS VSS nmos_lvt nfin=6 l=20n
Nfa FDA FB FTAIL VSS nmos_slvt nfin=24 l=20n
Nfb FDB VREF FTAIL VSS nmos_slvt nfin=24 l=20n
Nfda FDA FDA VDD VDD pmos_lvt nfin=3 l=20n
Nfdb FDB FDB VDD VDD pmos_lvt nfin=3 l=20n
Nfsrc GATE FDA VDD VDD pmos_lvt nfin=24 l=20n
Nfmo FK FDB VDD VDD pmos_lvt nfin=3 l=20n
Nfkd FK FK FKS VSS nmos_lvt nfin=3 l=20n
Rfkd FKS VSS {rvar*5.33k}
Nfks SINK FK FSS VSS nmos_lvt nfin=24 l=20n
Rfks FSS VSS {rvar*667}

* slow path
* A PMOS pair with an NMOS mirror keeps SLOW referred to ground like the sink it drives. With the
* mirror on VDD, SLOW followed the supply and cost 6 dB of rejection at 1 MHz.
Nsta STAIL BREF VDD VDD pmos_lvt nfin=3 l=20n
Nsa SLOW FB STAIL VDD pmos_slvt nfin=8 l=60n
Nsb SM VREF STAIL VDD pmos_slvt nfin=8 l=60n
Nsmd SM SM VSS VSS nmos_lvt nfin=4 l=80n
Nsmo SLOW SM VSS VSS nmos_lvt nfin=4 l=80n
Cslow SLOW VSS {cvar*1p}
Nss SINK SLOW SDEG VSS nmos_lvt nfin=24 l=20n
Rsdeg SDEG VSS {rvar*100}

* sink cascode
* Both sinks reach GATE through one cascode. GATE moves with VDD, and their own output resistance
* would pass that ripple into the gate current.
Ncas GATE VREF SINK VSS nmos_slvt nfin=64 l=20n

* off while disabled
Ntoff FTAIL ENB VSS VSS nmos_lvt nfin=1 l=20n
Nslo SLOW ENB VSS VSS nmos_lvt nfin=1 l=20n
Ngoff GATE EN VDD VDD pmos_lvt nfin=2 l=20n

* pass device
* The gate hangs on a resistor to VDD, so it follows VDD and stays a low-impedance node, and the
* output pole on Cout is dominant at every load. The fast path moves the gate current at once,
* and the slow path trims its DC level with a zero below the no-load crossover.
Rg VDD GATE {rvar*5k}
* A fixed 60 uA into GATE narrows the range of current that the slow sink must cover.
Nbsrc GATE BREF VDD VDD pmos_lvt nfin=6 l=20n
Npass VREG GATE VDD VDD pmos_lvt nfin=2000 l=20n $ 4 mA at ss, -40 C with 0.115 V across it

* feedback, VREG = 1.49 VREF
* The divider's 400 uA is the minimum load. It keeps the pass device's transconductance, and so
* the no-load crossover, high enough for 20 dB of rejection at ss.
Rtop VREG FB {rvar*453}
Rbot FB VSS {rvar*925}

Cout VREG VSS {cvar*150p}

* wire loads
Cw1 ENB VSS {cw}
Cw2 BREF VSS {cw}
Cw3 BDEG VSS {cw}
Cw4 BIAS VSS {cw}
Cw5 FTAIL VSS {cw}
Cw6 FDA VSS {cw}
Cw7 FDB VSS {cw}
Cw8 FK VSS {cw}
Cw9 FKS VSS {cw}
Cw10 FSS VSS {cw}
Cw11 STAIL VSS {cw}
Cw12 SM VSS {cw}
Cw13 SLOW VSS {cw}
Cw14 SDEG VSS {cw}
Cw15 SINK VSS {cw}
Cw16 GATE VSS {cw}
Cw17 FB VSS {cw}
.ends ldo
