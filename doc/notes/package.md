# Supply pins through a package

The output inverters switch more than 100 mA in tens of picoseconds. In a package each supply pin
reaches the board through a bond wire, so the die's rails move with the switching current unless
capacitors on the die carry it. The IP carries its own decoupling, one babrix_decap array on vddpa
beside the core's north edge and one on vdd beside its west edge (The decoupling array), and the
package benches package_peak and package_null run in the sign-off of signoff/babrix.toml with project
rows on output power, the typical null and the output devices' voltages.

## Package model

The package benches take the whole amplifier of the standard benches and change only the supply pins
(benches/package.spice).

| element | value | reason |
|---|---|---|
| bond wire on each of vdd, vddpa and vss | 1 nH with 0.1 ohm in series | about 1 mm of 25 um gold wire, whose resistance is 0.05 ohm at DC and about 0.1 ohm with skin effect at 900 MHz |
| decoupling | the IP's own arrays only, each from its RC extraction with parallel devices merged and its series resistance lumped | nothing on the die side of the wires but the IP |
| loop between the core and each array | an inductor of the estimated loop inductance, 1.03 pH for vddpa and 12.9 pH for vdd (build/loop/loop.spice) | Magic extracts no inductance (Supply loop inductance) |
| supplies | ideal sources on the board | supply power is measured here |
| 50 ohm load and input sources | returned to board ground | their current crosses the vss wire |

The out, in_a and in_b pins have no bond wire, because those belong to the matching networks. The
wires have no mutual inductance and the pins no capacitance. Supply power and drain efficiency are
taken at the board sources, so what the wires lose counts against the IP. The drain excursion and
the device voltages are taken against the die's own vddpa and vss.

The package benches settle for 100 cycles instead of 30 (benches/package_plan.spice, which the decks
include after the shared plan and the post script reads). The loop of two wires and the decoupling
rings at 65 to 360 MHz for 3 nF down to 100 pF and decays with a time constant of 2L/R, about 13 ns or
12 cycles. After 30 cycles about 8 % of the start-up ring is left, and at phi = 0, where the output is
45 dB down, that moves the load power by more than the 0.05 dB that the settling check allows.

## Results

Every C-only figure comes from the sign-off of commit 9c5ad82 (`signoff run signoff/babrix.toml`,
2026-12-22), with the drawn core from its C-only extraction with parallel fingers merged and the
arrays from their merged RC extraction, and every lumped figure from `make lumped` on the same tree,
whose device voltages are read at the output devices' own nodes (note RC extraction of the core).
The ideal rows are the peak and null benches of the same runs.

| corner | supplies | pout_dbm | de_pct | ptot_mw | excursion_v | vds_max_v | vgs_max_v |
|---|---|---|---|---|---|---|---|
| row | | at least 15 | | | | at most 2.08 | at most 2.08 |
| tt | ideal | 17.71 / 17.27 | 68.7 / 64.6 | 134.7 / 130.9 | 0.066 / 0.036 | 1.866 / 1.839 | 1.846 / 1.821 |
| tt | package | 17.53 / 17.21 | 68.8 / 64.9 | 130.5 / 128.9 | 0.052 / 0.025 | 1.858 / 1.829 | 1.838 / 1.812 |
| ss_hot | ideal | 16.05 / 15.70 | 65.7 / 62.5 | 100.6 / 98.0 | 0.083 / 0.057 | 1.703 / 1.676 | 1.664 / 1.637 |
| ss_hot | package | 15.93 / 15.53 | 64.0 / 60.6 | 100.1 / 97.3 | 0.099 / 0.078 | 1.718 / 1.693 | 1.656 / 1.627 |
| ss_cold | ideal | 16.85 / 16.08 | 71.2 / 65.7 | 104.7 / 97.7 | 0.021 / 0.023 | 1.641 / 1.651 | 1.668 / 1.641 |
| ss_cold | package | 16.73 / 15.78 | 68.7 / 61.5 | 105.1 / 97.3 | 0.077 / 0.077 | 1.688 / 1.687 | 1.655 / 1.630 |
| ff_cold | ideal | 18.16 / 17.90 | 67.3 / 63.8 | 156.9 / 156.2 | 0.080 / 0.056 | 2.060 / 2.047 | 2.026 / 2.019 |
| ff_cold | package | 17.96 / 17.73 | 67.3 / 64.0 | 151.9 / 151.4 | 0.072 / 0.046 | 2.065 / 2.046 | 2.016 / 2.011 |

Each cell gives the C-only figure and after the slash the lumped one. The null at tt is 46.8 dB
through the package against 47.3 dB with ideal supplies (package_null, 25 dB), and 27.7 against
27.5 dB on the lumped netlist. Every package row is met on both netlists. The drain-source voltage at
ff_cold holds its 2.08 V row by 15.5 mV, against 1.5 mV before the drivers' return was drawn, and the
excursion through the package stays under 0.1 V at every corner, 0.099 V at ss_hot at most.

Without decoupling on the die the first drawn core's typical null fell to 16.1 dB and its device
voltages reached 2.51 V, and 300 pF on each supply pair within a 20 pH loop brought every row at tt
back within 2.2 dB of its ideal-supply null (`make package` of commit 9b36a6a, 2026-12-21). The
arrays now carry that decoupling on the die.

## The vdd loop

The vdd loop was estimated at 63.9 pH before the drivers' return was drawn, because the driver row's
vdd band had no vss under it, and package_vds then held its row by 1.5 mV (2.0785 V at ff_cold). With
a vss plate joined to the nmos rows in every slice the estimate is 12.9 pH (Supply loop inductance),
and package_peak at ff_cold gives 2.0645 V drain-source and 0.072 V of excursion, against 2.0785 V and
0.092 V before.

## What the package needs

With 1 nH and 0.1 ohm in each supply and ground bond wire and no decoupling off the die, every package
row holds at every corner. The vss wire carries the load's return current, and a shorter one lowers
the excursion at ss_hot, but at ff_cold it raises the drain-source voltage:

| vss wire | ss_hot: excursion_v | ss_hot: vds_max_v | ff_cold: excursion_v | ff_cold: vds_max_v | ff_cold: pout_dbm |
|---|---|---|---|---|---|
| 1 nH | 0.099 | 1.718 | 0.072 | 2.065 | 17.96 |
| 0.5 nH | 0.093 | 1.715 | 0.093 | 2.079 | 18.01 |
| 0.25 nH | 0.089 | 1.712 | 0.077 | 2.071 | 18.05 |

With 0.5 nH in the vss wire package_vds keeps 1.3 mV of its row at ff_cold, and the excursion there
rises with it, so the edge's ringing on the die's supplies depends on the wire; the cause was not
traced further. Before the drivers' return was drawn, shorter vss wires lowered both figures (2.079,
2.070 and 2.063 V at ff_cold, `make package` on commit 95811ba). Every row holds with each of these
wires, and a package with another vss path should be simulated with its own wires. The runs were
`make package` (package_peak at ss_hot and ff_cold with `--at bond_l_vss=1n,0.5n,0.25n`) on commit
9c5ad82, 2026-12-22. Not run: mutual inductance between the wires, pin capacitance, the null and
phi_c through the package at the other corners, mismatch samples through the package, and the package
benches with other vss wires on the lumped netlist.
