babrix_rail for the model: each switch's resistance, the rail's move and the drivers' charge
.include ../cells/babrix_rail.spice
.include ../cells/babrix_core.spice

vsup vdd 0 {vdd}
vpa vddpa 0 {vddpa}
vlo vddpa_lo 0 {vddpa_lo}

* the select: held at level for the operating points, to vddpa_lo at rail_t_lo and back at rail_t_hi
.param level=0
.param rail_edge=100p
.param rail_t_lo=20n
.param rail_t_hi=100n
.param rail_stop=180n
.csparam tstop={rail_stop}
.csparam load_ohm={vddpa/rail_current}
vsel sel 0 pwl(0 {level*vdd} {rail_t_lo} {level*vdd} {rail_t_lo+rail_edge} {vdd} {rail_t_hi} {vdd} {rail_t_hi+rail_edge} 0)

* the core held static on the rail, and the branch's mean current at peak as a resistor
.param rail_current=24m
xrail sel rail vddpa vddpa_lo vdd 0 babrix_rail
xcore 0 0 out_a out_b vdd rail vddpa 0 babrix_core
rload rail 0 {vddpa/rail_current}

* the real part of the rail's admittance, less the load's conductance, is the on switch's
itest 0 rail dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
* no transient fallback, so a failed operating point ends the run
optran 1 1 1 0 10u 0

op
ac lin 1 900meg 900meg
let rail_hi_ohm = 1/(real(1/v(rail)) - 1/$&load_ohm)
alterparam level=1
reset
op
ac lin 1 900meg 900meg
let rail_lo_ohm = 1/(real(1/v(rail)) - 1/$&load_ohm)
echo rail_hi_ohm = $&ac1.rail_hi_ohm
echo rail_lo_ohm = $&ac2.rail_lo_ohm

alterparam level=0
reset
save v(sel) v(rail) i(vsup) i(vpa) i(vlo)
tran 10p $&tstop 0 10p
linearize v(sel) v(rail) i(vsup) i(vpa) i(vlo)
wrdata rail_step.txt v(sel) v(rail) i(vsup) i(vpa) i(vlo)
let samples = length(time)
print samples
.endc
.end
