babrix_core output admittance of both branches, each switch on in turn, loaded by the network
.include ../cells/babrix_lag.spice
.include ../cells/babrix_core.spice
.include ../cells/babrix_net.spice

* supplies, with the output stage's rail at core_rail (vddpa_lo for the supply switching mode)
.param core_rail={vddpa}
vsup vdd 0 {vdd}
vpa vddpa 0 {core_rail}

* static inputs through 50 ohm and the lag buffers that drive the core in the amplifier
vin source 0 0
rsource_a source in_a 50
rsource_b source in_b 50
xlag_a in_a drive_a vdd 0 babrix_lag
xlag_b in_b drive_b vdd 0 babrix_lag
xcore drive_a drive_b core_a core_b vdd vddpa vddpa 0 babrix_core

* current probes between the core and its network, and the test currents
vprobe_a out_a core_a 0
vprobe_b out_b core_b 0
xnet out_a out_b out 0 babrix_net
rload out 0 50
itest_a 0 out_a dc 0 ac 1
itest_b 0 out_b dc 0 ac 0

.control
* no transient fallback, so a failed operating point ends the run
optran 1 1 1 0 10u 0
save v(vdd) v(out_a) v(out_b) i(vprobe_a) i(vprobe_b)
let omega = 2*pi*900e6
let r_on = vector(4)
let c_out = vector(4)
let case = 0

* inputs low turn both output pmos on, inputs at vdd both nmos
op
let supply = v(vdd)
foreach level 0 $&supply
  alter vin dc = $level
  op

  * one test current at a time gives the core's 2x2 admittance with the network's load in place
  alter @itest_a[acmag] = 1
  alter @itest_b[acmag] = 0
  ac lin 1 900meg 900meg
  set first = $curplot
  alter @itest_a[acmag] = 0
  alter @itest_b[acmag] = 1
  ac lin 1 900meg 900meg
  let va1 = {$first}.v(out_a)
  let vb1 = {$first}.v(out_b)
  let ia1 = {$first}.i(vprobe_a)
  let ib1 = {$first}.i(vprobe_b)
  let det = va1*v(out_b) - v(out_a)*vb1
  let yaa = (ia1*v(out_b) - i(vprobe_a)*vb1)/det
  let ybb = (i(vprobe_b)*va1 - ib1*v(out_a))/det
  let r_on[case] = 1/real(yaa)
  let c_out[case] = imag(yaa)/omega
  let r_on[case + 1] = 1/real(ybb)
  let c_out[case + 1] = imag(ybb)/omega
  let case = case + 2
end

let r_on_max_ohm = vecmax(r_on)
let c_out_max_pf = vecmax(c_out)*1e12
let r_pull_up_ohm = (r_on[0] + r_on[1])/2
let r_pull_down_ohm = (r_on[2] + r_on[3])/2
let mismatch = vector(2)
let mismatch[0] = abs(r_on[0] - r_on[1])/r_on[0]
let mismatch[1] = abs(r_on[2] - r_on[3])/r_on[2]
let r_branch_mismatch_pct = 100*vecmax(mismatch)
print r_on_max_ohm c_out_max_pf r_pull_up_ohm r_pull_down_ohm r_branch_mismatch_pct

* each branch on its own, for the model
let r_up_a_ohm = r_on[0]
let r_up_b_ohm = r_on[1]
let r_down_a_ohm = r_on[2]
let r_down_b_ohm = r_on[3]
let c_drain_a_pf = (c_out[0] + c_out[2])/2*1e12
let c_drain_b_pf = (c_out[1] + c_out[3])/2*1e12
print r_up_a_ohm r_up_b_ohm r_down_a_ohm r_down_b_ohm c_drain_a_pf c_drain_b_pf
.endc

.end
