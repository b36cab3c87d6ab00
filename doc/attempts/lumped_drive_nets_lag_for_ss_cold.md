# Lumped netlist with drive nets: branch A's lag set for the ss_cold floor

On the lumped netlist the C-only design's lag leaves -7.9 ps of A to B skew at ss_cold and a null
of 19.70 dB against the 22.6 dB floor, and a lag load of 1.3 still leaves 21.47 dB there (Lumped
netlist with drive nets: branch A's lag swept). This attempt lengthened the lag until the ss_cold
floor was met, to see which rows give way on the way.

## Change

Branch A's lag load (140 um and 345 um of gate) was scaled by 1.6 (224 um and 552 um), with C_B's
units at 22.64 um.

## Figures

| figure | row or floor | lag 1.0 | lag 1.3 | lag 1.6 |
|---|---|---|---|---|
| A to B skew at phi = 0, tt and ss_cold (ps) | | 1.04, -7.94 | | 16.11, 9.81 |
| null at tt (dB) | 25 | 27.50 | 34.68 | 44.86 |
| null at ss_hot (dB) | 23.2 | 22.10 | 23.08 | 22.51 |
| null at ss_cold (dB) | 22.6 | 19.70 | 21.47 | 22.75 |
| null at ff_cold (dB) | 23.0 | 22.68 | 23.31 | 23.41 |
| drain efficiency at phi_c, tt, ss_hot, ss_cold, ff_cold (%) | at least 35 | 41.3, 37.7, 43.8, 38.1 | 38.9, 34.5, 40.4, 36.5 | 36.4, 31.2, 36.8, 34.9 |
| drain excursion at phi_c, ss_cold (V) | at most 0.1 | 0.089 | | 0.123 |

At a lag load of 1.6 the ss_cold and ff_cold floors are met, but the null at ss_hot has passed its
best, 23.08 dB near 1.3, and falls again, so no lag alone meets the ss_hot floor on the lumped
netlist. Drain efficiency at phi_c falls to 31.2 % at ss_hot and 34.9 % at ff_cold, under its row at
two corners, and the excursion at phi_c at ss_cold rises to 0.123 V. The lag that meets the ss_cold
floor costs 6.5 points of drain efficiency at phi_c at ss_hot, against the 2.7 points of margin that
row has on the lumped netlist.

## Run

`signoff sim signoff/babrix.toml phic null --samples 0 -D core=build/merged/babrix_core_lumped` at tt,
ss_hot, ss_cold and ff_cold, on a copy of commit 9c5ad82 with cells/babrix_lag.spice changed, after
`make extract`, 2026-12-22. The lag 1.0 and 1.3 columns are the runs of the note RC extraction of the
core and of the record Lumped netlist with drive nets: branch A's lag swept. The design did not take
the change.
