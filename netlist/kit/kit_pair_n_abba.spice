* kit_pair_n_abba: LVS reference written by hand from the cell's definition in axtrode/layout/kit.py
* (nfet pair, each side W=2 L=1 nf=2 twice (ABBA): W=4; two 1 um dummy fingers at each row end), not from the drawing code. netgen adds the W of parallel fingers.
.subckt kit_pair_n_abba DA DB GA GB S B
XMA DA GA S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMB DB GB S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XDUM B B B B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
.ends kit_pair_n_abba
