# Null: branch A's lag at ss_cold

This attempt checked whether the null at ss_cold, the worst capacitance corner, is set by the lag of
branch A or by capacitor detuning.

## Change

Branch A's lag load (babrix_lag_load, 110 um nfet and 275 um pfet of gate) was made 27 % smaller and,
in a second copy, 27 % larger. Nothing else was changed.

## Figures

Null bench at ss_cold, on patched copies of the schematic design of 2026-12-21:

| lag load | ratio_db | skew_ps |
|---|---|---|
| 27 % smaller | 21.68 | 1.5 |
| as designed | 22.61 | 9.9 |
| 27 % larger | 22.66 | 18.1 |

Moving the skew over 17 ps changes the null by less than 1 dB and never reaches 25 dB. The null at
ss_cold is set by detuning, which is in quadrature with the loss term that the lag cancels.

## Run

The null bench at ss_cold on each patched copy (`signoff sim signoff/babrix.toml null --corner
ss_cold`), 2026-12-21. The design kept its lag load.
