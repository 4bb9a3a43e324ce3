* two MIM net pairs, C-only form: p1-n1 (X1 10 x 10 and X2 20 x 5 um, X2 written with its
* plates the other way round) and p2-n2 (X3 10 x 10 um); @P1@ and @P2@ are filled in by
* tests/test_mim_overlap.py, one pair past its fringe estimate and the other inside

.subckt two p1 n1 p2 n2 vss
X1 p1 n1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 n1 p1 sky130_fd_pr__cap_mim_m3_1 l=5 w=20
X3 p2 n2 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 p1 n1 @P1@
C1 n2 p2 @P2@
C2 p1 p2 0.1f
C3 n1 n2 0.2f
C4 p1 vss 3.0f
.ends
