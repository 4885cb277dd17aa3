* Frequency-detector pump into C1

.subckt fd_cp VDD VSS UP DN IREF OUT

* input buffers
Nuin UPB UP VSS VSS nmos_lvt nfin=2 l=20n
Nuip UPB UP VDD VDD pmos_lvt nfin=2 l=20n
Ndin1 DNB DN VSS VSS nmos_lvt nfin=2 l=20n
Ndip1 DNB DN VDD VDD pmos_lvt nfin=2 l=20n
Ndin2 DNS DNB VSS VSS nmos_lvt nfin=4 l=20n
Ndip2 DNS DNB VDD VDD pmos_lvt nfin=4 l=20n

* bias
Ndio IREF IREF VSS VSS nmos_lvt nfin=2 l=20n
Nrep PB IREF VSS VSS nmos_lvt nfin=2 l=20n
Npdio PB PB VDD VDD pmos_lvt nfin=2 l=20n
Cnb IREF VSS {cvar*1p}
Cpb PB VDD {cvar*1p}

* sources, about 240 times the reference
Nsrc PD PB VDD VDD pmos_lvt nfin=600 l=20n $ ratio above 240 makes up for the short drain headroom
Nsnk ND IREF VSS VSS nmos_lvt nfin=520 l=20n

* output switches
* The switches sit at the output, so that an idle pump leaves VC1 on two off devices. High
* threshold keeps their leakage under 1/4000 of the pulse current at 125 C.
Nupsw OUT UPB PD VDD pmos_rvt nfin=200 l=20n
Ndnsw OUT DNS ND VSS nmos_rvt nfin=200 l=20n

* wire loads
Cw1 UPB VSS {cw}
Cw2 DNB VSS {cw}
Cw3 DNS VSS {cw}
Cw4 PB VSS {cw}
Cw5 PD VSS {cw}
Cw6 ND VSS {cw}
.ends fd_cp
