babrix null bench, phi = 0 and 90 degrees
.include ../cells/babrix.spice
.include plan.spice
.include null_plan.spice
.include amplifier.spice

.control
source benches/operating_point.ngs
foreach p 000.000 090.000
source benches/phi_run.ngs
end
.endc
.end
