* kit_pair_p_abba_unsym: LVS reference written by hand from the cell's definition in axtrode/layout/kit.py
* (pfet pair W=2 L=1, ABBA (not mirrored): 2 units per side; two 2 um dummies at each row end), not from the drawing code. netgen adds the W of parallel fingers.
.subckt kit_pair_p_abba_unsym DA DB GA GB S B
XMA DA GA S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
XMB DB GB S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
XDUM B B B B sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1
.ends kit_pair_p_abba_unsym
