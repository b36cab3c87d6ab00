# Null: doubled C_ra

Every ohm of capacitor reactance in the loop from branch A to branch B detunes the null when the MIMs
move. This attempt halved the reactance of path A's resonator capacitor.

## Change

C_ra was doubled from 34 to 68 units of 30 um by 30 um (62.5 pF to 125 pF). Nothing else was changed.

## Figures

Null bench, ratio_db, on a patched copy of the schematic design of 2026-12-21:

| corner | C_ra 34 units | C_ra 68 units |
|---|---|---|
| tt | 45.23 | 34.29 |
| ss_hot (cap low) | 23.23 | 26.18 |
| ss_cold (cap high) | 22.61 | 21.04 |

The change moves the balance between the cap-low and cap-high corners and does not lift the worst
one, which falls to 21.04 dB.

## Run

The null bench on a patched copy of the project, one corner at a time (`signoff sim
signoff/babrix.toml null --corner CORNER`), 2026-12-21. The design kept 34 units.
