babrix supply switching step through the package, both rails to vddpa_lo and back by the logic
.include ../cells/babrix.spice
.include plan.spice
.include amo_logic.spice
.include step_plan.spice
.include package.spice

.control
set step_extra = ( v(die_vdd) v(die_vddpa) v(die_vddpa_lo) v(die_vss) )
source benches/step_run.ngs
.endc
.end
