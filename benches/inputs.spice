* phase, timing and the two 50 ohm input sources of the whole-amplifier benches
.param phi=90
.param vin_peak=0.632
.csparam tstep={1/(f0*points_per_cycle)}
.csparam tstart={settle_cycles/f0}
.csparam tstop={(settle_cycles+measure_cycles)/f0}

* 0 dBm available at each input, in_a at +phi and in_b at -phi
* each source starts at a rising zero crossing, because a step would charge the coupling capacitor
vina src_a 0 sin(0 {vin_peak} {f0} {(1-phi/360)/f0} 0 0)
rsrc_a src_a in_a 50
vinb src_b 0 sin(0 {vin_peak} {f0} {phi/360/f0} 0 0)
rsrc_b src_b in_b 50
