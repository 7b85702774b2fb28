* kit_pair_n_abba2d_nf2: LVS reference written by hand from the cell's definition in axtrode/layout/kit.py
* (nfet pair W=2 L=0.5 nf=2, rows ABBA/BAAB: 4 units per side (W=8); two 1 um dummies at each of the 4 row ends), not from the drawing code. netgen adds the W of parallel fingers.
.subckt kit_pair_n_abba2d_nf2 DA DB GA GB S B
XMA DA GA S B sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5
XMB DB GB S B sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5
XDUM B B B B sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5
.ends kit_pair_n_abba2d_nf2
