* fingers.spice   Extracted fingers for the merge tests
.subckt pair d g s vdd vss
X0 d g s vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.15
X1 s g d vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.15
X2 d g s vss sky130_fd_pr__nfet_01v8 ad=0
+ pd=0 as=0.29 ps=2.58 w=1 l=0.15
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=1 l=0.15
X4 d g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.15
X5 d g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=1 l=0.15
X6 d g vdd vdd sky130_fd_pr__pfet_01v8 ad=500m pd=3 as=0.5 ps=3 w=1 l=0.15 m=2
X7 d s sky130_fd_pr__cap_mim_m3_1 l=5 w=5
C0 d vss 1.5f
.ends pair
