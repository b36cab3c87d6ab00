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
sign-off corners included for comparison. The receiver is covered by rx_loop and rx_startup, and
the taper, lag, core and network by the whole-amplifier benches peak, phic, null and am. Mismatch
samples are left out (`--samples 0`). The run fails when a bench prints no figures or misses one,
and a missed row alone does not fail it.

## Results

Every figure is from the schematic (transistors with junction areas and estimated wire loads on the
core). No layout exists yet. The run was `make crossings` on commit 362b977 on 2026-12-21, which
took 3 min 43 s of wall time and 6 min 33 s of CPU time at two workers. A figure outside a row that
applies at its corner is marked "missed".

| figure | row | tt | ss_hot | ss_cold | ff_cold | ss_cold_198 | ff_hot_162_lowrc | ff_hot_162_highrc | ss_lowrc | ff_highrc |
|---|---|---|---|---|---|---|---|---|---|---|
| receiver phase margin (deg) | rx_stability, at least 60 | 93.29 | 91.13 | 92.91 | 95.58 | 91.39 | 94.92 | 95.32 | 93.01 | 95.92 |
| receiver bias start-up (ns) | rx_startup, at most 200 | 12.34 | 12.37 | 45.84 | 11.25 | 13.50 | 11.40 | 14.22 | 34.92 | 13.73 |
| output power at 90 deg (dBm) | pout_90, at least 15 | 17.88 | 16.29 | 17.23 | 18.25 | 19.12 | 16.33 | 17.24 | 16.34 | 19.20 |
| drain efficiency at 90 deg (%) | de_90, at least 45 | 69.54 | 66.82 | 73.42 | 67.34 | 71.63 | 65.42 | 68.85 | 68.94 | 70.36 |
| PAE at 90 deg (%) | pae_peak, stretch, at least 35 | 41.93 | 38.59 | 45.79 | 39.21 | 44.81 | 37.49 | 42.16 | 40.56 | 43.96 |
| total supply power at 90 deg (mW) | ptot_peak, at most 250 at tt | 146.42 | 110.18 | 115.38 | 170.21 | 182.09 | 114.52 | 125.66 | 105.97 | 188.99 |
| drain excursion at 90 deg (V) | | 0.074 | 0.087 | 0.098 | 0.082 | 0.066 | 0.072 | 0.047 | 0.208 | 0.062 |
| h2 at 90 deg (dBc) | | -49.40 | -48.65 | -30.91 | -50.66 | -34.76 | -34.34 | -35.64 | -30.82 | -54.05 |
| h3 at 90 deg (dBc) | | -15.83 | -15.06 | -16.46 | -15.09 | -16.43 | -15.21 | -16.47 | -15.05 | -16.42 |
| h5 at 90 deg (dBc) | | -21.59 | -20.97 | -22.44 | -20.94 | -22.18 | -21.34 | -22.40 | -20.99 | -22.08 |
| largest drain-source voltage (V) | | 1.87 | 1.71 | 1.72 | 2.06 | 2.05 | 1.69 | 1.67 | 1.83 | 2.04 |
| largest gate-source voltage (V) | | 1.85 | 1.66 | 1.67 | 2.02 | 2.03 | 1.66 | 1.66 | 1.67 | 2.02 |
| drain efficiency at phi_c (%) | de_phic, at least 35 | 40.62 | 36.38 | 44.34 | 37.97 | 44.63 | 35.14 | 40.28 | 39.37 | 43.45 |
| output power at phi_c (dBm) | | 10.57 | 8.73 | 9.62 | 11.33 | 11.94 | 9.09 | 10.01 | 8.74 | 12.29 |
| drain excursion at phi_c (V) | | 0.065 | 0.062 | 0.142 | 0.065 | 0.072 | 0.054 | 0.058 | 0.127 | 0.069 |
| h2 at phi_c (dBc) | | -47.18 | -42.09 | -22.73 | -44.56 | -27.42 | -24.05 | -26.11 | -21.91 | -47.53 |
| h3 at phi_c (dBc) | | -8.57 | -7.61 | -8.81 | -8.23 | -9.28 | -8.02 | -9.25 | -7.60 | -9.53 |
| h5 at phi_c (dBc) | | -14.31 | -13.52 | -14.73 | -13.98 | -15.00 | -14.08 | -15.15 | -13.60 | -15.11 |
| null, 90 deg over 0 deg (dB) | null, at least 25 | 55.58 | 23.12 missed | 23.00 missed | 23.09 missed | 23.32 missed | 23.13 missed | 23.32 missed | 23.38 missed | 23.25 missed |
| A to B skew at phi = 0 (ps) | | 14.65 | 17.39 | 13.52 | 12.28 | 14.04 | 15.30 | 13.58 | 15.53 | 11.31 |
| power at 45 deg over 90 deg (dB) | am_mid, -4 to -2 | -3.22 | -3.42 | -3.53 | -3.01 | -3.18 | -3.21 | -3.22 | -3.49 | -3.01 |

Every bench ran at every crossing, and no operating point needed ngspice's transient fallback. The
rows rx_stability, rx_startup, pout_90, de_90, de_phic and am_mid hold at every crossing, as does the
stretch row pae_peak. The total supply power row applies at tt only and is printed for reference.
The null row is missed at every crossing.

The run also shows ss_hot, a sign-off corner, at 23.12 dB against its regression floor
null_floor_ss_hot of 23.2 dB. That floor was taken from the 23.23 dB of commit 6cfb7cd, before the
core was rewritten as unit slices with resized drivers (commit 9f39a82). `signoff sim
signoff/babrix.toml null --corner ss_hot --samples 0` gives the same 23.12 dB, so that row is missed
at this commit.

## Null at the crossings

The null lies between 23.13 and 23.38 dB at the five crossings, a spread of 0.26 dB over process,
supply and temperature, and above the lowest sign-off figure (23.00 dB at ss_cold). Every crossing
has its capacitors at one extreme, because the kit moves R and C together and no crossing is taken
at nominal passives. As the note Null at the capacitance corners shows, the MIM capacitors
C_B and C_ra move by about 11 % against fixed inductors there, and the detuning term that this adds
is in quadrature with the loss term that the lag cancels, which bounds the null below 24.9 dB at
either extreme whatever the devices do. The device-dependent part is held, with the A to B skew
between 11.3 and 15.5 ps. No crossing shows a new mechanism, so the case is listed here under the
pending null row and not kept as a row of its own.

## Drain excursion

The excursion is not yet bounded by a row. Against the 0.1 V that a project row will set, ss_lowrc
would miss at 90 deg (0.208 V) and at phi_c (0.127 V), and ss_cold would miss at phi_c (0.142 V) and
hold at 90 deg by 1.5 mV. Every other corner stays at or below 0.087 V.

Both are slow devices at -40 C and 1.62 V, and the excursion occurs during the dead time. On the
rising drain edge the output nmos is turned off by its strong gate pull-down, while the output pmos
waits for its gate to be pulled down by the weak xpgn devices (200 um a branch). Where the load
current flows out of the drain at that instant, it pulls the drain below ground until the output
nmos drain junction conducts. The falling edge mirrors it above vddpa. At 90 deg the deepest
excursion is branch B (the C_B path) at ss_lowrc, 0.208 V below ground about 11 ps after its nmos
gate falls through mid-supply. Low capacitance makes that path more capacitive, so its current
leads further (ss_cold, with high capacitance, gives 0.098 V on the same edge). At phi_c it is
branch A below ground on the same edge, 0.142 V at ss_cold and 0.127 V at ss_lowrc. The dead time
is longest where the thresholds are highest against the supply, and the junction voltage is largest
at -40 C, so the same corner at 1.98 V (ss_cold_198) gives only 0.066 V and 0.072 V. A stronger
xpgn and xngp shortens this dead time, but at the cost of shoot-through at the fast corners, where
the efficiency margin at phi_c is already the smallest.

## Efficiency at phi_c at fast, hot and low supply

The efficiency at phi_c holds at every crossing, with its smallest margin at ff_hot_162_lowrc
(35.14 % against 35 %, 0.14 points, worse than every sign-off corner). The same fast, hot, low-supply
corner with high passives gives 40.28 %. Both dissipate 13.0 mW in the output stage at phi_c (vddpa
power less the load power at every harmonic), while the fundamental falls from 10.0 to 8.1 mW with
the capacitors at their low corner. Against ss_hot, which has the same supply, temperature and
passives, the fast devices dissipate 1.8 mW more at phi_c and 1.6 mW more at 90 deg. Their lower
on-resistance lowers conduction loss, so the added loss is charge lost per edge (drain charge or
shoot-through, which these runs do not separate). At this corner the 0.14 points correspond to
0.09 mW of vddpa power. Output power at 90 deg at the same corner is 16.33 dBm, 1.33 dB above its row.

## Device voltages

At both 1.98 V crossings the output devices see up to 2.05 V (ss_cold_198) and 2.04 V (ff_highrc)
drain to source, and up to 2.03 V gate to source, above the 1.95 V to which the kit documents its models.
This is the same as at the sign-off corner ff_cold (2.06 V).

## Not run

The crossings were run once, on the schematic, without mismatch samples. The law and sweep benches
were not run at the crossings. Typical devices at the supply ends and either process at 85 C and
1.98 V were not run. There is no layout or model yet to run them on.
