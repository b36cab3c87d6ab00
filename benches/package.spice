* whole amplifier with its supply pins reached through the package, shared by the package benches
* the die carries its own decoupling, so nothing else sits between the bond wires and the IP

* sel_a and sel_b come from the bench, static or from the logic

* one bond wire per supply pin, about 1 mm of 25 um gold wire with skin effect at 900 MHz
.param bond_l=1n
.param bond_r=0.1
.param bond_l_vss={bond_l}
.param bond_r_vss={bond_r}

* the loops from the core to the IP's own decoupling arrays, estimated from the drawn layout
.include ../build/loop/loop.spice

* board supplies, where supply power is measured
vsup vdd 0 {vdd}
vpa vddpa 0 {vddpa}
vlo vddpa_lo 0 {vddpa_lo}

* package
lbond_vdd vdd bond_vdd {bond_l}
rbond_vdd bond_vdd die_vdd {bond_r}
lbond_vddpa vddpa bond_vddpa {bond_l}
rbond_vddpa bond_vddpa die_vddpa {bond_r}
lbond_vddpa_lo vddpa_lo bond_vddpa_lo {bond_l}
rbond_vddpa_lo bond_vddpa_lo die_vddpa_lo {bond_r}
lbond_vss 0 bond_vss {bond_l_vss}
rbond_vss bond_vss die_vss {bond_r_vss}

.include inputs.spice

* the load and the input sources return to the board's ground, so their current crosses the vss wire
xdut in_a in_b sel_a sel_b out die_vdd die_vddpa die_vddpa_lo die_vss babrix loop_vddpa={loop_vddpa} loop_vdd={loop_vdd}
rload out 0 50
