* kit_cf_4x2_ring: LVS reference written by hand from the cell's definition in axtrode/layout/kit.py
* (4 x 2 units of 3 x 3 um (A) inside a ring of 16 shorted dummy units), not from the drawing code. netgen adds the W of parallel fingers.
.subckt kit_cf_4x2_ring A BOT
XCA1 A BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA2 A BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA3 A BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA4 A BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA5 A BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA6 A BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA7 A BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA8 A BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCD1 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCD2 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCD3 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCD4 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCD5 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCD6 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCD7 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCD8 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCD9 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCD10 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCD11 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCD12 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCD13 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCD14 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCD15 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCD16 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends kit_cf_4x2_ring
