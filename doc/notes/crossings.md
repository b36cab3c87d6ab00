# Corner crossings

The four sign-off corners pair slow devices with the low supply and fast devices with the high
supply. The crossings below take the other combinations that the ranges of the specification allow
(1.62 to 1.98 V with vddpa equal to vdd, -40 to 85 C, tt, ss and ff, and the kit's resistor and
capacitor corners, which move together). They are defined in extra/crossings.toml, which includes
the sign-off configuration and adds only corners, so CI never runs them.

| corner | process | vdd and vddpa (V) | temperature (C) | R and C | crossing |
|---|---|---|---|---|---|
| ss_cold_198 | ss | 1.98 | -40 | high | slow and cold at the high supply end (ss_cold is the low end) |
| ff_hot_162_lowrc | ff | 1.62 | 85 | low | fast and hot at the low supply end |
| ff_hot_162_highrc | ff | 1.62 | 85 | high | the same with high passives |
| ss_lowrc | ss | 1.62 | -40 | low | slow devices against low passives, at ss_cold's supply and temperature |
| ff_highrc | ff | 1.98 | -40 | high | fast devices against high passives, at ff_cold's supply and temperature |

`make crossings` runs the shortest bench of each block at every corner of that file, the four
sign-off corners included for comparison, with `signoff sim extra/crossings.toml rx_loop rx_startup
peak phic null am --samples 0`. The receiver is covered by rx_loop and rx_startup, and the taper, lag,
core and network by the whole-amplifier benches peak, phic, null and am. signoff prints every figure
and its verdict on every row with that figure at each corner given, including rows that the
sign-off applies at fewer corners (null_typ and the null floors), which the table below leaves out.

## Results

Every figure comes from the extracted core (the merged-finger C-only extraction of the drawn
babrix_core, the redrawn core of commit 13dd96d) and the decoupling arrays from their merged RC
extraction, with the other blocks as schematics. The run was `make crossings JOBS=4` on commit
95811ba on 2026-12-22, which took 5 min 53 s of wall time and 16 min 50 s of CPU time with other
runs on the machine. A figure outside a row that applies at its corner is marked "missed".

| figure | row | tt | ss_hot | ss_cold | ff_cold | ss_cold_198 | ff_hot_162_lowrc | ff_hot_162_highrc | ss_lowrc | ff_highrc |
|---|---|---|---|---|---|---|---|---|---|---|
| receiver phase margin (deg) | rx_stability (at least 60) | 93.29 | 91.13 | 92.91 | 95.58 | 91.39 | 94.92 | 95.32 | 93.01 | 95.92 |
| receiver bias start-up (ns) | rx_startup (at most 200) | 12.34 | 12.37 | 45.84 | 11.25 | 13.50 | 11.40 | 14.22 | 34.92 | 13.73 |
| output power at 90 deg (dBm) | pout_90 (at least 15) | 17.71 | 16.06 | 16.85 | 18.16 | 18.91 | 16.19 | 17.04 | 16.00 | 19.06 |
| drain efficiency at 90 deg (%) | de_90 (at least 45) | 68.78 | 65.72 | 71.26 | 67.34 | 70.60 | 65.29 | 68.36 | 66.78 | 70.12 |
| PAE at 90 deg (%), stretch | pae_peak (at least 35) | 43.88 | 40.17 | 46.29 | 41.75 | 46.48 | 39.78 | 44.10 | 41.29 | 46.24 |
| total supply power at 90 deg (mW) |  | 134.38 | 100.32 | 104.49 | 156.58 | 167.36 | 104.50 | 114.56 | 96.45 | 174.14 |
| drain excursion at 90 deg (V) | excursion_peak (at most 0.1) | 0.065 | 0.083 | 0.021 | 0.081 | 0.050 | 0.069 | 0.030 | 0.158 missed | 0.052 |
| H2 at 90 deg (dBc) |  | -28.30 | -24.83 | -21.19 | -32.18 | -25.50 | -35.83 | -36.71 | -20.26 | -32.76 |
| H3 at 90 deg (dBc) |  | -16.06 | -15.62 | -17.93 | -15.21 | -16.84 | -15.19 | -16.39 | -16.62 | -16.47 |
| H5 at 90 deg (dBc) |  | -22.36 | -22.68 | -27.34 | -21.28 | -23.59 | -21.32 | -22.37 | -26.05 | -22.34 |
| largest drain-source voltage (V) |  | 1.87 | 1.70 | 1.64 | 2.06 | 2.03 | 1.69 | 1.65 | 1.78 | 2.03 |
| largest gate-source voltage (V) |  | 1.85 | 1.66 | 1.67 | 2.03 | 2.03 | 1.66 | 1.66 | 1.67 | 2.02 |
| drain efficiency at phi_c (%) | de_phic (at least 35) | 40.92 | 36.38 | 42.65 | 39.08 | 44.41 | 36.35 | 41.33 | 38.12 | 44.46 |
| output power at phi_c (dBm) |  | 10.26 | 8.31 | 9.07 | 11.14 | 11.61 | 8.82 | 9.71 | 8.22 | 12.08 |
| drain excursion at phi_c (V) | excursion_phic (at most 0.1) | 0.055 | 0.062 | 0.118 missed | 0.055 | 0.064 | 0.049 | 0.052 | 0.125 missed | 0.060 |
| H2 at phi_c (dBc) |  | -21.26 | -17.37 | -13.18 | -25.45 | -18.25 | -31.40 | -31.02 | -12.26 | -26.58 |
| H3 at phi_c (dBc) |  | -8.58 | -7.77 | -9.58 | -8.20 | -9.45 | -7.83 | -9.02 | -8.42 | -9.47 |
| H5 at phi_c (dBc) |  | -14.72 | -14.47 | -17.85 | -14.12 | -15.96 | -13.85 | -14.95 | -16.70 | -15.23 |
| null, 90 deg over 0 deg (dB) | null (at least 25) | 47.56 | 23.34 missed | 22.69 missed | 23.50 missed | 23.02 missed | 23.48 missed | 22.97 missed | 23.56 missed | 22.90 missed |
| A to B skew at phi = 0 (ps) |  | 14.81 | 16.81 | 10.61 | 13.12 | 14.11 | 15.54 | 13.38 | 13.34 | 11.79 |
| power at 45 deg over 90 deg (dB) | am_mid (at least -4 and at most -2) | -3.31 | -3.55 | -3.70 | -3.07 | -3.27 | -3.29 | -3.29 | -3.64 | -3.06 |

Every bench ran at every crossing, and no operating point needed ngspice's transient fallback. The
rows rx_stability, rx_startup, pout_90, de_90, de_phic and am_mid hold at every crossing, as does the
stretch row pae_peak. The total supply power row applies at tt only and is printed for reference.
The null row, recorded as out of reach, is missed at every crossing, and the drain excursion rows
are missed at ss_lowrc (both) and at ss_cold (phi_c). Both cases are listed on the pending list.

## Null at the crossings

The null lies between 22.90 and 23.56 dB at the five crossings, within the spread of the sign-off
corners (22.69 to 23.50 dB). Every crossing has its capacitors at one extreme, because the kit moves
R and C together and no crossing is taken at nominal passives. As the note Null at the capacitance
corners shows, the MIM capacitors C_B and C_ra move by about 11 % against fixed inductors there, and
the detuning term that this adds is in quadrature with the loss term that the lag cancels, which
bounds the null below 24.9 dB at either extreme whatever the devices do. The device-dependent part
is held, with the A to B skew between 10.6 and 16.8 ps. No crossing shows a new mechanism, so the
case is listed under the pending null row and not kept as a row of its own.

## Drain excursion

The excursion at 90 deg reaches 0.158 V at ss_lowrc, the only corner above the 0.1 V of
excursion_peak, and the excursion at phi_c reaches 0.125 V there and 0.118 V at ss_cold. Both are
slow devices at -40 C and 1.62 V, where the thresholds are highest against the supply and the dead
time of the split driver is longest. At 90 deg branch B's load is capacitive, and low capacitance
makes it more so, so its current leads further and pulls its drain below ground on the rising edge
before the output pmos turns on. The same corner at 1.98 V (ss_cold_198) gives 0.050 V and 0.064 V.
Mending it needs a shorter dead time, which costs the efficiency at phi_c (the note Drain excursion
beyond the rails and its attempt records), so the ss_lowrc case is listed with the pending excursion
row rather than kept as a row of its own.

## Efficiency at phi_c

The efficiency at phi_c holds at every crossing, with its smallest margin at ff_hot_162_lowrc (36.35 %
against 35 %), next to ss_hot (36.38 %). The fast corner dissipates more per edge (shoot-through and
drain charge) and the low capacitance corner lowers the fundamental at phi_c. The later nmos turn-on
of the first drawn core's split driver raised this margin from 0.14 to 1.52 points.

## Device voltages

At both 1.98 V crossings the output devices see up to 2.03 V drain to source (ss_cold_198 and
ff_highrc) and up to 2.03 V gate to source, above the 1.95 V to which the kit documents its models,
as at the sign-off corner ff_cold (2.06 V).

## Not run

The crossings were run without mismatch samples. The law and sweep benches were not run at the
crossings, nor were the model, the package benches, typical devices at the supply ends or either
process at 85 C and 1.98 V.
