* one 10 x 10 um MIM, C-only form (Magic's ext2spice with cthresh 0): the coupling between
* its plates' nets is the one card C1; @AB@ is filled in by tests/test_mim_overlap.py
* (a value just past or just inside the fringe estimate, or Magic's total with the plate area)

.subckt amp in out vss
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 out mid sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 mid in vss sky130_fd_pr__res_xhigh_po w=2 l=3.5
C0 in out 0.01234f
C1 out mid @AB@
C2 in mid 0
C3 mid vss 1.25f
C4 out vss 0.0021p
.ends
