# Supply switching step at ss_cold: output pmos 1.5 times wider

A wider output pmos carries more saturation current at the same small gate drive.

## Change

The output pmos of every core unit from 600 um to 900 um (2.4 mm to 3.6 mm a branch), in the
schematic and in the merged extraction of the core of commit 62e20a2, with the diffusion areas and
perimeters scaled with the width.

## Figures

| design | amo_step lo_rel_db at ss_cold | output, both rails low, 90 deg (peak bench) | first clock after the step to vddpa_lo |
|---|---|---|---|
| commit 62e20a2 | -12.22 dB | 4.57 dBm | +1.67 dB (from its first-clock power and settled level) |
| pmos 3.6 mm | -10.35 dB | 6.63 dBm | +1.01 dB |

The row asks for -5 to -3 dB. Half as much pmos again bought 1.9 dB.

## Run

`signoff sim signoff/babrix.toml amo_step --corner ss_cold` and `peak --corner ss_cold --at level_a=1
--at level_b=1` on a patched copy of the tree of commit 62e20a2, 2026-12-22. The plain-outphasing
rows were not rerun, because the mode's row stayed unmet. The design did not take the change.
