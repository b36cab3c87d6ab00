# Lumped netlist with drive nets: branch A's lag swept

On the lumped netlist that carries the straps, the drive nets, the drivers' own straps and the input
nets, scaled to each corner, the C-only design's lag leaves the A to B skew at 1.0 ps at tt and
-7.9 ps at ss_cold, and misses the three null floors (22.10, 19.70 and 22.68 dB against 23.2, 22.6
and 23.0 dB) and null_mismatch (24.09 dB against 25 dB). This attempt lengthened branch A's lag on
that netlist to find how far the floors move and what drain efficiency at phi_c pays.

## Change

Branch A's lag load (140 um and 345 um of gate) was scaled by 1.15 and 1.3, with C_B's units at
22.64 um.

## Figures

| lag load | null tt (dB) | ss_hot | ss_cold | ff_cold | drain efficiency at phi_c, tt (%) | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|---|---|
| row or floor | 25 | 23.2 | 22.6 | 23.0 | 35 | 35 | 35 | 35 |
| 1.0 | 27.50 | 22.10 | 19.70 | 22.68 | 41.27 | 37.73 | 43.82 | 38.07 |
| 1.15 | 30.28 | 22.75 | 20.58 | 23.04 | 40.14 | 36.21 | 42.19 | 37.31 |
| 1.3 | 34.68 | 23.08 | 21.47 | 23.31 | 38.91 | 34.54 | 40.41 | 36.50 |

Each tenth of lag load deepens the null at ss_cold by about 0.6 dB and costs about 1.1 points of
drain efficiency at phi_c at ss_hot. The ff_cold floor is met from 1.15 on, but at 1.3 the ss_hot
floor is still 0.12 dB short, the ss_cold floor 1.13 dB short, and drain efficiency at phi_c at
ss_hot has fallen under its row. Reaching 22.6 dB at ss_cold at this rate needs a lag load near 1.5,
about 5 points at phi_c at ss_hot.

## Run

`signoff sim signoff/babrix.toml null phic --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -D
core=build/merged/babrix_core_lumped` on copies of the tree with cells/babrix_lag.spice changed,
after `make extract` of the layout of commit 5e43b68, 2026-12-22. The design did not take the change.
