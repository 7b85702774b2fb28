* kit_cap_ab_row: LVS reference written by hand from the cell's definition in axtrode/layout/kit.py
* (row D A B B A D of 1.5 x 1.5 um units), not from the drawing code. netgen adds the W of parallel fingers.
.subckt kit_cap_ab_row A B BOT
XCA1 A BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XCB1 B BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XCD1 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XCA2 A BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XCB2 B BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XCD2 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
.ends kit_cap_ab_row
