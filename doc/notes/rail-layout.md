# The drawn rail switch

babrix_rail is drawn by layout/babrix_rail.py, a klayout.db script that `make layout` runs into
build/gds/babrix_rail.gds. It reuses the core's fingered device and guard ring for the switch rows
and the decoupling array's unit cell for the drivers' reservoir. The block measures 167.3 um by
345.4 um, and the top cell places one beside each of the core's rail spines (vddpa_a and vddpa_b),
between the core and the decoupling arrays.

![babrix_rail](../rail.png)

## Floorplan

From south to north the block holds the rail band, the two switches side by side, the gate drivers
and the reservoir.

| region | contents |
|---|---|
| rail band | met4 under met5 along the whole south edge, 2.6 um deep, which faces the core |
| S_hi | 20 rows of 200 fingers of 5 um (20 mm) in an n-well on vddpa, west |
| S_lo | 20 rows of 140 fingers of 5 um (14 mm) in an n-well on the rail, east, 1.7 um from S_hi's ring |
| gate trunks | g_hi along the west edge and g_lo along the east edge, 6 um of met2 under met3 |
| gate drivers | a pmos row on drv and a mirrored nmos row on vss about a channel of 15 met3 tracks, 33 um deep |
| reservoir | 5 by 8 units of the decoupling array (480 fingers of W = 20 um, L = 2 um under 40 MIM units) |
| feed resistor | res_high_po 11.5 um wide, east of the reservoir, with vdd at the east edge |

Every switch row sits over its own n-tap strip, joined on li to the ring around the switch, so that
no p-diffusion lies farther than 15 um from a tap. The first row's strip is the ring's south side.
S_hi's ring is tied to vddpa through the source buses and S_lo's to the rail through the drain buses,
on the side away from the trunk. Each row's gate bar is contacted at the trunk's end through a via1
pad and a met2 stub, and the trunks run on into the drivers as spines.

In the drivers each column holds the pmos and the nmos of one inverter or one half of a NAND. Their
gates share one met2 wire across the channel, and drains and inner sources reach their tracks on met2
slots east of the pair. The 400 um pull-ups and the narrow pull-downs take the west and east
columns, and their drains run straight onto the spines on met2 and met3. The pmos row has an n-tap
ring on drv, and the nmos row has a p-tap ring on vss. The reservoir keeps drv on met4 alone, without
the array's met5 plane, and its vss plane on met3 lies on the drivers' vss band.

The feed resistor's body is drawn 0.44 um long between two heads of slotted contacts, 2 um long as
Magic writes them. Magic reports a res_high_po body 0.16 um longer than drawn, which gives the
schematic's l = 0.6 um.

## Ports

| port | layer and place |
|---|---|
| rail | met5 over met4, along the whole south edge |
| vddpa | met4 over S_hi and the g_hi trunk, out to the west edge |
| vddpa_lo | met4 over S_lo and the g_lo trunk, out to the east edge |
| vss | met3 plane of the reservoir, along its north edge |
| vdd | met3 from the resistor's head to the east edge |
| sel | the sel track on met3, out to the east edge |
| g_hi, g_lo | labelled on the trunks, for the step benches' probes |

## Straps

Each supply runs on met3 over its switch, where via2 and via3 join every row's source bus to it, and
on met4 over met3 out to its edge. The drain buses rise through via stacks (2.8 um islands on a
6.45 um pitch, as in the core) to the rail on met5, which covers both switches and reaches the rail
band. Each port's series resistance below is the mean voltage of the fingers' terminals on its net
when 1 A leaves them evenly and returns at the port, from Magic's RC extraction. It includes the
fingers' licon contacts and diffusion on that side.

| port | series resistance (ohm) | fingers behind it |
|---|---|---|
| vddpa | 0.102 | S_hi's sources |
| vddpa_lo | 0.101 | S_lo's sources |
| rail | 0.029 | both switches' drains |

These figures come from the last two steps of `make extract` (`signoff extract
extra/rail_rc.toml` and `python3 -m babrix.extraction ... --lump rail vddpa vddpa_lo`) on the
layout of commit 4daf20c. The labels added since then change no shape.

## On-resistance

The rail_ron bench feeds the block from the corner's supplies, sets sel through 1 kohm, and draws
100 mA, the branch's peak current, out of the rail. Each switch's r_on is its drop from supply port
to rail port over that current, since with no load the rail sits on the selected supply. The switch
is turned on by its own gate driver from its reservoir. On the schematic the drop over 100 mA and
the slope between 24 mA and 100 mA agree within 1.3 %. ngspice takes about 5 minutes to read Magic's
RC netlist (7,500 fingers and 230,000 resistors), and an operating point on it had not finished
after 30 minutes with 6.4 GB in use, so the rows ron_hi (at most 0.3 ohm) and ron_lo (at most 0.5
ohm) of signoff/babrix_rail.toml read the same RC extraction with the fingers merged and each port's
series resistance (the table above) lumped in series, which `make extract` writes as
build/rc/babrix_rail_lumped.spice.

| corner | S_hi (ohm) | S_lo (ohm) |
|---|---|---|
| tt | 0.299 | 0.673 |
| ss_hot | 0.345 | 0.884 |
| ff_cold | 0.267 | 0.527 |

These are from `signoff sim signoff/babrix_rail.toml rail_ron --corner tt,ss_hot,ff_cold` on the
tree of commit 62d5193. Magic's full RC netlist, run once outside CI with the same deck (about 40
minutes of CPU a corner, tree of commit 3ec3227), gave 0.316 and 0.715 ohm at tt and 0.362 and 0.928
ohm at ss_hot, 0.02 to 0.04 ohm above the lumped netlist, which leaves out the spreading of the
current along the straps inside the switch. S_hi meets its row at tt and ff_cold and misses it at ss_hot. S_lo misses at
every corner, on the schematic too (0.533 ohm at tt and 0.740 ohm at ss_hot), because its gate
drive is the low rail itself. The port straps hold about 0.13 ohm of each figure and don't shrink
with the switch, so meeting both rows at ss_hot would take S_hi about 1.3 times and S_lo about twice
as wide, and the rail's capacitance (below) would grow in proportion. Both rows stand on the pending
list.

## The amplifier with the drawn rail

signoff/babrix.toml simulates both rail switches from their C-only extraction, merged by
babrix.extraction and named after the schematic, so that the step benches' probes (xs_hi, xs_lo,
g_hi and g_lo) find them. One peak run and one amo_step run at tt were made on the tree of commit
2b82474, beside the sign-off run of commit 4313a04, where the switches were schematics.

| figure, tt | schematic rail | drawn rail |
|---|---|---|
| output power at 90 deg (dBm) | 17.67 | 17.67 |
| drain efficiency at 90 deg (%) | 68.48 | 68.47 |
| output at 90 deg, both rails on vddpa_lo, relative to vddpa (dB) | -4.06 | -4.06 |
| settling within 0.1 dB, to vddpa_lo and back (ns) | 5.6, 5.5 | 7.2, 6.6 |
| clock edge to the rail's midpoint, to vddpa_lo and back (ns) | 1.6, 3.5 | 2.0, 4.3 |
| charge through both switches while both conduct (pC) | 0 | 0 |

The transitions are slower because the drawn rail and gates carry more capacitance than the
schematic's estimates. The C-only extraction puts 8.27 pF of wiring on the rail (2.5 pF were
estimated for its wiring and S_lo's well), 6.39 pF of it to vddpa and vddpa_lo, whose plates and
buses lie under and beside the rail's. g_hi carries 1.64 pF and g_lo 1.31 pF (0.3 pF each
estimated). The rail bench (`signoff sim signoff/babrix.toml rail --corner tt` on the tree of commit
5085777) reads 44.4 pF on a rail with S_hi on and 35.3 pF with S_lo on, against 38.7 and 29.5 pF
with the schematic switches and the architecture's budget of about 15 pF.

## Failures and fixes

- The first DRC run found the reservoir's tap columns 0.29 um from the drivers' p-tap ring in psdm
  (0.38 um needed). The reservoir was moved up by 0.4 um and the vss band's met3 extended to meet it.
- In the 5 um driver devices the source bus and the drain bus, both wider than 3 um, were 0.25 um
  apart, and the big drivers' drain straps came 0.15 um from the gate slots' wires (0.28 um needed
  for wide met2). The source bus was lowered by 0.05 um, and the straps stop 0.3 um short of the
  channel side.
- LVS refused the schematic's wire and well capacitors, which are ideal elements. A drawn block loses
  its wire-load estimates, so they were taken out of cells/babrix_rail.spice.
- The reservoir could not be drawn as 500 fingers under 40 MIM units of 25 um by 20 um, because the
  decoupling array's unit holds 12 fingers under one MIM unit of 25.05 um by 20.56 um. The schematic
  now has 480 fingers and 40 such units, about 195 pF.
- Magic's netlist has one device per finger, and the merge script named the merged devices xm0_0 and
  so on, which the step benches could not probe. babrix.extraction now names each merged device after
  its schematic instance (--schematic) and writes it whole, as the schematic does, and keeps poly
  resistors as Magic writes them.
