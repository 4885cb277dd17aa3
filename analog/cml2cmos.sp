* cml2cmos: ring swing to a rail-to-rail clock at VDD

.subckt cml2cmos VDD VSS INP INN OUT
* coupling, the inverters bias themselves at their own threshold
CCP INP GP {cvar*20f}
CCN INN GN {cvar*20f}
RFP XP GP {rvar*200k}
RFN XN GN {rvar*200k}

* input inverters
Nip XP GP VDD VDD pmos_slvt nfin=4 l=20n
Nin XP GP VSS VSS nmos_slvt nfin=3 l=20n
Nnp XN GN VDD VDD pmos_slvt nfin=4 l=20n
Nnn XN GN VSS VSS nmos_slvt nfin=3 l=20n

* weak latch holds XP and XN complementary
Nlpp XP XN VDD VDD pmos_slvt nfin=1 l=20n
Nlpn XP XN VSS VSS nmos_slvt nfin=1 l=20n
Nlnp XN XP VDD VDD pmos_slvt nfin=1 l=20n
Nlnn XN XP VSS VSS nmos_slvt nfin=1 l=20n

* output chain from XN, a matching dummy on XP
Nyp Y XN VDD VDD pmos_slvt nfin=4 l=20n
Nyn Y XN VSS VSS nmos_slvt nfin=3 l=20n
Ndp D XP VDD VDD pmos_slvt nfin=4 l=20n
Ndn D XP VSS VSS nmos_slvt nfin=3 l=20n
Nop OUT Y VDD VDD pmos_slvt nfin=12 l=20n
Non OUT Y VSS VSS nmos_slvt nfin=9 l=20n

CGP GP VSS {cw}
CGN GN VSS {cw}
CXP XP VSS {cw}
CXN XN VSS {cw}
CY Y VSS {cw}
CD D VSS {cw}
.ends
