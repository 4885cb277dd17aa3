* Differential sampling phase detector

.subckt pd VDD VSS REF FB EN IREF VDP VDN

* bias
Nbin IREF IREF VSS VSS nmos_lvt nfin=8 l=200n
Nbcp VBP IREF VSS VSS nmos_lvt nfin=8 l=200n
Nbdp VBP VBP VDD VDD pmos_lvt nfin=4 l=200n
Cbp VBP VDD {cvar*2p} $ holds the gate while the sources' switches kick it

* enable
* EN only keeps the latches from arming, so the bias is settled long before the first charge.
Neip ENB EN VDD VDD pmos_lvt nfin=1 l=20n
Nein ENB EN VSS VSS nmos_lvt nfin=1 l=20n

* REF latch
* A is armed while REF is low and EN is high. REF rising pulls SR low, which starts the charge,
* and the common reset RST ends it. SR then stays high until REF has been low again.
Nrpe RAE ENB VDD VDD pmos_lvt nfin=2 l=20n
Nrpa RA REF RAE VDD pmos_lvt nfin=2 l=20n
Nrna RA RST VSS VSS nmos_lvt nfin=8 l=20n
Nrnd RA ENB VSS VSS nmos_lvt nfin=1 l=20n
Nrpb SR RA VDD VDD pmos_lvt nfin=8 l=20n $ a fast edge keeps the switch threshold out of the timing
Nrn1 SR REF RM VSS nmos_lvt nfin=16 l=40n $ its threshold sets the edge time, so sized for matching
Nrn2 RM RA VSS VSS nmos_lvt nfin=16 l=40n
Nrlk SR VDD VDD VDD pmos_slvt nfin=4 l=20n $ off; its leakage sets SR high at power-up

* FB latch
Nfpe FAE ENB VDD VDD pmos_lvt nfin=2 l=20n
Nfpa FA FB FAE VDD pmos_lvt nfin=2 l=20n
Nfna FA RST VSS VSS nmos_lvt nfin=8 l=20n
Nfnd FA ENB VSS VSS nmos_lvt nfin=1 l=20n
Nfpb SF FA VDD VDD pmos_lvt nfin=8 l=20n
Nfn1 SF FB FM VSS nmos_lvt nfin=16 l=40n
Nfn2 FM FA VSS VSS nmos_lvt nfin=16 l=40n
Nflk SF VDD VDD VDD pmos_slvt nfin=4 l=20n

* idle reset
* SR and SF are only held by charge while their latch is armed and its input is low, which left
* the whole loop without an operating point at ff. These stacks set both high while REF and FB
* are both low, which in lock is only after the reset.
Nrk1 RK FB VDD VDD pmos_lvt nfin=1 l=40n $ weak, so the input's edge wins within a few ps
Nrk2 SR REF RK VDD pmos_lvt nfin=1 l=40n $ own input next to SR, so its edge cuts the path
Nfk1 FK REF VDD VDD pmos_lvt nfin=1 l=40n $ mirror of the REF side, so no offset
Nfk2 SF FB FK VDD pmos_lvt nfin=1 l=40n

* common reset
* Both currents run for the same five gate delays after the later edge, so no phase error is too
* small to charge the capacitors, and both switches are fully on before the reset arrives.
Nrsp1 RS1 SR VDD VDD pmos_lvt nfin=2 l=20n
Nrsp2 RSN SF RS1 VDD pmos_lvt nfin=2 l=20n
Nrsn1 RSN SR VSS VSS nmos_lvt nfin=1 l=20n
Nrsn2 RSN SF VSS VSS nmos_lvt nfin=1 l=20n
Nrip1 RSD RSN VDD VDD pmos_lvt nfin=1 l=20n
Nrin1 RSD RSN VSS VSS nmos_lvt nfin=1 l=20n
Nrip2 RSE RSD VDD VDD pmos_lvt nfin=1 l=20n
Nrin2 RSE RSD VSS VSS nmos_lvt nfin=1 l=20n
Nrip3 RSF RSE VDD VDD pmos_lvt nfin=1 l=20n
Nrin3 RSF RSE VSS VSS nmos_lvt nfin=1 l=20n
Nrip4 RST RSF VDD VDD pmos_lvt nfin=2 l=20n
Nrin4 RST RSF VSS VSS nmos_lvt nfin=2 l=20n

* charging currents
Nrsw RCS SR VDD VDD pmos_lvt nfin=32 l=20n
Nrsc CR VBP RCS VDD pmos_lvt nfin=176 l=200n $ long for matching; the overlap charges both sides
Nfsw FCS SF VDD VDD pmos_lvt nfin=32 l=20n
Nfsc CF VBP FCS VDD pmos_lvt nfin=176 l=200n

* sampling capacitors, cleared while their own input is low
Cr CR VSS {cvar*160f} $ seven times the converter's input, for under 15% memory at ff
Cf CF VSS {cvar*160f}
Nrip REFB REF VDD VDD pmos_lvt nfin=1 l=20n
Nrin REFB REF VSS VSS nmos_lvt nfin=1 l=20n
Nfip FBB FB VDD VDD pmos_lvt nfin=1 l=20n
Nfin FBB FB VSS VSS nmos_lvt nfin=1 l=20n
Nrcl CR REFB VSS VSS nmos_lvt nfin=6 l=20n
Nfcl CF FBB VSS VSS nmos_lvt nfin=6 l=20n

* transfer while both inputs are high
* Series switches gated by the inputs themselves open at the first falling edge, before either
* capacitor is cleared, so no gate delay eats into the sample. Both stacks put FB next to the
* output, so whichever input falls first opens the same switch on each side.
Nrt1 CR REF RT VSS nmos_lvt nfin=2 l=20n
Nrt2 RT FB VDP VSS nmos_lvt nfin=2 l=20n
Nft1 CF REF FT VSS nmos_lvt nfin=2 l=20n
Nft2 FT FB VDN VSS nmos_lvt nfin=2 l=20n

* wire loads
Cw1 VBP VSS {cw}
Cw2 RA VSS {cw}
Cw3 SR VSS {cw}
Cw4 RM VSS {cw}
Cw5 FA VSS {cw}
Cw6 SF VSS {cw}
Cw7 FM VSS {cw}
Cw8 RS1 VSS {cw}
Cw9 RSN VSS {cw}
Cw10 RSD VSS {cw}
Cw11 RSE VSS {cw}
Cw12 RSF VSS {cw}
Cw13 RST VSS {cw}
Cw14 RCS VSS {cw}
Cw15 FCS VSS {cw}
Cw16 CR VSS {cw}
Cw17 CF VSS {cw}
Cw18 REFB VSS {cw}
Cw19 FBB VSS {cw}
Cw20 RT VSS {cw}
Cw21 FT VSS {cw}
Cw22 ENB VSS {cw}
Cw23 RAE VSS {cw}
Cw24 FAE VSS {cw}
Cw25 RK VSS {cw}
Cw26 FK VSS {cw}
.ends pd
