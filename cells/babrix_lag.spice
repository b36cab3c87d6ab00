* babrix_lag: buffer stage ahead of the core, and the gate load that makes branch A lag
.subckt babrix_lag in out vdd vss
* fan-out near 2 into the core's split driver keeps its gate edges sharp
xn out in vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=80 ad=58 as=59.45 pd=423.2 ps=433.8
.ends babrix_lag

* gate capacitance on branch A's lag input, so the lag follows the same devices as the switches
* sized on the extracted core, between the deepest null at tt and the best null at ss_hot
.subckt babrix_lag_load a vdd vss
xn vss a vss vss sky130_fd_pr__nfet_01v8 w=140 l=0.15 nf=28 ad=20.3 as=21.75 pd=148.1 ps=158.7
xp vdd a vdd vdd sky130_fd_pr__pfet_01v8 w=345 l=0.15 nf=69 ad=50.75 as=50.75 pd=370.3 ps=370.3
.ends babrix_lag_load
