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
at 16 ohm the weakest corner for power (ss_hot) still delivers 16.3 dBm, while the efficiency at phi_c
keeps 2 points of margin at that corner and 3.7 points at ff_cold. A larger R_OUT would move margin from
output power to back-off efficiency.

```
 in_a --> rx --> taper --+--> lag --> core A --> out_a --> L_ra -- C_ra -- L_M --+
 (+phi)                  |           (babrix_core)                               +--> out --> 50 ohm
                     lag load                                                    |
 in_b --> rx --> taper -----> lag --> core B --> out_b --> L_rb ------ C_B ------+
 (-phi)
```

Each branch has an AC-coupled receiver (an inverter self-biased by a poly feedback resistor), a
four-stage tapered driver, a buffer, a final driver split into a PMOS-gate and an NMOS-gate inverter
skewed for a short dead time, and a CMOS output inverter (3.4 mm PMOS, 1.26 mm NMOS) on its own
supply, vddpa. Branch A's buffer input carries a gate load that delays it by about 26 ps at tt. The delay
cancels the real part of the output at phi = 0, which comes from the path losses and from the dead
time (the load current moves branch A's edges early and branch B's late). Every inductor is the
lumped Q = 14 model of models/inductor_q14.spice, outside the transistor core.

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

Every figure below is from the schematic (transistor level with junction areas and estimated wire
loads on the core; no layout yet, and no model yet), made by `signoff run signoff/babrix.toml` in CI's
`.ci/run` on a fresh clone of commit 6cfb7cd on 2026-12-21. The corners are tt (1.80 V, 25 C),
ss_hot (1.62 V, 85 C, low R and C), ss_cold (1.62 V, -40 C, high R and C) and ff_cold (1.98 V, -40 C,
low R and C). A figure outside its limit is marked "missed".

| figure | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| output power at 90 deg (dBm) | at least 15 | 17.87 | 16.27 | 17.24 | 18.24 | met |
| drain efficiency at 90 deg (%) | at least 45 | 69.8 | 66.9 | 74.2 | 67.7 | met |
| drain efficiency at phi_c (%) | at least 35 | 41.2 | 37.0 | 45.1 | 38.7 | met |
| null, 90 deg over 0 deg (dB) | at least 25 | 45.2 | 23.2 | 22.6 | 23.0 | missed at 3 corners |
| null in 20 mismatch samples at tt (dB) | at least 25 | 31.9 to 58.6 | | | | met |
| law error, 60 to 90 deg (dB) | at most 1 | 0.13 | | | | met |
| total supply power at peak (mW) | at most 250 at tt | 144.9 | 109.0 | 114.0 | 168.5 | met |
| efficiency maximum from phi_c (deg) | at most 10 | 20 | | | | missed |
| power at 45 deg over 90 deg (dB) | -4 to -2 | -3.24 | -3.45 | -3.58 | -3.02 | met |
| receiver phase margin (deg) | at least 60 | 93.3 | 91.1 | 92.9 | 95.6 | met |
| receiver bias start-up (ns) | at most 200 | 12.3 | 12.4 | 45.8 | 11.3 | met |
| PAE at peak (%), stretch | at least 35 | 42.3 | 38.8 | 46.4 | 39.5 | met |
| model against transistors at phi_c (dB) | at most 0.5 | | | | | not built |
| model EVM (%), stretch | at most 3 | | | | | not built |
| A to B skew at the core outputs, phi = 0 (ps) | | 12.6 | 14.0 | 9.9 | 11.3 | printed |
| largest drain-source voltage, output devices (V) | | 1.92 | 1.78 | 1.73 | 2.06 | printed |
| largest gate-source voltage, output devices (V) | | 1.85 | 1.66 | 1.67 | 2.03 | printed |

At ff_cold the output devices see up to 2.06 V, above the 1.95 V to which the kit documents its
models. The null at the capacitance corners is bounded near 24 dB by MIM detuning of C_B and C_ra
against fixed inductors, and the efficiency maximum lies on the edge of the sweep because drain
switching loss and branch B's harmonics do not depend on phi. Both are recorded with their attempts
in doc/notes, and stand on the pending list with every part not built yet (signoff/pending).

## Use

Set up the Python environment, then run the whole sign-off (the main job):

    python3 -m venv .venv && .venv/bin/python -m pip install -e ".[test,plot]" && export PATH=$PWD/.venv/bin:$PATH
    signoff run signoff/babrix.toml

Run the tests:

    python3 -m pytest -q

One bench at one corner, while designing, is `make sim BENCH=null CORNER=ss_hot`. The study of the supply
pins through a package model, which CI does not run, is `make package`. The project needs
ngspice 45, the SKY130 kit under PDK_ROOT and the `signoff` command. `signoff` is the project's
sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands on the pending list. `.ci/run` installs what the project uses, runs the
tests and then `signoff run` on every configuration in signoff/.

## Files

| folder | contents |
|---|---|
| cells/ | one block a file: babrix_rx, babrix_taper, babrix_lag (with branch A's lag load), babrix_core, babrix_net, and the top babrix |
| benches/ | ngspice testbenches, one per bench of signoff/babrix.toml and extra/package.toml; the whole-amplifier benches share inputs.spice and their control scripts, and take their supplies from amplifier.spice (ideal) or package.spice |
| babrix/ | the spectrum measurement and the benches' post script |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| extra/ | configurations run outside CI: the package study, which adds its two benches to signoff/babrix.toml |
| tests/ | pytest cases, test inputs in tests/cases and the planted fault in tests/faults |
| doc/ | the design review, one note per design failure or missed limit, and the records of studies run outside CI |
| scripts/ | junction areas for fingered devices |
