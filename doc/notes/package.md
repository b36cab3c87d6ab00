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
| loop between the core and each array | an inductor of the estimated loop inductance, 1.02 pH for vddpa and 63.9 pH for vdd (build/loop/loop.spice) | Magic extracts no inductance (Supply loop inductance) |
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

Every figure comes from the sign-off of commit 55adc9b (`signoff run signoff/babrix.toml`,
2026-12-22), with the drawn core from its C-only extraction with parallel fingers merged and the
arrays from their merged RC extraction. The ideal rows are the peak and null benches of the same run.

| corner | supplies | pout_dbm | de_pct | ptot_mw | excursion_v | vds_max_v | vgs_max_v |
|---|---|---|---|---|---|---|---|
| row | | at least 15 | | | | at most 2.08 | at most 2.08 |
| tt | ideal | 17.71 | 68.8 | 134.4 | 0.065 | 1.865 | 1.847 |
| tt | package | 17.53 | 68.9 | 129.9 | 0.055 | 1.861 | 1.824 |
| ss_hot | ideal | 16.06 | 65.7 | 100.3 | 0.083 | 1.703 | 1.665 |
| ss_hot | package | 15.94 | 64.0 | 99.8 | 0.107 | 1.727 | 1.645 |
| ss_cold | ideal | 16.85 | 71.3 | 104.5 | 0.021 | 1.641 | 1.669 |
| ss_cold | package | 16.75 | 68.7 | 105.1 | 0.104 | 1.714 | 1.650 |
| ff_cold | ideal | 18.16 | 67.3 | 156.6 | 0.081 | 2.061 | 2.026 |
| ff_cold | package | 17.96 | 67.4 | 150.9 | 0.092 | 2.079 | 2.007 |

The null at tt is 46.9 dB through the package against 47.6 dB with ideal supplies (package_null,
25 dB). Every package row is met. The drain-source voltage at ff_cold holds its 2.08 V row by 1.5 mV,
and the excursion through the package exceeds 0.1 V at ss_hot and ss_cold, where no row holds it,
because the vss wire carries the load's return current, which no decoupling bypasses.

Without decoupling on the die the first drawn core's typical null fell to 16.1 dB and its device
voltages reached 2.51 V, and 300 pF on each supply pair within a 20 pH loop brought every row at tt
back within 2.2 dB of its ideal-supply null (`make package` of commit 9b36a6a, 2026-12-21). The
arrays now carry that decoupling on the die.

## The vdd loop

The vdd loop is estimated at 63.9 pH, because the driver row's vdd band has no vss under it (Supply
loop inductance). No budget holds it. With 5 pH in its place, package_peak at ff_cold gives 2.064 V
drain-source (from 2.079 V) and 0.072 V of excursion (from 0.092 V), and at ss_hot 0.097 V of
excursion (from 0.107 V), so the vdd loop takes most of the margin of package_vds. These two runs
changed only build/loop/loop.spice, on the layout of commit 13dd96d, 2026-12-22 (`signoff sim
signoff/babrix.toml package_peak --corner ff_cold,ss_hot --samples 0`).

## What the package needs

With 1 nH and 0.1 ohm in each supply and ground bond wire and no decoupling off the die, every package
row holds at every corner. A shorter vss path keeps more margin on the drain excursion and the device
voltages, because the vss wire carries the load's return current:

| vss wire | ss_hot: excursion_v | ss_hot: vds_max_v | ff_cold: excursion_v | ff_cold: vds_max_v | ff_cold: pout_dbm |
|---|---|---|---|---|---|
| 1 nH | 0.107 | 1.727 | 0.092 | 2.079 | 17.96 |
| 0.5 nH | 0.101 | 1.722 | 0.074 | 2.070 | 18.01 |
| 0.25 nH | 0.095 | 1.719 | 0.069 | 2.063 | 18.05 |

Two or four vss bond wires in parallel bring the excursion through the package under 0.1 V at ss_hot
and give package_vds 10 to 17 mV of margin at ff_cold. The runs were `make package` (package_peak at
ss_hot and ff_cold with `--at bond_l_vss=1n,0.5n,0.25n`) on commit 95811ba, 2026-12-22. Not run:
mutual inductance between the wires, pin capacitance, the null and phi_c through the package at the
other corners, and mismatch samples through the package.
