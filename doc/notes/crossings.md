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
babrix_core) with the other blocks as schematics. The run was `make crossings JOBS=4` on commit b50f9e5
on 2026-12-21, which took 51 s of wall time and 2 min 42 s of CPU time. A figure outside a row that applies at its corner is marked "missed".

| figure | row | tt | ss_hot | ss_cold | ff_cold | ss_cold_198 | ff_hot_162_lowrc | ff_hot_162_highrc | ss_lowrc | ff_highrc |
|---|---|---|---|---|---|---|---|---|---|---|
| receiver phase margin (deg) | rx_stability (at least 60) | 93.29 | 91.13 | 92.91 | 95.58 | 91.39 | 94.92 | 95.32 | 93.01 | 95.92 |
| receiver bias start-up (ns) | rx_startup (at most 200) | 12.34 | 12.37 | 45.84 | 11.25 | 13.50 | 11.40 | 14.22 | 34.92 | 13.73 |
| output power at 90 deg (dBm) | pout_90 (at least 15) | 17.71 | 16.06 | 16.86 | 18.16 | 18.91 | 16.19 | 17.04 | 16.01 | 19.06 |
| drain efficiency at 90 deg (%) | de_90 (at least 45) | 68.93 | 65.91 | 71.42 | 67.48 | 70.75 | 65.40 | 68.43 | 66.99 | 70.22 |
| PAE at 90 deg (%), stretch | pae_peak (at least 35) | 44.10 | 40.40 | 46.55 | 41.95 | 46.71 | 39.97 | 44.28 | 41.57 | 46.43 |
| total supply power at 90 deg (mW) |  | 133.78 | 99.84 | 104.08 | 155.85 | 166.63 | 104.03 | 114.12 | 96.01 | 173.46 |
| drain excursion at 90 deg (V) | excursion_peak (at most 0.1) | 0.065 | 0.080 | 0.020 | 0.079 | 0.050 | 0.069 | 0.030 | 0.157 missed | 0.051 |
| H2 at 90 deg (dBc) |  | -28.61 | -25.19 | -21.34 | -32.46 | -25.66 | -36.87 | -37.69 | -20.43 | -33.02 |
| H3 at 90 deg (dBc) |  | -16.04 | -15.58 | -17.86 | -15.21 | -16.82 | -15.18 | -16.39 | -16.55 | -16.47 |
| H5 at 90 deg (dBc) |  | -22.32 | -22.56 | -27.09 | -21.27 | -23.52 | -21.31 | -22.35 | -25.80 | -22.32 |
| largest drain-source voltage (V) |  | 1.86 | 1.70 | 1.64 | 2.06 | 2.03 | 1.69 | 1.65 | 1.78 | 2.03 |
| largest gate-source voltage (V) |  | 1.84 | 1.66 | 1.67 | 2.02 | 2.03 | 1.66 | 1.65 | 1.66 | 2.02 |
| drain efficiency at phi_c (%) | de_phic (at least 35) | 41.18 | 36.61 | 42.93 | 39.24 | 44.73 | 36.52 | 41.50 | 38.37 | 44.62 |
| output power at phi_c (dBm) |  | 10.26 | 8.30 | 9.05 | 11.14 | 11.61 | 8.82 | 9.71 | 8.20 | 12.08 |
| drain excursion at phi_c (V) | excursion_phic (at most 0.1) | 0.055 | 0.061 | 0.113 missed | 0.056 | 0.063 | 0.048 | 0.051 | 0.119 missed | 0.060 |
| H2 at phi_c (dBc) |  | -21.75 | -17.95 | -13.57 | -25.90 | -18.56 | -33.22 | -32.53 | -12.65 | -27.02 |
| H3 at phi_c (dBc) |  | -8.56 | -7.71 | -9.46 | -8.20 | -9.42 | -7.82 | -9.02 | -8.30 | -9.47 |
| H5 at phi_c (dBc) |  | -14.66 | -14.32 | -17.47 | -14.10 | -15.87 | -13.83 | -14.92 | -16.32 | -15.21 |
| null, 90 deg over 0 deg (dB) | null (at least 25) | 46.98 | 23.35 missed | 22.70 missed | 23.50 missed | 23.01 missed | 23.49 missed | 22.96 missed | 23.60 missed | 22.89 missed |
| A to B skew at phi = 0 (ps) |  | 14.99 | 17.14 | 11.28 | 13.18 | 14.30 | 15.68 | 13.53 | 13.99 | 11.86 |
| power at 45 deg over 90 deg (dB) | am_mid (at least -4 and at most -2) | -3.31 | -3.54 | -3.69 | -3.07 | -3.26 | -3.29 | -3.29 | -3.63 | -3.06 |

Every bench ran at every crossing, and no operating point needed ngspice's transient fallback. The
rows rx_stability, rx_startup, pout_90, de_90, de_phic and am_mid hold at every crossing, as does the
stretch row pae_peak. The total supply power row applies at tt only and is printed for reference.
The null row, recorded as out of reach, is missed at every crossing, and the drain excursion rows
are missed at ss_lowrc (both) and at ss_cold (phi_c). Both cases are listed on the pending list.

## Null at the crossings

The null lies between 22.89 and 23.60 dB at the five crossings, within the spread of the sign-off
corners (22.70 to 23.50 dB). Every crossing has its capacitors at one extreme, because the kit moves
R and C together and no crossing is taken at nominal passives. As the note Null at the capacitance
corners shows, the MIM capacitors C_B and C_ra move by about 11 % against fixed inductors there, and
the detuning term that this adds is in quadrature with the loss term that the lag cancels, which
bounds the null below 24.9 dB at either extreme whatever the devices do. The device-dependent part
is held, with the A to B skew between 11.3 and 17.1 ps. No crossing shows a new mechanism, so the
case is listed under the pending null row and not kept as a row of its own.

## Drain excursion

The excursion at 90 deg reaches 0.157 V at ss_lowrc, the only corner above the 0.1 V of
excursion_peak, and the excursion at phi_c reaches 0.119 V there and 0.113 V at ss_cold. Both are
slow devices at -40 C and 1.62 V, where the thresholds are highest against the supply and the dead
time of the split driver is longest. At 90 deg branch B's load is capacitive, and low capacitance
makes it more so, so its current leads further and pulls its drain below ground on the rising edge
before the output pmos turns on. The same corner at 1.98 V (ss_cold_198) gives 0.050 V and 0.063 V.
Mending it needs a shorter dead time, which costs the efficiency at phi_c (the note Drain excursion
beyond the rails and its attempt records), so the ss_lowrc case is listed with the pending excursion
row rather than kept as a row of its own.

## Efficiency at phi_c

The efficiency at phi_c holds at every crossing, with its smallest margin at ff_hot_162_lowrc (36.52 %
against 35 %), next to ss_hot (36.61 %). The fast corner dissipates more per edge (shoot-through and
drain charge) and the low capacitance corner lowers the fundamental at phi_c. The later nmos turn-on
of the drawn core's split driver raised this margin from 0.14 to 1.52 points.

## Device voltages

At both 1.98 V crossings the output devices see up to 2.03 V drain to source (ss_cold_198 and
ff_highrc) and up to 2.03 V gate to source, above the 1.95 V to which the kit documents its models,
as at the sign-off corner ff_cold (2.06 V).

## Not run

The crossings were run without mismatch samples. The law and sweep benches were not run at the
crossings, nor were typical devices at the supply ends or either process at 85 C and 1.98 V. The
model does not exist yet.
