* Oranis-Ring core: every analog block of the loop, connected

.subckt pll_core VDD VSS REFIN EN_BIAS EN_REG PRE EN_PD EN_FD CNTEN
+ BAND4 BAND3 BAND2 BAND1 BAND0 S3 S2 S1 S0 CLKOUT CNTCLK VCTRL VC1 REF DIV VREG UP DN

* bias and ring supply
Xbias VDD VSS EN_BIAS IREF0 IREF1 IREF2 IREF3 VREF VPRE bias
Xldo VDD VSS EN_REG VREF VREG ldo

* oscillator
Xgm VDD VREG VSS VCTRL IREF0 VREF REF ITAIL vco_gm
Xring VREG VSS ITAIL BAND4 BAND3 BAND2 BAND1 BAND0 OUTP OUTN ring
Xbufout VDD VSS OUTP OUTN CLKOUT cml2cmos
Xbufdiv VDD VSS OUTP OUTN CKDIV cml2cmos

* divider
Xpre VDD VSS CKDIV MC CNTEN PSOUT CNTCLK prescaler
Xswallow VDD VSS PSOUT S3 S2 S1 S0 MC DIV swallow

* detectors and filter
Xref VDD VSS REFIN REF refbuf
Xpd VDD VSS REF DIV EN_PD IREF1 VDP VDN pd
Xvi VDD VSS VDP VDN EN_PD IREF2 VCTRL pd_vi
Xfd VDD VSS REF DIV EN_FD UP DN fd
Xcp VDD VSS UP DN IREF3 VCTRL fd_cp
Xlpf VDD VSS VCTRL VC1 PRE VPRE lpf

* wire loads between blocks
Cw1 IREF0 VSS {cw}
Cw2 IREF1 VSS {cw}
Cw3 IREF2 VSS {cw}
Cw4 IREF3 VSS {cw}
Cw5 VREF VSS {cw}
Cw6 VPRE VSS {cw}
Cw7 VREG VSS {cw}
Cw8 VCTRL VSS {cw}
Cw9 VC1 VSS {cw}
Cw10 ITAIL VSS {cw*wring}
Cw11 OUTP VSS {cw*wring}
Cw12 OUTN VSS {cw*wring}
Cw13 CKDIV VSS {cw}
Cw14 MC VSS {cw}
Cw15 PSOUT VSS {cw}
Cw16 DIV VSS {cw}
Cw17 REF VSS {cw}
Cw18 VDP VSS {cw}
Cw19 VDN VSS {cw}
Cw20 UP VSS {cw}
Cw21 DN VSS {cw}
Cw22 CLKOUT VSS {cw}
Cw23 CNTCLK VSS {cw}
Cw24 REFIN VSS {cw}
.ends pll_core
