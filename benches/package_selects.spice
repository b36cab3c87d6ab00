* static selects from the die's own logic, on its ground; both at 0 is plain outphasing
.param level_a=0
.param level_b=0
vsel_a sel_a die_vss {level_a*vdd}
vsel_b sel_b die_vss {level_b*vdd}
