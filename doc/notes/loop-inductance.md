# Supply loop inductance

Magic extracts no inductance, so the extracted core sees no inductance between the output stage and
its decoupling arrays. The package study found 1.89 V of device voltage with a 20 pH loop on the die
side, 2.07 V with 50 pH and 2.26 V with 100 pH, so that loop has its own budget of 20 pH.
scripts/loop_inductance.py estimates it from the drawn geometry of the core and of the decoupling
array, and writes it as `.param loop_vddpa` and `.param loop_vdd` (in henries) for an inductor in series
with each array in the package benches. The figures are estimates, not extractions.

```
python3 scripts/loop_inductance.py build/gds/babrix_core.gds build/gds/babrix_decap.gds --out build/loop/loop.spice
```

It prints the core part, the array part and the total of each loop in pH (`loop_vddpa_core_ph`,
`loop_vddpa_array_ph`, `loop_vddpa_ph` and the same for vdd). A missing file, cell or net label, a
supply that reaches no pmos diffusion, a supply shorted to vss, or a stretch of the path that one of
the two nets does not cross makes it exit non-zero, and it then writes no include.

## Floorplan

The two placements are constants of the script.

| loop | supply in babrix_core | return | array | placement |
|---|---|---|---|---|
| vddpa | vddpa_a, vddpa_b (or vddpa), taken as one net | vss | babrix_decap, nets supply and vss | the array's south edge on the core's north edge, centred in x |
| vdd | vdd | vss | the same cell | turned 90 degrees counter-clockwise, its south edge on the core's west edge, centred in y |

Nets are traced with klayout.db from labels (xx/5) and pins (xx/16) in each top cell, through li1,
met1 to met5 and their vias. A via3 or via4 over a MIM plate (capm, capm2) is not joined to the metal
under the plate, as in the kit's LVS deck. Layer numbers come from the kit's KLayout layer
properties and the stack from the height statements of Magic's tech file.

## Model

The current leaves the devices, flows along the core to the abutting edge and spreads into the
array. The path is cut into slices across its direction, at every edge of the drawn metal. In each
slice the supply's and the return's metal on met3, met4 and met5 form a line:

- Where the two nets are stacked, each gap between neighbouring layers of opposite nets is a plate
  pair with mu_0 h / w per length, h being the separation of the layers' mid-planes and w the width
  that they share. The mid-planes are 1.235 um apart for met3 and met4, 1.5575 um for met4 and met5.
  Further layers of the same net (met5 over a met4 supply above met3) add nothing.
- Where they lie side by side, the metal of each net that has none of the other above or below it
  is a set of rectangular bars. Their partial inductances per length follow from the geometric mean
  distances of the bars (Grover, Inductance Calculations: Working Formulas and Tables; Maxwell, A
  Treatise on Electricity and Magnetism, for the rectangle), and each net's current is shared among
  its bars for the least magnetic energy. For two equal bars of width w and thickness t a distance d
  apart this is (mu_0 / pi) ln(d / (0.2235 (w + t))) per length, the long-line limit of Rosa's bar
  (Rosa, The Self and Mutual Inductances of Linear Conductors).
- The stacked and side-by-side parts of a slice are in parallel.

Each slice is weighted by the square of the fraction of the current that still crosses it, so a
length with the current injected or collected evenly counts one third. In the core the current is
injected where the supply's li meets p diffusion (the output pmos sources for vddpa, the final
drivers' pmos for vdd), or along the supply's lowest metal in a cell without diffusion. In the
array it is collected evenly from the south edge to where the array's supply or vss metal ends, so
full planes give mu_0 h l / (3 w).

li1 to met2 are left out of the slices. They are the devices' own finger strips and buses, which end
within their row and have 12.8 and 0.125 ohm/sq, so the fast current stays in the straps and planes
above. Counted as conductors, they would spread every slice's current over the fingers, and the vddpa
loop of the core of commit 25bb493 would fall from 38 to 22 pH.

## Assumptions and limits

The estimate is one-dimensional along the path, and it leaves out the following.

- Mutual inductance to other nets (out_a, out_b, the other supply) and any return current that they
  carry. A pmos row whose return is its output plate, not vss, is outside the model.
- Current that flows across the path, such as along a bar to a spine at the side, and the spreading
  where a narrow strap meets a wide plane at the edge. Metal that runs across the path counts in its
  slices as if it carried current along the path. Both make the figure low.
- Resistance. The current is shared by inductance alone, which suits planes and wide straps at the
  output's harmonics but gives thin straps more current than their resistance lets through.
- Skin and proximity effect. Each bar carries uniform current and plates are separated by their
  mid-planes. At high frequency the current crowds to the facing surfaces and edges, which lowers the
  real inductance, so on this count the estimate errs high. The skin depth of aluminium at 2.7 GHz
  (about 1.6 um) is above the met3 to met5 thickness of 0.845 to 1.26 um, so the shift is small. It
  cannot exceed the ratio of the mid-plane separation to the dielectric gap, 1.235 um against 0.39 um
  for met3 and met4.

The script takes each net as joined at the abutting edge. It notes on stderr where the core's supply
or vss meets no metal of the same net of the array at the edge, and where another labelled net of
the core meets the array's supply or vss there.

## Results

Run on 2026-12-22 with the kit in /opt/pdk. The core of commit 25bb493 is what `make layout` drew at
that commit, and the redrawn core and the array are layout/babrix_core.py and layout/babrix_decap.py
as they stood, uncommitted, in the working tree that day. Each was run into its own GDS file, and
each pair was estimated with

```
python3 scripts/loop_inductance.py CORE.gds ARRAY.gds
```

The synthetic array is two full planes drawn with klayout.db, the supply on met4 and met5 joined by
via4 over vss on met3.

| core | array | loop_vddpa (pH), core + array | loop_vdd (pH), core + array |
|---|---|---|---|
| commit 25bb493 | working tree | 38.03 + 0.55 = 38.58 | not defined |
| commit 25bb493 | synthetic, 240 um wide and 200 um long | 38.03 + 0.43 = 38.47 | not defined |
| working tree | working tree | not defined | 65.13 + 0.55 = 65.68 |

Every loop that could be estimated misses the 20 pH budget. Each run exited non-zero, because one of
its two loops is not defined:

- In the core of commit 25bb493, vdd runs on a met2 bus, and vss has no metal within 20.8 um of the
  west edge. The script also notes that this core's vss spine meets the array's met4 supply plane at
  the north edge, and that out_a and out_b meet its met5 plane. Abutted as planned, that core would
  short vss and both outputs to vddpa's array.
- In the redrawn core, vss on met3 starts north of the pmos rows, so no vss crosses the vddpa path
  from 31.6 to 56.1 um from the north edge. The script notes that at the west edge the vdd array's
  supply planes meet vddpa_a (met4), vddpa_b, out_a and out_b (met5).

The core of commit 25bb493 carries vddpa on a 10 um met4 spine at its west side and vss on one at its
east side, 111.1 um apart. The two spines alone give 0.4 pH/um x ln(111.1 / (0.2235 x 10.845)) = 1.53
pH/um. Half of the pmos sources lie in the south rows and half in the north rows, and the weighted
length from the southmost source to the north edge is 31.4 um, so the spines alone would give 48 pH.
Over 45 % of each row pitch the met4 bars join one spine to within 0.4 um of the other, which brings
the estimate to 38 pH. The redrawn core's vdd loop is a 7.2 um met4 band over the driver row against
vss on met3 about 46 um to the north, about 1.0 pH/um over a 195 um path with the drivers spread
evenly along it, so about 65 pH. The array part agrees with mu_0 h l / (3 w) for full planes: 0.54 pH
for the working tree's array, 217.4 um long and 207.8 um wide, about 1 % under the script's figure,
which sees the holes that the supply islands leave in the vss plane, and 0.4311 pH for the synthetic
planes, which the script matches to four digits.
