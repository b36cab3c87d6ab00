# Lumped straps: branch A's lag and C_B set again

The whole amplifier can stand on the merged netlist with each switch's strap resistance lumped in
series only once every row met on the C-only netlist is met there too. On the redrawn core with the
C-only design's lag and C_B, the lumped netlist misses the null floor at ss_cold (22.05 dB against
22.6 dB), excursion_peak at ff_cold (0.105 V against 0.1 V) and package_vds at ff_cold (2.088 V against
2.08 V), and holds the ss_hot floor by 0.0003 dB.
The straps slow both branches' edges and take 6 ps off the A to B skew at tt (14.8 to 8.6 ps), as
they did on the first core. This attempt set branch A's lag load and C_B's units again on the lumped
netlist.

## Change

The lag load (140 um and 345 um of gate) was scaled by 1.1 to 1.45, and C_B's four units were set
from 22.63 to 22.72 um square.

## Figures

| lag load | C_B unit (um) | null tt (dB) | ss_hot | ss_cold | ff_cold | drain efficiency at phi_c, ss_hot (%) | ff_cold |
|---|---|---|---|---|---|---|---|
| row or floor | | 25 | 23.2 | 22.6 | 23.0 | 35 | 35 |
| 1.0 | 22.64 | 34.54 | 23.20 | 22.05 | 23.04 | 36.54 | 39.46 |
| 1.1 | 22.63 | 40.01 | 23.27 | 22.54 | 23.22 | | |
| 1.1 | 22.655 | 39.56 | 23.42 | 22.41 | 23.36 | 35.37 | 38.92 |
| 1.15 | 22.64 | 43.03 | 23.32 | 22.62 | 23.35 | | |
| 1.15 | 22.72 | 40.20 | 23.80 | 22.20 | 23.82 | | |
| 1.2 | 22.64 | 48.38 | 23.22 | 22.77 | 23.43 | 34.14 | 38.29 |
| 1.2 | 22.655 | 46.91 | 23.31 | 22.69 | 23.52 | 34.17 | |
| 1.2 | 22.665 | 46.05 | 23.37 | 22.63 | 23.58 | | |
| 1.2 | 22.72 | 42.43 | 23.70 | 22.33 | 23.91 | | |
| 1.3 | 22.64 | 41.87 | 22.94 | 22.86 | 23.51 | | |
| 1.45 | 22.64 | 33.70 | 22.15 | 22.65 | 23.50 | | |

The floor at ss_cold needs a lag load of at least 1.15, and drain efficiency at phi_c at ss_hot falls
about 1.2 points for each tenth, because the phic bench drives both branches at phi_c and the lag
turns the angle between the branches' outputs away from it. At 1.2 and 22.655 um every null floor is
met, and drain efficiency at phi_c is 34.17 % at ss_hot, under its 35 % row. No setting meets the
floors and the efficiency row together. The ss_cold excursion at phi_c rose from 0.122 to 0.137 V.

## Run

`signoff sim signoff/babrix.toml null --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -D
core_netlist=build/merged/babrix_core_lumped.spice` and `phic` at ss_hot and ff_cold on copies of
cells/babrix_lag.spice and cells/babrix_net.spice, with the layout of commit 13dd96d, 2026-12-22. The
design keeps the C-only lag and C_B.
