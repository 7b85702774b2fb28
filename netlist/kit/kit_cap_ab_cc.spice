* kit_cap_ab_cc: LVS reference written by hand from the cell's definition in axtrode/layout/kit.py
* (A and B, 4 units of 2 x 2 um each, common centroid, 16 shorted dummy units around), not from the drawing code. netgen adds the W of parallel fingers.
.subckt kit_cap_ab_cc A B BOT
XCA1 A BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCB1 B BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCA2 A BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCB2 B BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCA3 A BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCB3 B BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCA4 A BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCB4 B BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCD1 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCD2 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCD3 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCD4 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCD5 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCD6 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCD7 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCD8 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCD9 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCD10 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCD11 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCD12 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCD13 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCD14 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCD15 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCD16 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends kit_cap_ab_cc
