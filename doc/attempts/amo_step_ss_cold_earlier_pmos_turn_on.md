# Supply switching step at ss_cold: earlier turn-on of the output pmos

At ss_cold the output pmos conducts only while its gate is far below the 1.08 V rail. A faster fall
of that gate widens the part of each cycle in which it conducts, so this attempt doubled the pull-down
of the pmos gate driver.

## Change

xpgn of every core unit, the nmos that pulls the output pmos gate low, from 50 um to 100 um (200 um to
400 um a branch), in the schematic and in the merged extraction of the core of commit 62e20a2.

## Figures

| design | amo_step lo_rel_db at ss_cold | output, both rails low, 90 deg (peak bench) |
|---|---|---|
| commit 62e20a2 | -12.22 dB | 4.57 dBm |
| pull-down doubled | -11.93 dB | 4.75 dBm |

The row asks for -5 to -3 dB. The pmos gate already sits at 0 V for about 450 ps of each cycle and
the drain still sags while it does, so the pmos is limited by its saturation current, not by the
time its gate takes to fall.

## Run

`signoff sim signoff/babrix.toml amo_step --corner ss_cold` and `peak --corner ss_cold --at level_a=1
--at level_b=1` on a patched copy of the tree of commit 62e20a2, 2026-12-22. The design did not take
the change.
