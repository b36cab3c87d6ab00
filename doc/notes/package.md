# Supply pins through a package

The output inverters switch more than 100 mA in tens of picoseconds, and the IP has no decoupling of
its own. In a package each supply pin reaches the board through a bond wire, so the die's rails move
with the switching current unless capacitors on the die carry it. This note records the peak and null
benches run with a package model on vdd, vddpa and vss, and states the decoupling that the IP needs
to hold its rows.

Every figure comes from the schematic core (transistor level with estimated wire loads), because the
core is not drawn yet. The drawn core's own rails will add resistance and inductance that this run
does not see.

## Package model

The package benches (package_peak and package_null in extra/package.toml) take the whole amplifier
of the standard benches and change only the supply pins.

| element | value | reason |
|---|---|---|
| bond wire on each of vdd, vddpa and vss | 1 nH with 0.1 ohm in series | about 1 mm of 25 um gold wire, whose resistance is 0.05 ohm at DC and about 0.1 ohm with skin effect at 900 MHz |
| decoupling, vddpa to vss and vdd to vss | C with 0.1 ohm ESR and no loop inductance, unless a table says otherwise | on the die side of the wires, for the decoupling that the IP asks for |
| supplies | ideal sources on the board | supply power is measured here |
| 50 ohm load and input sources | returned to board ground | their current crosses the vss wire |

The out, in_a and in_b pins have no bond wire, because those belong to the matching networks. The
wires have no mutual inductance and the pins no capacitance. Supply power and drain efficiency are
taken at the board sources, so what the wires and the decoupling lose counts against the IP. The
drain excursion (excursion_v) and the device voltages (vds_max_v, vgs_max_v) are taken against the
die's own vddpa and vss.

The package benches settle for 100 cycles instead of 30. The loop of two wires and a decoupling
capacitor rings at 65 to 360 MHz for 3 nF down to 100 pF, and it decays with a time constant of 2L/R,
about 13 ns or 12 cycles, whatever the capacitance. After 30 cycles about 8 % of the start-up ring is
left, and at phi = 0, where the output is 50 dB down, that moves the load power by more than the 0.05
dB that the settling check allows. In trial runs with 30 cycles the phi = 0 runs with 1 nF and 3 nF
failed that check.

## Results at tt

Decoupling is the same on both supply pairs, with 0.1 ohm ESR and no loop inductance. The null is
the null bench's ratio_db.

| decoupling per pair | pout_dbm | de_pct | ptot_mw | null (dB) | excursion_v | vds_max_v | h2_dbc |
|---|---|---|---|---|---|---|---|
| limit | at least 15 | at least 45 | at most 250 | at least 25 | at most 0.1 | | |
| ideal supplies | 17.88 | 69.5 | 146.4 | 55.6 | 0.074 | 1.87 | -48.8 |
| none | 17.83 | 60.5 | 158.3 | not settled | 0.026 | 2.66 | -15.4 |
| 30 pF | 17.42 | 60.7 | 148.2 | 22.0 | 0.145 | 2.13 | -32.3 |
| 50 pF | 17.57 | 67.9 | 141.8 | 34.6 | 0.066 | 1.94 | -28.5 |
| 100 pF | 17.66 | 69.0 | 142.4 | 40.7 | 0.060 | 1.89 | -35.0 |
| 300 pF | 17.70 | 69.3 | 142.6 | 48.2 | 0.063 | 1.87 | -52.1 |
| 1 nF | 17.71 | 69.4 | 142.5 | 52.4 | 0.065 | 1.87 | -50.1 |
| 3 nF | 17.71 | 69.5 | 142.5 | 53.7 | 0.065 | 1.87 | -46.8 |

With no decoupling the die's vddpa to vss swings from 0.17 to 2.80 V at phi = 0 and from 0.86 to 2.70
V at the peak. The phi = 0 run never settles, because the output carries a component at f0/2 (34 mV)
and the load power alternates between 1.46 and 1.00 dBm from one cycle to the next. Over the last ten
cycles the ratio is about 16.7 dB, read from the run's waveform files outside the post script. The
excursion is small there only because the drains follow the moving rails, while the devices see up
to 2.66 V.

The least decoupling that holds every row at tt is 50 pF per pair. At 30 pF the null and the
excursion fail. From 300 pF on, the device voltages are back at their ideal-supply figure and the
second harmonic is at most 2 dB above it, while output power stays 0.17 to 0.19 dB below the
ideal-supply figure. 1 nF and 3 nF gain less than 0.02 dB over 300 pF.

## Sensitivity at tt

Each line changes one property of the 300 pF decoupling. Total supply power stays between 139 and
144 mW.

| change from 300 pF, 0.1 ohm | pout_dbm | de_pct | null (dB) | excursion_v | vds_max_v | vgs_max_v | h2_dbc |
|---|---|---|---|---|---|---|---|
| none | 17.70 | 69.3 | 48.2 | 0.063 | 1.87 | 1.84 | -52.1 |
| ESR 0.3 ohm | 17.70 | 69.3 | 47.8 | 0.060 | 1.89 | 1.85 | -51.9 |
| ESR 1 ohm | 17.69 | 69.0 | 47.9 | 0.049 | 1.94 | 1.86 | -34.7 |
| loop inductance 10 pH | 17.70 | 69.6 | 55.7 | 0.067 | 1.87 | 1.84 | -53.1 |
| loop inductance 20 pH | 17.71 | 69.8 | 50.5 | 0.069 | 2.00 | 1.84 | -44.4 |
| loop inductance 50 pH | 17.71 | 70.2 | 38.9 | 0.074 | 2.21 | 1.82 | -32.9 |
| loop inductance 100 pH | 17.69 | 70.1 | 32.9 | 0.087 | 2.40 | 1.96 | -29.9 |
| vdd pair 100 pF | 17.68 | 69.2 | 42.8 | 0.062 | 1.87 | 1.86 | -34.9 |
| vdd pair 30 pF | 17.58 | 67.8 | 30.1 | 0.067 | 1.86 | 1.97 | -25.1 |

The rows hold up to 100 pH of loop inductance, but the drain-source voltage passes the kit's 1.95 V
at 20 pH. The loop inductance matters more than the capacitance, because the output edges carry
current well above 2 GHz, where 20 pH (0.25 ohm) already matches the reactance of 300 pF. The vdd pair
needs as much as the vddpa pair. With less there the null falls and the second harmonic rises, and
at 30 pF the gate-source voltage reaches 1.97 V.

## Corners

Both pairs carry 300 pF with 0.1 ohm ESR.

| corner | supplies | pout_dbm | de_pct | ptot_mw | null (dB) | excursion_v | vds_max_v |
|---|---|---|---|---|---|---|---|
| tt | ideal | 17.88 | 69.5 | 146.4 | 55.6 | 0.074 | 1.87 |
| tt | package | 17.70 | 69.3 | 142.6 | 48.2 | 0.063 | 1.87 |
| ss_hot | ideal | 16.29 | 66.8 | 110.2 | 23.12 | 0.087 | 1.71 |
| ss_hot | package | 16.17 | 65.5 | 109.6 | 23.03 | 0.107 | 1.73 |
| ff_cold | ideal | 18.25 | 67.4 | 170.2 | 23.09 | 0.082 | 2.06 |
| ff_cold | package | 18.05 | 67.0 | 165.6 | 23.03 | 0.076 | 2.07 |

At ss_hot the excursion passes 0.1 V, and more capacitance does not bring it back. It is set by the
vss wire, which carries the load's return current and which no decoupling bypasses. The peak bench at
ss_hot gave these excursions (V):

| vss wire | 300 pF | 3 nF |
|---|---|---|
| 1 nH | 0.107 | 0.106 |
| 0.5 nH | 0.102 | 0.102 |
| 0.25 nH | 0.096 | 0.099 |

The null at the capacitance corners is unmet with ideal supplies too, as recorded in the note Null
at the capacitance corners, and the package moves it by less than 0.1 dB.

## Decoupling the IP needs

| between | capacitance | ESR | loop inductance |
|---|---|---|---|
| vddpa and vss | 300 pF | at most 0.3 ohm | at most 10 pH |
| vdd and vss | 300 pF | at most 0.3 ohm | at most 10 pH |

The vss pin must reach board ground through at most 0.25 nH, for example several bond wires in
parallel or a down bond, to keep the excursion under 0.1 V at ss_hot. With this decoupling and a
1 nH ground, output power, drain efficiency, total supply power and the typical null hold at tt,
ss_hot and ff_cold. 300 pF is six times the least that holds
the rows at tt, and it is the smallest value that keeps the device voltages and the second harmonic
at their ideal-supply figures. Above it the gain is under 0.02 dB for three to ten times the area.
In cap_mim_m3_1 at about 2 fF/um2 the two capacitors take about 0.3 mm2.

A loop of 10 pH can only be had on the die beside the output inverters, so a capacitor in the package
or on the board, behind its own wires, does not meet it. The drawn core should place this decoupling
within the output stage, because the C-only extraction will not show the inductance of its rails.

## Run

`make package` at commit 91318ac on 2026-12-21, with ngspice-45 and signoff 1.6c, two workers on 8
cores, 10 min 53 s of wall time. It runs every `signoff sim` of the tables above with `--at
settle_cycles=100`, including the ideal-supply reference (peak and null of signoff/babrix.toml), and
keeps the printed figures in build/package. Not run: ss_cold, the phic, am, law and sweep benches
(so not the excursion at phi_c), mismatch samples, and any case with mutual inductance between wires.
