babrix rail capacitance, branch A's rail on each supply with the core's output stage held static
.param level=0

vsup vdd 0 {vdd}
vpa vddpa 0 {vddpa}
vlo vddpa_lo 0 {vddpa_lo}
vsel sel 0 {level*vdd}

* the core's inputs low hold both output pmos off and both output nmos on
xrail sel rail vddpa vddpa_lo vdd 0 babrix_rail
xcore 0 0 out_a out_b vdd rail vddpa 0 babrix_core

* a test current into the rail, whose admittance is the on switch's conductance plus j omega C; the
* capacitance so counts the on switch's gate charge as well as the junctions, wells and wiring
iprobe 0 rail dc 0 ac 1

.control
ac lin 1 10e6 10e6
let rail_hi_pf = imag(1/v(rail))/(2*pi*10e6)/1e-12
alterparam level=1
reset
ac lin 1 10e6 10e6
let rail_lo_pf = imag(1/v(rail))/(2*pi*10e6)/1e-12
echo rail_hi_pf = $&ac1.rail_hi_pf
echo rail_lo_pf = $&ac2.rail_lo_pf
.endc
.end
