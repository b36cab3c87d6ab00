# The decoupling array

babrix_decap is one array of decoupling between a supply and vss. The top cell places it twice,
between vddpa and vss on the output core's north edge and, turned, between vdd and vss on its west
edge. Each array is MOS capacitance (nfet_01v8 with its gate on the supply and source, drain and body
on vss) with cap_mim_m3_1 units above it, drawn by layout/babrix_decap.py and described for LVS by
cells/babrix_decap.spice.

| port | layer | description |
|---|---|---|
| supply | met5, over met4 | the decoupled supply, its pin along the whole south edge and its label at the edge's middle |
| vss | met3 | ground, its pin and label as the supply's |

The south edge is the one that abuts the core. The supply planes (met4 and met5) and the vss plane
(met3) reach it along its whole length.

## Unit cell

A unit cell is 28.85 um wide and 21.4 um tall. It holds one row of 12 gate fingers, each W = 20 um
and L = 2 um on a 2.28 um pitch, with a MIM unit of 25.05 um by 20.56 um above them. A single finger
simulates at 320 fF and 1.56 ohm in series at 900 MHz (tt, gate at 1.8 V), and the MIM unit is
1.04 pF by the kit's model.

- The gates run on into a poly bar above and below each row, which is shared with the next row. The
  bar is contacted along its length through li and met1 up to a met2 supply stripe.
- The source and drain strips are contacted along their length on li and met1, and rise through
  via1 to a met2 vss stripe over the row.
- A 3.8 um channel on the left of each cell carries a p-tap column, which ties the substrate to vss
  and keeps every diffusion within 15 um of a tap. In the channel the vss stripes rise to the met3
  plane, and at each bar a met3 island takes the supply stripe up to met4. The islands are 1.4 um from
  the MIM units, because Magic wants 1.34 um between capm and unrelated met3.
- The MIM's top plate rises to met4 through via3 over its whole area. Met4 reaches met5 through via4
  in the channels only. Magic merges a via4 array into one contact, and over the MIM it displaced the
  MIM's via3 contact, which left every top plate floating in the first extraction.

## Array

The array is 7 columns by 10 rows of unit cells (COLUMNS and ROWS in the layout script), with a
closing channel on the right, a closing bar at the top and a 1 um border of the three planes. Its
outline is 207.75 um by 217.4 um (45,165 um^2). It holds 840 fingers and 70 MIM units, 910 devices in
Magic's netlist.

| figure | value |
|---|---|
| gate area | 33,600 um^2 |
| MIM area | 36,052 um^2 |
| capacitance at tt | 344.7 pF |
| density at tt | 7.6 fF/um^2 of outline |
| wiring capacitance between supply and vss | 8.7 pF |

## Results

The array passes the kit's KLayout deck and Magic's full rules with no error, and netgen matches it
with its schematic. The decap bench drives one array through its two ports with one .ac point at 900 MHz and prints its
series resistance (Re Z) and its capacitance (-1 / (omega Im Z)). The row decap_esr holds the series
resistance to at most 0.3 ohm at every corner of the configuration. Every figure below is from Magic's
RC extraction of the drawn array.

| corner | capacitance (pF) | series resistance (ohm) | limit (ohm) |
|---|---|---|---|
| tt (1.80 V, 25 C) | 344.7 | 0.137 | 0.3 |
| ss_hot (1.62 V, 85 C, low R and C) | 333.9 | 0.143 | 0.3 |
| ss_cold (1.62 V, -40 C, high R and C) | 352.9 | 0.131 | 0.3 |
| ff_cold (1.98 V, -40 C, low R and C), outside the sign-off | 339.1 | 0.144 | |

The capacitance stays above 300 pF at the low capacitance corner, where the MIM units lose 11 %. The
extracted wiring resistance is Magic's nominal sheet and contact resistance at every corner. The
series resistance moves with the share of the current that the MIM units carry, so it is highest at
the low capacitance corner.

Most of the series resistance lies behind the gates. Drawn evenly from the terminals on each net,
1 A sees 0.211 ohm from the supply port to the gates and 0.011 ohm from the channel ends to vss, but
only 0.009 and 0.003 ohm to the MIM plates. Magic places each gate's terminal at the middle of the
finger, with 241 ohm of poly (5 squares) to either end, or 120 ohm a finger. A gate contacted at both
ends has W R_sq / (12 L) = 40 ohm, so the extracted figure overstates the gates' part.

## In the package

The top cell carries one array between vddpa and vss and one between vdd and vss, each behind the
estimated inductance of its loop to the core (1.0 pH and 12.9 pH, Supply loop inductance). With 1 nH
and 0.1 ohm in each supply and ground bond wire and no other decoupling, every package row of the
sign-off holds at every corner: output power at 90 degrees at least 15.93 dBm, the null at tt
46.8 dB, and the output devices' drain-source voltage at most 2.065 V against 2.08 V at ff_cold
(signoff run of commit 9c5ad82). The vss wire carries the load's return current, which no decoupling
bypasses; how a shorter one moves the excursion and the device voltages is in Supply pins through a
package.

## Gate oxide

The thin gate oxide holds the full supply for as long as the IP is powered, up to 1.98 V at ff_cold.
That is 30 mV above the 1.95 V to which the kit documents nfet_01v8 on every terminal pair. The
ff_cold row of the results table is the only run of the array at that voltage.

## Merged netlist

A whole-amplifier run with Magic's netlist of two or three arrays would carry 910 devices and about
23,000 resistors each. `make extract` runs `signoff extract signoff/babrix_decap.toml babrix_decap`,
which writes Magic's RC extraction to build/extracted/babrix_decap.spice, and then babrix.extraction
with --lump, which writes build/merged/babrix_decap.spice. The fingers are merged into 17 parts of
at most 1 mm and the MIM units into one instance with m = 70. The fingers sit behind one resistor on
the supply side (0.211 ohm) and one on the vss side (0.011 ohm), each the mean voltage of the fingers'
terminals on that net when 1 A leaves them evenly and returns at the port. The MIM units stay on the
ports, because the extraction reaches their top plates through 0.009 ohm against the gates' 0.211 ohm.

The merged netlist was checked against the RC netlist with the decap bench's own deck, run by ngspice
in copies of signoff's run folders with only the netlist changed.

| corner | RC netlist | merged netlist | difference |
|---|---|---|---|
| tt | 0.1374 ohm, 344.7 pF | 0.1398 ohm, 343.9 pF | +1.7 %, -0.23 % |
| ss_hot | 0.1433 ohm, 333.9 pF | 0.1464 ohm, 333.3 pF | +2.2 %, -0.19 % |
| ss_cold | 0.1309 ohm, 352.9 pF | 0.1326 ohm, 352.0 pF | +1.3 %, -0.26 % |
| ff_cold, outside the sign-off | 0.1443 ohm, 339.1 pF | 0.1475 ohm, 338.4 pF | +2.3 %, -0.20 % |

With the MIM units behind the same two resistors (0.181 and 0.011 ohm, the mean over every device's
terminals), the merged netlist read 0.193 ohm at tt, 40 % above the RC netlist. A run takes 0.3 to
0.5 s on the merged netlist against 29 to 32 s on the RC netlist.

## Runs

| figure | run | date |
|---|---|---|
| DRC, LVS, extraction and the row at tt, ss_hot and ss_cold | `signoff run signoff/babrix_decap.toml`, SIGNOFF PASS in 4 min 54 s of wall time (DRC 98 s, LVS 97 s, Magic's RC extraction 252 s, the three bench runs 289 s, partly in parallel) | 2026-12-22 |
| extraction for the merged netlist | `signoff extract signoff/babrix_decap.toml babrix_decap`, 3 min 58 s | 2026-12-22 |
| merged netlist and the series resistances | `python3 -m babrix.extraction build/extracted/babrix_decap.spice build/merged/babrix_decap.spice --cell babrix_decap --nets supply --lump supply vss` | 2026-12-22 |
| the comparison of the two netlists | `ngspice -b run.sp` in copies of build/signoff/babrix_decap/spec/decap/CORNER with cells.spice replaced | 2026-12-22 |
| ff_cold | the same copies, with the ss_hot deck's models, temperature and supply changed to ff, -40 C and 1.98 V | 2026-12-22 |
| single finger and MIM unit | ngspice .ac at 900 MHz of one device at tt with the kit's combined library | 2026-12-22 |

All runs used the layout script, schematic and bench that this note describes, on a tree based on
commit 25bb493.
