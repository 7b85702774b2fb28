* kit_mim_10x10: LVS reference written by hand from the cell's definition in axtrode/layout/kit.py
* (one 10 x 10 um MIM), not from the drawing code. netgen adds the W of parallel fingers.
.subckt kit_mim_10x10 TOP BOT
XC TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends kit_mim_10x10
