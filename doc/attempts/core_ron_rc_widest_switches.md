# Core switch resistance on the RC extraction: widest switches with the final straps

The redrawn straps leave 2.46 ohm at ss_hot with 2.4 mm of pmos, and the analysis of the access
through the fingers' contacts asked for about 3.2 mm. This attempt drew the switches wider than that
with the final plates, to see whether the row can be met at all.

## Change

The output pmos was drawn as four rows of 42 fingers a slice (3.36 mm a branch, from 2.4 mm) and the
nmos as two rows of 24 (0.96 mm, from 0.88 mm), with the straps of the design (The drawn core).

## Figures

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| core_ron on the RC extraction (ohm), limit 1.8 | 1.55 | 1.87 | 1.37 |
| worst switch | branch B pull-down | branch B pull-down | branch B pull-up |
| branch B pull-up (ohm) | 1.55 | 1.81 | 1.37 |
| drain efficiency at phi_c, C-only (%), limit 35 | 33.9 | 29.9 | 31.1 |
| output power at 90 deg, C-only (dBm) | 17.82 | 16.17 | 18.23 |

The pull-up came within 0.01 ohm of the row at ss_hot, and the pull-down, now the larger of the two,
missed it by 0.07 ohm. The wiring on the outputs rose to 985 and 1010 fF, and drain efficiency at phi_c
fell under its row at every corner run, by 5 points at ss_hot.

## Run

`signoff sim signoff/babrix_core_rc.toml core --corner tt,ss_hot,ff_cold` and `signoff sim
signoff/babrix.toml phic peak --corner ss_hot,tt,ff_cold --samples 0` on the C-only extraction, on a
copy of commit 13dd96d with the change, 2026-12-22. The design did not take the change.
