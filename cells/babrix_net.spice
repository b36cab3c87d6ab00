* babrix_net: series resonators, L_M and the merged capacitor C_B of the Chireix combiner
.include ../models/inductor_q14.spice
.subckt babrix_net a b out vss
* path A, resonator then L_M
xlra a a1 ind_q14 l=0.5n
* C_ra resonates L_ra at 900 MHz (62.5 pF), so 34 units of 1.82 pF
xcra1 a1 a2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcra2 a1 a2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcra3 a1 a2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcra4 a1 a2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcra5 a1 a2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcra6 a1 a2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcra7 a1 a2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcra8 a1 a2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcra9 a1 a2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcra10 a1 a2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcra11 a1 a2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcra12 a1 a2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcra13 a1 a2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcra14 a1 a2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcra15 a1 a2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcra16 a1 a2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcra17 a1 a2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcra18 a1 a2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcra19 a1 a2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcra20 a1 a2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcra21 a1 a2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcra22 a1 a2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcra23 a1 a2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcra24 a1 a2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcra25 a1 a2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcra26 a1 a2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcra27 a1 a2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcra28 a1 a2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcra29 a1 a2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcra30 a1 a2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcra31 a1 a2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcra32 a1 a2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcra33 a1 a2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcra34 a1 a2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* X = sqrt(2 R_L R_OUT) = 40 ohm with R_OUT = 16 ohm
xlm a2 out ind_q14 l=7.0736n
* path B, resonator merged with C_M
xlrb b b1 ind_q14 l=0.5n
* C_B = 1 / (omega_0 (X + omega_0 L_rb)) = 4.13 pF, 4 units
* units 0.6 % over nominal, which balances the null floors of the low and high capacitance corners
xcb1 b1 out sky130_fd_pr__cap_mim_m3_1 w=22.64 l=22.64
xcb2 b1 out sky130_fd_pr__cap_mim_m3_1 w=22.64 l=22.64
xcb3 b1 out sky130_fd_pr__cap_mim_m3_1 w=22.64 l=22.64
xcb4 b1 out sky130_fd_pr__cap_mim_m3_1 w=22.64 l=22.64
.ends babrix_net
