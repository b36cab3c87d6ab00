* timing plan of the null benches: at phi = 0 the output is 30 to 50 dB down, and after 30 cycles it
* still settles with a time constant of about 11 cycles, enough to move the deepest mismatch samples
* by 0.05 dB between the last two windows, so these runs settle for 60
.param settle_cycles=60
