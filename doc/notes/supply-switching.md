# Supply switching mode

In the supply switching mode each branch's output pmos takes its rail from vddpa or from vddpa_lo
(2/3 of vddpa), chosen clock by clock by the logic babrix_amo, so that a symbol of low amplitude is
built at a smaller outphasing angle on the lower rail (Godoy et al., "A 2.5-GHz Asymmetric
Multilevel Outphasing Power Amplifier in 65-nm CMOS", sections II and III). This note covers the
transistor design of the rail switches, the mode over the corners, and the logic's way through the
OpenROAD flow. The first tables are from the sign-off run of commit 4313a04 at tt, with the rail
switches as schematics, and those of the benches that the sign-off did not run then (amo_step_one,
package_step and rail) from `make transitions` on the same tree. The section on the corners gives the
sign-off run of commit 62d5193, with the switches drawn. The flow's section names its own run.

## Rail switch

babrix_rail holds two pmos switches on one branch rail. S_hi (20 mm) joins the rail to vddpa with its
n-well on vddpa; S_lo (14 mm) joins it to vddpa_lo with its n-well on the rail, so that it blocks
while the rail is at vddpa. Both gates swing from 0 V to the drivers' supply. Each gate has its own
driver, a NAND of the select and the other gate's off state, a buffer, and an output inverter whose
400 um pull-up turns its switch off in about 0.3 ns and whose narrow pull-down (16 um for S_hi, 12 um
for S_lo) ramps the arriving gate over about 5 ns. A gate may fall only once the other gate has
passed the trip point of its sensing inverter, which a narrow long nmos puts near 1.0 V (1.03 V at
tt in a DC sweep of the inverter alone), about where the departing switch stops conducting, and the
arriving gate then takes about a nanosecond to reach its own threshold, so the supplies are never
joined. The drivers take their charge
(30 to 40 pC a step) from a 200 pF reservoir of MOS and MIM capacitance, fed from vdd through a poly
resistor of 54 ohm.

| figure, tt | value | run |
|---|---|---|
| output at 90 deg, both rails on vddpa_lo, relative to vddpa | -4.06 dB | amo_step |
| output phase step at that move | -4.1 deg | amo_step |
| settling within 0.1 dB after the selects move, to vddpa_lo and back | 5.6 ns, 5.5 ns | amo_step |
| clock edge to the rail's midpoint, to vddpa_lo and back | 1.6 ns, 3.5 ns | amo_step |
| charge through both switches while both conduct | 0 pC | amo_step |
| drain efficiency at 90 deg, both rails on vddpa_lo | 65.2 % | amo_levels |
| the same, branch A on vddpa and B on vddpa_lo, and the opposite | 66.9 %, 64.5 % | amo_levels |
| drain efficiency at phi_c, both low, A high and B low, A low and B high | 42.1 %, 50.1 %, 35.1 % | amo_levels |
| rail capacitance with S_hi on, with S_lo on | 38.7 pF, 29.5 pF | rail (make transitions) |

The move back to vddpa is slower because S_hi's gate carries more charge and its ramp starts from
the drivers' supply, 0.73 V above the point where S_hi begins to conduct. Between the departing
switch's turn-off and the arriving switch's turn-on the rail floats, and the output pmos drains it:
the rail falls to about 0.8 to 0.95 V for one or two carrier cycles in each direction, and the
output dips for the same time. This is why no charge returns into vddpa_lo. The settling times
include that dip.

## Logic through the OpenROAD flow

babrix_amo is synthesised, placed and routed by the kit's stock OpenROAD flow on its sky130hd
platform. flow/run.sh calls the flow's own Makefile with flow/config.mk as the design configuration
and keeps every result in the work folder it is given, build/flow for `make flow` and the run folder
for the amo_flow bench. Yosys reads the SystemVerilog through its slang front end.

The die is 60 um by 60 um with a core of 49.2 um by 48.96 um (18 rows). The baseband's inputs are
placed on the west edge and the selects on the east edge, towards the rail switches. The routed logic
holds 46 cells in 811 um2, 34 % of the core: 21 flip-flops with asynchronous reset, six multiplexers,
two NOR gates, one inverter, the tie cell, 9 port buffers (buf_2), a buf_4 behind a hold buffer on
the local reset, and a clock tree of three clkbuf_8 with one dummy load. Tap and fill cells come on
top.

| constraint | value |
|---|---|
| clk | 25 ns (40 MHz), driven by buf_4, uncertainty 0.2 ns for setup and 0.05 ns for hold |
| amo_en, level_a, level_b, delay | driven by buf_2, input delay 0.5 ns to 5.0 ns |
| sel_a, sel_b | 50 fF load, output delay 0 ns to 20 ns |
| rst_n | driven by buf_2, at most 5 ns to the synchroniser, no hold check |

The inputs come from the baseband's own flip-flops on the same clock, and a fifth of the period
covers their clock-to-output time and the wire across the die. The rail switches' gate drivers are
not clocked, so the output delay only requires a select to reach its switch within 5 ns of the edge,
well ahead of the rail's own transition. The 50 fF load is the 3 um gate of a rail switch's select
buffer and a few hundred microns of wire. Port delays count from the mean clock arrival at the
registers, through the sign-off tool's SDC helper (at_mean_arrival), so that the tree's latency is
not charged to the ports. rst_n is asynchronous and only its release is synchronised, so it keeps a
5 ns bound instead of a clocked check.

| flow setting | value | reason |
|---|---|---|
| CORNERS | slow fast | the flow repairs both corners, not the typical one alone |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_n40C_1v60 | at 1.60 V the cold view is slower on this logic than ss_100C_1v60 |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95 | the kit has no fast view above 1.95 V |
| HOLD_SLACK_MARGIN | 0.15 ns | covers the 5 % derate of the sign-off's timing |
| SETUP_SLACK_MARGIN | 0.1 ns | |
| SKIP_CTS_REPAIR_TIMING | 1 | POST_CTS_TCL reads the SDC again once the tree is built, then repairs and legalises |
| BUFFER_PORTS_ARGS | -buffer_cell sky130_fd_sc_hd__buf_2 | the default port buffer is a delay cell with slow edges |
| placement padding of conb_1 | one site each side | a tie cell beside some cells breaks npc.2, so it is set before each legalisation |

With a hold margin of 0.1 ns the removal check of the local reset at pipe_b[7] kept only 0.068 ns at
the fast corner under the derate (the same bench on commit 89ef898). At 0.15 ns the flow inserts one
hold buffer and the removal check keeps 0.42 ns.

amo_flow runs the flow from an empty folder and then times the final design one corner at a time, each
in its own openroad session with only that corner's Liberty loaded. It reads the flow's OpenRCX
parasitics (one extraction serves both corners), reads the SDC again with the tree built, and applies
a derate of 0.95 early and 1.05 late. check_setup must find nothing unconstrained. The violations
figure adds the detailed router's DRC report, the antenna check's pin violations after routing and
the flow's KLayout DRC count on the final GDS. A missing report or an unreadable line ends the bench
with an error and no figure.

The figures below are from `signoff sim signoff/babrix.toml amo_flow` on the tree of commit 81d9bf5.
The run took 2 min 34 s of wall time and 175 s of CPU time (user and system), with the flow on two
threads. The last row is flow/sta.tcl run by hand on the same design with the hot views, which the
bench does not load.

| figure | limit | value |
|---|---|---|
| routing, antenna and final DRC violations | at most 0 | 0 |
| worst setup slack, slow and fast (ns) | at least 0 | 3.534, 4.401 |
| worst hold slack, slow and fast (ns) | at least 0 | 0.610, 0.170 |
| worst setup and hold slack at ss_100C_1v60 and ff_100C_1v95 (ns) | | 3.604 and 0.633, 4.395 and 0.183 |

The worst setup path at both corners is a select to its pin. At the slow corner a select reaches its
pin 1.82 ns after the edge at clk, 1.27 ns after the clock reaches the registers, with a 0.52 ns
edge. The worst hold path is the level input into pipe_a[0]
at the slow corner and the synchroniser's second stage at the fast corner.

## Failures and fixes

The switches took about 1 ps of branch A's lag at phi = 0 at every corner (14.9 to 14.0 ps at tt,
10.7 to 9.4 ps at ss_cold), and the null at ss_cold fell to 22.54 dB under its 22.6 dB floor. The
null floors at ss_hot and ss_cold move in opposite directions with the lag, and a lag load of 1.064
times the previous one (150 um and 365 um of gate) balances them: 23.27 dB at ss_hot and 22.70 dB at
ss_cold, with 44.0 dB at tt. It also lowers drain efficiency at phi_c at ss_hot to 35.65 %, against
36.3 % before the switches.

With S_hi at 15 mm the rail rose by the load current through S_hi's channel while the output
stage's drain swung above it, and the output nmos's drain-source voltage through the package at
ff_cold reached 2.0796 V against its 2.08 V row. S_hi at 20 mm brings it to 2.0757 V; the margin was
15 mV with the rails on vddpa directly.

At ss_cold the mode fails: with 1.08 V on the rail at -40 C the output pmos, whose gate swings from
0 V, hardly conducts, branch A's drain reaches 0.86 V and branch B's 0.51 V, and the output falls by
12.2 dB instead of 3.5 dB (amo_step at ss_cold in the sign-off run of commit 4313a04). The rail itself
holds 1.07 V, so S_lo is not the cause. The pmos is limited by its saturation current, not by its
gate's timing: its gate sits at 0 V for about 450 ps of each cycle and the drain sags while it does.
An .op of one branch's output pmos alone (2.4 mm, gate at 0 V, drain 0.3 V below the source, the
kit's ss and tt libraries in ngspice 45) gives 22 mA at ss and -40 C with 1.08 V on the source,
against 265 mA with 1.62 V, 119 mA at tt and 25 C with 1.20 V, and 74 mA at ss and 85 C with 1.08 V.
At -40 C the slow pmos's threshold lies within about 0.15 V of the low level. The low level of 2/3 of
vddpa was chosen at tt, where 1.20 V leaves enough drive.

Three attempts are recorded in doc/attempts (runs of 2026-12-22 on patched copies of commit 62e20a2):
a pull-down of the pmos gate twice as wide gave -11.93 dB, a pmos 1.5 times as wide -10.35 dB and a
pmos twice as wide -9.23 dB. The output rises by about 3 dB for each doubling of the pmos, so the row
would need it five to six times wider, with its drain capacitance and the efficiency at phi_c that
it sets. A low-threshold pmos is no way out either: the kit's pfet_01v8_lvt has no model bin below
0.35 um of channel, and there 2.4 mm carries 53 mA in the same .op at ss and -40 C. The row amo_step
stays unmet at ss_cold with -12.22 dB.

## The mode over the corners

The sign-off run of commit 62d5193 runs amo_step, amo_levels and package_step at every corner and
null_lo in 20 mismatch samples at tt, with both rail switches from their C-only extraction (the note
The drawn rail switch). The drawn switches change no figure of plain outphasing beyond the last digit
and leave the step at tt at -4.06 dB, but their wiring slows the moves: the clock edge to the rail's
midpoint is 1.97 and 4.35 ns at tt (1.6 and 3.5 ns with the schematic switches) and 1.73 to 6.01 ns
over the corners, and the output settles within 0.1 dB in 7.2 and 6.6 ns at tt and 10.7 ns at
ss_hot after the move to vddpa_lo, against 10 ns. The first clock after a move holds its level
within 1.5 dB of the settled one at every corner but ss_cold, where the mode fails as above. Over
the first clock back on vddpa the drain efficiency is 51.8 % at ss_hot and 50.6 % at ss_cold against
55 %, because that clock holds the 5.8 to 6.0 ns until the rail's midpoint, in which the output
runs low while the supplies deliver.

With both rails on vddpa_lo the null at tt is 27.6 dB, against 44.1 dB on vddpa, and 24.39 dB in the
worst of 20 mismatch samples (two under 25 dB). The weaker output pmos moves each branch's edges by a
different amount, and the lag set for the null on vddpa leaves 1.7 ps of skew on vddpa_lo. A lag
serves only one level, and the mode's predistortion tables take each combination's own phase.

## Budgets missed

The rail holds 44.4 pF with S_hi on and 35.3 pF with S_lo on at tt with the drawn switches (38.7
and 29.5 pF with the schematic ones) against the architecture's 15 pF, because switches sized like
straps carry gate overlap and junctions in proportion, and the drawn rail adds 8.3 pF of wiring.
With ideal supplies this costs no charge, because the load drains the rail during the break before
make, but it slows the moves.

Through the package (package_step at every corner in the sign-off run of commit 62d5193) a move
takes vddpa down by 4.2 to 6.0 %, vddpa_lo up by 4.1 to 5.7 % and vdd down by 2.0 to 4.5 % against
2 %, each against the die's vss, and the output settles in 12.6 to 26.2 ns against 10 ns. The cause
is the step of the supply currents: at tt about 47 mA leaves vddpa and 29 mA appears on vddpa_lo
within a few ns (the branches' mean currents at 90 degrees on each level, peak and amo_levels), and each bond
wire's 1 nH rings against its 345 pF array near 270 MHz with an amplitude of about I (L/C)^(1/2),
1.7 ohm times the step, damped only by the wire's and the array's resistance. The rail's own charge
adds to the step, and the measured moves come out at 1.3 to 1.4 times that estimate. Holding 2 %
(36 mV on vddpa, 24 mV on vddpa_lo) then needs (L/C)^(1/2) under about 0.57 ohm, some nine times the
array's capacitance, or a damping network of about 1.7 ohm in series with a few nF, and slower ramps
can't help without breaking the settling budget. vdd, which refills the gate drivers' reservoir
after each move, moves too. The three package_step rows stand on the pending list.

When branch A's rail alone switches (amo_step_one, `make transitions`), branch B's drain fundamental moves by 0.35 dB
and 1.5 degrees against 0.2 dB, through the combiner while branch A's rail floats.
