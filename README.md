# Babrix

Babrix is a 900 MHz outphasing transmit amplifier IP for SKY130. It is the last stage of a sub-GHz
radio whose baseband splits each symbol into two constant-envelope phases, and it drives a 50 ohm
antenna port with at least 15 dBm from a 1.62 to 1.98 V supply between -40 and 85 C.

Two voltage-mode class-D branches are combined by a single-ended Chireix combiner of one inductor
(L_M) and one capacitor (C_B), after the single-ended Chireix combiner of Lee and Nam ("A CMOS
Outphasing Power Amplifier With Integrated Single-Ended Chireix Combiner", section II). Branch A is
driven at +phi and branch B at -phi, so in_a leads. At phi = 90 degrees the branches are in antiphase
and the output is at its peak, and at phi = 0 the two paths cancel at the output. Each branch sees
R_OUT = 16 ohm at the peak, which sets X = omega_0 L_M = 40 ohm and the compensation angle
phi_c = 26.6 degrees, where each branch sees a real load. R_OUT was chosen below 25 ohm for power:
at 16 ohm the weakest corner for power (ss_hot) still delivers 16.01 dBm with the drawn core on its
C-only netlist and 15.66 dBm on its lumped netlist, while the efficiency at phi_c keeps 0.65 points of
margin at that corner (2.2 on the lumped netlist) and 3.8 points at ff_cold (2.9). A larger R_OUT
would move margin from output power to back-off efficiency.

```
 in_a --> rx --> taper --+--> lag --> core A --> out_a --> L_ra -- C_ra -- L_M --+
 (+phi)                  |           (babrix_core)                               +--> out --> 50 ohm
                     lag load                                                    |
 in_b --> rx --> taper -----> lag --> core B --> out_b --> L_rb ------ C_B ------+
 (-phi)                                 ^  ^
                                        |  |
 vddpa ----+-- babrix_rail A (sel_a) ---+  |        vdd --+-- drivers
 vddpa_lo -+-- babrix_rail B (sel_b) ------+              +-- babrix_decap, 345 pF
           +-- babrix_decap on each, 345 pF

 clk, rst_n, amo_en, level_a, level_b, delay[2:0] --> babrix_amo --> sel_a, sel_b
```
Each branch has an AC-coupled receiver (an inverter self-biased by a poly feedback resistor), a
four-stage tapered driver, a buffer, a final driver split into a PMOS-gate and an NMOS-gate inverter
skewed for a short dead time, and a CMOS output inverter (2.4 mm PMOS, 0.88 mm NMOS). The final
drivers and output inverters of both branches form babrix_core, which is drawn as one common-
centroid row of unit slices. Each branch's output PMOS sits on its own rail (vddpa_a, vddpa_b),
which a rail switch (babrix_rail) joins to vddpa, the output stage's own supply, or to vddpa_lo. Branch A's buffer input carries a
gate load that makes branch A's output lag branch B's at phi = 0 by 16.0 ps at tt on the C-only
netlist and by 1.9 ps on the lumped netlist, whose straps, gate nets and input nets, larger on
branch B, slow branch B's edges more than branch A's. The lag cancels the real part of the output at
phi = 0, which comes from the path losses and from the dead time (the load current moves branch A's
edges early and branch B's late). The IP carries its own decoupling, a drawn array of MOS
capacitance under MIM (babrix_decap) on each of vddpa and vdd, abutting the core. Every inductor is
the lumped Q = 14 model of models/inductor_q14.spice, outside the drawn blocks.

The [Babrix datasheet](doc/datasheet.md) is the reference manual of the IP: pins, operating conditions,
decoupling, characteristics at each corner, harmonics, noise, linearity with predistortion, and how
to drive in_a and in_b.

## Ports

| port | direction | supply | description |
|---|---|---|---|
| in_a | input | vdd | phase +phi, from 50 ohm, 0 dBm available, AC coupled |
| in_b | input | vdd | phase -phi, the same |
| out | output | vddpa | antenna port, 50 ohm, DC path to ground through the load |
| vdd | supply | | receivers, tapers, buffers and final drivers, 1.62 to 1.98 V, decoupled on the die |
| vddpa | supply | | output inverters only, never above vdd, decoupled on the die; its power is the drain-efficiency denominator |
| vddpa_lo | supply | | low rail of the supply switching mode, 2/3 of vddpa from a regulator that tracks it, decoupled on the die; its power counts with vddpa's |
| sel_a, sel_b | input | vdd | rail of each branch, 0 for vddpa and 1 for vddpa_lo, from babrix_amo's flip-flops; both at 0 is plain outphasing |
| vss | ground | | common |

The logic babrix_amo (rtl/babrix_amo.sv) makes the selects from the baseband's 40 MHz sample clock:

| port | direction | description |
|---|---|---|
| clk | input | the baseband's sample clock, 40 MHz |
| rst_n | input | asserted low at once, released through two flip-flops |
| amo_en | input | 1 enables the mode; at 0, and in reset, both selects hold 0 |
| level_a, level_b | input | each branch's rail for the sample, 1 for vddpa_lo |
| delay[2:0] | input | alignment of the selects with the phase path, in whole clocks |
| sel_a, sel_b | output | straight from flip-flops, a level sampled before clock edge n appearing after edge n + 1 + delay |

amo_en passes one flip-flop and is not delayed with the levels, so for `delay` clocks after it
changes the selects carry levels from before the change; it is meant to change while the baseband is
idle.

The drawn blocks' ports are pins along the whole spine or edge that the level above joins.

| block | port | layer and place |
|---|---|---|
| babrix_core | in_a, in_b, pg_a, pg_b, ng_a, ng_b | met2 buses in the signal channel south of the slices |
| babrix_core | out_a, out_b | met5 spines along the south edge, out_a's nearer the slices |
| babrix_core | vss, vddpa_a, vddpa_b | met3, met4 and met5 spines stacked along the north edge |
| babrix_core | vdd | met4 band over the driver rows, reaching the west edge |
| babrix_decap | supply, vss | met4 and met5 planes over a met3 plane, to the array's south edge |
| babrix_rail | rail | met5 over met4, along the whole south edge |
| babrix_rail | vddpa, vddpa_lo | met4 plates over met3, vddpa along the west edge and vddpa_lo along the east edge of the switches |
| babrix_rail | vss | met3 plane of the reservoir, along its north edge |
| babrix_rail | vdd, sel | met3 at the east edge |

## Results

The figures below were made by `signoff run` on each configuration in signoff/ on the tree of commit
4313a04, 2026-12-22, with both rail switches in place and both selects at 0: signoff/babrix.toml
ended SIGNOFF OPEN, signoff/babrix_core.toml SIGNOFF PASS, signoff/babrix_core_rc.toml SIGNOFF OPEN
and signoff/babrix_decap.toml SIGNOFF PASS (`.ci/run` in a fresh clone of that commit). The sign-off
simulates the drawn core from its C-only extraction with parallel fingers merged and the decoupling
arrays from their RC extraction with parallel devices merged and the series resistance lumped
("extracted" below), and the receivers, tapers, lag stages and network as schematics. Each
whole-amplifier cell gives the C-only figure, which is signed off, and after the slash the same
bench on the lumped netlist, the merged netlist with the straps, gate nets, drivers' straps and
input nets of the core's RC extraction lumped and scaled to the corner (the runs of `make lumped` on the same
tree). The lumped netlist is the closer to the drawing, and the worse of the two is the figure to
rely on. The model figures come from the model bench at each corner. The corners are tt (1.80 V, 25
C), ss_hot (1.62 V, 85 C, low R and C), ss_cold (1.62 V, -40 C, high R and C) and ff_cold (1.98 V,
-40 C, low R and C). A figure outside its limit is marked "missed".

| figure | limit | tt | ss_hot | ss_cold | ff_cold | from | status |
|---|---|---|---|---|---|---|---|
| output power at 90 deg (dBm) | at least 15 | 17.67 / 17.24 | 16.01 / 15.66 | 16.79 / 16.03 | 18.13 / 17.88 | extracted | met |
| drain efficiency at 90 deg (%) | at least 45 | 68.5 / 64.4 | 65.4 / 62.3 | 70.9 / 65.5 | 67.1 / 63.7 | extracted | met |
| drain efficiency at phi_c (%) | at least 35 | 40.4 / 40.9 | 35.6 / 37.2 | 41.8 / 43.2 | 38.8 / 37.9 | extracted | met |
| null, 90 deg over 0 deg (dB) | at least 25 | 44.0 / 28.07 | 23.27 / 22.30 | 22.70 / 19.85 | 23.52 / 22.77 | extracted | missed at 3 corners, out of reach |
| null in 20 mismatch samples at tt (dB) | at least 25 | 29.4 to 49.9 / 24.56 to 39.07 | | | | extracted | met; missed on the lumped netlist |
| law error, 60 to 90 deg (dB) | at most 1 | 0.19 / 0.03 | | | | extracted | met |
| total supply power at peak (mW) | at most 250 at tt | 134.3 / 130.5 | 100.2 / 97.7 | 104.1 / 97.2 | 156.7 / 155.9 | extracted | met |
| efficiency maximum from phi_c (deg) | at most 10 | 20 / 20 | | | | extracted | missed, out of reach |
| power at 45 deg over 90 deg (dB) | -4 to -2 | -3.35 / -3.05 | -3.60 / -3.32 | -3.75 / -3.43 | -3.09 / -2.90 | extracted | met |
| receiver phase margin (deg) | at least 60 | 93.3 | 91.1 | 92.9 | 95.6 | schematic | met |
| receiver bias start-up (ns) | at most 200 | 12.3 | 12.4 | 45.8 | 11.3 | schematic | met |
| PAE at peak (%), stretch | at least 35 | 43.5 / 40.6 | 39.8 / 37.7 | 45.9 / 41.3 | 41.5 / 39.3 | extracted | met |
| model against transistors at phi_c (dB) | at most 0.5 | 0.07 / 0.12 | 0.12 / 0.16 | 0.20 / 0.28 | 0.02 / 0.03 | model | met |
| model EVM after predistortion (%), stretch | at most 3 | 0.001 / 0.08 | 0.11 / 0.40 | 0.33 / 0.67 | 0.32 / 0.35 | model | met |
| null at tt, project row (dB) | at least 25 | 44.0 / 28.07 | | | | extracted | met |
| null floors, project rows (dB) | 23.2, 22.6, 23.0 | | 23.27 / 22.30 | 22.70 / 19.85 | 23.52 / 22.77 | extracted | met; missed on the lumped netlist |
| drain excursion at 90 deg, project row (V) | at most 0.1 | 0.064 / 0.034 | 0.080 / 0.054 | 0.019 / 0.022 | 0.079 / 0.054 | extracted | met |
| drain excursion at phi_c, project row (V) | at most 0.1 | 0.055 / 0.031 | 0.063 / 0.045 | 0.122 / 0.092 | 0.056 / 0.033 | extracted | missed at ss_cold; met on the lumped netlist |
| output power at 90 deg through the package, project row (dBm) | at least 15 | 17.53 / 17.18 | 15.91 / 15.52 | 16.70 / 15.80 | 17.98 / 17.75 | extracted | met |
| null at tt through the package, project row (dB) | at least 25 | 43.1 / 28.2 | | | | extracted | met |
| largest drain-source voltage through the package, project row (V) | at most 2.08 | 1.865 / 1.833 | 1.717 / 1.688 | 1.653 / 1.659 | 2.076 / 2.052 | extracted | met |
| largest gate-source voltage through the package, project row (V) | at most 2.08 | 1.840 / 1.813 | 1.657 / 1.627 | 1.657 / 1.620 | 2.012 / 2.011 | extracted | met |
| largest output switch resistance, core alone, C-only (ohm) | at most 1.8 | 1.38 | 1.74 | | 1.12 | extracted | met |
| the same on the RC extraction (ohm) | at most 1.8 | 2.09 | 2.46 | | 1.84 | extracted, RC | missed |
| decoupling array's series resistance at 900 MHz (ohm) | at most 0.3 | 0.137 | 0.143 | 0.131 | | extracted, RC | met |
| decoupling array's capacitance (pF) | | 344.7 | 333.9 | 352.9 | | extracted, RC | printed |
| A to B skew at the core outputs, phi = 0 (ps) | | 16.0 / 1.9 | 18.3 / 4.6 | 11.9 / -6.9 | 14.0 / 5.6 | extracted | printed |
| largest drain-source voltage, ideal supplies (V) | | 1.871 / 1.842 | 1.706 / 1.678 | 1.641 / 1.651 | 2.071 / 2.054 | extracted | printed |

The core-alone rows run at tt, ss_hot and ff_cold, the corners of the core's configurations, and the
array's at tt, ss_hot and ss_cold. At ff_cold the output devices see up to 2.071 V with ideal
supplies and 2.076 V through the package, above the 1.95 V to which the kit documents their models. The null
at the capacitance corners is bounded near 24 dB by MIM detuning of C_B and C_ra against fixed
inductors, and the efficiency maximum lies on the edge of the sweep because drain switching loss and
branch B's harmonics do not depend on phi. Both rows are recorded as out of reach with three attempts
each in doc/attempts. The drain excursion at phi_c can be cut below 0.1 V at ss_cold on the C-only
netlist only by giving up efficiency at phi_c (four attempts). The switch resistance on the RC
extraction carries 0.53 to 0.62 ohm of access through the fingers' diffusion and licon contacts, and
meeting it takes switches so wide that drain efficiency at phi_c falls under its row (three attempts).

On the lumped netlist the C-only design's lag leaves 1.9 ps of skew at tt and -6.9 ps at ss_cold,
so it misses the three null floors, and one of 20 mismatch samples falls under 25 dB (24.56 dB),
while the excursion rows hold there. On the design
before the rail switches (commit 9c5ad82) a longer lag for branch A met the null in mismatch at a lag
load of 1.2 and the ss_cold floor at 1.6, but no lag met the ss_hot floor, and each tenth of lag
load cost about 1.1 points of drain efficiency at phi_c at ss_hot: the lag of 1.2 already took the
C-only netlist to 33.9 % there, under its row (three attempts). The rail switches leave less margin
at phi_c still (35.6 %), so the C-only netlist stays the signed-off one. On that design, at Magic's
resistances, the lumped netlist's A to B skew agreed with Magic's RC netlist of the core within
0.03 ps at tt, 0.58 ps at ss_hot and 0.30 ps at ss_cold; scaled to the corner, as the
whole-amplifier runs take it, it differed by 0.15, 2.19 and 0.83 ps, since the RC netlist keeps
typical resistances at every corner (note RC extraction of the core). Every missed figure stands on the
pending list (signoff/pending) with its reason.

## Supply switching mode

Babrix can also run as an asymmetric multilevel outphasing amplifier (Godoy et al., "A 2.5-GHz
Asymmetric Multilevel Outphasing Power Amplifier in 65-nm CMOS", sections II and III). Each branch's
rail switch puts its output pmos on vddpa or on vddpa_lo, clock by clock, so that a symbol of low
amplitude is built at a smaller outphasing angle on the lower rail, and the switching loss falls with
the square of the rail. A switch is two pmos devices (S_hi 20 mm from vddpa, S_lo 14 mm from
vddpa_lo) with drivers that open the departing switch before the arriving one closes and ramp the
arriving gate over about 5 ns, from their own reservoir fed from vdd. A third decoupling array holds
vddpa_lo. The logic acts in the sign-off's step and burst benches through ngspice's d_cosim bridge
to Icarus, with real edges out of its bridges. With both selects at 0 the amplifier is the plain
outphasing one, and every row above is taken so. The datasheet's section Supply switching mode gives
the pins, timing, second supply, curves and every row at every corner.

The figures below come from the sign-off run of commit 62d5193, with both rail switches from their
C-only extraction and the core from its own, except the model's, which come from `signoff sim
signoff/babrix.toml model --corner tt` on the tree of commit 4739426, the rail switches' on-resistance,
from signoff/babrix_rail.toml on its lumped RC extraction in the same run, and the other branch's
move, from `make transitions` on the tree of commit 4313a04, where the switches were schematics. The
logic's flow figures come from its amo_flow bench in the same run. A cell left empty is not run at
that corner.

| figure | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| output at 90 deg after both rails move to vddpa_lo, relative to before (dB) | -5 to -3 | -4.06 | -4.22 | -12.22 | -3.83 |
| drain efficiency at 90 deg, both rails low, on vddpa and vddpa_lo power (%) | at least 60 | 65.2 | 60.6 | 24.1 | 65.6 |
| first clock after the move to vddpa_lo and back, against the settled level (dB) | -1.5 to 1.5 | -0.25, -0.97 | -0.54, -1.41 | 1.68, -2.09 | 0.12, -0.60 |
| drain efficiency over the same clocks (%) | at least 55 | 69.4, 57.6 | 63.6, 51.8 | 39.0, 50.6 | 74.2, 58.7 |
| settling within 0.1 dB after the selects move, to vddpa_lo and back (ns) | at most 10 | 7.2, 6.6 | 10.7, 8.9 | 20.7, 8.9 | 4.5, 5.2 |
| charge through both switches while both conduct (pC) | at most 1 | 0 | 0 | 0 | 0 |
| clock edge to the rail's midpoint, to vddpa_lo and back (ns) |  | 1.97, 4.35 | 2.32, 5.82 | 2.15, 6.01 | 1.73, 3.17 |
| supply moves of a transition through the package, vddpa, vddpa_lo, vdd (%) | at most 2 | 6.0, 5.7, 3.7 | 5.1, 5.5, 2.4 | 4.2, 4.1, 2.0 | 5.3, 5.6, 4.5 |
| output power over the first clock on vddpa_lo and back (dBm) | at least 12, 16 at tt | 13.36, 16.70 | | | |
| null with both rails low, nominal and worst of 20 mismatch samples (dB) | at least 25 | 27.63, 24.39 | | | |
| average drain efficiency over 16-QAM, plain and in the mode, model (%) | at least 55 in the mode | 43.9, 55.4 | | | |
| EVM after predistortion, plain and in the mode, model (%) | at most 3 | 0.0007, 0.30 | | | |
| model against transistors, worst level combination (dB) | at most 0.5 | 0.22 | | | |
| 16-QAM burst of 16 points on transistors, EVM plain and in the mode (%) | at most 3 in the mode | 0.22, 0.99 | | | |
| the same, drain efficiency plain and in the mode (%) | | 58.9, 65.9 | | | |
| rail switch on-resistance with its straps, S_hi and S_lo (ohm) | at most 0.3, 0.5 | 0.299, 0.673 | 0.345, 0.884 | | 0.267, 0.527 |
| the other branch's move when one rail switches (dB), `make transitions` | at most 0.2 | 0.35 | | | |
| the logic through the stock OpenROAD flow: routing, antenna and final DRC violations | at most 0 | 0 | | | |
| the logic's worst setup and hold slack at the slow and fast corners, 5 % derate (ns) | at least 0 | setup 3.53, 4.40; hold 0.61, 0.17 | | | |

At ss_cold the slow output pmos, whose gate swings from 0 V, has too little drive above a 1.08 V
rail, and the mode fails there (three attempts recorded). The rows that miss stand on the pending
list with their figures. The logic's self-checking bench in Icarus (amo_logic) drives seeded random
levels at every delay, toggles amo_en and asserts reset between clock edges, against an independent
cycle model: 0 mismatches and 0 unknown outputs in 4,966 checks, and its planted fault (the selects
taken one stage early in the delay line) is caught. A second planted fault, branch B's rail switch wired to sel_a, makes
the mixed combinations' transistor runs disagree with the model, which the row amo_model_levels
catches. The notes
Supply switching mode, The behavioural model and The drawn rail switch give the design, the
model's equations and the layout. The routed logic holds 46 cells in 811 um2, and `make flow` runs
the flow alone into build/flow.

## Drawn blocks

| babrix_core | babrix_decap | babrix_rail |
|---|---|---|
| ![babrix_core](doc/layout.png) | ![babrix_decap](doc/decap.png) | ![babrix_rail](doc/rail.png) |

The three drawn blocks are shown side by side above, each at its own scale (the core is 188.8 um
wide, an array 207.75 um and a rail switch 167.3 um). babrix_core (188.8 um by 91.0 um, 17,184 um2) holds both branches' final drivers and output
inverters as four unit slices a branch in one row, ABBAABBA, with dummy columns at the ends and a
guard ring around each device type. Each branch's rail runs on met3 over its pmos rows and on met4 over
the nmos rows, over vss on met3, north to stacked spines; the outputs rise through via stacks on every
drain bus to met5 plates and run south to their spines. The drivers' vdd band runs on met4 over a
met3 vss plate in every column, joined in every slice to the nmos rows' vss, so that the drivers'
current returns under its supply. babrix_decap (207.75 um by 217.4 um) holds
840 nfet_01v8 fingers of W = 20 um and L = 2 um under 70 MIM units; one array abuts the core's north
edge on vddpa and one its west edge on vdd. signoff/babrix_core.toml, signoff/babrix_core_rc.toml and
signoff/babrix_decap.toml find no DRC error in the kit's KLayout deck or Magic's full rules and an LVS
match, and the core's planted fault (a pmos row left out of the output rows) is caught by LVS. The
pictures are made by scripts/layout_picture.py (`make picture`).

| figure | value | budget | source |
|---|---|---|---|
| strap resistance of branch A's pull-up and pull-down (ohm) | 0.67, 0.80 | | `make extract` of commit 9c5ad82, RC extraction |
| the same, branch B (ohm) | 0.72, 0.86 | | the same |
| of which the fingers' access through diffusion and contacts (ohm) | 0.53, 0.62 | | the same |
| metal straps, branch A and branch B (ohm) | 0.14 to 0.18, 0.20 to 0.24 | 0.1 per branch | the same |
| the first drawn core's straps, branch A's pull-up and pull-down (ohm) | 0.93, 1.17 | | `make rc` of commit 9b36a6a |
| wiring capacitance on out_a, out_b (fF) | 806, 832 | 300 each | `make extract` of commit 9c5ad82 |
| loop inductance from the output stage to vddpa's array (pH, estimate) | 1.0 | 20 | the same |
| loop inductance from the drivers to vdd's array (pH, estimate) | 12.9 | 20 | the same |

The metal straps and the wiring still miss their budgets, and both stand on the pending list. The
drivers' loop was 63.9 pH before their return was drawn in every column; with 12.9 pH the largest
drain-source voltage through the package at ff_cold is 2.065 V, 15 mV under its 2.08 V row, against
2.079 V before. On Magic's RC netlist at tt, on the layout before that return, the straps cost
0.41 dB of output power and 3.6 points of drain efficiency at 90 degrees and left the null at
27.5 dB (`make rc`, 2026-12-22). The notes The drawn core, RC extraction of the core, The decoupling
array, Supply loop inductance and Supply pins through a package give the details.

babrix_rail (167.3 um by 345.4 um), one a branch, holds S_hi and S_lo side by side as 20 rows of 5 um
fingers each over the rail band that faces the core, with the gate drivers and their reservoir of 40
decoupling units north of them. signoff/babrix_rail.toml finds no DRC error and an LVS match and
judges each switch's on-resistance on Magic's RC extraction with the fingers merged and each port's
series resistance lumped, and signoff/babrix.toml simulates both
switches from the merged C-only extraction. The note The drawn rail switch gives the floorplan, the
straps and the figures.

## Studies outside CI

| study | command | note |
|---|---|---|
| each block's shortest bench at the corner crossings | `make crossings` | Corner crossings |
| every whole-amplifier bench on the lumped netlist, and the null in 20 mismatch samples | `make lumped` | RC extraction of the core |
| the A to B skew at phi = 0 on the RC, lumped or C-only netlist of the core | `signoff sim extra/rc.toml skew -D core=NETLIST` | RC extraction of the core |
| peak, null and phic on Magic's RC netlist of the core | `make rc` | RC extraction of the core |
| the package benches with a shorter vss bond wire | `make package` | Supply pins through a package |
| one branch's rail switched alone, both through the package, and the rails' capacitance | `make transitions` | Supply switching mode |

## Use

On a fresh machine with ngspice 45 (with its Icarus bridge, ivlng), Icarus Verilog, Magic, Netgen,
KLayout, OpenROAD and Yosys with the stock OpenROAD flow under FLOW_HOME, the SKY130 kit under
PDK_ROOT and the `signoff` command, two commands do everything. The first makes the Python environment, draws and
extracts the core and the decoupling array, and runs the whole sign-off on every configuration in
signoff/. The second runs the tests.

    make signoff
    make test

`signoff` is the project's sign-off, and its last line is the verdict: only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands on the pending list. One bench at one
corner, while designing, is `make sim BENCH=null CORNER=ss_hot`. `.ci/run` installs what the project
uses and runs the same two commands. After `make signoff`, `make plots` draws the datasheet's curves
from its runs (doc/plots, committed).

## Files

| folder | contents |
|---|---|
| cells/ | one block a file: babrix_rx, babrix_taper, babrix_lag (with branch A's lag load), babrix_core (as the unit slices that are drawn), babrix_net, babrix_decap (as the drawn array), babrix_rail, and the top babrix |
| rtl/ | the logic of the supply switching mode, babrix_amo, and its top level for ngspice's d_cosim |
| flow/ | the stock OpenROAD flow's configuration for babrix_amo, its constraints and hooks, the script that runs the flow, and the timing of one corner |
| layout/ | the klayout.db scripts that draw babrix_core, babrix_decap and babrix_rail |
| benches/ | ngspice testbenches: the whole-amplifier benches share inputs.spice and their control scripts and take their supplies from amplifier.spice (ideal) or package.spice; the step benches include amo_logic.spice, which runs the logic through d_cosim; core.sp and decap.sp are the drawn blocks' own benches |
| babrix/ | the spectrum measurement, the benches' post scripts (the rail step's in babrix/step.py), the runners of the logic bench and the flow bench, the merged extraction, the output devices' own nodes in a netlist of the core, the strap and drive-net resistance of an RC extraction, and the model: the network and switch model, the 16-QAM signal with predistortion, the supply switching mode on that signal (babrix/amo.py), the noise estimate, the model's command bench and the 16-QAM burst on transistors (babrix/burst.py) |
| signoff/ | the sign-off configurations (the whole amplifier, the drawn core C-only and with its RC extraction, the decoupling array and the rail switch), the locked limits and the pending list |
| extra/ | configurations run outside CI (the crossings and the runs on the RC netlist) and the rail switch's two extractions for `make extract` |
| tests/ | pytest cases, test inputs in tests/cases, the logic's self-checking bench and reference model in tests/amo, and the planted faults in tests/faults |
| doc/ | the datasheet and its plots, the design review, one note per design failure, missed limit, study or model, one record per attempt at a missed limit, and the layout pictures |
| scripts/ | junction areas for fingered devices, the strap resistance and its lumped netlist, the loop inductance estimate, the layout pictures, and the datasheet's plots |
