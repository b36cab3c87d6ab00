# Supply switching step at ss_cold: output pmos twice as wide

The same as the 1.5 times attempt, one step further, to find how the step scales with the width.

## Change

The output pmos of every core unit from 600 um to 1200 um (2.4 mm to 4.8 mm a branch), in the
schematic and in the merged extraction of the core of commit 62e20a2.

## Figures

| design | amo_step lo_rel_db at ss_cold | output, both rails low, 90 deg (peak bench) | drain efficiency over the first clock on vddpa_lo |
|---|---|---|---|
| commit 62e20a2 | -12.22 dB | 4.57 dBm | 40.3 % |
| pmos 3.6 mm | -10.35 dB | 6.63 dBm | 46.9 % |
| pmos 4.8 mm | -9.23 dB | 7.83 dBm | 51.5 % |

The row asks for -5 to -3 dB. The output rises by about 3 dB for each doubling of the pmos, so the
row would need the pmos some five to six times wider, which would multiply the drain capacitance that
sets the efficiency at phi_c and the core's area.

## Run

`signoff sim signoff/babrix.toml amo_step --corner ss_cold` and `peak --corner ss_cold --at level_a=1
--at level_b=1` on a patched copy of the tree of commit 62e20a2, 2026-12-22. The design did not take
the change.
