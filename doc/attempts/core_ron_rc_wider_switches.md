# Core switch resistance on the RC extraction: wider switches

The access through the fingers' diffusion and contacts scales as one over the switch width, like the
channel, so a wider switch lowers both. This attempt widened both output switches by the ratio that
the access and straps asked for.

## Change

The output pmos was drawn as four rows of 36 fingers a slice (2.88 mm a branch, from 2.4 mm) and the
nmos as two rows of 24 (0.96 mm, from 0.88 mm), with the first drawing of the plates, in which the
branch's rail ran on met4 under the met5 output plate over the pmos rows.

## Figures

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| core_ron on the RC extraction (ohm), limit 1.8 | 1.77 | 2.07 | 1.55 |
| drain efficiency at phi_c, C-only (%), limit 35 | 36.6 | 32.2 | |
| output power at 90 deg, C-only (dBm) | 17.78 | 16.13 | |

The wiring on the outputs rose to 994 and 1020 fF. The row was met at tt and ff_cold but not at ss_hot,
and drain efficiency at phi_c fell 4.4 points below the first core's at ss_hot, 2.8 points under its
row, from the switches' own drain capacitance and the output plate over the rail.

## Run

`signoff sim signoff/babrix_core_rc.toml core --corner tt,ss_hot,ff_cold` and `signoff sim
signoff/babrix.toml phic peak --corner ss_hot,tt --samples 0` on the C-only extraction, on a working
tree based on commit 25bb493, 2026-12-22. The design did not take the change.
