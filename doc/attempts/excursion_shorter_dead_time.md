# Drain excursion: shorter dead time on both edges

The project rows excursion_peak and excursion_phic bound the swing of an output drain beyond vddpa or
below vss at 0.1 V. On the first design it reached 0.158 V at peak (ss_hot) and 0.193 V at phi_c
(ss_cold). This attempt shortened the split driver's dead time on both output edges.

## Change

The weak devices of both branches' split driver, the pmos-gate pull-down (xpgn, 150 um a branch) and
the nmos-gate pull-up (xngp, 200 um), were made 1.5 and 2 times wider, and in a third copy 225 um and
250 um. The schematic core of 2026-12-21 (one device per function and estimated wire loads) was used.

## Figures

Peak and phic benches, worst corner of tt, ss_hot, ss_cold and ff_cold:

| weak devices, um a branch | excursion at peak (V) | excursion at phi_c (V) | drain efficiency at phi_c, worst (%) |
|---|---|---|---|
| 150 / 200 (first design) | 0.158 | 0.193 | 37.0 (ss_hot) |
| 225 / 300 | 0.072 | 0.072 | 30.0 (ff_cold) |
| 300 / 400 | 0.062 | 0.044 | 23.1 (ff_cold) |
| 225 / 250 | 0.072 | 0.075 | 32.9 (ff_cold) |

Every copy meets 0.1 V at every corner, and every copy loses the de_phic row (at least 35 %), because
the output pmos and nmos then conduct together at the fast corner.

## Run

`signoff sim signoff/babrix.toml peak` and `phic` with `--corner tt,ss_hot,ss_cold,ff_cold` on each
patched copy, 2026-12-21. The design did not take the change.
