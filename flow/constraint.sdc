# pll_ctrl clocks and exceptions (ps, fF)

current_design pll_ctrl

# clocks
# CNTCLK is the ring over 4 at up to 8.9 GHz (band 0 at the preset reaches 8.5 GHz at ff,
# -40 C), and DIV the ring over N = 16.
create_clock -name REF    -period 4000 [get_ports ref_clk]
create_clock -name CNTCLK -period 450  [get_ports cntclk]
create_clock -name DIV    -period 2000 [get_ports div]
create_clock -name FD_UP  -period 4000 [get_ports fd_up]
create_clock -name FD_DN  -period 4000 [get_ports fd_dn]

# Every crossing between these clocks passes a two-stage synchroniser (the window flags, the
# acknowledges, the pulse catchers and REF and DIV sampled on CNTCLK) or is a count that REF
# takes only after the synchronised acknowledge, which holds it still.
set_clock_groups -asynchronous \
    -group REF -group CNTCLK -group DIV -group FD_UP -group FD_DN

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# register port, REF's rising edge
set register_inputs [get_ports {reg_write reg_addr[*] reg_wdata[*]}]
set_input_delay 800 -clock REF $register_inputs
set_output_delay 800 -clock REF [all_outputs]

# asynchronous inputs
# The reset is released through a synchroniser in each domain, and the comparators pass two
# flip-flops on REF.
set_false_path -from [get_ports {rst_n vctrl_hi vctrl_lo}]
