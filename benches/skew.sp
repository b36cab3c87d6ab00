babrix skew bench, phi = 0
.include ../cells/babrix.spice
.include plan.spice
.include amplifier.spice

.control
source benches/operating_point.ngs
foreach p 000.000
source benches/phi_run.ngs
end
.endc
.end
