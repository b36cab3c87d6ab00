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
| vddpa | vddpa_a, vddpa_b (or vddpa), taken as one net | vss, out_a and out_b | babrix_decap, nets supply and vss | the array's south edge on the core's north edge, centred in x |
| vdd | vdd | vss | the same cell | turned 90 degrees counter-clockwise, its south edge on the core's west edge, centred in y |

The output stage's loop current runs from the pull-up through the output to the pull-down, so the
outputs carry its return between the pmos rows and the nmos rows, and vss beyond them. Only vss of
the return meets the array.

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

- Mutual inductance to other nets (the other supply, the gates) and any return current that they
  carry.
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

| core | array | loop_vddpa (pH), core + array | loop_vdd (pH), core + array |
|---|---|---|---|
| budget | | 20 | |
| commit 25bb493, the first drawn core | the drawn array | 38.03 + 0.55 = 38.58 | not defined |
| commit 13dd96d, the redrawn core | the drawn array | 0.47 + 0.55 = 1.02 | 63.34 + 0.55 = 63.89 |

The redrawn core carries each branch's rail on met3 over its pmos rows, under the met5 output plate,
and on met4 over the nmos rows, over vss on met3, to the north edge, so the vddpa loop is stacked
planes from the devices to the array and meets its budget twenty times over. The first drawn core
carried vddpa on a 10 um met4 spine at its west side and vss on one at its east side, 111.1 um apart.
The two spines alone give 0.4 pH/um x ln(111.1 / (0.2235 x 10.845)) = 1.53 pH/um, and over the
weighted length of 31.4 um from the southmost source to the north edge they would give 48 pH; the
met4 bars, which join one spine to within 0.4 um of the other over 45 % of each row pitch, bring it to
38 pH. That core's vdd ran on a met2 bus with no vss within 20.8 um of the west edge, so its vdd loop
is not defined, and abutted as planned its vss spine and outputs would have shorted to the array's
supply planes.

The vdd loop of the redrawn core is a 7.2 um met4 band over the driver row against vss on met3 about
46 um to the north, about 1.0 pH/um over a 188 um path with the drivers spread evenly along it, so
about 63 pH. The driver row has no vss of its own, and met3 there carries the side-channel wires, so
no vss plane lies under the band. No budget holds this loop. In the package benches at ff_cold a
5 pH vdd loop in its place lowers the output devices' largest drain-source voltage from 2.079 to
2.064 V (Supply pins through a package). The array part agrees with mu_0 h l / (3 w) for full planes:
0.54 pH for the array, 217.4 um long and 207.8 um wide, about 1 % under the script's figure, which sees
the holes that the supply islands leave in the vss plane.

The figures are `make extract` of commit 13dd96d (`python3 scripts/loop_inductance.py
build/gds/babrix_core.gds build/gds/babrix_decap.gds --out build/loop/loop.spice`), 2026-12-22, and
for the first core the same command on the core that commit 25bb493 draws, with the same array.
