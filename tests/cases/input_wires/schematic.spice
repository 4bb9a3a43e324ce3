* input_wires test schematic: the chopper op-amp's input switches and the pair they drive,
* with the op-amp's net names (tests/test_input_wires.py)
.subckt chopper_opamp inp inn ibias phi1 phi2 out vdd vss
XMpair1 pair_d1 pair_g1 tail tail sky130_fd_pr__pfet_01v8 L=1.5 W=240 nf=24
XMpair2 pair_d2 pair_g2 tail tail sky130_fd_pr__pfet_01v8 L=1.5 W=240 nf=24
XMchop_in1 inp phi1 pair_g2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XMchop_in2 inn phi1 pair_g1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XMchop_in3 inp phi2 pair_g1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XMchop_in4 inn phi2 pair_g2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
.ends
