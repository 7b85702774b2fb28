* kit_nfet_w4_l1_nf2_d1: LVS reference written by hand from the cell's definition in axtrode/layout/kit.py
* (nfet W=4 L=1 in 2 fingers, one 2 um dummy finger at each end on the source column), not from the drawing code. netgen adds the W of parallel fingers.
.subckt kit_nfet_w4_l1_nf2_d1 D G S B
XM D G S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XDUML S B B B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XDUMR S B B B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
.ends kit_nfet_w4_l1_nf2_d1
