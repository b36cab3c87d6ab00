babrix branch A driver chain noise and core-input edge slopes
.include ../cells/babrix_rx.spice
.include ../cells/babrix_taper.spice
.include ../cells/babrix_lag.spice
.include ../cells/babrix_core.spice
.include plan.spice
.include inputs.spice

* transient timing
* the edges at ff_cold last about 40 ps, and a step coarser than 1024 points a cycle moves their
* slope by up to 5 %
.param noise_settle_cycles=10
.param noise_cycles=4
.param noise_points_per_cycle=1024
.csparam noise_step = {1/(f0*noise_points_per_cycle)}
.csparam noise_start = {noise_settle_cycles/f0}
.csparam noise_stop = {(noise_settle_cycles + noise_cycles)/f0}
.csparam noise_edges = {noise_cycles}
.csparam half_supply = {vdd/2}

* supplies
vsup vdd 0 {vdd}
vpa vddpa 0 {vddpa}

* branch A
xrx_a in_a rx_a vdd 0 babrix_rx
xtaper_a rx_a taper_a vdd 0 babrix_taper
xlag_a taper_a drive_a vdd 0 babrix_lag
xlag_load_a taper_a vdd 0 babrix_lag_load

* branch B, its own chain without the lag load, so the core input sees its real neighbour
xrx_b in_b rx_b vdd 0 babrix_rx
xtaper_b rx_b taper_b vdd 0 babrix_taper
xlag_b taper_b drive_b vdd 0 babrix_lag

* core outputs left open
xcore drive_a drive_b out_a out_b vdd vddpa vddpa 0 babrix_core

* bias currents into the receiver outputs, zero in the transient
ibias_a 0 rx_a dc 0
ibias_b 0 rx_b dc 0

.control
* no transient fallback, so a failed operating point ends the run
optran 1 1 1 0 10u 0

* bias search
* a current into the receiver output is bisected until the core input sits at mid-supply, which
* puts every stage in its transition region. More current raises the receiver output and lowers
* the core input five inversions later. Both chains get the same current, since the lag load adds
* no DC path. The search is kept in the constants plot, because every op makes a new plot and
* control variables hold six digits only.
setplot const
let low = -100e-6
let high = 100e-6
repeat 50
  setplot const
  let middle = (low + high)/2
  alter ibias_a dc = middle
  alter ibias_b dc = middle
  op
  if v(drive_a) > half_supply
    setplot const
    let low = middle
  else
    setplot const
    let high = middle
  end
end
let bias_current = middle
alter ibias_a dc = middle
alter ibias_b dc = middle
op
if abs(v(drive_a) - half_supply) > 0.01 | abs(v(drive_b) - half_supply) > 0.01
  echo "error: the bias search left a core input outside 10 mV of mid-supply"
  quit 1
end

* crossing levels, from the core input back to the receiver
set nodes = ( drive_a taper_a xtaper_a.n3 xtaper_a.n2 xtaper_a.n1 rx_a )
set levels = ( )
foreach node $nodes
  let level = v($node)
  set levels = ( $levels "$&level" )
end

* own noise of each stage at its output, 1 MHz to 100 GHz, in the order of the nodes
* the chain held at its switching point has so much small-signal gain that its whole noise at the
* core input integrates to tens or hundreds of volts. That figure is printed for reference only,
* and each stage's own noise is referred to the core input through the edge slopes instead. The
* receiver stage includes the 50 ohm source, and the fourth taper stage the lag load on its output.
alter @vina[acmag] = 1
set nfet = msky130_fd_pr__nfet_01v8
set pfet = msky130_fd_pr__pfet_01v8
set nfet_flicker = msky130_fd_pr__nfet_01v8.1overf
set pfet_flicker = msky130_fd_pr__pfet_01v8.1overf

noise v(drive_a) vina dec 20 1meg 100g 1
let own = sqrt(onoise_total.m.xlag_a.xn.$nfet^2 + onoise_total.m.xlag_a.xp.$pfet^2)
let flicker = sqrt(onoise_total.m.xlag_a.xn.$nfet_flicker^2 + onoise_total.m.xlag_a.xp.$pfet_flicker^2)
let small_signal = onoise_total
set noise = ( "$&own" )
set flicker = ( "$&flicker" )
set small_signal_noise = "$&small_signal"

noise v(taper_a) vina dec 20 1meg 100g 1
let own = sqrt(onoise_total.m.xtaper_a.xn4.$nfet^2 + onoise_total.m.xtaper_a.xp4.$pfet^2 + onoise_total.m.xlag_load_a.xn.$nfet^2 + onoise_total.m.xlag_load_a.xp.$pfet^2)
let flicker = sqrt(onoise_total.m.xtaper_a.xn4.$nfet_flicker^2 + onoise_total.m.xtaper_a.xp4.$pfet_flicker^2 + onoise_total.m.xlag_load_a.xn.$nfet_flicker^2 + onoise_total.m.xlag_load_a.xp.$pfet_flicker^2)
set noise = ( $noise "$&own" )
set flicker = ( $flicker "$&flicker" )

noise v(xtaper_a.n3) vina dec 20 1meg 100g 1
let own = sqrt(onoise_total.m.xtaper_a.xn3.$nfet^2 + onoise_total.m.xtaper_a.xp3.$pfet^2)
let flicker = sqrt(onoise_total.m.xtaper_a.xn3.$nfet_flicker^2 + onoise_total.m.xtaper_a.xp3.$pfet_flicker^2)
set noise = ( $noise "$&own" )
set flicker = ( $flicker "$&flicker" )

noise v(xtaper_a.n2) vina dec 20 1meg 100g 1
let own = sqrt(onoise_total.m.xtaper_a.xn2.$nfet^2 + onoise_total.m.xtaper_a.xp2.$pfet^2)
let flicker = sqrt(onoise_total.m.xtaper_a.xn2.$nfet_flicker^2 + onoise_total.m.xtaper_a.xp2.$pfet_flicker^2)
set noise = ( $noise "$&own" )
set flicker = ( $flicker "$&flicker" )

noise v(xtaper_a.n1) vina dec 20 1meg 100g 1
let own = sqrt(onoise_total.m.xtaper_a.xn1.$nfet^2 + onoise_total.m.xtaper_a.xp1.$pfet^2)
let flicker = sqrt(onoise_total.m.xtaper_a.xn1.$nfet_flicker^2 + onoise_total.m.xtaper_a.xp1.$pfet_flicker^2)
set noise = ( $noise "$&own" )
set flicker = ( $flicker "$&flicker" )

* the poly feedback resistor is the rbody and rhead resistors of the kit's res_high_po subcircuit
noise v(rx_a) vina dec 20 1meg 100g 1
let feedback = sqrt(onoise_total_r.xrx_a.xr1.rbody^2 + onoise_total_r.xrx_a.xr1.rhead^2)
let feedback_flicker = sqrt(onoise_total_r.xrx_a.xr1.rbody_1overf^2 + onoise_total_r.xrx_a.xr1.rhead_1overf^2)
let own = sqrt(onoise_total.m.xrx_a.xn.$nfet^2 + onoise_total.m.xrx_a.xp.$pfet^2 + onoise_total_rsrc_a^2 + feedback^2)
let flicker = sqrt(onoise_total.m.xrx_a.xn.$nfet_flicker^2 + onoise_total.m.xrx_a.xp.$pfet_flicker^2 + onoise_total_rsrc_a_1overf^2 + feedback_flicker^2)
set noise = ( $noise "$&own" )
set flicker = ( $flicker "$&flicker" )
set feedback_noise = "$&feedback"

* edges of the 0 dBm source at phi = 90, after the receiver bias has settled
alter ibias_a dc = 0
alter ibias_b dc = 0
save v(drive_a) v(taper_a) v(xtaper_a.n3) v(xtaper_a.n2) v(xtaper_a.n1) v(rx_a)
tran $&noise_step $&noise_stop $&noise_start $&noise_step

* mean slope of each node at its biased level, over every edge of the whole cycles
* a failed meas keeps its last value, so each result is reset first and checked
echo "slopes" > noise.meas
let rise = vector(6)
let fall = vector(6)
let index = 0
foreach node $nodes
  let slope = deriv(v($node))
  let position = index + 1
  set level = $levels[$&position]
  let sum_rise = 0
  let sum_fall = 0
  let edge = 1
  while edge <= noise_edges
    let edge_rise = 0
    let edge_fall = 0
    meas tran edge_rise find slope when v($node)=$level rise=$&edge td=$&noise_start >> noise.meas
    meas tran edge_fall find slope when v($node)=$level fall=$&edge td=$&noise_start >> noise.meas
    if edge_rise <= 0 | edge_fall >= 0
      echo "error: edge $&edge of $node has no clean crossing of $level V"
      quit 1
    end
    let sum_rise = sum_rise + edge_rise
    let sum_fall = sum_fall - edge_fall
    let edge = edge + 1
  end
  let rise[index] = sum_rise/noise_edges
  let fall[index] = sum_fall/noise_edges
  let index = index + 1
end

* timing variance of each core-input edge, stage by stage, with and without flicker noise
* the stages invert, so a rising core-input edge comes from a falling edge one stage back
let own = vector(6)
let white = vector(6)
let variance_rise = 0
let variance_fall = 0
let white_rise = 0
let white_fall = 0
let index = 0
foreach value $noise
  let position = index + 1
  let own[index] = $value
  let white[index] = sqrt($value^2 - $flicker[$&position]^2)
  if index % 2 = 0
    let toward_rise = rise[index]
    let toward_fall = fall[index]
  else
    let toward_rise = fall[index]
    let toward_fall = rise[index]
  end
  let variance_rise = variance_rise + (own[index]/toward_rise)^2
  let variance_fall = variance_fall + (own[index]/toward_fall)^2
  let white_rise = white_rise + (white[index]/toward_rise)^2
  let white_fall = white_fall + (white[index]/toward_fall)^2
  let index = index + 1
end
let rx_variance = (own[5]/fall[5])^2 + (own[5]/rise[5])^2
let feedback_variance = ($feedback_noise/fall[5])^2 + ($feedback_noise/rise[5])^2

* figures
let slope_rise_v_per_s = rise[0]
let slope_fall_v_per_s = fall[0]
let noise_rise_v = slope_rise_v_per_s*sqrt(variance_rise)
let noise_fall_v = slope_fall_v_per_s*sqrt(variance_fall)
let white_noise_rise_v = slope_rise_v_per_s*sqrt(white_rise)
let white_noise_fall_v = slope_fall_v_per_s*sqrt(white_fall)
let feedback_noise_share_pct = 100*feedback_variance/(variance_rise + variance_fall)
let rx_noise_share_pct = 100*rx_variance/(variance_rise + variance_fall)
let rx_noise_v = own[5]
let small_signal_noise_v = $small_signal_noise
let bias_current_ua = 1e6*bias_current
print noise_rise_v noise_fall_v white_noise_rise_v white_noise_fall_v slope_rise_v_per_s slope_fall_v_per_s
print feedback_noise_share_pct rx_noise_v rx_noise_share_pct small_signal_noise_v bias_current_ua
.endc

.end
