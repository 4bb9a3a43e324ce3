* one 10 x 10 um MIM, RC form (Magic's extresist): nodes are subnodes (out.t3, mid.n1), the
* coupling between the plates' nets is split over C1 (two subnodes), C2 (base and subnode,
* written mid first), C3 (two base names) and C9 (a small one, like Magic's 0.00484f);
* @AB1@ ... @AB4@ are filled in by tests/test_mim_overlap.py (each a fixed share of the
* value under test). The nets outx and mid_2 only begin like the plates' nets: their cards
* must stay out of the sum.

.subckt amp in out vss
X0 out.t0 in.t0 vss.t0 vss.t1 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 out.t3 mid.t1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 mid.t0 in.t1 vss.t2 sky130_fd_pr__res_xhigh_po w=2 l=3.5
X3 outx.t0 in.t2 vss.t3 vss.t4 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X4 mid_2.t0 in.t3 vss.t5 vss.t6 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
R0 out out.n0 0.5213
R1 out.n0 out.t0 12.07
R2 out.n0 out.t3 3.25
R3 mid mid.n1 1.01
R4 mid.n1 mid.t0 20.9
R5 mid.n1 mid.t1 0.77
C0 in.t0 out.n0 0.01234f
C1 out.n0 mid.n1 @AB1@
C2 mid out.t3 @AB2@
C3 out mid @AB3@
C4 outx.t0 mid.n1 0.35f
C5 out.n0 mid_2.t0 0.41f
C6 mid.n1 vss 1.25f
C7 out.n0 vss 2.1f
C8 in.t1 mid 0
C9 mid.t1 out.t0 @AB4@
.ends
