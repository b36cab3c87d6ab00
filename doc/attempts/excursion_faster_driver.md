# Drain excursion: faster split driver

A shorter transition of the output gates leaves the drain less time in the dead band for the same
ratio of strong to weak devices. This attempt made the whole split driver faster.

## Change

All four devices of both branches' split driver were made 1.5 times wider (xpgp 900 um, xpgn 225 um,
xngn 225 um, xngp 300 um a branch), and in a second copy the lag buffer that drives them was also made
1.5 times wider (240 um and 600 um). The schematic core of 2026-12-21 was used.

## Figures

Peak and phic benches, worst corner of tt, ss_hot, ss_cold and ff_cold:

| split driver | excursion at peak (V) | excursion at phi_c (V) | drain efficiency at phi_c, worst (%) |
|---|---|---|---|
| first design | 0.158 | 0.193 | 37.0 (ss_hot) |
| 1.5 times | 0.197 | 0.226 | 36.2 (ss_hot) |
| 1.5 times, lag buffer too | 0.180 | 0.271 | 25.7 (ss_hot) |

The excursion grew. Sharper gate edges switch the drain harder against the load current, and with the
larger lag buffer branch A's lag doubled, which also cut the null at tt to 22.1 dB.

## Run

`signoff sim signoff/babrix.toml peak`, `phic` and `null` with `--corner tt,ss_hot,ss_cold,ff_cold` on
each patched copy, 2026-12-21. The design did not take the change.
