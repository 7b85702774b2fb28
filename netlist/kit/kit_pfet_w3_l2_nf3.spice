* kit_pfet_w3_l2_nf3: LVS reference written by hand from the cell's definition in axtrode/layout/kit.py
* (pfet W=3 L=2 in 3 fingers, no dummies), not from the drawing code. netgen adds the W of parallel fingers.
.subckt kit_pfet_w3_l2_nf3 D G S B
XM D G S B sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2
.ends kit_pfet_w3_l2_nf3
