* timing plan of the package benches: the loop of a bond wire and the die's decoupling rings for tens
* of ns, so these runs settle for 100 cycles before the plan's 10 measured ones
.param settle_cycles=100
