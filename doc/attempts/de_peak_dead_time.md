# Efficiency peak: longer dead time

With a longer dead time the load current can swing the drains before the next device turns on, which
recovers part of the drain switching loss (partial zero-voltage switching). This attempt lengthened
the dead time of the split driver.

## Change

The weak devices of the split driver (the pmos-gate driver's pull-down and the nmos-gate driver's
pull-up) were cut from 150 um and 200 um to 60 um and 80 um in both branches. The lag was not changed.

## Figures

Sweep bench at tt, drain efficiency in %, on a patched copy of the schematic design of 2026-12-21:

| design | phi_c - 20 | phi_c - 10 | phi_c | phi_c + 10 | phi_c + 20 | de_peak_offset_deg |
|---|---|---|---|---|---|---|
| as designed | 4.2 | 21.9 | 41.2 | 54.7 | 62.7 | 20 |
| weak devices 60 and 80 um | 11.4 | 31.1 | 50.1 | 62.6 | 69.7 | 20 |

Efficiency at phi_c rose by 9 points and the maximum stayed on the window edge. Branch A also led
further at phi = 0: with the same lag the null at tt fell to 20.5 dB, with A leading by 16.3 ps, so
the lag would have to grow and give back the efficiency.

## Run

The sweep and null benches at tt on the patched copy (`signoff sim signoff/babrix.toml sweep --corner
tt`, then `null`), 2026-12-21. The design kept its driver devices.
