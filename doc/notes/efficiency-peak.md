# Drain-efficiency peak near phi_c

The de_peak row asks the efficiency maximum over phi_c +/- 20 degrees at tt to lie within 10 degrees of
phi_c. The sweep bench puts it on the window edge (figure 20) in every version so far.

## Analysis

The combiner alone has its efficiency peak near 23 degrees, close to phi_c (26.6 degrees). Drain
switching loss (about 12 mW at tt) and branch B's odd harmonics through C_B (2 to 3.4 mW) do not depend
on phi, while the load power falls with sin^2 phi. Below the peak angle of the network the fixed loss
takes an ever larger share, so efficiency rises monotonically with phi across the whole window. A
visible peak inside the window needs such loss under about 1.5 mW, ten times below this design. Branch
A's lag also shifts the curve, since the branches sit at phi minus half the lag.

## Attempts

Each attempt is recorded on its own under doc/attempts (Efficiency peak: least drain capacitance;
Efficiency peak: R_OUT = 25 ohm; Efficiency peak: longer dead time), with what was changed, the
figures and the run. None moves the maximum off the window edge, and the row is recorded as out of
reach in the locked limits. The drawn core, with its smaller output switches and later nmos turn-on,
still puts the maximum on the window edge (20 deg, `signoff run signoff/babrix.toml` on commit
1d174e2).
