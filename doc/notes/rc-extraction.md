# RC extraction of the core

CI simulates the drawn core from its C-only extraction, which leaves out the resistance of the
straps from the devices to out_a, out_b, vddpa_a, vddpa_b and vss, of the nets that drive the output
gates, and of the input nets. Finding 3 of the design review showed that the null and the output
power feel them, and findings 28, 35 and 37 that the lag which makes the null was centred on the
netlist that leaves them out. `make extract` therefore also extracts the core with Magic's resistance
extraction (signoff/babrix_core_rc.toml, which includes the core's configuration and sets
`parasitics = "rc"`), and scripts/strap_resistance.py lumps what that extraction holds into two
copies of the merged C-only netlist. The breakdown of the strap resistance by segment is in the note
The drawn core.

| runs | command | in CI |
|---|---|---|
| the core bench and core_ron on Magic's RC netlist, at tt, ss_hot and ff_cold | `signoff run signoff/babrix_core_rc.toml` | yes |
| every whole-amplifier bench on the lumped netlist, at the four corners, and the null in 20 mismatch samples | `make lumped` | no |
| the A to B skew at phi = 0 on any netlist of the core, at tt, ss_hot and ss_cold | `signoff sim extra/rc.toml skew ... -D core=NETLIST` | no |
| peak, null and phic on Magic's RC netlist, one device per finger with its resistor network, at tt | `make rc` | no |

## The lumped netlists

Each netlist is the merged C-only netlist, whose devices and capacitances it keeps, with these
resistors added:

- Each output switch's two straps, output side and supply side, each as its access part (the
  fingers' diffusion, licon contacts and first li) and its metal part beyond, in series between the
  port and the device's own node (pull_up_a_output, pull_up_a_supply and so on). The strap figure is
  Magic's network solved for 1 A drawn evenly from the fingers' terminals.
- Each output switch's drive net, pg_a, ng_a, pg_b or ng_b, from the final drivers' drain terminals
  to the output gates of their own slices, solved two-ended with every drain grounded, as metal and
  gate access in series between the net's node and the device's gate node (pull_up_a_gate). The lump
  is the mean Elmore delay of the gates, each gate's delay weighted by its capacitance and divided by
  the total, with the net's own wiring capacitance left on the driving side.
- Each final driver's drain access, from the drive net's node to the driver's own drain node, and its
  source strap, access and metal, from vdd or vss.
- The input nets in_a and in_b, from their ports at the west end to the final drivers' gates, lumped
  for delay the same way.

babrix_core_lumped.spice carries Magic's values scaled to the corner: each part is split by material
(p+ and n+ licon contacts, poly contacts, li, poly and metal), and each share becomes Magic's value
times the corner's resistor parameter over its typical value, in a resistor whose local model carries
the kit's temperature coefficients (tnom 30 C). The contacts' share is counted from the licon cuts
in the drawing; the metal share, which also holds the vias, follows the mean of the five metal
sheets; the rest of an access beside its contacts follows li. babrix_core_lumped_magic.spice keeps
Magic's values, which are those of the RC netlist at every corner. The figures below are of the
layout of commit 5e43b68, that of every later commit (`make extract`, 2026-12-22):

| part | branch A | branch B |
|---|---|---|
| pull-up straps, output and supply (ohm) | 0.332, 0.334 | 0.379, 0.343 |
| pull-down straps, output and supply (ohm) | 0.396, 0.401 | 0.442, 0.415 |
| pg drive net, metal and gate access (ohm) | 1.12, 2.06 | 1.14, 2.06 |
| ng drive net, metal and gate access (ohm) | 2.16, 5.65 | 2.22, 5.60 |
| input net, metal and access (ohm) | 26.2, 6.2 | 28.6, 6.2 |

Three choices depart from a first reading of the plan, each for a measured reason:

- The drive lump is the gates' mean Elmore delay, which is R/3 on a uniform line with its gates
  spread evenly, not the far end's R/2. The far end's delay is the slowest gate's, and the whole
  switch turns with all its gates: on the layout of commit 13dd96d the lump of the slowest gate's
  delay gave an A to B skew of -6.81 ps at tt against 1.10 ps on the RC netlist, and the mean gave
  1.13 ps. The far-end R C / 2 of a uniform line is one of the strap script's tests.
- The output gates' poly is already in Magic's RC netlist, about 845 ohm a finger from its contact
  to the far end, which is about R/2 of the finger with its overhang, so the gate access holds it and
  no separate estimate is added.
- The final drivers' drains sit behind their own drain access instead of on the pg and ng nodes, since
  Magic's network holds that access too; the drive net's node is where the drains' metal meets.

## Agreement with the RC netlist

The skew bench runs the whole amplifier at phi = 0 and prints the A to B skew at the core's outputs
and its change between the last two windows, and fails unless they agree within 0.1 ps. With 15
cycles of settling, the change was 0.001 to 0.067 ps on every run below.

| A to B skew at phi = 0 (ps) | tt | ss_hot | ss_cold |
|---|---|---|---|
| Magic's RC netlist | 0.890 | 1.184 | -7.085 |
| lumped, Magic's values | 0.915 | 1.764 | -6.788 |
| the same against the RC netlist | +0.026 | +0.580 | +0.297 |
| lumped, scaled to the corner | 1.043 | 3.374 | -7.918 |
| the same against the RC netlist | +0.153 | +2.190 | -0.833 |
| C-only, from the null bench | 14.94 | 16.94 | 10.69 |

The lumped netlist at Magic's values agrees with the RC netlist within 0.03 ps at tt, 0.58 ps at
ss_hot and 0.30 ps at ss_cold, inside the 0.5 ps and 1 ps that the comparison allows. The scaled
netlist agrees within 0.15 ps at tt and 0.83 ps at ss_cold, and differs by 2.19 ps at ss_hot.
Magic's RC netlist carries the typical sheet and contact resistances at every corner, so that
difference is the corner's own resistance, which the scaled netlist adds on purpose: at ss_hot the
kit's licon contacts fall to 104 and 411 ohm (n+ and p+) from 182 and 600 ohm at res low, and the
lighter straps give the lag load more of its C-only effect (1.61 ps above the netlist at Magic's
values). At ss_cold the contacts rise to 296 and 789 ohm at res high, while the metals' temperature
coefficients lower the metal at -40 C, and the scaled netlist reads 1.13 ps below the one at Magic's
values. What the lumped netlist leaves out is how the resistance spreads along each strap,
net and finger, which moved the skew by at most 0.58 ps here.

On the layout of commit 13dd96d at tt, on Magic's values, where the full lumped netlist gave
1.13 ps against 1.10 ps on the RC netlist, taking one part out raised the skew to 7.15 ps without the
output and supply straps, 5.86 ps without the input nets, 2.59 ps without the drivers' source straps
and 1.56 ps without the drive nets.

The runs were `signoff sim extra/rc.toml skew --corner tt,ss_hot,ss_cold --samples 0 -j 3 --at
settle_cycles=15 -D core=NETLIST` with NETLIST build/rc/babrix_core, build/merged/babrix_core_lumped_magic
and build/merged/babrix_core_lumped (the RC runs on a copy of the first), after `make extract` of commit
9c5ad82, 2026-12-22; the RC runs
took 40 min each on one core. On the layout of commit 13dd96d the same runs gave 1.104, 1.452 and
-6.711 ps on the RC netlist and 1.129, 1.984 and -6.537 ps on the lumped netlist at Magic's values.
The C-only row is the null bench of the sign-off run below.

## Device voltages at the devices

The benches save the output devices' own drain, source and gate nodes wherever the core's netlist
names them (babrix.probes writes the list beside each netlist, and signoff's start-up script reads
it), and the post script takes the excursion, the largest drain-source and gate-source voltages and
the package rows from those nodes, against each device's own supply node. On the C-only netlist the
devices sit on the ports, so the figures are read at the ports as before: peak, phic and
package_peak at tt, ss_hot, ss_cold and ff_cold gave values.csv files identical to the last digit
before and after the change (`signoff sim signoff/babrix.toml peak phic package_peak --corner
tt,ss_hot,ss_cold,ff_cold --samples 0 -j 1` on commits fb26b97 and d4f581a, 2026-12-22). Magic's RC
netlist has one device per finger, so its figures stay at the ports.

## Every whole-amplifier row on both netlists

At tt, ss_hot, ss_cold and ff_cold, on the layout of commit 5e43b68 with the C-only design's lag and
C_B:

| figure | row | C-only (signed off) | lumped, scaled to the corner |
|---|---|---|---|
| output power at 90 deg (dBm) | at least 15 | 17.71, 16.05, 16.85, 18.16 | 17.27, 15.70, 16.08, 17.90 |
| drain efficiency at 90 deg (%) | at least 45 | 68.7, 65.7, 71.2, 67.3 | 64.6, 62.5, 65.7, 63.8 |
| drain efficiency at phi_c (%) | at least 35 | 40.8, 36.3, 42.5, 39.0 | 41.3, 37.7, 43.8, 38.1 |
| output power at phi_c (dBm) | | 10.26, 8.31, 9.06, 11.13 | 10.41, 8.53, 9.08, 11.26 |
| null (dB) | 25; out of reach | 47.3, 23.33, 22.68, 23.50 | 27.50, 22.10, 19.70, 22.68 |
| null floors at ss_hot, ss_cold, ff_cold (dB) | 23.2, 22.6, 23.0 | met | all three missed |
| null in 20 mismatch samples at tt (dB) | at least 25 | 30.5 to 51.6 | 24.09 to 36.74, 2 under 25 |
| A to B skew at phi = 0 (ps) | | 14.9, 16.9, 10.7, 13.2 | 1.0, 3.4, -7.9, 4.9 |
| law error at tt (dB) | at most 1 | 0.17 | 0.04 |
| total supply power at peak (mW) | at most 250 at tt | 134.7, 100.6, 104.7, 156.9 | 130.9, 98.0, 97.7, 156.2 |
| efficiency maximum from phi_c, tt (deg) | 10; out of reach | 20 | 20 |
| power at 45 deg over 90 deg (dB) | -4 to -2 | -3.32, -3.55, -3.71, -3.07 | -3.02, -3.27, -3.39, -2.88 |
| PAE at peak (%), stretch | at least 35 | 43.8, 40.1, 46.2, 41.7 | 40.8, 37.8, 41.5, 39.5 |
| model against transistors at phi_c (dB) | at most 0.5 | 0.07, 0.12, 0.21, 0.02 | 0.12, 0.17, 0.29, 0.02 |
| model EVM after predistortion (%), stretch | at most 3 | 0.001, 0.11, 0.33, 0.31 | 0.10, 0.42, 0.75, 0.39 |
| drain excursion at 90 deg (V) | at most 0.1 | 0.066, 0.083, 0.021, 0.080 | 0.036, 0.057, 0.023, 0.056 |
| drain excursion at phi_c (V) | at most 0.1 | 0.056, 0.062, 0.119, 0.055 | 0.032, 0.044, 0.089, 0.034 |
| largest drain-source voltage, ideal supplies (V) | | 1.866, 1.703, 1.641, 2.060 | 1.839, 1.676, 1.651, 2.047 |
| output power at 90 deg through the package (dBm) | at least 15 | 17.53, 15.93, 16.73, 17.96 | 17.21, 15.53, 15.78, 17.73 |
| null at tt through the package (dB) | at least 25 | 46.8 | 27.7 |
| largest drain-source voltage through the package (V) | at most 2.08 | 1.858, 1.718, 1.688, 2.065 | 1.829, 1.693, 1.687, 2.046 |
| largest gate-source voltage through the package (V) | at most 2.08 | 1.838, 1.656, 1.655, 2.016 | 1.812, 1.627, 1.630, 2.011 |

On the lumped netlist the lag of the C-only design leaves 1.0 ps of skew at tt, where the null is
27.5 dB, but -7.9 ps at ss_cold and +3.4 and +4.9 ps at ss_hot and ff_cold. The straps, drive nets and input
nets, larger on branch B, slow branch B's edges against branch A's, and the lag load, a gate
capacitance, follows the devices but not the resistors, so the skew falls from its C-only figure by
8.4 ps at ff_cold, 13.6 and 13.9 ps at ss_hot and tt, and 18.6 ps at ss_cold, where the resistors are
at res high. It misses the three null floors and null_mismatch, which the C-only
netlist meets. It meets the excursion rows at every corner, excursion_phic among them, which the
C-only netlist misses at ss_cold: read at the devices' own nodes, behind the output straps, the
drains move less beyond their own supply nodes than the ports do beyond the rails, and the largest
device voltages fall with them. The straps cost 0.26 to 0.77 dB of output power and 3 to 5.5 points
of drain efficiency at 90 degrees, most at ss_cold (res high), and add 0.5 to 1.4 points at phi_c at
three corners and take 0.9 points off it at ff_cold.

The worst null in the 20 mismatch samples, 24.09 dB, stands on the pending list under a key with no
colon as the figure of the netlist closest to the drawing, while CI keeps the C-only row. Setting
the lag and C_B on the lumped netlist for the binding rows was tried three times (the three records
titled Lumped netlist with drive nets in doc/attempts): no lag meets the floors and drain efficiency
at phi_c on both netlists at once, so the C-only netlist stays the signed-off one.

The C-only figures are `signoff run signoff/babrix.toml` on commit 9c5ad82, and the lumped ones
`make lumped` on the same tree (`signoff sim signoff/babrix.toml -j 5 -D
core=build/merged/babrix_core_lumped ... --samples 0` and the null with `--samples 20`), 2026-12-22,
5 and 13 min of wall time on five to eight cores.

## Runs on the RC netlist

`make rc` runs the peak, phic and null benches at tt on Magic's RC netlist of the core, 1,732
fingers (84 of them dummies) with 45,827 resistors, through extra/rc.toml, which raises signoff's
time-out. Each run settles for 15 cycles instead of 30. On the layout of commit 13dd96d, before the
drivers' return was drawn, it gave at tt:

| figure at tt | C-only | lumped straps only | RC netlist |
|---|---|---|---|
| output power at 90 deg (dBm) | 17.71 | 17.35 | 17.30 |
| drain efficiency at 90 deg (%) | 68.8 | 65.5 | 65.2 |
| drain efficiency at phi_c (%) | 40.9 | 41.0 | 42.2 |
| null, 90 deg over 0 deg (dB) | 47.6 | 34.5 | 27.5 |
| A to B skew at phi = 0 (ps) | 14.8 | 8.6 | 1.1 |
| drain excursion at 90 deg, at the ports (V) | 0.065 | 0.074 | 0.036 |
| largest drain-source voltage (V) | 1.865 | 1.874 | 1.836 |

The lumped column of that table carried only the output and supply straps; the lumped netlist of
today gives 17.27 dBm, 64.6 %, 41.3 % and 27.50 dB at tt on the later layout, whose drivers' return
changes these figures little: within 0.03 dB of output power, 0.6 and 0.9 points of drain efficiency
and 0.0 dB of null of the RC netlist's figures on the earlier one. The runs were `make rc` on a copy of commit
13dd96d, 2026-12-22; the peak and phic runs took 49 min each and the null run 108 min, on one core
each. The whole set was not repeated on the layout of commit 5e43b68, whose RC skew is above.

## The first drawn core

On the first drawn core the straps measured 0.93 to 1.21 ohm per switch, and Magic's RC netlist at tt
gave 17.02 dBm and 62.9 % at 90 degrees (0.69 dB and 6.0 points below its C-only extraction), 41.2 %
at phi_c (unchanged) and a null of 28.9 dB (from 47.0 dB), with the A to B skew at phi = 0 down from
15.0 to 3.1 ps (`make rc` on the layout of commit 9b36a6a, 2026-12-21).

## The model bench on a netlist with device nodes

The model bench runs the phic deck itself, outside signoff's start-up script, so until commit
9c5ad82 its ngspice found no core_probes and voided the run, and the sign-off's model_phic row gave
no value. The bench now names the device nodes of the core in its netlist in each run's own start-up
script, as signoff's does, and reads them as the phic bench does (test_model).
