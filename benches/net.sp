babrix_net path impedances at the carrier and its harmonics
.include ../cells/babrix_net.spice
.include plan.spice
.csparam carrier={f0}
.csparam ninth={9*f0}

* each path driven alone, the other end and the output held at ground
va a 0 dc 0 ac 1
vb b 0 dc 0 ac 0
vout out 0 dc 0 ac 0
xnet a b out 0 babrix_net

.control
set wr_singlescale
set wr_vecnames
ac lin 9 $&carrier $&ninth
set path_a = $curplot
alter va ac = 0
alter vb ac = 1
ac lin 9 $&carrier $&ninth
let z_a = -1/{$path_a}.i(va)
let z_b = -1/i(vb)
wrdata net.txt z_a z_b
let harmonics = length(frequency)
print harmonics
.endc
.end
