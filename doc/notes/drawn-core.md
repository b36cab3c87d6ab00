# The drawn core

babrix_core is drawn by layout/babrix_core.py, a klayout.db script that `make layout` runs into
build/gds/babrix_core.gds. Every device is a row of 5 um fingers at the contacted poly pitch of
0.43 um, with its sources on the even strips. Each strip is contacted on li, and met1 covers only
the half of the strip that lies under its own met2 bus (sources below, drains above), so neighbouring
source and drain strips face each other on li alone.

## Array

Each branch is four unit slices. A slice holds a quarter of the branch's output pmos (four rows of
30 fingers in the vddpa well), of its output nmos (two rows of 22), and of the four split-driver
devices (xpgp 20, xpgn 10, xngn 6 and xngp 6 fingers, the pmos in a vdd well). The slices are
placed in two rows, ABBA in the top row and BAAB in the bottom, which is mirrored about the centre
channel, so that a linear gradient in either direction acts equally on both branches. A dummy column
at each end of the array holds a short device in every row with all four terminals on its supply.
Each device type has its own guard ring (n-tap in the vddpa and vdd wells, p-tap around the nmos),
and every well and the substrate are tied inside the block.

| net | layer and route |
|---|---|
| out_a, out_b | met3 risers join the drain buses of all six output rows in a slice; met4 pads and met5 fingers over the pmos rows, out_a from a 10 um met5 spine on the left edge and out_b from one on the right |
| vddpa | met3 straps from the pmos source buses to a met4 bar over each pmos row, joined by a 10 um met4 spine inside the out_a spine |
| vss | the same over the nmos rows, to a met4 spine inside the out_b spine |
| vdd | met3 straps from the driver rows down to a met2 bus in the centre channel |
| in_a, in_b, pg_a, pg_b, ng_a, ng_b | met3 wires in each slice's side channels, down to met2 buses in the centre channel, with one copy of each bus for either row |

Every port is labelled on its top metal in the top cell, the supplies and outputs at the middle of
their spines, and so are pg_a, pg_b, ng_a and ng_b, which the peak bench probes. The block measures
about 140 um by 110 um.

`signoff run signoff/babrix_core.toml` checks it with the kit's KLayout deck and Magic's full rules
(zero errors), matches it with netgen against cells/babrix_core.spice, which describes the same unit
slices, and extracts it with Magic. `make extract` turns Magic's netlist of one device per finger
(1,816 fingers and 168 dummy fingers) into the netlist that signoff/babrix.toml simulates, with the
parallel fingers merged into 12 devices (babrix/extraction.py).

## Wiring capacitance against the budget

The first cut, drawn before commit 2a1a4eb and never committed, put full-length met1 on every strip, 4.4 um met5 fingers
over every row and 0.86 um straps. Magic gave 1.83 pF of wiring on out_a, against the 0.3 pF that the
architecture budgets per output net, and drain efficiency at phi_c fell to 27.2 % at ss_hot (`signoff
sim signoff/babrix.toml phic`, 2026-12-21). Most of it was the coupling between neighbouring source
and drain strips: a 43-finger pmos row alone had 43.2 fF between drain and source.

| change | out_a wiring (fF) |
|---|---|
| first cut | 1831 |
| met1 on half of each strip (43.2 to 20.0 fF drain to source in one 43-finger row) | 1332 |
| narrower met3 straps, met5 fingers over the output pads only, wider gaps between met4 bars | 1115 |
| output switches and drivers at 0.75 of their size | 874 |
| switches at 0.7, fingers over the pmos rows only (the design) | 780 |

The design measures 780 fF on out_a and 767 fF on out_b (`make extract`, which prints them from the
extraction, at commit 9b36a6a). About 300 fF of that is the strip-to-strip coupling inside the
fingered devices (from Magic's extraction of single rows), which no strap change can remove, so the 0.3 pF budget is missed by a factor of
2.6 and stands on the pending list. Finding 14 of the design review costs each 0.3 pF about two points of
drain efficiency at phi_c. The efficiency was won back by cutting the output switches to 0.7 of the
0.8 ohm sizing (2.4 mm and 0.88 mm a branch), which lowers the junction capacitance, and by turning
the output nmos on later (xngp from 160 to 120 um a branch), which cuts shoot-through. Output power at
90 degrees pays about 0.2 dB for the larger switch resistance. The later nmos turn-on also makes each
branch's two edges unequal, which raises the second harmonic at the antenna port from about -49 to
-29 dBc at peak and from about -47 to -22 dBc at phi_c at tt. The harmonic filter that a radio needs
for the third harmonic must reject it too.

Branch A's lag and the C_B units were then set again on the extracted core: the lag load is 140 um
and 345 um of gate (from 110 and 275 um), and C_B's units are 22.64 um square (from 22.57 um), which
keeps null_typ and the three null floors met.
