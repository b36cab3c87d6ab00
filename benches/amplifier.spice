* whole amplifier between 50 ohm sources and the 50 ohm antenna port, shared by the phi benches

* supplies
vsup vdd 0 {vdd}
vpa vddpa 0 {vddpa}

.include inputs.spice

xdut in_a in_b out vdd vddpa 0 babrix
rload out 0 50
