babrix_core open-circuit drain waveforms, both branches driven from one phase through their chains
.include ../cells/babrix_rx.spice
.include ../cells/babrix_taper.spice
.include ../cells/babrix_lag.spice
.include ../cells/babrix_core.spice
.include plan.spice

* supplies, with the output stage's rail at drain_rail (vddpa_lo for the supply switching mode)
.param drain_rail={vddpa}
vsup vdd 0 {vdd}
vpa vddpa 0 {drain_rail}
vrail_a vddpa rail_a 0
vrail_b vddpa rail_b 0

* one source through 50 ohm to each receiver, so the drains differ only by the lag
.param vin_peak=0.632
* with no network to ring up, the receivers' bias alone needs settling
.param drain_settle_cycles=10
.csparam tstep={1/(f0*points_per_cycle)}
.csparam tstart={drain_settle_cycles/f0}
.csparam tstop={(drain_settle_cycles+measure_cycles)/f0}

* 0 leaves out the loaded runs, for the mismatch samples that need only the open-circuit edges
.param loaded_runs=1
.csparam loaded={loaded_runs}
vin source 0 dc 0 sin(0 {vin_peak} {f0} 0 0 0)
rsource_a source in_a 50
rsource_b source in_b 50

xrx_a in_a rx_a vdd 0 babrix_rx
xtaper_a rx_a taper_a vdd 0 babrix_taper
xlag_a taper_a drive_a vdd 0 babrix_lag
xlag_load_a taper_a vdd 0 babrix_lag_load
xrx_b in_b rx_b vdd 0 babrix_rx
xtaper_b rx_b taper_b vdd 0 babrix_taper
xlag_b taper_b drive_b vdd 0 babrix_lag
xcore drive_a drive_b out_a out_b vdd rail_a rail_b 0 babrix_core

* dc load currents out of the drains, stepped in the transients
iload_a out_a 0 dc 0
iload_b out_b 0 dc 0

.control
set wr_singlescale
set wr_vecnames
* no transient fallback, so a failed operating point ends the run
optran 1 1 1 0 10u 0
op

* open-circuit drains, then each load current in turn, which moves the edges as it charges the drain
set current = 0
source benches/drain_run.ngs
if loaded > 0
  foreach current -80m -40m -15m 15m 40m 80m
    source benches/drain_run.ngs
  end
end
let samples = length(time)
print samples
.endc
.end
