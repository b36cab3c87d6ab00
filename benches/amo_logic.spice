* the supply switching logic, babrix_amo, run by Icarus through d_cosim, with its stimulus

* logic
* signoff replaces $ROOT with the project's root and links the image (make build/amo/babrix_amo.vvp) into
* the run's folder. A hand run needs a link named $root to the root in the folder that ngspice starts in,
* because ngspice lowers the case of the path.
* Icarus starts only once in an ngspice process. A second analysis (an op before the tran, a second tran,
* or a reset) finds the logic without ports or hangs, so a deck that includes this runs one tran alone.
.model amo_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/amo/babrix_amo.vvp"] delay={amo_clk_q}
aamo_logic [logic_clk logic_rst_n logic_amo_en logic_level_a logic_level_b logic_delay_2 logic_delay_1 logic_delay_0]
+ [logic_sel_a logic_sel_b] amo_logic

* clock, reset and levels
* The clock rises at (k + 1/2) periods, so a level time on a whole period falls halfway between edges.
.param amo_clk_period=25n
.param amo_clk_edge=100p
.param amo_rst_release={2*amo_clk_period}
.param amo_enable=1
.param amo_delay=0
.param amo_t_lo=100n
.param amo_t_hi=200n
.param amo_t_lo_a={amo_t_lo}
.param amo_t_hi_a={amo_t_hi}
.param amo_t_lo_b={amo_t_lo}
.param amo_t_hi_b={amo_t_hi}
vamo_clk clk 0 pulse(0 {vdd} {amo_clk_period/2} {amo_clk_edge} {amo_clk_edge} {amo_clk_period/2-amo_clk_edge} {amo_clk_period})
vamo_rst_n amo_rst_n 0 pwl(0 0 {amo_rst_release} 0 {amo_rst_release+amo_clk_edge} {vdd})
vamo_en amo_en 0 {amo_enable*vdd}
vamo_delay_2 amo_delay_2 0 {floor(amo_delay/4)*vdd}
vamo_delay_1 amo_delay_1 0 {(floor(amo_delay/2)-2*floor(amo_delay/4))*vdd}
vamo_delay_0 amo_delay_0 0 {(amo_delay-2*floor(amo_delay/2))*vdd}
vamo_level_a amo_level_a 0 pwl(0 0 {amo_t_lo_a} 0 {amo_t_lo_a+amo_clk_edge} {vdd} {amo_t_hi_a} {vdd} {amo_t_hi_a+amo_clk_edge} 0)
vamo_level_b amo_level_b 0 pwl(0 0 {amo_t_lo_b} 0 {amo_t_lo_b+amo_clk_edge} {vdd} {amo_t_hi_b} {vdd} {amo_t_hi_b+amo_clk_edge} 0)

* input bridges
* Both thresholds sit at vdd/2, so an input never passes through the unknown state on its edge.
.model amo_input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
aamo_inputs [clk amo_rst_n amo_en amo_level_a amo_level_b amo_delay_2 amo_delay_1 amo_delay_0]
+ [logic_clk logic_rst_n logic_amo_en logic_level_a logic_level_b logic_delay_2 logic_delay_1 logic_delay_0] amo_input_bridge

* select bridges
* The logic itself has no delay. sky130_fd_sc_hd__dfrtp_1 takes 0.35 ns from clock to output at tt.
.param amo_clk_q=350p
.param amo_sel_rise=100p
.param amo_sel_fall=100p
.model amo_select_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={amo_sel_rise} t_fall={amo_sel_fall}
aamo_selects [logic_sel_a logic_sel_b] [sel_a sel_b] amo_select_bridge
