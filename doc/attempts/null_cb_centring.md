# Null: C_B centred between the capacitance corners

The null row (at least 25 dB at every corner) was missed at the three corners that move the MIM
capacitors. This attempt tried to centre C_B between its high and low capacitance values, so that
the detuning at ss_cold (cap high) and at ss_hot and ff_cold (cap low) would balance.

## Change

The four C_B units in babrix_net were shrunk from 22.57 um to 22.35 um square (-2 % of capacitance).
Nothing else was changed.

## Figures

Null bench, ratio_db, on a patched copy of the schematic design of 2026-12-21:

| corner | before (22.57 um) | C_B units at 22.35 um |
|---|---|---|
| tt | 45.23 | 40.0 |
| ss_hot (cap low) | 23.23 | 22.02 |
| ss_cold (cap high) | 22.61 | 23.92 |
| ff_cold (cap low) | 23.04 | 21.87 |

Interpolating linearly between the two unit sizes, the worst corner is best near 22.53 um, at about
22.9 dB. No size of C_B lifts every capacitance corner to 25 dB.

## Run

The null bench on a patched copy of the project, one corner at a time (`signoff sim
signoff/babrix.toml null --corner CORNER`), 2026-12-21. The design was left at 22.57 um.
