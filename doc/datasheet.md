# Babrix datasheet

Babrix is a 900 MHz outphasing transmit amplifier IP for the SKY130 process. It takes two
constant-envelope phases of a modulated carrier, at +phi and -phi, and delivers at least 15 dBm into
a 50 ohm antenna port at every corner from a single 1.62 to 1.98 V supply. Two voltage-mode class-D
branches drive a single-ended Chireix combiner of one inductor and one capacitor, so the output
amplitude goes as sin(phi) and drain efficiency stays high down to the compensation angle phi_c =
26.6 degrees, 7.5 dB below the peak.

## Block diagram

```
 in_a --> rx --> taper --+--> lag --> core A --> out_a --> L_ra -- C_ra -- L_M --+
 (+phi)                  |           (babrix_core)                               +--> out --> 50 ohm
                     lag load                                                    |
 in_b --> rx --> taper -----> lag --> core B --> out_b --> L_rb ------ C_B ------+
 (-phi)
```

| block | function |
|---|---|
| rx (babrix_rx) | AC-coupled receiver: 0.5 pF MIM coupling, inverter self-biased at its threshold by a 41 kohm poly resistor |
| taper (babrix_taper) | four inverters at a fan-out near 4 |
| lag (babrix_lag) | buffer into the core, with a gate load on branch A's input that delays branch A so that the output cancels at phi = 0 |
| babrix_core | both branches' split final drivers and CMOS output inverters (2.4 mm PMOS and 0.88 mm NMOS a branch), drawn as one common-centroid array |
| babrix_net | path A is a series resonator (0.5 nH, 62 pF) and L_M (7.07 nH), path B is 0.5 nH and C_B (4.13 pF), and every inductor is a lumped model with Q = 14, outside the drawn core |

The branches see 16 ohm at the peak (R_OUT), which sets X = omega_0 L_M = 40 ohm and phi_c =
asin(sqrt(2 R_OUT / R_L)) / 2. Output power follows P_OUT = 2 V_O^2 R_L sin^2(phi) / X^2 with the
losses of the network on top.

## Pins

| pin | direction | domain | description |
|---|---|---|---|
| in_a | input | vdd | branch A phase (+phi) at 900 MHz, 0 dBm available from 50 ohm, AC coupled on chip |
| in_b | input | vdd | branch B phase (-phi), otherwise as in_a |
| out | output | vddpa | antenna port into 50 ohm, which needs a DC path to vss through the load or the matching network |
| vdd | supply | | receivers, tapers, lag buffers and final drivers |
| vddpa | supply | | output inverters only |
| vss | ground | | common ground of both supplies |

## Absolute maximum ratings

Operation beyond these limits was not simulated, and the device models are not documented there.

| parameter | limit | note |
|---|---|---|
| vdd, vddpa | 1.98 V | vddpa must never exceed vdd, or the output PMOS is not fully off |
| drain-source and gate-source voltage of the output devices | 1.95 V | the range to which the kit documents its models (see Device voltages) |
| temperature | -40 to 85 C | the simulated range |
| input level | 0 dBm available at each input | the level of every bench |

### Device voltages

During the dead time of the split driver the load current moves the output drains beyond the rails
(drain excursion). With ideal supplies the output devices see up to 2.06 V drain-source and 2.02 V
gate-source at ff_cold (1.98 V, -40 C), above the kit's documented 1.95 V. The excursion stays at or
below 0.08 V at peak at every corner, and at phi_c it reaches 0.113 V at ss_cold against the
project's 0.1 V bound. Without decoupling on the die the device voltages reach 2.51 V at tt (package
study). Hot-carrier ageing at these voltages has not been assessed.

## Recommended operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| vdd | 1.62 | 1.80 | 1.98 | V |
| vddpa | 1.62 | vdd | vdd | V |
| temperature | -40 | 25 | 85 | C |
| carrier frequency | | 900 | | MHz |
| available input power at in_a and in_b, from 50 ohm | | 0 | | dBm |
| load at out | | 50 | | ohm |
| decoupling, vddpa to vss and vdd to vss, on the die side of the bond wires | 300 | | | pF |
| series resistance of that decoupling | | | 0.3 | ohm |
| loop inductance of that decoupling | | | 20 | pH |

The IP holds no decoupling of its own. A study with 1 nH and 0.1 ohm in each supply bond wire found
that 300 pF on each supply pair keeps every row at tt, the null within 2.2 dB of its ideal-supply
figure, and output power 0.18 dB below it. With 30 pF the typical null falls to 22.2 dB and the
device voltages to 2.14 V, and with none to 16.1 dB and 2.51 V. The package study records the ESR,
loop and ground-wire sensitivities.

## Electrical characteristics

Conditions are the four sign-off corners with vddpa equal to vdd and ideal supplies.

| corner | process | vdd, vddpa | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.80 V | 25 C | typical |
| ss_hot | slow | 1.62 V | 85 C | low |
| ss_cold | slow | 1.62 V | -40 C | high |
| ff_cold | fast | 1.98 V | -40 C | low |

Every figure of this datasheet without another run named comes from `.ci/run` in a fresh clone of
commit 93ae3d1 (its `signoff run signoff/babrix.toml` and `signoff run signoff/babrix_core.toml`), on
2026-12-21. The source column says what made each figure:
- extracted figures simulate the whole amplifier in ngspice with the drawn core from its C-only
  extraction (parallel fingers merged) and the other blocks as schematics.
- schematic figures simulate the receiver alone.
- model figures come from the behavioural model, run by the model bench at each corner.

| parameter | tt | ss_hot | ss_cold | ff_cold | unit | source |
|---|---|---|---|---|---|---|
| output power at phi = 90 deg | 17.71 | 16.06 | 16.86 | 18.16 | dBm | extracted |
| output power at phi_c | 10.26 | 8.31 | 9.05 | 11.14 | dBm | extracted |
| drain efficiency at 90 deg (fundamental over vddpa power) | 68.9 | 65.9 | 71.4 | 67.5 | % | extracted |
| drain efficiency at phi_c | 41.2 | 36.6 | 42.9 | 39.2 | % | extracted |
| total supply power at 90 deg | 133.8 | 99.8 | 104.1 | 155.8 | mW | extracted |
| PAE at 90 deg, on total supply power | 44.1 | 40.4 | 46.6 | 41.9 | % | extracted |
| output power at 45 deg against 90 deg | -3.31 | -3.54 | -3.69 | -3.07 | dB | extracted |
| null, fundamental at 90 deg over 0 deg | 47.0 | 23.35 | 22.69 | 23.50 | dB | extracted |
| branch A lag at the drains, phi = 0 | 15.0 | 17.1 | 11.3 | 13.2 | ps | extracted |
| drain excursion at 90 deg | 0.065 | 0.080 | 0.020 | 0.079 | V | extracted |
| drain excursion at phi_c | 0.055 | 0.061 | 0.113 | 0.056 | V | extracted |
| largest drain-source voltage, output devices | 1.86 | 1.70 | 1.64 | 2.06 | V | extracted |
| output switch resistance, largest, core alone | 1.38 | 1.74 | | 1.12 | ohm | extracted |
| receiver loop phase margin | 93.3 | 91.1 | 92.9 | 95.6 | deg | schematic |
| receiver bias start-up after the supply | 12.3 | 12.4 | 45.8 | 11.3 | ns | schematic |
| output power at phi_c | 10.33 | 8.44 | 9.28 | 11.16 | dBm | model |
| model against transistors at phi_c | 0.07 | 0.14 | 0.23 | 0.03 | dB | model |
| AM-PM at phi_c against 90 deg | 0.76 | -7.37 | 9.12 | -7.43 | deg | model |

At typical the output follows sin^2(phi) within 0.17 dB from 60 to 90 degrees (extracted). In 20
mismatch samples at tt the null stays between 30.4 and 50.6 dB (extracted). The null at the
capacitance corners is bounded near 24 dB by the MIMs' process spread against fixed inductors, which
detunes path B (see Out-of-reach rows).

![output power and drain efficiency against phi](plots/power_efficiency.png)

The plots of this datasheet are drawn by scripts/datasheet_plots.py (`make plots`) from the runs
named above. The curves are the model at each corner, and the dots are the whole-amplifier benches
with the extracted core (the sweep and law benches at tt, and the peak, phi_c, 45 degree and null
runs at each corner). The model reads drain efficiency 1 to 4 points low, because it takes the
switching power with the drains open at every phi.

## Harmonics

Branch B's harmonic currents reach the antenna port, since path B is a single series resonator.
Their absolute level hardly changes with phi, so the level in dBc rises as the carrier backs off.

| harmonic | at 90 deg, tt (dBc) | at phi_c, tt (dBc) | highest level at the port, any corner (dBm) | where | rejection needed for -30 dBm |
|---|---|---|---|---|---|
| H2, 1.8 GHz | -28.6 | -21.8 | -4.4 | ss_cold, 90 deg | 25.6 dB |
| H3, 2.7 GHz | -16.0 | -8.6 | +3.0 | ff_cold, 90 deg | 33.0 dB |
| H5, 4.5 GHz | -22.3 | -14.7 | -3.0 | ff_cold, phi_c | 27.0 dB |

The levels are from the peak and phic benches (extracted), at the four corners. The fourth and
sixth and higher harmonics are not reported. A radio must place a filter between out and the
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
| edge jitter at the core input, rms of both edges, 1 MHz to 100 GHz | 293 | 434 | 236 | 209 | fs | model, estimate |
| the same, white noise only | 227 | 338 | 175 | 163 | fs | model, estimate |
| noise floor at the antenna port at 90 deg | -153.4 | -149.9 | -155.7 | -156.3 | dBc/Hz | model, estimate |
| noise floor at phi_c | -146.4 | -143.0 | -148.7 | -149.3 | dBc/Hz | model, estimate |
| share of the timing noise from the receiver's feedback resistor | 2.1 | 3.0 | 8.6 | 1.8 | % | model, estimate |

The floor goes as 1 / sin^2(phi), 6 dB higher for every halving of the output amplitude. The
receiver and the first taper stage, whose noise is mostly flicker noise, carry most of the jitter at
tt. The feedback resistor's share shows that the kit's res_high_po makes thermal noise in ngspice.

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
| EVM without predistortion | 0.76 | 4.18 | 4.32 | 3.76 | % | model |
| EVM with predistortion | 0.001 | 0.11 | 0.33 | 0.31 | % | model |
| ACPR without predistortion | -45.7 | -31.3 | -31.1 | -32.2 | dBc | model |
| ACPR with predistortion | -51.9 | -50.8 | -46.6 | -47.0 | dBc | model |
| worst mismatch sample: null | 30.1 | 21.6 | 22.0 | 23.4 | dB | model |
| worst mismatch sample: branch A delay | 3.40 | 4.87 | -4.22 | -1.43 | deg | model |
| EVM with predistortion, worst mismatch sample | 1.68 | 2.38 | 1.75 | 0.75 | % | model |
| ACPR with predistortion, worst mismatch sample | -39.1 | -36.0 | -38.3 | -44.0 | dBc | model |

The table for each corner is built from the model of that corner, and the predistortion removes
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
order matters. The receivers are AC coupled
and settle within 46 ns of the supply reaching 90 % (45.8 ns at ss_cold). For linear modulation,
apply the predistortion of the Linearity section, built at the part's own corner, to the wanted
amplitude and phase before the split. The null floor limits the smallest amplitude to about 23 dB
below the peak at the capacitance corners and 45 dB at typical.

## Out-of-reach rows and open items

| row | limit | best figure | reason |
|---|---|---|---|
| null at every corner | at least 25 dB | 23.35, 22.69, 23.50 dB at ss_hot, ss_cold, ff_cold | the MIMs move by +11.5 % or -11 % against fixed inductors, which detunes path B and bounds the null below 24.9 dB (three attempts recorded) |
| drain-efficiency maximum within 10 deg of phi_c | at most 10 deg | 20 deg, on the sweep's edge | drain switching loss and branch B's harmonics do not depend on phi, so efficiency keeps rising past phi_c (three attempts recorded) |
| drain excursion at phi_c (project row) | at most 0.1 V | 0.113 V at ss_cold | a shorter dead time costs the efficiency row at phi_c (four attempts recorded) |
| wiring capacitance on out_a and out_b (architecture budget) | 0.3 pF each | 0.78 and 0.77 pF | coupling between the fingers' source and drain strips |
| strap resistance a branch (architecture budget) | 0.1 ohm | 0.93 ohm pull-up, 1.17 ohm pull-down | the met5 output fingers and the supply spines, which cost 0.7 dB and 6 points at peak on the RC netlist at tt, where every row still holds |

The first two rows are recorded as out of reach in the locked limits and are still simulated and
printed. Every open item stands on the pending list (signoff/pending) with its figures and the run
that made them.

## Layout

![babrix_core](layout.png)

babrix_core measures about 140 by 110 um (15,107 um2). Each branch is four unit slices, placed ABBA
over BAAB with dummy columns, guard rings and wells tied inside the block. It is clean in the kit's
KLayout DRC deck and Magic's full rules, and matches its schematic in netgen. The rest of the IP is
not drawn in this release: the receivers, tapers and lag stages are small and covered by wire-load
estimates, and the network's inductors and MIM capacitors are placed by the integrator.
