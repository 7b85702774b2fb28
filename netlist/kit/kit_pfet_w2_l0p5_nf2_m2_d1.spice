* kit_pfet_w2_l0p5_nf2_m2_d1: LVS reference written by hand from the cell's definition in axtrode/layout/kit.py
* (pfet W=2 L=0.5 nf=2, m=2: 4 fingers of 1 um, one 1 um dummy at each end), not from the drawing code. netgen adds the W of parallel fingers.
.subckt kit_pfet_w2_l0p5_nf2_m2_d1 D G S B
XM D G S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
XDUML S B B B sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XDUMR S B B B sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
.ends kit_pfet_w2_l0p5_nf2_m2_d1
