# Efficiency peak: least drain capacitance

The de_peak row asks the drain-efficiency maximum over phi_c +/- 20 degrees at tt to lie within
10 degrees of phi_c. Drain switching loss does not depend on phi and pushes the maximum to the window
edge. This attempt cut that loss by cutting the drain capacitance.

## Change

The output inverter and the pmos-gate driver of both branches were scaled to 0.6 times their width,
which lowers the drain capacitance and its C V^2 f loss in proportion and raises the on-resistance.

## Figures

Sweep bench at tt, drain efficiency in %, on a patched copy of the schematic design of 2026-12-21:

| design | phi_c - 20 | phi_c - 10 | phi_c | phi_c + 10 | phi_c + 20 | de_peak_offset_deg |
|---|---|---|---|---|---|---|
| as designed | 4.2 | 21.9 | 41.2 | 54.7 | 62.7 | 20 |
| devices at 0.6 times | 5.4 | 24.9 | 44.3 | 57.1 | 64.3 | 20 |

Efficiency at phi_c rose by 3 points, and the maximum stayed on the window edge.

## Run

`signoff sim signoff/babrix.toml sweep --corner tt` on the patched copy, 2026-12-21. The design kept
its device widths.
