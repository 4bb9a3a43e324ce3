* Reference netlist for chopflow/layout/testcell.py (cell primitives_test).
* Kit model names, W/L in um, total W with nf as in xschem's lvs netlist;
* Magic writes one card per finger (w = W/nf) and netgen's sky130A setup
* adds the parallel fingers back together. XR1: W=2 is no standard xhigh_po
* width, so Magic extracts the generic res_xhigh_po (w, l = poly.res length).
.subckt primitives_test GN DN SN VSS GP SP DP VDD C0 C1 RA RB
XM1 DN GN SN VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=2 m=1
XM2 DP GP SP VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 m=1
XC1 C0 C1 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XR1 RA RB VSS sky130_fd_pr__res_xhigh_po W=2 L=3.5 mult=1 m=1
.ends
