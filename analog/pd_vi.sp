* Detector's voltage-to-current converter into VCTRL

.subckt pd_vi VDD VSS VDP VDN EN IREF OUT

* bias
Nbin IREF IREF VSS VSS nmos_lvt nfin=8 l=200n
Nbcp VBP IREF VSS VSS nmos_lvt nfin=8 l=200n
Nbdp VBP VBP VDD VDD pmos_lvt nfin=38 l=500n

* inputs held at VSS while disabled
* The bias and the trim below run whenever IREF flows, and EN only releases the inputs, so the
* output sits at its trimmed zero when the loop is enabled.
Neip ENB EN VDD VDD pmos_lvt nfin=1 l=20n
Nein ENB EN VSS VSS nmos_lvt nfin=1 l=20n
Nhdp VDP ENB VSS VSS nmos_lvt nfin=1 l=20n
Nhdn VDN ENB VSS VSS nmos_lvt nfin=1 l=20n

* input pair
* VDP steers the half that Nno sinks at the output, so REF ahead of FB pushes current into OUT.
* The pair is rvt because its gates sit near 70 mV and its drains near 0.31 V at ss. An lvt pair
* was partly in triode there, which halved its gain and made it grow with the signal.
Ntl TAIL VBP VDD VDD pmos_lvt nfin=96 l=500n $ 25 uA at low density, saturated at 0.665 V
Nina DA VDN TAIL VDD pmos_rvt nfin=32 l=500n $ area for a 1.6 mV sigma pair offset
Ninb DB VDP TAIL VDD pmos_rvt nfin=32 l=500n
Nlda DA DA VSS VSS nmos_slvt nfin=40 l=1u $ low threshold keeps the pair's drains under its sources
Nldb DB DB VSS VSS nmos_slvt nfin=40 l=1u

* output mirrors
* Long devices at full area because every mirror ratio error lands on VCTRL as a static current.
Ncpa GP DA VSS VSS nmos_slvt nfin=40 l=1u
Npdi GP GP VDD VDD pmos_lvt nfin=48 l=1u
Npo OUT GP VDD VDD pmos_lvt nfin=48 l=1u
Ntp OUT VT VDD VDD pmos_lvt nfin=16 l=1u $ falls as Ntr rises, so the trim covers both signs
Nno OUT DB VSS VSS nmos_slvt nfin=40 l=1u
Ntr OUT VT VSS VSS nmos_lvt nfin=16 l=1u

* replica at zero input
* A copy of half the tail stands for either side at balance. The amplifier below trims the replica
* until its output sits at VCTRL, and the same trim on OUT then cancels the mirrors' error there.
* Nrin stands in for an input device, with its gate at VSS instead of the held common mode (about
* 70 mV), so the replica's tail sees nearly the main tail's headroom.
Nrtl RT VBP VDD VDD pmos_lvt nfin=48 l=500n
Nrin GR VSS RT VDD pmos_rvt nfin=32 l=500n
Nrld GR GR VSS VSS nmos_slvt nfin=40 l=1u
Nrcp GPR GR VSS VSS nmos_slvt nfin=40 l=1u
Nrdi GPR GPR VDD VDD pmos_lvt nfin=48 l=1u
Nrpo X GPR VDD VDD pmos_lvt nfin=48 l=1u
Nrtp X VT VDD VDD pmos_lvt nfin=16 l=1u
Nrno X GR VSS VSS nmos_slvt nfin=40 l=1u
Nrtr X VT VSS VSS nmos_lvt nfin=16 l=1u

* trim amplifier
* Complementary inputs keep it working from 0.20 to 0.50 V at 0.665 V. The two halves' outputs
* meet on VT, and Cc sets the dominant pole of the trim loop. The inputs are rvt and lvt instead
* of slvt, which moves NT down and PT up. With slvt inputs VT could swing only about 70 mV at ss,
* and the trim ran out at both ends of the window.
Nant NT IREF VSS VSS nmos_lvt nfin=1 l=200n
Nan1 AN1 X NT VSS nmos_rvt nfin=4 l=500n
Nan2 VT OUT NT VSS nmos_rvt nfin=4 l=500n
Nam1 AN1 AN1 VDD VDD pmos_lvt nfin=4 l=500n
Nam2 VT AN1 VDD VDD pmos_lvt nfin=4 l=500n
Napt PT VBP VDD VDD pmos_lvt nfin=5 l=500n
Nap1 AP1 X PT VDD pmos_lvt nfin=4 l=500n
Nap2 VT OUT PT VDD pmos_lvt nfin=4 l=500n
Nbm1 AP1 AP1 VSS VSS nmos_lvt nfin=4 l=500n
Nbm2 VT AP1 VSS VSS nmos_lvt nfin=4 l=500n
Cc VT VSS {cvar*1p}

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
Cw15 RT VSS {cw}
.ends pd_vi
