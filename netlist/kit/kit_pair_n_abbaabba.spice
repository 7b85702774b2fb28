* kit_pair_n_abbaabba: LVS reference written by hand from the cell's definition in axtrode/layout/kit.py
* (nfet pair W=1 L=1, ABBAABBA: 4 units per side; two 1 um dummies at each row end), not from the drawing code. netgen adds the W of parallel fingers.
.subckt kit_pair_n_abbaabba DA DB GA GB S B
XMA DA GA S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMB DB GB S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XDUM B B B B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
.ends kit_pair_n_abbaabba
