babrix 16-QAM burst, one symbol a logic clock, phases from the model's tables and levels through the logic
.include ../cells/babrix.spice
.include plan.spice
.include amo_logic.spice

* the logic leaves reset within the first clock, so that its selects follow the levels from 87.5 ns
.param amo_rst_release=5n
.param vin_peak=0.632
.param burst_start=80n
.param burst_stop=490n
.csparam tstep={1/(f0*points_per_cycle)}
.csparam tstart={burst_start}
.csparam tstop={burst_stop}

vsup vdd 0 {vdd}
vpa vddpa 0 {vddpa}
vlo vddpa_lo 0 {vddpa_lo}

* phase-modulated carriers from 50 ohm
* Each branch's phase (in radians) and the gate that starts its carrier at a rising zero crossing are
* nodes whose pwl the run's burst.ngs sets by alter, because the logic allows no reset before the tran.
vphase_a phase_a 0 pwl(0 0 1 0)
vphase_b phase_b 0 pwl(0 0 1 0)
vgate_a gate_a 0 pwl(0 0 1 0)
vgate_b gate_b 0 pwl(0 0 1 0)
bsrc_a src_a 0 v = v(gate_a)*{vin_peak}*sin({2*pi*f0}*time + v(phase_a))
bsrc_b src_b 0 v = v(gate_b)*{vin_peak}*sin({2*pi*f0}*time + v(phase_b))
rsrc_a src_a in_a 50
rsrc_b src_b in_b 50

xdut in_a in_b sel_a sel_b out vdd vddpa vddpa_lo 0 babrix
rload out 0 50

.control
set wr_singlescale
set wr_vecnames
source burst.ngs
set burst = ( v(out) v(clk) v(sel_a) v(sel_b) v(phase_a) v(phase_b) v(xdut.rail_a) v(xdut.rail_b) v(vddpa) i(vpa) v(vddpa_lo) i(vlo) v(vdd) i(vsup) )
save $burst
* no transient fallback, so a failed operating point ends the run
optran 1 1 1 0 10u 0
tran $&tstep $&tstop $&tstart $&tstep
linearize $burst
wrdata burst.txt $burst
.endc
.end
