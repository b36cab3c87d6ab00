babrix_rail on-resistance of each switch, driven by its own gate driver from a static select
.include ../cells/babrix_rail.spice

vsup vdd 0 {vdd}
vpa vddpa 0 {vddpa}
vlo vddpa_lo 0 {vddpa_lo}

* the select from a flip-flop's output resistance, and the branch's peak supply current out of the rail
vsel select 0 0
rsel select sel 1k
xrail sel rail vddpa vddpa_lo vdd 0 babrix_rail
iload rail 0 dc 100m

.control
* no transient fallback, so a failed operating point ends the run
optran 1 1 1 0 10u 0
save v(rail) v(vddpa) v(vddpa_lo) v(vdd)

* one operating point a switch; with no load the rail sits on the selected supply, so the drop over
* the 100 mA step is r_on
let supply = @vsup[dc]
set select_high = $&supply
op
let drop = v(vddpa) - v(rail)
set hi_peak = $&drop

alter vsel dc = $select_high
op
let drop = v(vddpa_lo) - v(rail)
set lo_peak = $&drop

let r_on_hi_ohm = $hi_peak/100e-3
let r_on_lo_ohm = $lo_peak/100e-3
let drop_hi_peak_mv = 1e3*$hi_peak
let drop_lo_peak_mv = 1e3*$lo_peak
print r_on_hi_ohm r_on_lo_ohm drop_hi_peak_mv drop_lo_peak_mv
.endc

.end
