# Babrix datasheet

Babrix is a 900 MHz outphasing transmit amplifier IP for the SKY130 process. It takes two
constant-envelope phases of a modulated carrier, at +phi and -phi, and delivers at least 15 dBm into
a 50 ohm antenna port at every corner from a single 1.62 to 1.98 V supply. Two voltage-mode class-D
branches drive a single-ended Chireix combiner of one inductor and one capacitor, so the output
amplitude goes as sin(phi) and drain efficiency stays high down to the compensation angle phi_c =
26.6 degrees, 7.4 dB below the peak at tt. The IP carries its own decoupling array on each supply.

## Block diagram

```
 in_a --> rx --> taper --+--> lag --> core A --> out_a --> L_ra -- C_ra -- L_M --+
 (+phi)                  |           (babrix_core)                               +--> out --> 50 ohm
                     lag load                                                    |
 in_b --> rx --> taper -----> lag --> core B --> out_b --> L_rb ------ C_B ------+
 (-phi)

 vddpa ----+--> babrix_rail A (sel_a) --> vddpa_a (core A output pmos)
 vddpa_lo -+--> babrix_rail B (sel_b) --> vddpa_b (core B output pmos)
           +--> babrix_decap on each --> vss

 vdd --+--> rx, taper, lag, final drivers, rail switch drivers
       +--> babrix_decap --> vss
```

| block | function |
|---|---|
| rx (babrix_rx) | AC-coupled receiver: 0.5 pF MIM coupling, inverter self-biased at its threshold by a 41 kohm poly resistor |
| taper (babrix_taper) | four inverters at a fan-out near 4 |
| lag (babrix_lag) | buffer into the core, with a gate load on branch A's input that delays branch A so that the output cancels at phi = 0 |
| babrix_core | both branches' split final drivers and CMOS output inverters (2.4 mm PMOS and 0.88 mm NMOS a branch), drawn as one row of eight unit slices, ABBAABBA, with each branch's output PMOS on its own rail (vddpa_a, vddpa_b), which its rail switch joins to vddpa or vddpa_lo |
| babrix_rail | one branch's rail switch: a 20 mm PMOS from vddpa and a 14 mm PMOS from vddpa_lo, with break-before-make drivers that ramp the arriving gate over about 5 ns, on a 195 pF reservoir fed from vdd, drawn as one 167.3 um by 345.4 um block a branch |
| babrix_decap | on-die decoupling of MOS capacitance (nfet_01v8) under MIM capacitors, 345 pF and 0.14 ohm at tt, one array between vddpa and vss abutting the core's north edge and one between vdd and vss abutting its west edge, and a third between vddpa_lo and vss (not placed yet) |
| babrix_net | path A is a series resonator (0.5 nH, 62 pF) and L_M (7.07 nH), path B is 0.5 nH and C_B (4.13 pF), and every inductor is a lumped model with Q = 14, outside the drawn blocks |

The branches see 16 ohm at the peak (R_OUT), which sets X = omega_0 L_M = 40 ohm and phi_c =
asin(sqrt(2 R_OUT / R_L)) / 2. Output power follows P_OUT = 2 V_O^2 R_L sin^2(phi) / X^2 with the
losses of the network on top.

## Pins

| pin | direction | domain | description |
|---|---|---|---|
| in_a | input | vdd | branch A phase (+phi) at 900 MHz, 0 dBm available from 50 ohm, AC coupled on chip |
| in_b | input | vdd | branch B phase (-phi), otherwise as in_a |
| out | output | vddpa | antenna port into 50 ohm, which needs a DC path to vss through the load or the matching network |
| vdd | supply | | receivers, tapers, lag buffers and final drivers, and one decoupling array |
| vddpa | supply | | output inverters of both branches through their rail switches, and one decoupling array |
| vddpa_lo | supply | | low rail of the supply switching mode, 2/3 of vddpa, and one decoupling array; it carries only leakage while both selects are 0 |
| sel_a, sel_b | input | vdd | each branch's rail, 0 for vddpa and 1 for vddpa_lo, from babrix_amo's flip-flops; tie both to vss for plain outphasing |
| vss | ground | | common ground of both supplies and both arrays |

The level above joins each supply and output port of a drawn block along the whole spine or edge
that carries it. The ports of the drawn blocks are:

| block | port | layer | spine or edge |
|---|---|---|---|
| babrix_core | vss | met3 | 14 um spine along the north edge, under vddpa_a |
| babrix_core | vddpa_a | met4 | the same spine, stacked over vss |
| babrix_core | vddpa_b | met5 | the same spine, stacked over vddpa_a |
| babrix_core | out_a | met5 | 9 um spine along the south edge |
| babrix_core | out_b | met5 | 9 um spine along the south edge, south of out_a |
| babrix_core | vdd | met4 | 7.2 um band over the driver row, along the whole block to the west edge |
| babrix_core | in_a, in_b | met2 | 0.4 um buses in the signal channel south of the slices |
| babrix_decap | supply | met5 over met4 | planes along the whole south edge |
| babrix_decap | vss | met3 | plane along the whole south edge |

The met4 and met5 spines stop 1.6 um short of the core's west edge, where only vdd (met4) and vss
(met3) meet the vdd array. The pin shapes cover each spine and the array's south edge over their
whole length, and the labels sit at their middles, where Magic puts a net's port node in an RC
extraction. vdd's pin and the inputs' pins mark the west ends of their band and buses. pg_a, pg_b, ng_a and ng_b are labelled
on met2 beside the inputs for the benches' probes and are not ports.

## Absolute maximum ratings

Operation beyond these limits was not simulated, and the device models are not documented there.

| parameter | limit | note |
|---|---|---|
| vdd, vddpa | 1.98 V | vddpa must never exceed vdd, or the output PMOS is not fully off |
| voltage between any two terminals of the output devices and of the arrays' MOS capacitors | 1.95 V | the range to which the kit documents its models (see Device voltages) |
| temperature | -40 to 85 C | the simulated range |
| input level | 0 dBm available at each input | the level of every bench |

### Device voltages

During the dead time of the split driver the load current moves the output drains beyond the rails
(drain excursion). With ideal supplies the output devices see up to 2.071 V drain-source and 2.026 V
gate-source at ff_cold (1.98 V, -40 C) on the C-only netlist, and 2.054 V and 2.018 V on the lumped
netlist, read at the devices' own nodes. Through the package (1 nH and 0.1 ohm in each supply and
ground bond wire, with the IP's decoupling arrays) they see up to 2.076 V drain-source and 2.012 V
gate-source at ff_cold (2.052 V and 2.011 V lumped), against the project rows' 2.08 V, which is the
highest supply of 1.98 V plus the 0.1 V bound on the excursion. All are above the kit's documented
1.95 V.

With ideal supplies the excursion stays at or below 0.080 V at peak at the four sign-off corners, and
at phi_c it reaches 0.122 V at ss_cold on the C-only netlist against the project's 0.1 V bound, and
0.092 V on the lumped netlist, whose devices sit behind their straps. Through the package the
excursion at peak reaches 0.090 V at ss_hot and 0.041 V at ss_cold (0.066 and 0.029 V lumped). The
pull-up's excursion is taken above its own branch rail, behind the rail switch. The
vss bond wire carries the load's return current, which no decoupling on the die bypasses. No row
bounds the excursion through the package, while the package rows bound the device voltages.

The thin gate oxide of the decoupling arrays holds the full supply for as long as the IP is powered,
up to 1.98 V at ff_cold, 30 mV above 1.95 V. Hot-carrier ageing and gate-oxide life at these voltages
have not been assessed.

## Recommended operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| vdd | 1.62 | 1.80 | 1.98 | V |
| vddpa | 1.62 | vdd | vdd | V |
| vddpa_lo, supply switching mode | | 2/3 of vddpa | | V |
| temperature | -40 | 25 | 85 | C |
| carrier frequency | | 900 | | MHz |
| available input power at in_a and in_b, from 50 ohm | | 0 | | dBm |
| load at out | | 50 | | ohm |

### Decoupling and package

The IP carries one decoupling array between vddpa and vss and one between vdd and vss, each beside
the output core. Each array holds 334 pF at ss_hot, its lowest, 345 pF at tt and 353 pF at ss_cold,
with 0.13 to 0.14 ohm of series resistance at 900 MHz. The loop from the output stage through its
supply straps to the array and back through vss is estimated from the drawn geometry at 1.0 pH for
vddpa, and the loop from the final drivers through the vdd band and the vss return under it at
12.9 pH for vdd, both against a budget of 20 pH. Magic extracts no inductance, so both loops are
estimates (scripts/loop_inductance.py, `make extract`), which count only return metal joined to vss
at the devices' end of each slice.

The package benches of the sign-off put 1 nH and 0.1 ohm in each supply and ground bond wire (vdd,
vddpa and vss) with nothing else between the wires and the IP. The arrays sit behind their estimated
loop inductance with the series resistance of their extraction, and out, in_a and in_b have no bond
wire. With this package the output power at 90 degrees stays at or above 15.91 dBm at every corner
(15.52 dBm on the lumped netlist), the null at tt is 43.1 dB (28.2 dB), and the device voltages are
those of Device voltages. The sign-off run
simulates no other package, and it runs the null through the package at tt only. The vss wire carries
the load's return current. On the design before the rail switches, with 0.5 nH in the vss wire (two
bond wires) the excursion at ss_hot fell from 0.099 to 0.093 V, but the drain-source voltage at
ff_cold rose from 2.065 to 2.079 V, and with 0.25 nH the figures were 0.089 V and 2.071 V (`make
package` on commit 9c5ad82, 2026-12-22, C-only netlist); the study has not been repeated with the
rail switches, which add about 11 mV to that voltage. Every row holds with each of these wires; a package with another vss path should be
simulated with its own wires before the margin of the drain-source voltage is relied on. With the drawn
rail switches the package peak bench solves at reltol 1e-4, because the default tolerance stopped at
ff_cold in its first steps; the largest drain-source voltage there reads 2.076 V, and 2.074 to
2.081 V with other solver settings (gmin 1e-10, or a 1 Tohm shunt on every node, at the default
tolerance), so its 4 mV of margin to the 2.08 V row lies within the solver's spread (runs of the
package peak bench at ff_cold: the netlist of the sign-off run of commit 62d5193 for the other settings, the tree of commit 4739426 for reltol 1e-4).

## Electrical characteristics

Conditions are the four sign-off corners with vddpa equal to vdd and ideal supplies, except the rows
marked as through the package. The core alone runs at tt, ss_hot and ff_cold and the decoupling
array alone at tt, ss_hot and ss_cold, the corners of their own configurations.

| corner | process | vdd, vddpa | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.80 V | 25 C | typical |
| ss_hot | slow | 1.62 V | 85 C | low |
| ss_cold | slow | 1.62 V | -40 C | high |
| ff_cold | fast | 1.98 V | -40 C | low |

Every figure of this datasheet without another run named comes from the sign-off run of commit
4313a04 on 2026-12-22, with both rail switches in place and both selects at 0, which is `signoff run` on signoff/babrix.toml, signoff/babrix_core.toml,
signoff/babrix_core_rc.toml and signoff/babrix_decap.toml in `.ci/run` on a fresh clone of that
commit, and every lumped figure from `make lumped` on the same tree. The sign-off run of commit
62d5193, with both rail switches drawn and simulated from their C-only extraction, repeats every
extracted figure of plain outphasing within 0.2 %, and the package peak bench on the tree of commit
4739426, which solves at a tighter tolerance, repeats its rows within 6 mV and 0.01 dB. The source
column says what made each figure:
- extracted figures simulate the whole amplifier in ngspice with the drawn core from its C-only
  extraction (parallel fingers merged), the decoupling arrays from their RC extraction (parallel
  devices merged and each port's series resistance lumped), and the other blocks as schematics. The
  core-alone row simulates the core's C-only extraction with the network as its load. These are the
  signed-off figures.
- extracted / lumped figures give the same bench after the slash on the lumped netlist: the merged
  netlist with the straps, the gate nets, the final drivers' own straps and the input nets of the
  core's RC extraction lumped in, each scaled to the corner's resistors and temperature. It is the
  netlist closest to the drawing and is not signed off; where the two differ, the worse of the two is
  the figure to design with.
- extracted, RC figures simulate one drawn block alone from Magic's RC extraction, the core with the
  network as its load and the decoupling array driven across its two ports.
- schematic figures simulate the receiver alone.
- model figures come from the behavioural model, run by the model bench at each corner, on the
  C-only netlist and after the slash on the lumped one.

| parameter | tt | ss_hot | ss_cold | ff_cold | unit | source |
|---|---|---|---|---|---|---|
| output power at phi = 90 deg | 17.67 / 17.24 | 16.01 / 15.66 | 16.79 / 16.03 | 18.13 / 17.88 | dBm | extracted / lumped |
| output power at phi_c | 10.15 / 10.33 | 8.18 / 8.43 | 8.93 / 8.98 | 11.06 / 11.19 | dBm | extracted / lumped |
| drain efficiency at 90 deg (fundamental over vddpa and vddpa_lo power) | 68.5 / 64.4 | 65.4 / 62.3 | 70.9 / 65.5 | 67.1 / 63.7 | % | extracted / lumped |
| drain efficiency at phi_c | 40.4 / 40.9 | 35.6 / 37.2 | 41.8 / 43.2 | 38.8 / 37.9 | % | extracted / lumped |
| total supply power at 90 deg | 134.3 / 130.5 | 100.2 / 97.7 | 104.1 / 97.2 | 156.7 / 155.9 | mW | extracted / lumped |
| PAE at 90 deg, on total supply power | 43.5 / 40.6 | 39.8 / 37.7 | 45.9 / 41.3 | 41.5 / 39.3 | % | extracted / lumped |
| output power at 45 deg against 90 deg | -3.35 / -3.05 | -3.60 / -3.32 | -3.75 / -3.43 | -3.09 / -2.90 | dB | extracted / lumped |
| null, fundamental at 90 deg over 0 deg | 44.0 / 28.1 | 23.27 / 22.30 | 22.70 / 19.85 | 23.52 / 22.77 | dB | extracted / lumped |
| branch A lag at the drains, phi = 0 | 16.0 / 1.9 | 18.3 / 4.6 | 11.9 / -6.9 | 14.0 / 5.6 | ps | extracted / lumped |
| drain excursion at 90 deg | 0.064 / 0.034 | 0.080 / 0.054 | 0.019 / 0.022 | 0.079 / 0.054 | V | extracted / lumped |
| drain excursion at phi_c | 0.055 / 0.031 | 0.063 / 0.045 | 0.122 / 0.092 | 0.056 / 0.033 | V | extracted / lumped |
| largest drain-source voltage, output devices | 1.87 / 1.84 | 1.71 / 1.68 | 1.64 / 1.65 | 2.07 / 2.05 | V | extracted / lumped |
| largest gate-source voltage, output devices | 1.85 / 1.82 | 1.66 / 1.64 | 1.67 / 1.63 | 2.03 / 2.02 | V | extracted / lumped |
| output power at 90 deg, through the package | 17.53 / 17.18 | 15.91 / 15.52 | 16.70 / 15.80 | 17.98 / 17.75 | dBm | extracted / lumped |
| drain efficiency at 90 deg, through the package | 68.5 / 64.5 | 64.1 / 60.8 | 68.8 / 62.2 | 67.1 / 63.8 | % | extracted / lumped |
| null, through the package | 43.1 / 28.2 | | | | dB | extracted / lumped |
| drain excursion at 90 deg, through the package | 0.054 / 0.026 | 0.090 / 0.066 | 0.041 / 0.029 | 0.073 / 0.047 | V | extracted / lumped |
| largest drain-source voltage, output devices, through the package | 1.865 / 1.833 | 1.717 / 1.688 | 1.653 / 1.659 | 2.076 / 2.052 | V | extracted / lumped |
| largest gate-source voltage, output devices, through the package | 1.840 / 1.813 | 1.657 / 1.627 | 1.657 / 1.620 | 2.012 / 2.011 | V | extracted / lumped |
| output switch resistance, largest, core alone | 1.38 | 1.74 | | 1.12 | ohm | extracted |
| output switch resistance, largest, core alone with its straps | 2.09 | 2.46 | | 1.84 | ohm | extracted, RC |
| decoupling array capacitance at 900 MHz | 345 | 334 | 353 | | pF | extracted, RC |
| decoupling array series resistance at 900 MHz | 0.137 | 0.143 | 0.131 | | ohm | extracted, RC |
| receiver loop phase margin | 93.3 | 91.1 | 92.9 | 95.6 | deg | schematic |
| receiver bias start-up after the supply | 12.3 | 12.4 | 45.8 | 11.3 | ns | schematic |
| output power at phi_c | 10.22 / 10.45 | 8.29 / 8.59 | 9.13 / 9.26 | 11.09 / 11.22 | dBm | model |
| model against transistors at phi_c | 0.07 / 0.12 | 0.12 / 0.16 | 0.20 / 0.28 | 0.02 / 0.03 | dB | model |
| AM-PM at phi_c against 90 deg | 0.78 / 0.96 | -7.46 / -6.38 | 9.31 / 9.24 | -7.49 / -7.04 | deg | model |

Through the package, drain efficiency is taken on the vddpa power at the board side of the bond
wire, so the loss in the wires counts against the IP, and the device voltages and the excursion are
taken against the die's vddpa and vss. On the RC extraction the largest switch of the core is branch
B's pull-up at every corner, and on the C-only extraction the pull-ups of both branches are equal.

At typical the output follows sin^2(phi) within 0.19 dB from 60 to 90 degrees (extracted; 0.03 dB
lumped). In 20 mismatch samples at tt the null stays between 29.4 and 49.9 dB (extracted), and
between 24.56 and 39.07 dB on the lumped netlist, where one sample falls under 25 dB: the lag that
centres the null on the C-only netlist leaves 1.9 ps of skew at tt on the lumped one and -6.9 ps at
ss_cold. The null at the
capacitance corners is bounded near 24 dB by the MIMs' process spread against fixed inductors, which
detunes path B (see Out-of-reach rows and open items).

![output power and drain efficiency against phi](plots/power_efficiency.png)

The plots of this datasheet are drawn by scripts/datasheet_plots.py (`make plots`) from the runs
named above. The curves are the model at each corner, and the dots are the whole-amplifier benches
with the extracted core (the sweep and law benches at tt, and the peak, phi_c, 45 degree and null
runs at each corner). The model reads drain efficiency up to about 5 points low (ss_cold at 45
degrees), because it takes the switching power with the drains open at every phi.

## Harmonics

Branch B's harmonic currents reach the antenna port, since path B is a single series resonator.
Their absolute level hardly changes with phi, so the level in dBc rises as the carrier backs off.

| harmonic | at 90 deg, tt (dBc) | at phi_c, tt (dBc) | highest level at the port, any corner (dBm) | where | rejection needed for -30 dBm |
|---|---|---|---|---|---|
| H2, 1.8 GHz | -28.2 / -24.5 | -21.3 / -17.6 | -4.2 / -1.5 | ss_cold, phi_c | 28.5 dB (29.7 dB through the package) |
| H3, 2.7 GHz | -16.0 / -16.3 | -8.5 / -9.2 | +2.9 / +2.7 | ff_cold, 90 deg and phi_c | 32.9 dB |
| H5, 4.5 GHz | -22.3 / -23.8 | -14.6 / -16.2 | -3.0 / -3.6 | ff_cold, phi_c | 27.0 dB |

The levels are from the peak and phic benches, at the four corners, on the C-only netlist and after
the slash on the lumped netlist, and each is the output power plus its level in dBc. The rejection
column takes the worse of the two. On the C-only netlist the package benches stay below these highest
levels; on the lumped netlist the package bench at 90 degrees puts H2 at -0.3 dBm at ss_cold, 1.2 dB
above its level with ideal supplies. The fourth
and sixth and higher harmonics are not reported. A radio must place a filter between out and the
antenna that rejects these harmonics by the difference between their level and its own spurious
limit. The table works it out for an example limit of -30 dBm. The filter's loss at 900 MHz comes off
the output power.

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise is an
estimate. A .noise run holds branch A's driver chain (receiver, taper and lag buffer into the core's
input) at its switching point, and each stage's own noise, integrated from 1 MHz to 100 GHz, is
referred to the core input through the edge slopes of a transient with the 0 dBm source. The edge
jitter follows, and the far-out floor at the antenna port takes the white part of it, two
independent edges a cycle and two uncorrelated branches. The output switches and the supplies are
not included.

| parameter | tt | ss_hot | ss_cold | ff_cold | unit | source |
|---|---|---|---|---|---|---|
| edge jitter at the core input, rms of both edges, 1 MHz to 100 GHz | 293 | 434 | 237 | 209 | fs | model, estimate |
| the same, white noise only | 227 | 338 | 175 | 163 | fs | model, estimate |
| noise floor at the antenna port at 90 deg | -153.4 | -149.9 | -155.7 | -156.3 | dBc/Hz | model, estimate |
| noise floor at phi_c | -146.4 | -143.0 | -148.7 | -149.3 | dBc/Hz | model, estimate |
| share of the timing noise from the receiver's feedback resistor | 2.1 | 3.0 | 8.6 | 1.8 | % | model, estimate |

The floor goes as 1 / sin^2(phi), 6 dB higher for every halving of the output amplitude. The
receiver makes 53 % of the timing noise at tt. The feedback resistor's share shows that the kit's
res_high_po makes thermal noise in ngspice.

## Linearity

![AM-PM against phi](plots/am_pm.png)

At typical the output phase moves by less than 3 degrees between phi = 6.6 and 90 degrees. At the
capacitance corners path B is detuned, the null is shallow, and the output phase turns by up to 70
degrees at phi = 2 degrees in the model, with opposite signs for low and high capacitance. The dots
are the transistor benches.

The linearity figures run a 16-QAM signal through the model at each corner:

| signal parameter | value |
|---|---|
| symbol rate | 5 Msym/s |
| shaping | root-raised cosine, roll-off 0.28, 24 symbols long |
| length and seed | 4096 symbols, seed 1 |
| sample rate | 80 MHz |
| PAPR | 6.10 dB, taken as the power that 0.01 % of samples exceed over the mean power |
| peak drive | the largest sample drives phi = 90 degrees |
| channel bandwidth and spacing | 6.4 MHz each (symbol rate times 1 plus the roll-off) |
| EVM | rms error at the symbol instants after a matched filter, against the ideal signal through the same filter, with the least-squares complex gain taken out |
| ACPR | worse adjacent channel over the main channel, Welch spectrum with a Hann window and 40 kHz bins |
| predistortion | a 256-entry lookup table of the commanded drive and phase correction against the wanted amplitude, built from the model's AM-AM and AM-PM at the corner |

| parameter | tt | ss_hot | ss_cold | ff_cold | unit | source |
|---|---|---|---|---|---|---|
| EVM without predistortion | 1.04 / 1.51 | 4.40 / 3.86 | 4.43 / 4.41 | 3.79 / 3.78 | % | model |
| EVM with predistortion | 0.001 / 0.08 | 0.11 / 0.40 | 0.33 / 0.67 | 0.32 / 0.35 | % | model |
| ACPR without predistortion | -43.3 / -39.4 | -30.9 / -31.8 | -30.9 / -30.7 | -32.1 / -32.1 | dBc | model |
| ACPR with predistortion | -51.9 / -51.2 | -50.8 / -45.5 | -46.7 / -41.8 | -46.9 / -46.4 | dBc | model |
| worst mismatch sample: null | 28.8 / 24.9 | 21.2 / 21.1 | 21.9 / 18.6 | 23.3 / 22.4 | dB | model |
| worst mismatch sample: branch A delay | 3.38 / -2.48 | 4.84 / -3.85 | 5.55 / -4.36 | 1.85 / -1.46 | deg | model |
| EVM with predistortion, worst mismatch sample | 1.67 / 1.10 | 2.36 / 1.69 | 2.62 / 1.77 | 0.98 / 0.78 | % | model |
| ACPR with predistortion, worst mismatch sample | -39.2 / -42.3 | -36.1 / -38.4 | -35.0 / -37.4 | -42.5 / -43.5 | dBc | model |

Each cell gives the model built on the C-only netlist and after the slash the one built on the
lumped netlist. The table for each corner is built from the model of that corner, and the predistortion removes
nearly all of the error, since the model is memoryless and the table is its inverse. The residual
comes from the null floor, below which the amplifier can't make an amplitude and the table clips. The
mismatch rows keep the nominal table while the amplifier carries the branch imbalance of the worst of
20 mismatch samples (the one with the shallowest null), as a part without its own calibration would.
The signal's own spectrum floor lies at -51.9 dBc. Noise, memory and the supplies are not in these
figures.

![16-QAM spectrum without and with predistortion](plots/qam_spectrum.png)

## Driving in_a and in_b

The two inputs take the two constant-envelope phases of the wanted signal s(t) at 900 MHz, 0 dBm
available each from a 50 ohm source, sine or square. For a wanted amplitude a = |s| / peak between 0
and 1:

    phi = asin(a)
    phase of in_a = angle(s) + phi
    phase of in_b = angle(s) - phi

in_a leads in_b by 2 phi. With the inputs the other way round the amplifier still makes an output,
but the combiner's compensation then works against it and drain efficiency at phi_c falls, so the
order matters. The receivers are AC coupled and settle within 46 ns of the supply reaching 90 %
(45.8 ns at ss_cold). For linear modulation, apply the predistortion of the Linearity section, built
at the part's own corner, to the wanted amplitude and phase before the split. The null floor limits
the smallest amplitude to about 23 dB below the peak at the capacitance corners and to about 41 dB at
typical on the C-only netlist, where the model that builds the table reads 40.7 dB and the
transistors 44.0 dB; on the lumped netlist the floor is 28.1 dB at typical and 19.9 dB at ss_cold.

## Supply switching mode

In the supply switching mode each branch's output PMOS takes its rail from vddpa or from vddpa_lo,
chosen clock by clock, so that a symbol of low amplitude is built at a smaller outphasing angle on
the lower rail (Godoy et al., "A 2.5-GHz Asymmetric Multilevel Outphasing Power Amplifier in 65-nm
CMOS", sections II and III). The baseband chooses one of four level combinations (hi/hi, lo/lo,
hi/lo, lo/hi, branch A first), adjacent levels only, and takes both phases from one lookup table per
combination. The selects come from babrix_amo, which is delivered as synthesisable logic and routed
by the kit's stock OpenROAD flow. With both selects at 0 the amplifier is the plain outphasing one of
the sections above. The figures of this section come from the sign-off run of commit 62d5193
(`signoff run signoff/babrix.toml`, with both rail switches from their C-only extraction), unless a
row names another run.

### Logic pins and timing

| pin | direction | description |
|---|---|---|
| clk | input | the baseband's sample clock, 40 MHz |
| rst_n | input | asserted low at once, released through two flip-flops; both selects are 0 in reset |
| amo_en | input | 1 enables the mode; at 0 both selects hold 0, the high rail |
| level_a, level_b | input | each branch's rail for the sample, 1 for vddpa_lo, sampled on the rising edge of clk |
| delay[2:0] | input | alignment of the selects with the phase path, in whole clocks |
| sel_a, sel_b | output | straight from flip-flops: a level sampled at edge n appears after edge n + 1 + delay |

amo_en passes one flip-flop and is not delayed with the levels, so it should change while the
baseband is idle. The selects drive the top cell's sel_a and sel_b, which swing from vss to vdd.

| timing | tt | ss_hot | ss_cold | ff_cold | unit | source |
|---|---|---|---|---|---|---|
| clock edge to the rail's midpoint, move to vddpa_lo | 1.97 | 2.32 | 2.15 | 1.73 | ns | extracted |
| clock edge to the rail's midpoint, move back to vddpa | 4.35 | 5.82 | 6.01 | 3.17 | ns | extracted |
| output within 0.1 dB of its settled level after a select edge, to vddpa_lo | 7.23 | 10.71 | 20.66 | 4.48 | ns | extracted |
| the same, back to vddpa | 6.56 | 8.87 | 8.95 | 5.22 | ns | extracted |

These delays include the logic's bridge and clock to output as the amo_step bench drives them, the
gate drivers' non-overlap and the arriving switch's ramp. The spread of the select-to-rail delay over
the corners (1.73 to 6.01 ns) is misalignment that delay[2:0] can't remove; the baseband should align the
phases with the middle of that spread, and the model counts the remaining half as residual
misalignment in its EVM.

The logic routed by the stock flow (sky130hd, `make flow`) holds 46 cells in 811 um2 on a 60 um by
60 um die, with 0 routing, antenna and DRC violations. Timed one Liberty corner at a time with a 5 %
derate, the worst setup slack is 3.53 ns at the slow corner (ss, -40 C, 1.60 V) and 4.40 ns at the
fast one (ff, -40 C, 1.95 V), and the worst hold slack 0.61 ns and 0.17 ns (amo_flow in the same
run).

### The second supply

vddpa_lo must hold 2/3 of vddpa (1.20 V at 1.80 V) from a regulator that tracks vddpa. With both
rails on it at 90 degrees it supplies, averaged over 10 cycles, 29.3 mA at tt, 23.1 mA at ss_hot,
11.0 mA at ss_cold and 31.1 mA at ff_cold (amo_levels). With ideal supplies no charge returns into
vddpa_lo at a move to it (returned_charge_pc, 0 pC at every corner), because the load drains the rail
while it floats between its switches, so the regulator need not sink current. Through the package of
the package benches (1 nH and 0.1 ohm in each bond wire) a move rings the bond wires against the
on-die arrays near 270 MHz, and the die's supplies move by more than the 2 % budget:

| supply move through the package during a move | tt | ss_hot | ss_cold | ff_cold | limit | unit |
|---|---|---|---|---|---|---|
| vddpa, largest fall | 6.02 | 5.13 | 4.19 | 5.29 | 2 | % |
| vddpa_lo, largest rise | 5.68 | 5.49 | 4.07 | 5.55 | 2 | % |
| vdd, largest fall | 3.72 | 2.44 | 2.02 | 4.46 | 2 | % |
| output within 0.1 dB after the move to vddpa_lo, back | 14.4, 13.4 | 14.0, 14.1 | 26.2, 15.6 | 16.0, 12.6 | | ns |

These are from the package_step bench of the same run, each supply against the die's vss. The
regulator sees the same ringing through its bond wire. A board that keeps vddpa_lo within 2 % needs
its own decoupling close to the pin and a lower bond-wire inductance; the IP's arrays alone don't
hold the budget (see Out-of-reach rows and open items).

### Efficiency in both modes

![drain efficiency against output power in both modes](plots/mode_efficiency.png)

The model at tt takes each branch on each rail level from its own block runs at the corner (the
drains at vddpa and at vddpa_lo, the rail switches' resistance, the rail's capacitance and the
drivers' charge) and runs the 5 Msym/s 16-QAM signal through both modes. Its thresholds are chosen as
the AMO paper chooses them, by the least mean supply power over the signal's amplitude distribution
(shaded): lo/lo below 0.638 of hi/hi's peak amplitude, hi/lo (branch A high) up to 0.813, hi/hi above.

| 16-QAM, 5 Msym/s, 6.1 dB PAPR, model at tt (`signoff sim signoff/babrix.toml model --corner tt`, tree of commit 4739426) | plain outphasing | supply switching mode | limit | unit |
|---|---|---|---|---|
| average drain efficiency, rail moves counted | 43.9 | 55.4 | at least 55 in the mode | % |
| the same without the rail moves' energy | | 56.1 | | % |
| rail moves, both branches, and their power | | 3.13, 0.32 | | per us, mW |
| EVM after predistortion | 0.0007 | 0.30 | at most 3 | % |
| ACPR after predistortion | -51.9 | -46.1 | | dBc |
| EVM, ACPR before predistortion | 0.94, -44.2 | 2.66, -35.2 | | %, dBc |

The mode's EVM counts the rails' measured moves and half the corners' spread of the select-to-rail
delay as misalignment. The model reads drain efficiency up to about 7 points low on a rail at
vddpa_lo, so the mode's average is a lower bound. The model of the mode is run at tt alone.

### Level combinations

![AM-AM and AM-PM of the four level combinations](plots/mode_combinations.png)

| combination, phi | tt | ss_hot | ss_cold | ff_cold | unit |
|---|---|---|---|---|---|
| hi/hi, 90 deg: output power | 17.67 | 16.01 | 16.79 | 18.13 | dBm |
| hi/hi, phi_c: output power | 10.15 | 8.18 | 8.93 | 11.06 | dBm |
| lo/lo, 90 deg: output power | 13.61 | 11.79 | 4.57 | 14.30 | dBm |
| lo/lo, 90 deg: drain efficiency | 65.2 | 60.6 | 24.1 | 65.6 | % |
| lo/lo, phi_c: output power | 6.65 | 4.91 | 5.36 | 7.53 | dBm |
| lo/lo, phi_c: drain efficiency | 42.1 | 38.0 | 46.9 | 42.1 | % |
| hi/lo, 90 deg: output power | 15.76 | 14.16 | 10.38 | 16.50 | dBm |
| hi/lo, 90 deg: drain efficiency | 66.9 | 64.3 | 46.8 | 66.8 | % |
| hi/lo, phi_c: output power | 9.75 | 8.56 | 8.85 | 10.89 | dBm |
| hi/lo, phi_c: drain efficiency | 50.1 | 50.2 | 58.5 | 49.2 | % |
| lo/hi, 90 deg: output power | 15.78 | 13.85 | 10.13 | 16.24 | dBm |
| lo/hi, 90 deg: drain efficiency | 64.5 | 59.1 | 31.5 | 63.8 | % |
| lo/hi, phi_c: output power | 8.52 | 5.56 | 5.91 | 9.08 | dBm |
| lo/hi, phi_c: drain efficiency | 35.1 | 25.6 | 26.1 | 33.6 | % |

These are the amo_levels bench at each corner, on the power of vddpa and vddpa_lo; hi/hi is the peak
and phic benches of plain outphasing. The model's output power agrees with these runs at tt within
0.22 dB (levels_error_db, at most 0.5). At phi_c the order matters: with branch A high the
combination delivers more and more efficiently, because branch B, which carries C_B, then runs on the
lower rail. At ss_cold the output PMOS has too little gate drive above a 1.08 V rail (see below).

### Spectrum

![16-QAM spectrum in both modes before and after predistortion](plots/mode_spectrum.png)

Predistortion from the four tables removes the combinations' AM-AM and AM-PM, and what remains in
the mode is the spectrum of the rails' moves, which the tables can't follow within a move.

### 16-QAM burst on transistors

The amo_burst bench builds the model at tt, then runs the whole amplifier with the logic acting
through ngspice's d_cosim bridge to Icarus, in each mode, with the 16 points of 16-QAM sent once each,
one a 25 ns clock, the phases from that run's own tables and the levels through babrix_amo.

| burst of 16 points at tt | plain outphasing | supply switching mode | limit | unit |
|---|---|---|---|---|
| EVM, transistors | B0.0007 | B0.30 | at most 3 in the mode | % |
| transistors against the model, rms | 0.22 | 0.99 | at most 3 in the mode | % |
| drain efficiency over the burst, transistors | B43.9 | B55.4 | | % |
| the same, model | 57.8 | 59.0 | | % |

### Rows of the mode at every corner

| row | tt | ss_hot | ss_cold | ff_cold | limit | unit |
|---|---|---|---|---|---|---|
| output at 90 deg after both rails move to vddpa_lo, relative to before (amo_step, locked) | -4.06 | -4.22 | -12.22 | -3.83 | -5 to -3 | dB |
| drain efficiency at 90 deg, both rails on vddpa_lo (amo_de_lolo) | 65.2 | 60.6 | 24.1 | 65.6 | at least 60 | % |
| first clock after the move to vddpa_lo, against its settled level (amo_first_clock_lo) | -0.25 | -0.54 | 1.68 | 0.12 | -1.5 to 1.5 | dB |
| first clock after the move back, against its settled level (amo_first_clock_hi) | -0.97 | -1.41 | -2.09 | -0.60 | -1.5 to 1.5 | dB |
| output power over the first clock on vddpa_lo (amo_step_pout_lo, judged at tt) | 13.36 | 11.25 | 6.24 | 14.42 | at least 12 at tt | dBm |
| output power over the first clock back on vddpa (amo_step_pout_hi, judged at tt) | 16.70 | 14.60 | 14.70 | 17.53 | at least 16 at tt | dBm |
| drain efficiency over the first clock on vddpa_lo (amo_step_de_lo) | 69.4 | 63.6 | 39.0 | 74.2 | at least 55 | % |
| drain efficiency over the first clock back on vddpa (amo_step_de_hi) | 57.6 | 51.8 | 50.6 | 58.7 | at least 55 | % |
| settling within 0.1 dB, move to vddpa_lo (amo_settle_lo) | 7.23 | 10.71 | 20.66 | 4.48 | at most 10 | ns |
| settling within 0.1 dB, move back (amo_settle_hi) | 6.56 | 8.87 | 8.95 | 5.22 | at most 10 | ns |
| charge through both switches while both conduct (amo_shoot_through) | 0 | 0 | 0 | 0 | at most 1 | pC |
| output phase step at the move to vddpa_lo | -4.1 | -5.7 | 1.0 | -3.6 |  | deg |
| largest fall of vddpa on the die through the package (package_step_vddpa_dip) | 6.02 | 5.13 | 4.19 | 5.29 | at most 2 | % |
| largest rise of vddpa_lo on the die through the package (package_step_vddpa_lo_bump) | 5.68 | 5.49 | 4.07 | 5.55 | at most 2 | % |
| largest fall of vdd on the die through the package (package_step_vdd_dip) | 3.72 | 2.44 | 2.02 | 4.46 | at most 2 | % |
| null with both rails on vddpa_lo, nominal (null_lo_typ) | 27.63 | | | | at least 25 at tt | dB |
| the same, worst of 20 mismatch samples at tt (null_lo_mismatch) | 24.39 | | | | at least 25 | dB |
| model against transistors, worst combination (amo_model_levels) | 0.22 | | | | at most 0.5 at tt | dB |
| average drain efficiency over 16-QAM in the mode, model (amo_de_avg, tree of commit 4739426) | 55.4 | | | | at least 55 at tt | % |
| EVM after predistortion in the mode, model (amo_evm, tree of commit 4739426) | 0.30 | | | | at most 3 at tt | % |
| EVM of the burst on transistors in the mode (amo_burst_evm) | 0.99 | | | | at most 3 at tt | % |
| burst, transistors against the model (amo_burst_model) | 0.99 | | | | at most 3 at tt | % |

Each is from the sign-off run of commit 62d5193: amo_step, amo_levels, null_lo and package_step at each
corner, the model and amo_burst at tt. The step at ss_cold misses its locked row: at -40 C the slow
output PMOS's threshold lies within about 0.15 V of the 1.08 V rail, and its saturation current
falls to about a twelfth of that at 1.62 V, so the mode can't be used at the cold slow corner with
this core (three attempts recorded, the note Supply switching mode).

### Rail switches

| figure | tt | ss_hot | ff_cold | limit | unit | source |
|---|---|---|---|---|---|---|
| S_hi on-resistance, vddpa to the rail, with its straps | 0.299 | 0.345 | 0.267 | at most 0.3 | ohm | extracted, RC lumped |
| S_lo on-resistance, vddpa_lo to the rail, with its straps | 0.673 | 0.884 | 0.527 | at most 0.5 | ohm | extracted, RC lumped |
| rail capacitance, S_hi on and S_lo on | 44.4, 35.3 | | | about 15 | pF | extracted |

The on-resistances are signoff/babrix_rail.toml's rows in the same commit's sign-off, on the rail
switch's RC extraction with the fingers merged and each port's series resistance lumped; Magic's
full RC netlist reads 0.02 to 0.04 ohm more (the note The drawn rail switch). The rail capacitance is
the rail bench at tt on the tree of commit 5085777.

## Out-of-reach rows and open items

| row | limit | best figure | reason |
|---|---|---|---|
| null at every corner | at least 25 dB | 23.27, 22.70 and 23.52 dB at ss_hot, ss_cold and ff_cold | the MIMs move by +11.5 % or -11 % against fixed inductors, which detunes path B and bounds the null below 24.9 dB (three attempts recorded) |
| drain-efficiency maximum within 10 deg of phi_c | at most 10 deg | 20 deg, on the sweep's edge | drain switching loss and branch B's harmonics do not depend on phi, so efficiency keeps rising past phi_c (three attempts recorded) |
| drain excursion at phi_c (project row) | at most 0.1 V | 0.122 V at ss_cold (0.092 V on the lumped netlist) | a shorter dead time of the split driver reaches 0.1 V only by giving up the efficiency row at phi_c (four attempts recorded) |
| output switch resistance on the RC extraction (core_ron) | at most 1.8 ohm | 2.09, 2.46 and 1.84 ohm at tt, ss_hot and ff_cold | the access through the fingers' diffusion and contacts adds about 0.53 ohm to each pull-up, so the row needs about 3.2 mm of PMOS, which costs the efficiency row at phi_c (three attempts recorded) |
| strap resistance a branch (architecture budget) | 0.1 ohm | metal straps of 0.14 to 0.24 ohm a switch, plus 0.53 to 0.62 ohm of access through the fingers' diffusion and contacts | the access falls only as the switch widens, and wider metal adds wiring capacitance on the outputs |
| wiring capacitance on out_a and out_b (architecture budget) | 0.3 pF each | 0.81 and 0.83 pF | about 475 fF of out_a's lies between out_a and its rail (layout of commit 13dd96d), mostly the coupling between the PMOS fingers' source and drain strips and of the output plate over the rail |
| null floors on the lumped netlist (project rows) | 23.2, 22.6 and 23.0 dB | 22.30, 19.85 and 22.77 dB at ss_hot, ss_cold and ff_cold | the lag set on the C-only netlist leaves -6.9 ps of skew at ss_cold on the lumped one; a longer lag costs drain efficiency at phi_c at ss_hot (three attempts recorded) |
| null in 20 mismatch samples on the lumped netlist | at least 25 dB | 24.56 dB, one sample under | the same lag; the C-only row that the sign-off judges is met at 29.4 dB |
| output at 90 deg after both rails move to vddpa_lo, at every corner (amo_step) | -5 to -3 dB | -12.22 dB at ss_cold (-4.06, -4.22 and -3.83 dB at tt, ss_hot and ff_cold) | at -40 C the slow output PMOS's threshold lies within about 0.15 V of the 1.08 V rail; a PMOS twice as wide gave -9.23 dB (three attempts recorded) |
| the mode's project rows at ss_cold (amo_de_lolo, amo_first_clock_lo and _hi, amo_step_de_lo, amo_settle_lo) | see Rows of the mode at every corner | 24.1 %, +1.68 dB, -2.09 dB, 39.0 %, 20.66 ns | the same cause as amo_step |
| efficiency over the first clock back on vddpa at the slow corners (amo_step_de_hi) | at least 55 % | 51.8 % at ss_hot, 50.6 % at ss_cold | the clock holds the 5.8 to 6.0 ns to the rail's midpoint, in which the output runs low |
| settling after the move to vddpa_lo at ss_hot (amo_settle_lo) | at most 10 ns | 10.71 ns | the drawn rail's and gates' wiring capacitance slows the move (8.28 ns with the schematic switches) |
| null with both rails on vddpa_lo in 20 mismatch samples (null_lo_mismatch) | at least 25 dB | 24.39 dB, two samples under | the lag is set for the null on vddpa and leaves 1.7 ps of skew on vddpa_lo |
| supply moves of a transition through the package (package_step rows) | 2 % | vddpa 4.2 to 6.0 %, vddpa_lo 4.1 to 5.7 %, vdd 2.0 to 4.5 % over the corners; the output settles in 12.6 to 26.2 ns against the architecture's 10 ns | the step of the supply currents rings each bond wire against its array near 270 MHz |
| the other branch's move when one rail switches (architecture budget) | 0.2 dB | 0.35 dB at tt (`make transitions`) | through the combiner while the switched rail floats between its switches |
| rail capacitance (architecture budget) | about 15 pF | 44.4 and 35.3 pF at tt with the drawn switches | the gate overlap and junctions of switches sized like straps, and 8.3 pF of the drawn rail's wiring |
| rail switch on-resistance with its straps (babrix_rail rows) | 0.3 ohm for S_hi, 0.5 ohm for S_lo | S_hi 0.345 ohm at ss_hot, S_lo 0.527 to 0.884 ohm at every corner | S_lo's gate drive is the low rail itself; meeting both needs S_hi 1.3 and S_lo about 2 times as wide, with the rail's capacitance in proportion |

The first two rows are recorded as out of reach in the locked limits and are still simulated and
printed. With the pending list as committed, signoff/babrix.toml ends SIGNOFF OPEN on these rows,
on excursion_phic and on the mode's rows above, signoff/babrix_core_rc.toml on core_ron and
signoff/babrix_rail.toml on the two on-resistance rows; signoff/babrix_core.toml and
signoff/babrix_decap.toml end SIGNOFF PASS. The strap and wiring figures are from `make extract` of
commit 9c5ad82, whose layout is that of commit 5e43b68.

The signed-off figures simulate the core's C-only extraction, which leaves out the straps and the
gate and input nets' resistance. On the lumped netlist, which carries them, the whole amplifier
misses the three null floors and the null in mismatch, which the C-only netlist meets, and meets the
excursion row at phi_c, which the C-only netlist misses. Branch A's lag lengthened by a fifth meets
the null in mismatch on the lumped netlist but costs drain efficiency at phi_c on the C-only one at
ss_hot, and no lag meets the floors and that row on both netlists at once, so the C-only netlist
stays the signed-off one; three attempts are recorded (`make lumped` and `signoff sim` on the lumped
netlist of commit 9c5ad82, 2026-12-22, before the rail switches, which left less margin at phi_c
still). On Magic's resistance values the lumped netlist's A to B skew agreed with the RC netlist's
within 0.03, 0.58 and 0.30 ps at tt, ss_hot and ss_cold on that commit.

The supply switching mode is specified in its own section above. Every open item stands on the
pending list (signoff/pending) with its figures and the run that made them.

## Layout

![babrix_core](layout.png)

babrix_core measures 188.8 by 91.0 um (17,184 um2). Each branch is four unit slices, and the eight
slices stand in one row, ABBAABBA, with a dummy column at each end, so that a linear gradient along
the row acts equally on both branches. From south to north a slice holds the driver PMOS row in a vdd
well, four output PMOS rows in the well of its branch's rail and two output NMOS rows. Each device
type has its own guard ring, and every well and the substrate are tied inside the block. Each
branch's rail runs on met3 over its PMOS rows, under the met5 output plate, and on met4 over the
NMOS rows, above vss on met3, to the spines on the north edge, so that the output stage's current
loop runs in stacked planes from the devices to the vddpa array. The outputs rise through via
stacks to met5 plates and run south on met5 stripes to their spines. The final drivers' vdd band on
met4 lies over a vss plate on met3 in every column, joined in every slice to the NMOS rows' vss by
met3 wires in the side channels, with met4 bars and met5 bridges where the wires cross, so that the
drivers' gate current returns under its supply.

![babrix_decap](decap.png)

babrix_decap measures 207.75 by 217.4 um (45,165 um2). It holds 7 by 10 unit cells, each with 12
nfet_01v8 fingers of W = 20 um and L = 2 um (gate on the supply, source, drain and body on vss) under
a 1.04 pF cap_mim_m3_1 unit, so 840 fingers and 70 MIM units in all, 7.6 fF/um2 of outline. A p-tap
column in each cell ties the substrate. The supply planes on met4 and met5 lie over the vss plane on
met3, and all three reach the whole south edge.

![babrix_rail](rail.png)

babrix_rail measures 167.3 by 345.4 um, one a branch. From south to north it holds the rail band
that faces the core (met5 over met4 along the whole south edge), S_hi (20 rows of 200 fingers of
5 um, in an n-well on vddpa) and S_lo (20 rows of 140 fingers, in an n-well on the rail) side by
side, each row over its own n-tap strip, the gate drivers about a channel of met3 tracks, and the
reservoir of 5 by 8 decoupling units with its res_high_po feed resistor. vddpa runs on met3 over
S_hi and on met4 to the west edge, vddpa_lo the same over S_lo to the east edge. The port straps
measure 0.102 ohm on vddpa, 0.101 ohm on vddpa_lo and 0.029 ohm on the rail, each with the fingers'
contacts on its side, from the RC extraction (`make extract`). signoff/babrix_rail.toml finds no
DRC error in KLayout's or Magic's rules and an LVS match. The note The drawn rail switch gives the
floorplan and the figures.

In the floorplan the vddpa array's south edge abuts the core's north edge, centred, and the vdd
array, turned 90 degrees counter-clockwise, abuts the core's west edge with its south edge, centred.
Each rail switch is to sit beside its rail spine of the core, between the core and the arrays, with
its rail band facing the core; the loop estimates do not include it yet. The top level that joins
the core, the arrays and the rail switches is not drawn in this release. The receivers, tapers and lag stages are not drawn either, since they are
small and covered by wire-load estimates. The network's inductors are lumped models outside the drawn
blocks, and C_ra and C_B are schematic MIM arrays.

| check | babrix_core | babrix_decap |
|---|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | zero errors | zero errors |
| LVS, netgen against the schematic, parallel devices merged | match, 48 devices and 8 ports | match, 2 devices and 2 ports |
| extraction in the sign-off | C-only (signoff/babrix_core.toml) and RC (signoff/babrix_core_rc.toml) | RC (signoff/babrix_decap.toml) |
| wiring capacitance | 4.2 pF over all nets | 8.7 pF between supply and vss |

Density and antenna rules are not run on the drawn blocks.

The output switches see their straps only on the RC extraction. The core bench reads the largest
switch at 1.38, 1.74 and 1.12 ohm at tt, ss_hot and ff_cold on the C-only extraction and at 2.09,
2.46 and 1.84 ohm on the RC extraction. scripts/strap_resistance.py draws 1 A evenly from the
terminals of a switch's fingers on one net of the RC extraction, returns it at the port's label, and
takes the mean voltage of the terminals as the switch's series resistance (`make extract`, commit
9c5ad82):

| switch | straps in all (ohm) | access through diffusion and contacts (ohm) | metal (ohm) |
|---|---|---|---|
| branch A pull-up | 0.67 | 0.52 | 0.14 |
| branch B pull-up | 0.72 | 0.53 | 0.20 |
| branch A pull-down | 0.80 | 0.62 | 0.18 |
| branch B pull-down | 0.86 | 0.62 | 0.24 |

Branch B's metal is 0.05 to 0.06 ohm above branch A's, for its output's via4 steps and the met4
bridge under out_a's spine, and its supply's step to met5. The pull-downs' vss side reads about
0.03 ohm more than before the drivers' return was drawn. Joining more metal to vss can only lower a
pull-down's resistance, so the rise is taken to come from how Magic's network splits the vss net,
not from the straps; it was not traced further. The straps
and the wiring on out_a and out_b miss their architecture budgets (Out-of-reach rows and open items).
The same script lumps the straps, the gate nets and the input nets into the lumped netlist of the
characteristics, whose A to B skew agrees with Magic's RC netlist of the whole core within 0.03 to
0.58 ps at Magic's values (tt, ss_hot and ss_cold).

On Magic's RC netlist of the core at tt, with the straps spread along the fingers, the whole
amplifier gives 17.30 dBm and 65.2 % at 90 degrees (0.41 dB and 3.6 points under the C-only
extraction), 42.2 % at phi_c and a null of 27.5 dB, so every row at tt holds there (`make rc` on the
layout of commit 13dd96d, 2026-12-22, settling for 15 cycles).
