* whole amplifier with its supply pins reached through the package, shared by the package benches

* one bond wire per supply pin, about 1 mm of 25 um gold wire with skin effect at 900 MHz
.param bond_l=1n
.param bond_r=0.1
.param bond_l_vss={bond_l}
.param bond_r_vss={bond_r}

* decoupling on the die, the same on both supplies and none unless set with --at
.param decoupling=0
.param decoupling_vddpa={decoupling}
.param decoupling_vdd={decoupling}
.param decoupling_esr=0.1
.param decoupling_esl=0

* board supplies, where supply power is measured
vsup vdd 0 {vdd}
vpa vddpa 0 {vddpa}

* package
lbond_vdd vdd bond_vdd {bond_l}
rbond_vdd bond_vdd die_vdd {bond_r}
lbond_vddpa vddpa bond_vddpa {bond_l}
rbond_vddpa bond_vddpa die_vddpa {bond_r}
lbond_vss 0 bond_vss {bond_l_vss}
rbond_vss bond_vss die_vss {bond_r_vss}

* decoupling
cdecouple_pa die_vddpa decouple_pa_esr {decoupling_vddpa}
rdecouple_pa decouple_pa_esr decouple_pa_esl {decoupling_esr}
ldecouple_pa decouple_pa_esl die_vss {decoupling_esl}
cdecouple die_vdd decouple_esr {decoupling_vdd}
rdecouple decouple_esr decouple_esl {decoupling_esr}
ldecouple decouple_esl die_vss {decoupling_esl}

.include inputs.spice

* the load and the input sources return to the board's ground, so their current crosses the vss wire
xdut in_a in_b out die_vdd die_vddpa die_vss babrix
rload out 0 50
