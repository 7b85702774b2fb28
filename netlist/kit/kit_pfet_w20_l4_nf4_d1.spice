* kit_pfet_w20_l4_nf4_d1: LVS reference written by hand from the cell's definition in axtrode/layout/kit.py
* (pfet W=20 L=4 in 4 fingers, one 5 um dummy at each end), not from the drawing code. netgen adds the W of parallel fingers.
.subckt kit_pfet_w20_l4_nf4_d1 D G S B
XM D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4
XDUML S B B B sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4
XDUMR S B B B sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4
.ends kit_pfet_w20_l4_nf4_d1
