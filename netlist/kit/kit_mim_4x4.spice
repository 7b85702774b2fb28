* kit_mim_4x4: LVS reference written by hand from the cell's definition in axtrode/layout/kit.py
* (one 4 x 4 um MIM), not from the drawing code. netgen adds the W of parallel fingers.
.subckt kit_mim_4x4 TOP BOT
XC TOP BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends kit_mim_4x4
