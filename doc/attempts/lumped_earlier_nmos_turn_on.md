# Lumped straps: earlier nmos turn-on

On the merged netlist with the straps lumped, branch B's output rises 0.104 V above vddpa at ff_cold
at peak, after its pmos turns off and before its nmos turns on, against 0.1 V for excursion_peak.
With the C-only netlist the same edge gives 0.081 V; the difference is the load current through the
output strap. This attempt turned the output nmos on earlier, with the C-only design's lag and C_B.

## Change

xngp, the weak pull-up of the nmos-gate driver, was drawn with 7 fingers a slice (140 um a branch,
from 120 um).

## Figures

Whole amplifier on the lumped netlist:

| figure | tt | ss_hot | ss_cold | ff_cold | row |
|---|---|---|---|---|---|
| excursion at 90 deg (V) | 0.069 | 0.074 | 0.020 | 0.103 | at most 0.1 |
| excursion at phi_c (V) | 0.063 | 0.061 | 0.085 | 0.072 | at most 0.1 |
| drain efficiency at phi_c (%) | 39.8 | 35.6 | 42.5 | 37.9 | at least 35 |
| null (dB) | 36.4 | 23.39 | 22.42 | 23.14 | 25 at tt; floors 23.2, 22.6, 23.0 |
| largest drain-source voltage (V) | 1.87 | 1.69 | 1.64 | 2.08 | |

The excursion at phi_c fell under 0.1 V at every corner, but the one at peak and ff_cold fell by 1 mV
only, the null floor at ss_cold stays missed, and drain efficiency at phi_c lost 0.9 points at
ss_hot.

## Run

`signoff sim signoff/babrix.toml peak phic null --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -D
core_netlist=build/merged/babrix_core_lumped.spice` on a copy of commit 13dd96d with the change, after
its own extraction and lumping, 2026-12-22. The design did not take the change.
