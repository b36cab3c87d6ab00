# Core switch resistance on the RC extraction: straps redrawn as plates

core_ron holds the largest on-resistance of the four output switches, each branch loaded by the
network, to 1.8 ohm at tt, ss_hot and ff_cold. On the RC extraction of the first drawn core it read
2.31 ohm at tt, of which 0.93 ohm was the pull-up's straps. This attempt redrew the straps and kept
the switches.

## Change

The core was redrawn as one row of slices with stacked plates (The drawn core): each branch's rail
on met3 over its pmos rows and met4 over its nmos rows, vss on met3, the output on a met5 plate with
via stacks on every drain bus, and spines along the north and south edges. The switches stayed at
2.4 mm and 0.88 mm a branch.

## Figures

| corner | core_ron (ohm) | worst switch |
|---|---|---|
| tt | 2.09 | branch B pull-up |
| ss_hot | 2.46 | branch B pull-up |
| ff_cold | 1.84 | branch B pull-up |

The pull-up's straps fell from 0.93 to 0.67 ohm (branch A) and 0.72 ohm (branch B), and 0.53 ohm of
that is the access through the fingers' diffusion and licon contacts, which no strap can shorten.
With the C-only extraction's 1.74 ohm of channel at ss_hot, the row can't be met at this width.

## Run

`signoff sim signoff/babrix_core_rc.toml core --corner tt,ss_hot,ff_cold` on the layout of commit
13dd96d, 2026-12-22, 7 min 41 s of wall time.
