babrix supply switching step at phi = 90 degrees, branch A's rail alone to vddpa_lo and back
.include ../cells/babrix.spice
.include plan.spice
.include amo_logic.spice
.include step_plan.spice

* branch B's level stays at 0 for the whole run
.param amo_t_lo_b=1u
.param amo_t_hi_b=2u

vsup vdd 0 {vdd}
vpa vddpa 0 {vddpa}
vlo vddpa_lo 0 {vddpa_lo}

.include inputs.spice

xdut in_a in_b sel_a sel_b out vdd vddpa vddpa_lo 0 babrix
rload out 0 50

.control
set step_extra = ( )
source benches/step_run.ngs
.endc
.end
