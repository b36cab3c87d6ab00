# Drain excursion: earlier pmos turn-on only

The largest excursions came on the rising drain edge, after the output nmos turns off and before the
output pmos, whose gate the weak xpgn pulls down, turns on. This attempt strengthened xpgn alone.

## Change

xpgn was widened from 150 um a branch to 190, 200, 225 and 260 um in four copies, with xngn at 150 or
160 um and xngp unchanged at 200 um. The schematic core of 2026-12-21 was used.

## Figures

Peak and phic benches, worst corner of tt, ss_hot, ss_cold and ff_cold:

| xpgn, um a branch | excursion at peak (V) | excursion at phi_c (V) | drain efficiency at phi_c, worst (%) |
|---|---|---|---|
| 150 (first design) | 0.158 | 0.193 | 37.0 (ss_hot) |
| 190 | 0.094 | 0.143 (ss_cold) | 36.4 (ss_hot) |
| 200 | 0.104 | 0.150 (ss_cold) | 36.4 (ss_hot) |
| 225 | 0.084 | 0.115 (ss_cold) | 35.7 (ss_hot) |
| 260 | 0.082 | 0.113 (ss_cold) | 34.4 (ff_cold) |

The peak row is met from 190 um, but at phi_c and ss_cold every edge of branch A stays above 0.1 V
before the efficiency row is lost. At ss_cold the thresholds are highest against the 1.62 V supply,
so the dead time is longest there.

## Run

`signoff sim signoff/babrix.toml peak` and `phic` with `--corner tt,ss_hot,ss_cold,ff_cold` on each
patched copy, 2026-12-21. The unit-slice core that followed took 200 um for xpgn.
