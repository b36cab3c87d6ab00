# The drawn core

babrix_core is drawn by layout/babrix_core.py, a klayout.db script that `make layout` runs into
build/gds/babrix_core.gds. Every device is a row of 5 um fingers at the contacted poly pitch of
0.43 um, with its sources on the even strips. Each strip is contacted on li, and met1 covers only
the half of the strip that lies under its own met2 bus (sources below, drains above), so neighbouring
source and drain strips face each other on li alone.

## Array

Each branch is four unit slices. A slice holds a quarter of the branch's output pmos (four rows of
30 fingers), of its output nmos (two rows of 22), and of the four split-driver devices (xpgp 20,
xpgn 10, xngn 6 and xngp 6 fingers). From south to north a slice holds the driver pmos row in a vdd
well, the four output pmos rows in the well of its branch's rail, and the two nmos rows. The eight
slices stand in one row, ABBAABBA, so that a linear gradient along the row acts equally on both
branches and one across it reaches every slice alike. A dummy column at each end holds a short
device in every row with all four terminals on its supply. Each device type has its own guard ring
(n-tap in the vddpa and vdd wells, p-tap around the nmos), and every well and the substrate are tied
inside the block. The block measures 188.8 um by 91.0 um (17,184 um2) since the drivers' return was
drawn in every column (commit 5e43b68, note Supply loop inductance), and measured 188.2 um by 91.0 um
(17,130 um2) before.

The first drawn core (commit 25bb493) placed the slices in two mirrored rows, ABBA over BAAB, with the
pmos rows at the outer edges. A single row puts every slice's pmos rows next to the same edge, so
that each branch's supply reaches one spine on that edge straight from its rows, and one decoupling
array beside that edge serves both branches.

## Straps

| net | layer and route |
|---|---|
| vddpa_a, vddpa_b | each pmos source bus through via2 to a met3 plate over its slice's pmos rows; over the top pmos row the plate steps up through via3 to a met4 plate, which runs north over the nmos rows to the spines; branch A's met4 plate joins the vddpa_a spine (met4), and branch B's steps up through via4 in a 3.2 um gap to the vddpa_b spine (met5) stacked above it |
| vss | each nmos source bus through via2 to a met3 plate over the nmos rows, which runs north into the vss spine (met3) under the two vddpa spines |
| out_a, out_b | via stacks on 2.8 um islands every 6.45 um along each output drain bus, up through met3 and met4 islands to a met5 plate over the slice's pmos and nmos rows; two 4 um met5 stripes per slice run south over the driver row and the signal channel to the output spines, out_a's first and out_b's beyond it; branch B's stripes cross under out_a's spine on 12 um met4 bridges |
| vdd | each driver pmos source bus through a met3 strip and via3 to a met4 band over the driver rows, which reaches the west edge |
| in_a, in_b, pg_a, pg_b, ng_a, ng_b | met3 wires in each slice's side channels, down to met2 buses in the signal channel south of the slices |

The plates of adjacent slices of one branch are joined, and those of different branches keep the
least spacing. The supplies lie over vss as stacked planes all the way to the north edge, where
vddpa's decoupling array abuts, and the output plate over the pmos rows sees the branch's rail only on
met3, across two dielectrics, because met5 over met4 costs three and a half times the capacitance per
area. Every port is labelled on its top metal in the top cell, and so are pg_a, pg_b, ng_a and ng_b,
which the peak bench probes. Each spine is a pin along its whole length that the level above joins.
The labels sit at the spines' middles, and the spines stop 1.6 um short of the west edge, where only
vdd (met4) and vss (met3) may meet the vdd array.

`signoff run signoff/babrix_core.toml` checks the block with the kit's KLayout deck and Magic's full
rules (zero errors), matches it with netgen against cells/babrix_core.spice, which describes the same
unit slices, and extracts it with Magic. `make extract` turns Magic's netlist of one device per finger
(1,648 fingers and 84 dummy fingers) into the netlist that signoff/babrix.toml simulates, with the
parallel fingers merged into 12 devices (babrix/extraction.py).

## Strap resistance by segment

scripts/strap_resistance.py draws 1 A evenly from the terminals of a switch's fingers on one net of
Magic's RC extraction and returns it at the net's port node, which Magic puts at the label; the mean
voltage of the terminals is the resistance that the switch sees in series. The node positions of
Magic's .res.ext and the regions that the layout script writes split it. Grounding first every node
outside the slices, then the via stacks and strips over the buses, then every node but the fingers'
terminals gives nested figures, whose differences are the segments below, and which add up to the
total. Magic gives a large rectangle no inner nodes, so its network joins the port node straight to
nodes inside the slices, and a spine's own length can't be told from the plates that reach it (edge
reads 0 on the redrawn core).

| segment | first core, pull-up A | first core, pull-down A | redrawn, pull-up A | redrawn, pull-up B | redrawn, pull-down A | redrawn, pull-down B |
|---|---|---|---|---|---|---|
| access of the fingers: diffusion, licon and the first li (drain + source) | 0.525 | 0.620 | 0.526 | 0.526 | 0.619 | 0.619 |
| fingers' met1 and buses up to the via stacks | | | 0.001 | 0.001 | 0.001 | 0.001 |
| stacks, risers, bars, plates and top-metal fingers in the array | 0.357 | 0.505 | 0.140 | 0.195 | 0.150 | 0.210 |
| spines outside the array, to the label | 0.048 | 0.048 | 0 | 0 | 0 | 0 |
| total, ohm | 0.929 | 1.172 | 0.666 | 0.722 | 0.769 | 0.829 |

The first core's breakdown takes the array between its side spines as the slices and leaves out the
stack level, so its in-array figure holds the fingers' met1 and buses too.

With the drivers' return drawn (commit 5e43b68), the same breakdown gives 0.666 and 0.722 ohm for
the pull-ups, unchanged, and 0.797 and 0.857 ohm for branch A's and branch B's pull-down, whose
in-array part rose to 0.177 and 0.238 ohm, all of it on the vss side (0.076 and 0.091 ohm, from 0.048
and 0.062). Joining more metal to vss can only lower that side's resistance, so the rise is taken to
come from how Magic's network splits the vss net, not from the straps; it was not traced further
(`make extract`, commit 9c5ad82).

The access through each finger's diffusion and contacts is the same in both drawings, 0.26 to 0.27 ohm
on each side of the pull-up and 0.29 to 0.32 ohm on each side of the pull-down, because the kit's
extraction gives a licon on p+ diffusion 585 ohm and one on n+ 185 ohm, and a 0.28 um strip between
two gates holds one column of them, about 1.5 a um of width. It falls only as the switch widens, and it
is five times the architecture's 0.1 ohm budget per branch before any metal. The metal straps fell
from 0.40 to 0.55 ohm to 0.14 to 0.21 ohm, still above 0.1 ohm. Branch B's are 0.055 to 0.06 ohm above
branch A's, for its output's two via4 steps and the met4 bridge under out_a's spine and its supply's
step to met5. The figures are `make extract` of commit 13dd96d, 2026-12-22, and for the first core
the same script on its RC extraction of commit 25bb493.

The wiring measured 797 fF on out_a and 822 fF on out_b (`make extract`, commit 13dd96d), against 780
and 767 fF in the first core and the architecture's 0.3 pF budget, and measures 806 and 832 fF with
the drivers' return (`make extract`, commit 9c5ad82). Of out_a's wiring, 475 fF lies
between out_a and vddpa_a, mostly the strip-to-strip coupling inside the pmos fingers and the output
plate over the rail, 134 fF to vss, 67 fF to out_b, 56 fF to pg_a and 31 fF to vdd.

## Switch width and the first plates

The first drawing of the plates put vddpa on met4 under the output plate over the pmos rows, and
widened the switches to 2.88 mm and 0.96 mm a branch, so that each switch with its access and straps
would meet core_ron on the RC extraction. The wiring rose to 994 and 1020 fF, and drain efficiency at
phi_c on the C-only extraction fell to 32.2 % at ss_hot, below its 35 % row. Moving the rail under the
pmos rows to met3, narrowing the output to two stripes over the driver row and returning to 2.4 mm
and 0.88 mm brought the wiring back to the first core's and the efficiency at phi_c to 36.4 %. The
switches keep the first core's widths, so core_ron on the RC extraction is missed (Core switch
resistance on the RC extraction, below). The two drawings and a third with 3.36 mm switches are
recorded in doc/attempts.

Branch A's lag load (140 and 345 um of gate) and C_B's units (22.64 um square), set on the first core's
C-only extraction, still give the deepest null at tt and meet the three null floors on the redrawn
core's C-only extraction (47.6 dB at tt, 23.34, 22.69 and 23.50 dB at ss_hot, ss_cold and ff_cold;
47.3, 23.33, 22.68 and 23.50 dB with the drivers' return, signoff run of commit 9c5ad82). On the
lumped netlist, closer to the drawing, the same lag leaves the null at 27.50 dB at tt and under the
three floors (note RC extraction of the core).

## Core switch resistance on the RC extraction

signoff/babrix_core_rc.toml includes the core's configuration and sets its parasitics to rc, so that
the core bench (an operating point and one .ac point, about two minutes a corner) and core_ron judge
each switch with its straps. signoff/babrix_core.toml stays C-only, because `make extract` merges the
fingers of the netlist that its extraction writes, and the merge can't read an RC netlist.

| design | tt | ss_hot | ff_cold | drain efficiency at phi_c, ss_hot, C-only |
|---|---|---|---|---|
| limit (core_ron) | 1.8 | 1.8 | 1.8 | 35 % |
| first core, C-only | 1.38 | 1.74 | 1.12 | 36.6 % |
| first core, RC | 2.31 | | | |
| redrawn, 2.4 and 0.88 mm, RC | 2.09 | 2.46 | 1.84 | 36.4 % |
| first plates, 2.88 and 0.96 mm, RC | 1.77 | 2.07 | 1.55 | 32.2 % |
| redrawn, 3.36 and 0.96 mm, RC | 1.55 | 1.87 | 1.37 | 29.9 % |

The largest switch of the design is branch B's pull-up at every corner. The access through the
fingers' diffusion and contacts alone adds about 0.5 ohm to the 1.74 ohm of the pull-up's channel at
ss_hot, so the row needs about 3.2 mm of pmos even with no metal, and each 0.3 pF of output
capacitance costs about 2 points of drain efficiency at phi_c. With 3.36 mm and 0.96 mm the pull-up
came within 0.01 ohm of the row at ss_hot and the pull-down missed it by 0.07 ohm, while drain
efficiency at phi_c fell 5 points under its row. The row stays on the pending list with 2.46 ohm and these three attempts.
The runs were `signoff sim signoff/babrix_core_rc.toml core --corner tt,ss_hot,ff_cold` on each
design, 2026-12-22.
