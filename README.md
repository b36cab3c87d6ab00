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
at 16 ohm the weakest corner for power (ss_hot) still delivers 16.1 dBm with the drawn core, while the
efficiency at phi_c keeps 1.6 points of margin at that corner and 4.2 points at ff_cold. A larger
R_OUT would move margin from output power to back-off efficiency.

```
 in_a --> rx --> taper --+--> lag --> core A --> out_a --> L_ra -- C_ra -- L_M --+
 (+phi)                  |           (babrix_core)                               +--> out --> 50 ohm
                     lag load                                                    |
 in_b --> rx --> taper -----> lag --> core B --> out_b --> L_rb ------ C_B ------+
 (-phi)
```

Each branch has an AC-coupled receiver (an inverter self-biased by a poly feedback resistor), a
four-stage tapered driver, a buffer, a final driver split into a PMOS-gate and an NMOS-gate inverter
skewed for a short dead time, and a CMOS output inverter (2.4 mm PMOS, 0.88 mm NMOS) on its own
supply, vddpa. The final drivers and output inverters of both branches form babrix_core, which is
drawn as one common-centroid array. Branch A's buffer input carries a gate load that makes branch A's
output lag branch B's by 15 ps at tt. The lag cancels the real part of the output at phi = 0, which
comes from the path losses and from the dead time (the load current moves branch A's edges early and
branch B's late). Every inductor is the lumped Q = 14 model of models/inductor_q14.spice, outside the
drawn core.

The [Babrix datasheet](doc/datasheet.md) is the reference manual of the IP: pins, operating conditions,
decoupling, characteristics at each corner, harmonics, noise, linearity with predistortion, and how
to drive in_a and in_b.

## Ports

| port | direction | supply | description |
|---|---|---|---|
| in_a | input | vdd | phase +phi, from 50 ohm, 0 dBm available, AC coupled |
| in_b | input | vdd | phase -phi, the same |
| out | output | vddpa | antenna port, 50 ohm, DC path to ground through the load |
| vdd | supply | | receivers, tapers, buffers and final drivers, 1.62 to 1.98 V |
| vddpa | supply | | output inverters only, never above vdd; its power is the drain-efficiency denominator |
| vss | ground | | common |

## Results

The figures below were made by `.ci/run` in a fresh clone of commit 93ae3d1 on 2026-12-21, whose
`make signoff` runs `signoff run signoff/babrix.toml` and `signoff run signoff/babrix_core.toml`.
The transistor figures equal those of the earlier runs on commits 1d174e2 and 2adb313, and the model
figures those of the model bench run on the tree committed as af61656. Every whole-amplifier figure
simulates the drawn core from its C-only extraction with parallel fingers merged ("extracted core"
below) and the receivers, tapers, lag stages and network as schematics. The model figures come from
the model bench at each corner. The corners are tt (1.80 V, 25 C), ss_hot (1.62 V, 85 C, low R and C), ss_cold
(1.62 V, -40 C, high R and C) and ff_cold (1.98 V, -40 C, low R and C). A figure outside its limit is
marked "missed".

| figure | limit | tt | ss_hot | ss_cold | ff_cold | from | status |
|---|---|---|---|---|---|---|---|
| output power at 90 deg (dBm) | at least 15 | 17.71 | 16.06 | 16.86 | 18.16 | extracted core | met |
| drain efficiency at 90 deg (%) | at least 45 | 68.9 | 65.9 | 71.4 | 67.5 | extracted core | met |
| drain efficiency at phi_c (%) | at least 35 | 41.2 | 36.6 | 42.9 | 39.2 | extracted core | met |
| null, 90 deg over 0 deg (dB) | at least 25 | 47.0 | 23.35 | 22.69 | 23.50 | extracted core | missed at 3 corners, out of reach |
| null in 20 mismatch samples at tt (dB) | at least 25 | 30.4 to 50.6 | | | | extracted core | met |
| law error, 60 to 90 deg (dB) | at most 1 | 0.17 | | | | extracted core | met |
| total supply power at peak (mW) | at most 250 at tt | 133.8 | 99.8 | 104.1 | 155.8 | extracted core | met |
| efficiency maximum from phi_c (deg) | at most 10 | 20 | | | | extracted core | missed, out of reach |
| power at 45 deg over 90 deg (dB) | -4 to -2 | -3.31 | -3.54 | -3.69 | -3.07 | extracted core | met |
| receiver phase margin (deg) | at least 60 | 93.3 | 91.1 | 92.9 | 95.6 | schematic | met |
| receiver bias start-up (ns) | at most 200 | 12.3 | 12.4 | 45.8 | 11.3 | schematic | met |
| PAE at peak (%), stretch | at least 35 | 44.1 | 40.4 | 46.6 | 41.9 | extracted core | met |
| model against transistors at phi_c (dB) | at most 0.5 | 0.07 | 0.14 | 0.23 | 0.03 | model | met |
| model EVM after predistortion (%), stretch | at most 3 | 0.001 | 0.11 | 0.33 | 0.31 | model | met |
| model EVM without predistortion (%) | | 0.76 | 4.18 | 4.32 | 3.76 | model | printed |
| model EVM after predistortion, worst mismatch sample (%) | | 1.68 | 2.38 | 1.75 | 0.75 | model | printed |
| model ACPR without and with predistortion (dBc) | | -45.7, -51.9 | -31.3, -50.8 | -31.1, -46.6 | -32.2, -47.0 | model | printed |
| noise floor at 90 deg, estimate (dBc/Hz) | | -153.4 | -149.9 | -155.7 | -156.3 | model | printed |
| null at tt, project row (dB) | at least 25 | 47.0 | | | | extracted core | met |
| null floors, project rows (dB) | 23.2, 22.6, 23.0 | | 23.35 | 22.69 | 23.50 | extracted core | met |
| drain excursion at 90 deg, project row (V) | at most 0.1 | 0.065 | 0.080 | 0.020 | 0.079 | extracted core | met |
| drain excursion at phi_c, project row (V) | at most 0.1 | 0.055 | 0.061 | 0.113 | 0.056 | extracted core | missed at ss_cold |
| largest output switch resistance, core alone (ohm) | at most 1.8 | 1.38 | 1.74 | | 1.12 | extracted core | met |
| A to B skew at the core outputs, phi = 0 (ps) | | 15.0 | 17.1 | 11.3 | 13.2 | extracted core | printed |
| largest drain-source voltage, output devices (V) | | 1.86 | 1.70 | 1.64 | 2.06 | extracted core | printed |
| largest gate-source voltage, output devices (V) | | 1.84 | 1.66 | 1.67 | 2.02 | extracted core | printed |
| H2, H3, H5 at the load at 90 deg (dBc) | | -28.6, -16.0, -22.3 | -25.2, -15.6, -22.6 | -21.3, -17.9, -27.1 | -32.5, -15.2, -21.3 | extracted core | printed |
| H2, H3, H5 at the load at phi_c (dBc) | | -21.8, -8.6, -14.7 | -18.0, -7.7, -14.3 | -13.6, -9.5, -17.5 | -25.9, -8.2, -14.1 | extracted core | printed |

The core-alone row runs at tt, ss_hot and ff_cold, the corners of signoff/babrix_core.toml. At
ff_cold the output devices see up to 2.06 V, above the 1.95 V to which the kit documents their
models. The null at the capacitance corners is bounded near 24 dB by MIM detuning of C_B and C_ra
against fixed inductors, and the efficiency maximum lies on the edge of the sweep because drain
switching loss and branch B's harmonics do not depend on phi. Both rows are recorded as out of reach
with three attempts each in doc/attempts. The drain excursion at phi_c can be cut below 0.1 V at
ss_cold only by giving up efficiency at phi_c, and four attempts are recorded. Every missed figure
stands on the pending list (signoff/pending) with its reason.

## Drawn core

![babrix_core](doc/layout.png)

babrix_core (about 140 um by 110 um, 15,107 um2) holds both branches' final drivers and output
inverters as four unit slices a branch, ABBA over BAAB, with dummy columns at the ends, a guard ring
around each device type and top-metal straps to spines at its sides (out_a and vddpa on the left,
out_b and vss on the right). signoff/babrix_core.toml finds no DRC error in the kit's KLayout deck or
Magic's full rules and an LVS match, and its planted fault (a pmos row left off the drain straps) is
caught by LVS. The picture is made by scripts/layout_picture.py (`make picture`).

| figure | value | budget | source |
|---|---|---|---|
| wiring capacitance, all nets (fF) | 3031 | | signoff pex, babrix_core.wiring_fF |
| wiring capacitance on out_a, out_b (fF) | 780, 767 | 300 each | `make extract` |
| strap resistance, pull-up and pull-down of branch A (ohm) | 0.93, 1.17 | 0.1 per branch | `make rc`, RC extraction |

Both budgets are missed. Most of the output capacitance is coupling between the fingers' source and
drain strips, and the output switches were made smaller to keep drain efficiency at phi_c. On Magic's RC
netlist at tt the straps cost 0.7 dB of output power and 6 points of drain efficiency at peak, nothing
at phi_c, and take 12 ps off the A to B skew, which leaves the null at 28.9 dB, so every row at tt
still holds. The notes The drawn core and RC
extraction of the core give the details.

## Studies outside CI

| study | command | note |
|---|---|---|
| each block's shortest bench at the corner crossings | `make crossings` | Corner crossings |
| supply pins through a 1 nH package model, and the decoupling the IP needs (300 pF on each supply pair, at most 20 pH of loop inductance) | `make package` | Supply pins through a package |
| RC extraction of the core: strap resistance, and peak, null and phic on it | `make rc` | RC extraction of the core |

## Use

On a fresh machine with ngspice 45, Magic, Netgen, KLayout, the SKY130 kit under PDK_ROOT and the
`signoff` command, two commands do everything. The first makes the Python environment, draws and
extracts the core, and runs the whole sign-off on every configuration in signoff/. The second runs the
tests.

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
| cells/ | one block a file: babrix_rx, babrix_taper, babrix_lag (with branch A's lag load), babrix_core (as the unit slices that are drawn), babrix_net, and the top babrix |
| layout/ | the klayout.db script that draws babrix_core |
| benches/ | ngspice testbenches: the whole-amplifier benches share inputs.spice and their control scripts and take their supplies from amplifier.spice (ideal) or package.spice; core.sp is the core-alone bench |
| babrix/ | the spectrum measurement, the benches' post script, the merged-finger extraction, and the model: the network and switch model, the 16-QAM signal with predistortion, the noise estimate and the model's command bench |
| signoff/ | the sign-off configurations (the whole amplifier and the drawn core), the locked limits and the pending list |
| extra/ | configurations run outside CI: the crossings, the package study and the RC extraction |
| tests/ | pytest cases, test inputs in tests/cases and the planted faults in tests/faults |
| doc/ | the datasheet and its plots, the design review, one note per design failure, missed limit, study or model, one record per attempt at a missed limit, and the layout picture |
| scripts/ | junction areas for fingered devices, the strap resistance of the RC extraction, the layout picture, and the datasheet's plots |
