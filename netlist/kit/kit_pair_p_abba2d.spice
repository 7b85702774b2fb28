* kit_pair_p_abba2d: LVS reference written by hand from the cell's definition in axtrode/layout/kit.py
* (pfet pair W=1 L=0.5, rows ABBA/BAAB: 4 units per side; two 1 um dummies at each of the 4 row ends), not from the drawing code. netgen adds the W of parallel fingers.
.subckt kit_pair_p_abba2d DA DB GA GB S B
XMA DA GA S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
XMB DB GB S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
XDUM B B B B sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5
.ends kit_pair_p_abba2d
