* babrix_lag: buffer stage ahead of the core, and the gate load that makes branch A lag
.subckt babrix_lag in out vdd vss
* fan-out near 2 into the core's split driver keeps its gate edges sharp
xn out in vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=80 ad=58 as=59.45 pd=423.2 ps=433.8
.ends babrix_lag

* gate capacitance on branch A's lag input, so the lag follows the same devices as the switches
* sized on the extracted core behind the rail switches, which take about 1 ps of the lag, to balance the
* null floors at ss_hot and ss_cold
.subckt babrix_lag_load a vdd vss
xn vss a vss vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.68 ps=169.28
xp vdd a vdd vdd sky130_fd_pr__pfet_01v8 w=365 l=0.15 nf=73 ad=52.925 as=52.925 pd=391.77 ps=391.77
.ends babrix_lag_load
