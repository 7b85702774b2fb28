* kit_nfet_w1_l0p5: LVS reference written by hand from the cell's definition in axtrode/layout/kit.py
* (one nfet W=1 L=0.5), not from the drawing code. netgen adds the W of parallel fingers.
.subckt kit_nfet_w1_l0p5 D G S B
XM D G S B sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends kit_nfet_w1_l0p5
