babrix peak bench through the package, phi = 90 degrees
.include ../cells/babrix.spice
.include plan.spice
.include package_plan.spice
.include package.spice
.include package_selects.spice

* The peak device voltage rides on the bond wires' ringing and moves by several mV with the solver's
* tolerance, and with the drawn rail switches the default tolerance stopped at ff_cold in the first
* steps (timestep too small), so this bench solves ten times tighter.
.options reltol=1e-4

.control
source benches/operating_point.ngs
set measured = ( $measured v(die_vdd) v(die_vddpa) v(die_vss) )
foreach p 090.000
source benches/phi_run.ngs
end
.endc
.end
