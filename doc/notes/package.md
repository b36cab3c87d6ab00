# Supply pins through a package

The output inverters switch more than 100 mA in tens of picoseconds, and the IP has no decoupling of
its own. In a package each supply pin reaches the board through a bond wire, so the die's rails move
with the switching current unless capacitors on the die carry it. This note records the peak and null
benches run with a package model on vdd, vddpa and vss, and states the decoupling that the IP needs
to hold its rows.

Every figure comes from the extracted core (the merged-finger C-only extraction of the drawn
babrix_core) with the other blocks as schematics. That extraction leaves out the resistance of the
core's own straps, which the RC extraction of the core records separately.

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
| ideal supplies | 17.71 | 68.9 | 133.8 | 47.0 | 0.064 | 1.86 | -28.5 |
| none | 17.45 | 60.1 | 137.2 | 16.1 | 0.066 | 2.51 | -14.3 |
| 30 pF | 17.23 | 61.2 | 132.9 | 22.2 | 0.090 | 2.14 | -29.1 |
| 50 pF | 17.43 | 68.0 | 128.8 | 35.0 | 0.053 | 1.89 | -35.8 |
| 100 pF | 17.50 | 68.8 | 129.5 | 40.3 | 0.045 | 1.87 | -36.2 |
| 300 pF | 17.53 | 69.0 | 129.7 | 44.8 | 0.052 | 1.86 | -29.9 |
| 1 nF | 17.54 | 69.1 | 129.7 | 46.2 | 0.054 | 1.85 | -28.5 |
| 3 nF | 17.54 | 69.1 | 129.7 | 46.6 | 0.054 | 1.85 | -28.2 |

With no decoupling the devices see up to 2.51 V and the null falls to 16.1 dB. The least decoupling that holds every row at tt is 50 pF per pair, and at
30 pF the typical null and the device voltages fail. From 300 pF on, the null is within 2.2 dB of its
ideal-supply figure, the device voltages are back at theirs, and output power stays 0.17 to 0.18 dB
below it. 1 nF and 3 nF gain less than 0.01 dB of power over 300 pF.

## Sensitivity at tt

Each line changes one property of the 300 pF decoupling.

| change from 300 pF, 0.1 ohm | pout_dbm | de_pct | null (dB) | excursion_v | vds_max_v | h2_dbc |
|---|---|---|---|---|---|---|
| none | 17.53 | 69.0 | 44.8 | 0.052 | 1.86 | -29.9 |
| ESR 0.3 ohm | 17.53 | 69.0 | 45.3 | 0.048 | 1.87 | -28.8 |
| ESR 1 ohm | 17.52 | 68.9 | 47.8 | 0.039 | 1.91 | -25.8 |
| loop inductance 10 pH | 17.53 | 69.2 | 46.4 | 0.053 | 1.86 | -29.2 |
| loop inductance 20 pH | 17.53 | 69.3 | 46.3 | 0.055 | 1.89 | -28.5 |
| loop inductance 50 pH | 17.54 | 69.7 | 38.6 | 0.071 | 2.07 | -26.1 |
| loop inductance 100 pH | 17.54 | 69.6 | 32.1 | 0.063 | 2.26 | -23.6 |
| vdd pair 100 pF | 17.52 | 68.9 | 41.7 | 0.048 | 1.85 | -36.7 |
| vdd pair 30 pF | 17.43 | 67.6 | 32.2 | 0.047 | 1.83 | -27.2 |

The rows hold up to 100 pH of loop inductance, but the drain-source voltage passes the kit's 1.95 V
between 20 and 50 pH. The loop inductance matters more than the capacitance, because the output edges
carry current well above 2 GHz, where 20 pH (0.25 ohm) already matches the reactance of 300 pF. The
vdd pair needs as much as the vddpa pair, because with less there the null falls.

## Corners

Both pairs carry 300 pF with 0.1 ohm ESR.

| corner | supplies | pout_dbm | de_pct | ptot_mw | null (dB) | excursion_v | vds_max_v |
|---|---|---|---|---|---|---|---|
| tt | ideal | 17.71 | 68.9 | 133.8 | 47.0 | 0.064 | 1.86 |
| tt | package | 17.53 | 69.0 | 129.7 | 44.8 | 0.052 | 1.86 |
| ss_hot | ideal | 16.06 | 65.9 | 99.8 | 23.35 | 0.080 | 1.70 |
| ss_hot | package | 15.94 | 64.3 | 99.5 | 23.28 | 0.094 | 1.71 |
| ff_cold | ideal | 18.16 | 67.5 | 155.8 | 23.50 | 0.079 | 2.06 |
| ff_cold | package | 17.96 | 67.4 | 151.0 | 23.41 | 0.072 | 2.06 |

At ss_hot the package raises the excursion by 14 mV, and more capacitance does not bring it down,
because the vss wire carries the load's return current, which no decoupling bypasses. The peak bench
at ss_hot gave these excursions (V):

| vss wire | 300 pF | 3 nF |
|---|---|---|
| 1 nH | 0.094 | 0.099 |
| 0.5 nH | 0.089 | 0.094 |
| 0.25 nH | 0.085 | 0.088 |

The null at the capacitance corners is unmet with ideal supplies too, as recorded in the note Null
at the capacitance corners, and the package moves it by less than 0.1 dB. Both null floors that
apply here (23.2 dB at ss_hot and 23.0 dB at ff_cold) still hold with the package.

## Decoupling the IP needs

| between | capacitance | ESR | loop inductance |
|---|---|---|---|
| vddpa and vss | 300 pF | at most 0.3 ohm | at most 20 pH |
| vdd and vss | 300 pF | at most 0.3 ohm | at most 20 pH |

With this decoupling and 1 nH with 0.1 ohm in each supply wire, output power, drain efficiency, total
supply power, the typical null and the drain excursion at peak hold at tt, ss_hot and ff_cold. A
shorter vss path (0.5 nH, or several bond wires in parallel) keeps 10 mV more margin on the
excursion at ss_hot. 300 pF is six times the least that holds the rows at tt, and it is the smallest
value that keeps the device voltages at their ideal-supply figures. In cap_mim_m3_1 at about
2 fF/um2 the two capacitors take about 0.3 mm2.

A loop of 20 pH can only be had on the die beside the output inverters, so a capacitor in the package
or on the board, behind its own wires, does not meet it. The decoupling must sit on the die next to
the core, whose C-only extraction does not show the inductance of its rails.

## Run

`make package` at commit 9b36a6a on 2026-12-21, with ngspice-45 and signoff 1.6c, two workers on 8
cores. It runs every `signoff sim` of the tables above with `--at settle_cycles=100`, including the
ideal-supply reference (peak and null of signoff/babrix.toml), and keeps the printed figures in
build/package. An earlier run on the schematic core (commit 91318ac) also led to 300 pF. Not
run: ss_cold, the phic, am, law and sweep benches (so not the excursion at phi_c), mismatch samples,
and any case with mutual inductance between wires.
