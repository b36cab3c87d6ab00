babrix null bench with both rails on vddpa_lo, phi = 0 and 90 degrees
.include ../cells/babrix.spice
.include plan.spice
.include null_plan.spice
.include amplifier.spice

.control
alterparam level_a=1
alterparam level_b=1
reset
source benches/operating_point.ngs
foreach p 000.000 090.000
source benches/phi_run.ngs
end
.endc
.end
