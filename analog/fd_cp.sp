* Frequency-detector pump into VCTRL

.subckt fd_cp VDD VSS UP DN IREF OUT

* input buffers
Nuin UPB UP VSS VSS nmos_lvt nfin=2 l=20n $ the UP switch's gate is about 1.2 fF
Nuip UPB UP VDD VDD pmos_lvt nfin=2 l=20n
Ndin1 DNB DN VSS VSS nmos_lvt nfin=2 l=20n $ first of two, so DN keeps its sense
Ndip1 DNB DN VDD VDD pmos_lvt nfin=2 l=20n
Ndin2 DNS DNB VSS VSS nmos_lvt nfin=4 l=20n $ the DN switch's gate is about 1.3 fF
Ndip2 DNS DNB VDD VDD pmos_lvt nfin=4 l=20n

* bias
* The diodes and sources run at about 1.25 uA a fin, a quarter of the density of a 2-fin diode,
* to lower the sources' saturation voltage. Each side then stays within 10% of its current at
* 0.35 V across the control window at tt (about 20% at ss).
Ndio IREF IREF VSS VSS nmos_lvt nfin=8 l=20n $ sink reference, low density for headroom
Nrep PB IREF VSS VSS nmos_lvt nfin=8 l=20n $ IREF copied 1:1 into the PMOS diode
Npdio PB PB VDD VDD pmos_lvt nfin=8 l=20n $ source reference, same density
Cnb IREF VSS {cvar*1p} $ holds the mirror gates against the switches' kicks
Cpb PB VDD {cvar*1p}

* sources, about 30 times IREF
Nsrc PD PB VDD VDD pmos_lvt nfin=240 l=20n $ 0.31 mA at 0.35 V, tt
Nsnk ND IREF VSS VSS nmos_lvt nfin=244 l=20n $ 30.5:1, so DN equals UP at 0.35 V

* output switches
* The switches sit at the output, so that an idle pump leaves VCTRL on two off devices. Their
* width trades drop against idle leakage, and each gate swings about 1 fC.
Nupsw OUT UPB PD VDD pmos_rvt nfin=40 l=20n $ high threshold, pulse over 7000 times the leakage at ss
Ndnsw OUT DNS ND VSS nmos_rvt nfin=48 l=20n $ high threshold too, wider since the NMOS leaks less

* wire loads
Cw1 UPB VSS {cw}
Cw2 DNB VSS {cw}
Cw3 DNS VSS {cw}
Cw4 PB VSS {cw}
Cw5 PD VSS {cw}
Cw6 ND VSS {cw}
.ends fd_cp
