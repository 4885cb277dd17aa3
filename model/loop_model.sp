* Oranis-Ring behavioural loop at N = 23, started with a 50 ps phase error

* corner
.param vdd=0.7 rvar=1.0 cvar=1.0

* reference and start
.param n=23 fref=250e6 t_edge=25p
.param t_start=50p t_ref0=12.5p
.param vctrl0=0.35
.param vc1_0={vctrl0}

* band curve, Kvco/f = 0.5 /V around 5.75 GHz at 0.35 V
.param c0=4.826837e+09 c1=2.414797e+09 c2=5.944203e+08 c3=1.200086e+08
.param f_max=6.6e9 f_min=1e9

* detector, converter and frequency detector
.param memory=0.2 gm=0.2m i_sat=16u tau_vi=0
.param i_fd=0.3m t_fd=0.5n

* filter
.param r_zero=630 c_zero=127p c_pole=4p

.param tstop=1.2u tmax=5p

Vdd vdd 0 {vdd}

* reference through 100 ohm, crossing half supply at t_ref0
Vref refsrc 0 PULSE(0 {vdd} {t_ref0-t_edge/2} {t_edge} {t_edge} {0.5/fref-t_edge} {1/fref})
Rref refsrc ref 100
Cref ref 0 5f

* oscillator and divider
Nvco vctrl div phi vdd 0 vco_band
.model vco_band vco_div n={n} f_ref={fref} t_start={t_start} t_ref0={t_ref0}
+ c0={c0} c1={c1} c2={c2} c3={c3} f_max={f_max} f_min={f_min}
Cdiv div 0 5f

* sampling detector, its transfer curve and the converter
* The driver replaces the pd_curve table as a whole, since a pwl array takes no parameters.
Npd ref div terr curve hold vdd 0 pd_seed
.model pd_seed pd_sample memory={memory}
Acurve terr curve pd_curve
.model pd_curve pwl(x_array=[-4 -2 -0.28 -0.2 -0.16 -0.12 -0.1 -0.08 -0.064 -0.048 -0.032 -0.016
+ 0 0.016 0.032 0.048 0.064 0.08 0.1 0.12 0.16 0.2 0.28 2 4]
+ y_array=[-0.119996 -0.119996 -0.119996 -0.119802 -0.118561 -0.110464 -0.0984847 -0.08 -0.064
+ -0.048 -0.032 -0.016 0 0.016 0.032 0.048 0.064 0.08 0.0984847 0.110464 0.118561 0.119802
+ 0.119996 0.119996 0.119996])
Nvi hold vctrl vdd 0 vi_seed
.model vi_seed vi_conv gm={gm} i_sat={i_sat} tau={tau_vi}

* three-state frequency detector, silent below t_fd
Aref [ref] [dref] adc_fd
Adiv [div] [ddiv] adc_fd
.model adc_fd adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
Ahigh high pullup_fd
.model pullup_fd d_pullup
Alow low pulldown_fd
.model pulldown_fd d_pulldown
Aupff high dref low reset up upbar dff_fd
Adnff high ddiv low reset dn dnbar dff_fd
.model dff_fd d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
Areset [up dn] reset reset_fd
.model reset_fd d_and(rise_delay=30p fall_delay=1p)
Aupdly up updly threshold_fd
Adndly dn dndly threshold_fd
* Both edges are delayed, or a pulse under the threshold leaves the delayed copy high.
.model threshold_fd d_buffer(rise_delay={t_fd} fall_delay={t_fd})
Aupfd [up updly] upfd and_fd
Adnfd [dn dndly] dnfd and_fd
.model and_fd d_and(rise_delay=1p fall_delay=1p)
Adac [upfd dnfd] [upa dna] dac_fd
.model dac_fd dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
Npump upa dna vctrl vdd 0 pump_seed
.model pump_seed fd_pump up0={i_fd} dn0={i_fd}

* filter, preset to vctrl0 and vc1_0
R1 vctrl vc1 {rvar*r_zero}
C1 vc1 0 {cvar*c_zero}
C2 vctrl 0 {cvar*c_pole}
.ic v(vctrl)={vctrl0} v(vc1)={vc1_0}

.options method=trap
.tran 1p {tstop} 0 {tmax}

.control
run
wrdata loop_model.txt v(ref) v(div) v(vctrl) v(vc1)
.endc

.end
