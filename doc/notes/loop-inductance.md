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
supply that reaches no pmos diffusion, a supply shorted to vss, or a stretch of the path that the
supply or the joined return does not cross makes it exit non-zero, and it then writes no include.

## Floorplan

The two placements are constants of the script.

| loop | supply in babrix_core | return | array | placement |
|---|---|---|---|---|
| vddpa | vddpa_a, vddpa_b (or vddpa), taken as one net | vss, out_a and out_b | babrix_decap, nets supply and vss | the array's south edge on the core's north edge, centred in x |
| vdd | vdd | vss | the same cell | turned 90 degrees counter-clockwise, its south edge on the core's west edge, centred in y |

The output stage's loop current runs from the pull-up through the output to the pull-down, so the
outputs carry its return between the pmos rows and the nmos rows, and vss beyond them. Only vss of
the return meets the array. The final drivers' gate current leaves vdd at the driver pmos in the
south row of each slice and returns through the output gates to vss and vddpa in the slice's own
rows further north.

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

Return metal counts in a slice only where it is joined to the return's devices through return metal
on the devices' side of that slice, that is, through the return's own shapes and cuts that reach no
further along the path than the slice. The loop current enters the return at the terminals of the
return's devices, where its li1 meets diffusion: the output drains and the nmos sources for the vddpa
loop, and the nmos sources of the slices' rows for the vdd loop. The drivers' current that charges the
output pmos gates enters vddpa at the pmos instead, and passes to vss through vddpa's array on the
north edge, whose vss spine is joined to the nmos plates of every slice, so the nmos sources stand for
that share as well. A vss plane under the vdd band that is tied to vss only at the west edge therefore
carries nothing, because no return current can reach it near the devices. Each piece of the return
gets the least cut at which it is joined, from the return's shapes and cuts joined in the order of
the cut at which each joint appears.

A slice inside the supply's own source strips that no joined return crosses is the devices' own
wiring and adds nothing. Any other slice that the supply or a joined return does not cross is an
error. A return that meets no diffusion at all, as in a drawing without its devices, is taken to
enter over the supply's source strips.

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
- The drivers' current that runs north and back inside each slice. The output pmos gates' share
  rises on the pg wire to the pmos rows and on vddpa over them to the north edge, and comes back
  south on the vss wires in the two side channels. As bars, the pg wire against its neighbouring vss
  wire gives about 0.62 pH/um and the vddpa plate against the two wires 0.43 pH/um. With the pg
  current handed to the plate evenly across the pmos rows, that is about 19 pH a slice from the
  driver's drain to the top of the nmos rows, or 5 pH for the four slices of a branch, which switch
  together. It comes on top of the figure below. In the core of commit 13dd96d this current came
  back along the vss spine on the north edge, so its figure held it.
- Resistance. The current is shared by inductance alone, which suits planes and wide straps at the
  output's harmonics but gives thin straps more current than their resistance lets through. The vss
  wires in the side channels are met3 0.43 to 0.65 um wide and about 50 um long, some 3.6 ohm each,
  and six or seven of them lie beside a branch's four slices.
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

| core | counting | loop_vddpa (pH), core + array | loop_vdd (pH), core + array |
|---|---|---|---|
| budget | | 20 | 20 |
| commit 25bb493, the first drawn core | any return | 38.03 + 0.55 = 38.58 | not defined |
| commit 13dd96d, the redrawn core | any return | 0.47 + 0.55 = 1.02 | 63.34 + 0.55 = 63.89 |
| commit fb26b97, the redrawn core with pins along the spines | joined return | 0.48 + 0.55 = 1.03 | 63.34 + 0.55 = 63.89 |
| commit 5e43b68, with the drivers' return in every column | joined return | 0.48 + 0.55 = 1.03 | 12.38 + 0.55 = 12.92 |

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

Counting only joined return leaves the redrawn core's vdd loop where it was. Its vss, the nmos rows'
plates and the spine on the north edge, is joined to the nmos sources in every slice, so all of it
carries the drivers' current, 46 um north of the 7.2 um met4 vdd band over the driver row, about
1.0 pH/um over the 188 um path. The vddpa loop rises by 0.01 pH, because the vss plate over the nmos
rows is joined to their sources only from the first source bus north, 1.5 um past its edge. The
array part agrees with mu_0 h l / (3 w) for full planes: 0.54 pH for the array, 217.4 um long and
207.8 um wide, about 1 % under the script's figure, which sees the holes that the supply islands leave
in the vss plate.

The drivers' return of commit 5e43b68 is a vss plate on met3 under the vdd band in every column,
joined in every slice to the nmos rows' plates by met3 wires in the side channels. The drivers'
sources reach the band through met3 pads clear of the output stripes, so that the plate keeps the
whole height of the driver row under them. Where the channel wires take met3, met4 bars south of the
band and met5 bridges over it carry the return across, and the band reaches up to the pmos rows' well
wherever no stripe lies above it. Under the stripes, 8 um of every 21.3 um slice, the 7.2 um band over
the plate gives mu_0 h / w = 0.22 pH/um, and the bridges and the band's reach keep the rest of the
path below that. The part of
the loop inside each slice that the estimate leaves out (Assumptions and limits) adds about 5 pH for
the pmos gates' share, which brings the drivers' loop near 18 pH.

With this loop, package_peak at ff_cold gives the output devices 2.0645 V drain-source and 2.0164 V
gate-source against 2.0785 and 2.0068 V with the loop and netlist of commit fb26b97, so package_vds
keeps 15.5 mV of its 2.08 V row instead of 1.5 mV, and the drain excursion falls from 0.092 to
0.072 V. With 18 pH in its place, which holds the in-slice part as well, the drain-source voltage is
2.0641 V. The runs were `signoff sim signoff/babrix.toml package_peak --corner ff_cold --samples 0
-j 1` on commit 5e43b68, the old figures with `-D core_netlist=` the merged netlist and with the loop
include of commit fb26b97, and the 18 pH run with only build/loop/loop.spice changed, 2026-12-22.

Decoupling between vdd and vss inside each slice was not drawn. Each edge of a slice's pmos gates
takes about 1.15 pC, so holding the slice's vdd within 0.1 V needs 11.5 pF, some 1,800 um2 of MOS
capacitance under MIM at 6.5 fF/um2, which is about the whole slice (21.3 um by 91 um, 1,940 um2).

| figure | commit fb26b97 | commit 5e43b68 | command |
|---|---|---|---|
| out_a wiring (fF) | 796.8 | 806.3 | `make extract` |
| out_b wiring (fF) | 821.8 | 832.2 | `make extract` |
| babrix_core.wiring_fF, every net (fF) | 3825 | 4194 | `signoff run signoff/babrix_core.toml --only pex` |
| core area (um2), 91.0 um high | 17,130 (188.24 um wide) | 17,184 (188.84 um wide) | `signoff run signoff/babrix_core.toml` |

Each output gains 9.4 to 10.4 fF of wiring. Its coupling to vss rises by 9.4 to 10.3 fF, from the
bridges beside the stripes and the plate under the stripes' ends, and to vdd by 2.2 to 2.5 fF, from
the band's reach beside them, while its coupling to the input and gate nets, which the plate now
shields, falls by 2.1 to 2.4 fF. The plate adds 200 fF between vdd and vss.

The loop figures are `make extract` of commits 13dd96d and 5e43b68 (`python3 scripts/loop_inductance.py
build/gds/babrix_core.gds build/gds/babrix_decap.gds --out build/loop/loop.spice`), 2026-12-22, the row
for commit fb26b97 the same command with the script of commit 6105128 on the core that commit fb26b97
draws, and for the first core the same command on the core that commit 25bb493 draws, with the same
array.
