# Drain excursion: dead time set again on the extracted core

The drawn core added about 0.78 pF of wiring on each output, so the output switches were cut to 0.7 of
their first size to keep drain efficiency at phi_c, and the split driver was set again. This attempt
searched the weak devices once more on the extracted core, with the later nmos turn-on that the
efficiency needed.

## Change

With the output switches at 2.4 mm and 0.88 mm a branch, xpgp at 400 um and xngn at 120 um, xngp was
cut to 120 um a branch (from 160 um) and xpgn was set to 160, 200 and 240 um in three copies. The
C-only extraction of the drawn core, with its fingers merged, was simulated.

## Figures

Peak and phic benches at tt, ss_hot, ss_cold, ff_cold and the crossing of fast devices at 85 C and
1.62 V with low R and C (ff_hot_162_lowrc):

| xpgn, um a branch | excursion at peak, worst (V) | excursion at phi_c, worst (V) | drain efficiency at phi_c, worst (%) |
|---|---|---|---|
| 160 | 0.083 | 0.121 (ss_cold) | 38.4 (ff_hot_162_lowrc) |
| 200 | 0.082 | 0.106 (ss_cold) | 37.3 (ff_hot_162_lowrc) |
| 240 | 0.081 | 0.102 (ss_cold) | 35.8 (ff_hot_162_lowrc) |

The peak row is met with margin in every copy. At phi_c and ss_cold the excursion falls with a stronger
xpgn by 2 to 7 mV for each point of efficiency given up, and it would reach 0.1 V only near the 35 % limit
of de_phic at the crossing. The design took 200 um, which kept 2.3 points of efficiency margin. Branch A's lag and C_B were set
again after this search, and with them the design gives 0.113 V at ss_cold and 36.5 % at
ff_hot_162_lowrc (Corner crossings), so excursion_phic stays unmet.

With the final lag and C_B, one more copy moved the other edge: a stronger xngp (140 um a branch,
from 120 um), which turns the output nmos on earlier, brought the excursion at phi_c to 0.076 V at
ss_cold and kept every sign-off corner under 0.1 V, but drain efficiency at phi_c fell to 35.6 % at
ss_hot and 34.8 % at ff_hot_162_lowrc, below the de_phic row at that crossing.

## Run

`signoff sim extra/crossings.toml peak` and `phic` with `--corner
tt,ss_hot,ss_cold,ff_cold,ff_hot_162_lowrc` on each patched copy after `make extract`, 2026-12-21; the
last copy was of commit b1247c1.
