# Efficiency peak: R_OUT = 25 ohm

A larger R_OUT moves phi_c up, where the load power is higher against the phi-independent losses.
This attempt took R_OUT to the top of its allowed range.

## Change

R_OUT = 25 ohm, so X = 50 ohm, L_M = 8.84 nH, C_B = 3.35 pF and phi_c = 45 degrees. The sweep window
moved with phi_c, to 25 to 65 degrees. Nothing else was changed.

## Figures

Sweep bench at tt, drain efficiency in %, on a patched copy of the schematic design of 2026-12-21:

| design | phi_c - 20 | phi_c - 10 | phi_c | phi_c + 10 | phi_c + 20 | de_peak_offset_deg |
|---|---|---|---|---|---|---|
| R_OUT = 16 ohm, as designed | 4.2 | 21.9 | 41.2 | 54.7 | 62.7 | 20 |
| R_OUT = 25 ohm | 29.4 | 43.6 | 53.6 | 59.9 | 63.5 | 20 |

The curve flattens but still rises to the window edge. The change also moves phi_c to 45 degrees,
where the law and power rows change.

## Run

`signoff sim signoff/babrix.toml sweep --corner tt` on the patched copy, 2026-12-21. The design kept
R_OUT = 16 ohm.
