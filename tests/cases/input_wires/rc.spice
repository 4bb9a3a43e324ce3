* input_wires test RC view: the schematic's switches and pair on subnodes, the wires valued so
* that each path's effective resistance is worked by hand (tests/test_input_wires.py):
* xmchop_in1 inp 150 + pair_g2 100 || 1080 = 241.525 ohm
* xmchop_in2 inn 260 || 260 (two fingers) + pair_g1 300 || 300 = 280 ohm
* xmchop_in3 inp 50 + 50 + pair_g1 400 || 400 (two pair gate subnodes) = 300 ohm
* xmchop_in4 inn 120 + pair_g2 80 || 1100 = 194.576 ohm
.subckt chopper_opamp inp inn ibias phi1 phi2 out vdd vss
X1 pair_g2.t1 phi1.t1 inp.t1 vss.t1 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 inn.t1 phi1.t2 pair_g1.t1 vss.t2 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X3 pair_g1.t2 phi1.t2 inn.t2 vss.t2 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X4 inp.t0 phi2.t1 pair_g1.t0 vss.t3 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X5 pair_g2.t0 phi2.t2 inn.t0 vss.t4 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X6 pair_d1.t1 pair_g1.t5 tail.t1 tail.t2 sky130_fd_pr__pfet_01v8 w=10 l=1.5
X7 tail.t3 pair_g1.t6 pair_d1.t2 tail.t2 sky130_fd_pr__pfet_01v8 w=10 l=1.5
X8 pair_d2.t1 pair_g2.t5 tail.t4 tail.t2 sky130_fd_pr__pfet_01v8 w=10 l=1.5
R1 inp inp.n1 50
R2 inp.n1 inp.t0 50
R3 inp inp.t1 150
R4 inn inn.t0 120
R5 inn inn.t1 260
R6 inn inn.t2 260
R7 pair_g1.t0 pair_g1.t5 400
R8 pair_g1.t0 pair_g1.t6 400
R9 pair_g1.t1 pair_g1.t5 300
R10 pair_g1.t2 pair_g1.t5 300
R11 pair_g2.t1 pair_g2.t5 100
R12 pair_g2.t0 pair_g2.t5 80
R13 pair_g2.t0 pair_g2.t1 1000
C1 pair_g1.t5 tail.t2 1p
C2 pair_g2.t5 tail.t2 1p
.ends
