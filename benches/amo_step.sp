babrix supply switching step at phi = 90 degrees, both rails to vddpa_lo and back by the logic
.include ../cells/babrix.spice
.include plan.spice
.include amo_logic.spice
.include step_plan.spice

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
