babrix level combinations of the supply switching mode, phi = 90 degrees and phi_c
.include ../cells/babrix.spice
.include plan.spice
.include amplifier.spice

.control
source benches/operating_point.ngs

* both rails on vddpa_lo
set la = 1
set lb = 1
foreach p 090.000 026.565
source benches/levels_run.ngs
end

* branch A on vddpa, branch B on vddpa_lo
set la = 0
set lb = 1
foreach p 090.000 026.565
source benches/levels_run.ngs
end

* branch A on vddpa_lo, branch B on vddpa
set la = 1
set lb = 0
foreach p 090.000 026.565
source benches/levels_run.ngs
end
.endc
.end
