* whole amplifier between 50 ohm sources and the 50 ohm antenna port, shared by the phi benches

* supplies
vsup vdd 0 {vdd}
vpa vddpa 0 {vddpa}
vlo vddpa_lo 0 {vddpa_lo}

* static selects, 0 for vddpa and 1 for vddpa_lo; both at 0 is plain outphasing
.param level_a=0
.param level_b=0
vsel_a sel_a 0 {level_a*vdd}
vsel_b sel_b 0 {level_b*vdd}

.include inputs.spice

xdut in_a in_b sel_a sel_b out vdd vddpa vddpa_lo 0 babrix
rload out 0 50
