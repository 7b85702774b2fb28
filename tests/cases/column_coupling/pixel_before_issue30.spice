* deliberate test fixture (issue 30): the pfets, MIM caps and phi1/phi1b coupling C of
* build/pex/isfet_pixel.spice as extracted from the layout of commit 60f33be
* (before issue 30's clock shields), 2026-12-17; every other line dropped
X0 a_1513_11221# fg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.7 pd=5.28 as=1.425 ps=10.57 w=5 l=5
X1 a_7480_5066# a_826_5040# vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X2 a_4223_5900# a_826_5040# a_4026_5066# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X5 a_3873_7066# w_9912_10765# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X6 fg out sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X7 a_826_5040# a_826_5040# a_4223_5900# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X8 a_769_5900# a_826_5040# a_7480_5066# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X9 vss vss sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X12 a_2313_11247# a_2313_11247# vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.57 pd=4.57 as=0.57 ps=4.57 w=2 l=8
X14 out a_2313_11247# vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.57 pd=4.57 as=0.57 ps=4.57 w=2 l=8
X15 vss vss sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X19 w_9912_10765# phi1 a_4026_5900# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=1
X21 w_9912_10765# phi1b out vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=1
X22 vss vss sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X25 fg out sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X26 a_3873_7066# w_9912_10765# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X31 fg out sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X32 fg phi1b w_9912_10765# w_9912_10765# sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=1
X33 a_4026_5900# a_826_5040# a_769_5900# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X34 a_4026_5066# a_826_5040# vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X37 a_3873_7066# w_9912_10765# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X40 a_1513_11221# out sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X42 vdd fg a_1513_11221# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.425 pd=10.57 as=0.7 ps=5.28 w=5 l=5
X45 a_3873_7066# w_9912_10765# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X46 a_3873_7066# w_9912_10765# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X49 a_3873_7066# phi1b a_4026_5900# w_9912_10765# sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.75
X54 a_3873_7066# w_9912_10765# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X55 a_1513_11221# out sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X56 vss vss sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X57 fg out sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
C3 phi1b a_1562_7092# 0
C19 phi1 a_1513_11221# 0.9578f
C21 phi1 a_826_5040# 0
C26 phi1 out 0.55729f
C28 phi1 w_9912_10765# 1.78169f
C34 vdd phi1 1.43806f
C40 a_3873_7066# phi1 0.35912f
C44 vref phi1 0
C53 phi1b a_1513_11221# 0
C55 phi1b a_826_5040# 0.00107f
C57 phi1b out 0.07595f
C58 phi1b w_9912_10765# 3.92109f
C66 vdd phi1b 0.84574f
C72 phi1b phi1 0.09437f
C73 a_3873_7066# phi1b 0.09493f
C78 phi1 a_2313_11247# 0.41857f
C85 a_4026_5900# phi1 0.06892f
C92 fg phi1 0.29072f
C110 phi1b a_2313_11247# 0.00623f
C115 a_4026_5900# phi1b 0.95307f
C121 fg phi1b 0.17302f
C139 phi1b vss 0.21483f
C141 phi1 vss 0.78135f
