* Detector's voltage-to-current converter into VCTRL

.subckt pd_vi VDD VSS VDP VDN EN IREF OUT

* bias
Nbin IREF IREF VSS VSS nmos_lvt nfin=8 l=200n
Nbcp VBP IREF VSS VSS nmos_lvt nfin=8 l=200n
Nbdp VBP VBP VDD VDD pmos_lvt nfin=16 l=500n
Nben VBP EN VDD VDD pmos_lvt nfin=1 l=20n
Neip ENB EN VDD VDD pmos_lvt nfin=1 l=20n
Nein ENB EN VSS VSS nmos_lvt nfin=1 l=20n

* input pair
* VDP steers the half that Nno sinks at the output, so REF ahead of FB pushes current into OUT.
Ntl TAIL VBP VDD VDD pmos_lvt nfin=48 l=500n $ low density keeps it saturated at 0.665 V
Nina DA VDN TAIL VDD pmos_lvt nfin=32 l=500n $ area for a 1.6 mV sigma pair offset
Ninb DB VDP TAIL VDD pmos_lvt nfin=32 l=500n
Nlda DA DA VSS VSS nmos_slvt nfin=40 l=1u $ low threshold keeps the pair's drains under its sources
Nldb DB DB VSS VSS nmos_slvt nfin=40 l=1u

* output mirrors
* Long devices at full area because every mirror ratio error lands on VCTRL as a static current.
Ncpa GP DA VSS VSS nmos_slvt nfin=40 l=1u
Npdi GP GP VDD VDD pmos_lvt nfin=48 l=1u
Npo OUT GP VDD VDD pmos_lvt nfin=48 l=1u
Npx OUT VBP VDD VDD pmos_lvt nfin=24 l=2u $ standing excess, so the trim only ever has to sink
Nno OUT DB VSS VSS nmos_slvt nfin=40 l=1u
Ntr OUT VT VSS VSS nmos_lvt nfin=16 l=1u

* replica at zero input
* A copy of half the tail stands for either side at balance. The amplifier below trims the replica
* until its output sits at VCTRL, and the same trim on OUT then cancels the mirrors' error there.
Nrtl GR VBP VDD VDD pmos_lvt nfin=24 l=500n
Nrld GR GR VSS VSS nmos_slvt nfin=40 l=1u
Nrcp GPR GR VSS VSS nmos_slvt nfin=40 l=1u
Nrdi GPR GPR VDD VDD pmos_lvt nfin=48 l=1u
Nrpo X GPR VDD VDD pmos_lvt nfin=48 l=1u
Nrpx X VBP VDD VDD pmos_lvt nfin=24 l=2u
Nrno X GR VSS VSS nmos_slvt nfin=40 l=1u
Nrtr X VT VSS VSS nmos_lvt nfin=16 l=1u

* trim amplifier
* Complementary inputs keep it working from 0.20 to 0.50 V at 0.665 V. The two halves' outputs
* meet on VT, and Cc sets the dominant pole of the trim loop.
Nant NT IREF VSS VSS nmos_lvt nfin=1 l=200n
Nan1 AN1 X NT VSS nmos_slvt nfin=4 l=500n
Nan2 VT OUT NT VSS nmos_slvt nfin=4 l=500n
Nam1 AN1 AN1 VDD VDD pmos_lvt nfin=4 l=500n
Nam2 VT AN1 VDD VDD pmos_lvt nfin=4 l=500n
Napt PT VBP VDD VDD pmos_lvt nfin=2 l=500n
Nap1 AP1 X PT VDD pmos_slvt nfin=4 l=500n
Nap2 VT OUT PT VDD pmos_slvt nfin=4 l=500n
Nbm1 AP1 AP1 VSS VSS nmos_lvt nfin=4 l=500n
Nbm2 VT AP1 VSS VSS nmos_lvt nfin=4 l=500n
Cc VT VSS {cvar*1p}
Nvof VT ENB VSS VSS nmos_lvt nfin=1 l=20n

* wire loads
Cw1 VBP VSS {cw}
Cw2 ENB VSS {cw}
Cw3 TAIL VSS {cw}
Cw4 DA VSS {cw}
Cw5 DB VSS {cw}
Cw6 GP VSS {cw}
Cw7 VT VSS {cw}
Cw8 GR VSS {cw}
Cw9 GPR VSS {cw}
Cw10 X VSS {cw}
Cw11 NT VSS {cw}
Cw12 AN1 VSS {cw}
Cw13 PT VSS {cw}
Cw14 AP1 VSS {cw}
.ends pd_vi
