* kit_nfet_w0p42_l8: LVS reference written by hand from the cell's definition in axtrode/layout/kit.py
* (one nfet W=0.42 L=8), not from the drawing code. netgen adds the W of parallel fingers.
.subckt kit_nfet_w0p42_l8 D G S B
XM D G S B sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8
.ends kit_nfet_w0p42_l8
