# Lumped netlist with drive nets: branch A's lag set for the null in mismatch

The null in every mismatch sample is a binding row of the specification. On the lumped netlist the
C-only design's lag leaves 1.0 ps of A to B skew at tt, a nominal null of 27.50 dB, and 24.09 dB in
the worst of the 20 mismatch samples, two of them under 25 dB. Finding 34 of the design review puts
what the row needs at a nominal residual under about 0.025, some 5 to 6 ps more lag. This attempt
set the lag for that row, and measured what it costs on both netlists.

## Change

Branch A's lag load (140 um and 345 um of gate) was scaled by 1.2 (168 um and 414 um), with C_B's
units at 22.64 um.

## Figures

| figure | row | lumped, lag 1.0 | lumped, lag 1.2 | C-only, lag 1.0 | C-only, lag 1.2 |
|---|---|---|---|---|---|
| A to B skew at phi = 0, tt (ps) | | 1.04 | 6.12 | 14.94 | 20.64 |
| null at tt (dB) | 25 | 27.50 | 31.64 | 47.3 | 34.33 |
| null in 20 mismatch samples at tt (dB) | at least 25 | 24.09 to 36.74 | 26.66 to 53.56 | 30.5 to 51.6 | |
| null at ss_hot, ss_cold, ff_cold (dB) | floors 23.2, 22.6, 23.0 | 22.10, 19.70, 22.68 | 22.91, 20.91, 23.15 | 23.33, 22.68, 23.50 | 22.63, 22.72, 23.44 |
| drain efficiency at phi_c, tt, ss_hot, ss_cold, ff_cold (%) | at least 35 | 41.3, 37.7, 43.8, 38.1 | 39.7, 35.6, 41.6, 37.0 | 40.8, 36.3, 42.5, 39.0 | 39.0, 33.9, 39.9, 37.8 |
| drain excursion at phi_c, ss_cold (V) | at most 0.1 | 0.089 | 0.101 | 0.119 | 0.133 |
| output power at 90 deg, ss_hot (dBm) | at least 15 | 15.70 | 15.70 | 16.05 | |
| largest drain-source voltage through the package, ff_cold (V) | at most 2.08 | 2.046 | 2.044 | 2.065 | |

On the lumped netlist the longer lag meets the null in mismatch, with 1.66 dB to spare in the worst
sample, keeps drain efficiency at phi_c at 35.6 % at ss_hot and meets the ff_cold floor, while the
ss_hot and ss_cold floors stay missed and the excursion at phi_c at ss_cold rises 0.6 mV over its
row. On the C-only netlist, which the sign-off simulates, the same lag takes drain efficiency at phi_c
at ss_hot to 33.9 %, under its row, and the null at ss_hot under its floor. The row that gives way is
drain efficiency at phi_c at ss_hot on the C-only netlist, by 1.1 points, and no margin was bought for
it (the output wiring, the switch width or the split driver's timing), so the design keeps the lag
that the C-only netlist needs.

## Run

`signoff sim signoff/babrix.toml peak phic null package_peak --samples 0 -D
core=build/merged/babrix_core_lumped`, the same with `null --corner tt --samples 20`, and `signoff sim
signoff/babrix.toml phic null --samples 0` on the C-only netlist, each at tt, ss_hot, ss_cold and
ff_cold unless named, on a copy of commit 9c5ad82 with cells/babrix_lag.spice changed, after `make
extract`, 2026-12-22. The lag 1.0 columns are the runs of the note RC extraction of the core. The
design did not take the change.
