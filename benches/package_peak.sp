babrix peak bench through the package, phi = 90 degrees
.include ../cells/babrix.spice
.include plan.spice
.include package_plan.spice
.include package.spice
.include package_selects.spice

.control
source benches/operating_point.ngs
set measured = ( $measured v(die_vdd) v(die_vddpa) v(die_vss) )
foreach p 090.000
source benches/phi_run.ngs
end
.endc
.end
