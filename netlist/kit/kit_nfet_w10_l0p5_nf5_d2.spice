* kit_nfet_w10_l0p5_nf5_d2: LVS reference written by hand from the cell's definition in axtrode/layout/kit.py
* (nfet W=10 L=0.5 in 5 fingers; 2 dummies of 2 um at each end (odd nf: the right end is a drain column)), not from the drawing code. netgen adds the W of parallel fingers.
.subckt kit_nfet_w10_l0p5_nf5_d2 D G S B
XM D G S B sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
XDUMS S B B B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XDUMD D B B B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XDUMO B B B B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
.ends kit_nfet_w10_l0p5_nf5_d2
