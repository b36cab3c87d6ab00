# Lumped straps: smaller output pmos with a longer lag

A longer lag for branch A meets the null floors on the lumped netlist but costs drain efficiency at
phi_c at ss_hot (Lumped straps: branch A's lag and C_B set again). This attempt won the efficiency back
with a smaller output pmos, whose drain capacitance sets the switching loss at phi_c.

## Change

The output pmos was drawn as four rows of 28 fingers a slice (2.24 mm a branch, from 2.4 mm), and
branch A's lag load was scaled by 1.15 (160 um and 395 um of gate), with C_B's units at 22.64 um.

## Figures

Whole amplifier on the lumped netlist:

| figure | tt | ss_hot | ss_cold | ff_cold | row |
|---|---|---|---|---|---|
| output power at 90 deg (dBm) | 17.32 | 15.71 | 16.41 | 17.82 | at least 15 |
| drain efficiency at phi_c (%) | 40.6 | 35.8 | 41.6 | 39.6 | at least 35 |
| null (dB) | 40.8 | 23.33 | 22.48 | 23.30 | 25 at tt; floors 23.2, 22.6, 23.0 |
| excursion at 90 deg (V) | 0.080 | 0.092 | 0.027 | 0.112 | at most 0.1 |
| excursion at phi_c (V) | 0.072 | 0.082 | 0.145 | 0.080 | at most 0.1 |
| largest drain-source voltage (V) | 1.88 | 1.71 | 1.65 | 2.09 | |

Drain efficiency at phi_c held its row, but the null floor at ss_cold stays missed by 0.12 dB, and
the excursion at peak at ff_cold rose to 0.112 V.

## Run

`signoff sim signoff/babrix.toml peak phic null --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -D
core_netlist=build/merged/babrix_core_lumped.spice` on a copy of commit 13dd96d with the change, after
its own extraction and lumping, 2026-12-22. The design did not take the change.
