* timing plan of the step benches, on the logic's 25 ns clock: both levels go to 1 at 100 ns, so the
* selects move at the clock edge of 137.5 ns, and back to 0 at 175 ns, for the edge of 212.5 ns
.param amo_t_lo=100n
.param amo_t_hi=175n
.csparam step_start=100e-9
.csparam step_stop=262.5e-9
