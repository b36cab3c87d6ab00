* babrix: 900 MHz outphasing transmit amplifier, both branches and the Chireix combiner
.include babrix_rx.spice
.include babrix_taper.spice
.include babrix_lag.spice
.include babrix_core.spice
.include babrix_net.spice
.include babrix_decap.spice
.include babrix_rail.spice
* loop_vddpa and loop_vdd are the estimated inductances of the loops from the core to each array,
* which the package benches take from the drawn geometry; with ideal supplies they play no part
.subckt babrix in_a in_b sel_a sel_b out vdd vddpa vddpa_lo vss loop_vddpa=0 loop_vdd=0

* branch a, +phi, the L_M path
xrx_a in_a rx_a vdd vss babrix_rx
xtaper_a rx_a taper_a vdd vss babrix_taper
xlag_a taper_a drive_a vdd vss babrix_lag
xlag_load_a taper_a vdd vss babrix_lag_load

* branch b, -phi
xrx_b in_b rx_b vdd vss babrix_rx
xtaper_b rx_b taper_b vdd vss babrix_taper
xlag_b taper_b drive_b vdd vss babrix_lag

* each branch's rail on vddpa or vddpa_lo, from its select; both selects low is plain outphasing
xrail_a sel_a rail_a vddpa vddpa_lo vdd vss babrix_rail
xrail_b sel_b rail_b vddpa vddpa_lo vdd vss babrix_rail
xcore drive_a drive_b out_a out_b vdd rail_a rail_b vss babrix_core
xnet out_a out_b out vss babrix_net

* on-die decoupling abutting the core, 300 pF or more on each supply
lloop_pa vddpa decap_pa {loop_vddpa}
xdecap_pa decap_pa vss babrix_decap
lloop_dd vdd decap_dd {loop_vdd}
xdecap_dd decap_dd vss babrix_decap
lloop_lo vddpa_lo decap_lo {loop_vddpa}
xdecap_lo decap_lo vss babrix_decap
.ends babrix
