* deliberate test fixture (issue 30): the pfets, MIM caps and phi1/phi1b coupling C of
* build/pex/isfet_column.spice as extracted from the layout of commit 60f33be
* (before issue 30's clock shields), 2026-12-17; every other line dropped
X0 a_418_8788# out.t14 w_0_19329# w_0_19329# sky130_fd_pr__pfet_g5v0d10v5 ad=4.275 pd=30.57 as=4.275 ps=30.57 w=15 l=20
X2 w_9788_155372# phi1b pix7 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=1
X3 vss vss sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X5 a_3902_122507# a_702_121647# a_645_122507# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X6 a_3749_137673# w_9788_141372# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X9 a_3902_80507# a_702_79647# a_645_80507# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X10 w_9788_71372# phi1b pix1 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=1
X11 a_702_93647# a_702_93647# a_4099_94507# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X12 fg4 pix4 sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X13 selb1 a_753_50289# vdd_dec vdd_dec sky130_fd_pr__pfet_g5v0d10v5 ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84 l=0.5
X14 a_2409_8788# a_9100_47642# a_1983_44409# vdd_buf sky130_fd_pr__pfet_g5v0d10v5 ad=0.57 pd=4.57 as=0.57 ps=4.57 w=2 l=2
X18 selb4 a_653_51154# vdd_dec vdd_dec sky130_fd_pr__pfet_g5v0d10v5 ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84 l=0.5
X19 a_3749_109673# w_9788_113372# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X20 a_3749_137673# w_9788_141372# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X22 a_9272_41101# a_1216_34691# a_5216_41101# vdd_buf sky130_fd_pr__pfet_g5v0d10v5 ad=0.84 pd=6.28 as=0.84 ps=6.28 w=6 l=20
X27 vss vss sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X31 a_2152_8788# out.t4 sky130_fd_pr__cap_mim_m3_1 l=48 w=48
X32 w_9788_169372# phi1b pix8 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=1
X35 a_3902_136507# a_702_135647# a_645_136507# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X41 a_3902_94507# a_702_93647# a_645_94507# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X42 w_9788_85372# phi1b pix2 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=1
X43 a_645_108507# a_702_107647# a_7356_107673# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X44 a_2152_8788# col.t21 w_0_19329# w_0_19329# sky130_fd_pr__pfet_g5v0d10v5 ad=4.275 pd=30.57 as=4.275 ps=30.57 w=15 l=20
X49 w_0_19329# w_0_19329# w_0_19329# w_0_19329# sky130_fd_pr__pfet_g5v0d10v5 ad=4.275 pd=30.57 as=137.36 ps=982.79999 w=15 l=1.5
X50 a_3749_95673# w_9788_99372# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X56 a_2152_8788# col.t18 w_0_19329# w_0_19329# sky130_fd_pr__pfet_g5v0d10v5 ad=4.275 pd=30.57 as=4.275 ps=30.57 w=15 l=20
X57 fg6 phi1b w_9788_141372# w_9788_141372# sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=1
X60 vss vss sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X61 fg2 pix2 sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X64 w_9788_99372# phi1b pix3 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=1
X67 vss vss sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X68 a_11300_46401# a_1073_44383# a_7244_46401# vdd_buf sky130_fd_pr__pfet_g5v0d10v5 ad=0.07 pd=0.78 as=0.07 ps=0.78 w=0.5 l=20
X69 fg7 pix7 sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X70 w_0_19329# w_0_19329# w_0_19329# w_0_19329# sky130_fd_pr__pfet_g5v0d10v5 ad=4.275 pd=30.57 as=0 ps=0 w=15 l=1.5
X71 a_3749_137673# w_9788_141372# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X72 a_7244_46401# a_1073_44383# vdd_buf vdd_buf sky130_fd_pr__pfet_g5v0d10v5 ad=0.07 pd=0.78 as=0.1425 ps=1.57 w=0.5 l=20
X73 a_653_51154# a_753_50289# vdd_dec vdd_dec sky130_fd_pr__pfet_g5v0d10v5 ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84 l=0.5
X78 a_3749_151673# w_9788_155372# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X79 fg7 phi1b w_9788_155372# w_9788_155372# sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=1
X81 a_675_8788# a_9100_47642# w_0_47226# w_0_47226# sky130_fd_pr__pfet_g5v0d10v5 ad=1.14 pd=8.57 as=1.14 ps=8.57 w=4 l=2
X82 a_3749_109673# w_9788_113372# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X83 a_1159_42655# a_1216_34691# a_13328_41101# vdd_buf sky130_fd_pr__pfet_g5v0d10v5 ad=1.71 pd=12.57 as=0.84 ps=6.28 w=6 l=20
X85 a_3749_67673# w_9788_71372# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X88 a_1389_141828# pix6 sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X89 a_13328_37909# a_1216_34691# a_9272_37909# vdd_buf sky130_fd_pr__pfet_g5v0d10v5 ad=0.84 pd=6.28 as=0.84 ps=6.28 w=6 l=20
X91 a_2152_8788# col.t15 w_0_19329# w_0_19329# sky130_fd_pr__pfet_g5v0d10v5 ad=4.275 pd=30.57 as=4.275 ps=30.57 w=15 l=20
X93 vss vss sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X94 vss vss sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X96 selb6 a_753_50289# vdd_dec vdd_dec sky130_fd_pr__pfet_g5v0d10v5 ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84 l=0.5
X98 vss vss sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X100 a_3749_109673# w_9788_113372# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X101 a_1389_99828# pix3 sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X105 vss vss sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X107 col.t5 selb3 pix3 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=20
X108 pix8 a_2189_169854# vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.57 pd=4.57 as=0.57 ps=4.57 w=2 l=8
X114 fg2 pix2 sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X116 col.t7 selb1 pix1 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=20
X117 a_3749_95673# w_9788_99372# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X118 a_7356_163673# a_702_163647# vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X120 w_0_19329# w_0_19329# w_0_19329# w_0_19329# sky130_fd_pr__pfet_g5v0d10v5 ad=4.275 pd=30.57 as=0 ps=0 w=15 l=1.5
X121 vss vss sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X122 a_3749_151673# w_9788_155372# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X123 a_2152_8788# col.t16 w_0_19329# w_0_19329# sky130_fd_pr__pfet_g5v0d10v5 ad=4.275 pd=30.57 as=4.275 ps=30.57 w=15 l=20
X128 a_1073_44383# a_1073_44383# a_11300_46401# vdd_buf sky130_fd_pr__pfet_g5v0d10v5 ad=0.1425 pd=1.57 as=0.07 ps=0.78 w=0.5 l=20
X129 a_3749_95673# phi1b a_3902_94507# w_9788_99372# sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.75
X130 a_3749_67673# w_9788_71372# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X131 fg7 pix7 sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X136 vss vss sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X138 selb5 a_753_50289# vdd_dec vdd_dec sky130_fd_pr__pfet_g5v0d10v5 ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84 l=0.5
X141 fg5 pix5 sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X142 fg2 pix2 sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X143 a_9272_36271# a_1216_34691# a_5216_36271# vdd_buf sky130_fd_pr__pfet_g5v0d10v5 ad=0.84 pd=6.28 as=0.84 ps=6.28 w=6 l=20
X145 a_3749_109673# w_9788_113372# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X148 a_3749_109673# phi1b a_3902_108507# w_9788_113372# sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.75
X149 a_645_150507# a_702_149647# a_7356_149673# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X151 a_645_80507# a_702_79647# a_7356_79673# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X152 a_3749_123673# w_9788_127372# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X155 a_9100_47642# a_9100_47642# a_14962_44409# vdd_buf sky130_fd_pr__pfet_g5v0d10v5 ad=0.57 pd=4.57 as=0.57 ps=4.57 w=2 l=2
X157 a_3749_95673# w_9788_99372# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X158 selb2 a_1007_51154# vdd_dec vdd_dec sky130_fd_pr__pfet_g5v0d10v5 ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84 l=0.5
X159 a_3902_121673# a_702_121647# vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X160 a_5216_37909# a_1216_34691# a_1159_37909# vdd_buf sky130_fd_pr__pfet_g5v0d10v5 ad=0.84 pd=6.28 as=1.71 ps=12.57 w=6 l=20
X161 w_9788_71372# phi1 a_3902_66507# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=1
X162 a_7356_93673# a_702_93647# vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X167 a_1389_113828# pix4 sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X171 vss vss sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X172 a_3749_95673# w_9788_99372# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X174 a_1389_71828# pix1 sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X175 a_3749_123673# phi1b a_3902_122507# w_9788_127372# sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.75
X177 a_645_164507# a_702_163647# a_7356_163673# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X178 a_645_94507# a_702_93647# a_7356_93673# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X179 vss vss sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X180 a_1389_99828# pix3 sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X181 a_13328_41101# a_1216_34691# a_9272_41101# vdd_buf sky130_fd_pr__pfet_g5v0d10v5 ad=0.84 pd=6.28 as=0.84 ps=6.28 w=6 l=20
X182 a_3902_135673# a_702_135647# vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X184 a_1389_155828# pix7 sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X185 a_4099_108507# a_702_107647# a_3902_107673# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X186 a_3902_93673# a_702_93647# vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X187 a_9272_42655# a_1216_34691# a_5216_42655# vdd_buf sky130_fd_pr__pfet_g5v0d10v5 ad=0.84 pd=6.28 as=0.84 ps=6.28 w=6 l=20
X188 vdd_buf a_3947_44383# w_0_19329# vdd_buf sky130_fd_pr__pfet_g5v0d10v5 ad=0.57 pd=4.57 as=0.28 ps=2.28 w=2 l=10
X189 w_9788_85372# phi1 a_3902_80507# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=1
X193 selb2 a_753_50289# vdd_dec vdd_dec sky130_fd_pr__pfet_g5v0d10v5 ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84 l=0.5
X195 a_475_8762# a_3947_44383# vdd_buf vdd_buf sky130_fd_pr__pfet_g5v0d10v5 ad=0.57 pd=4.57 as=0.57 ps=4.57 w=2 l=10
X199 a_3749_67673# w_9788_71372# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X200 a_14962_44409# a_14962_44409# vdd_buf vdd_buf sky130_fd_pr__pfet_g5v0d10v5 ad=0.14963 pd=1.62 as=0.14963 ps=1.62 w=0.525 l=6
X201 selb3 a_653_51154# vdd_dec vdd_dec sky130_fd_pr__pfet_g5v0d10v5 ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84 l=0.5
X203 a_2189_141854# a_2189_141854# vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.57 pd=4.57 as=0.57 ps=4.57 w=2 l=8
X205 col.t3 selb4 pix4 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=20
X206 fg1 phi1b w_9788_71372# w_9788_71372# sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=1
X207 a_3749_123673# w_9788_127372# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X208 a_1159_37909# a_1216_34691# a_13328_36271# vdd_buf sky130_fd_pr__pfet_g5v0d10v5 ad=1.71 pd=12.57 as=0.84 ps=6.28 w=6 l=20
X209 a_2069_51154# a_1007_51154# vdd_dec vdd_dec sky130_fd_pr__pfet_g5v0d10v5 ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84 l=0.5
X211 a_702_121647# a_702_121647# a_4099_122507# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X213 a_3902_149673# a_702_149647# vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X217 w_9788_99372# phi1 a_3902_94507# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=1
X218 selb1 a_1007_51154# vdd_dec vdd_dec sky130_fd_pr__pfet_g5v0d10v5 ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84 l=0.5
X219 fg5 pix5 sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X222 fg8 pix8 sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X224 vdd fg4 a_1389_113828# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.425 pd=10.57 as=0.7 ps=5.28 w=5 l=5
X227 a_3749_95673# w_9788_99372# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X229 a_2189_155854# a_2189_155854# vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.57 pd=4.57 as=0.57 ps=4.57 w=2 l=8
X231 fg2 phi1b w_9788_85372# w_9788_85372# sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=1
X232 a_418_8788# out.t17 w_0_19329# w_0_19329# sky130_fd_pr__pfet_g5v0d10v5 ad=4.275 pd=30.57 as=4.275 ps=30.57 w=15 l=20
X236 a_702_135647# a_702_135647# a_4099_136507# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X238 selb7 a_2069_51154# vdd_dec vdd_dec sky130_fd_pr__pfet_g5v0d10v5 ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84 l=0.5
X246 a_1389_71828# fg1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.7 pd=5.28 as=1.425 ps=10.57 w=5 l=5
X249 vdd fg5 a_1389_127828# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.425 pd=10.57 as=0.7 ps=5.28 w=5 l=5
X250 fg7 pix7 sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X252 w_0_19329# a_3947_44383# vdd_buf vdd_buf sky130_fd_pr__pfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.57 ps=4.57 w=2 l=10
X253 col.t4 selb7 pix7 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=20
X255 a_3749_67673# w_9788_71372# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X256 a_3749_151673# w_9788_155372# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X257 a_1726_44409# a_1216_34691# a_13328_42655# vdd_buf sky130_fd_pr__pfet_g5v0d10v5 ad=1.71 pd=12.57 as=0.84 ps=6.28 w=6 l=20
X259 w_9788_113372# phi1b pix4 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=1
X262 col.t6 selb5 pix5 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=20
X266 a_5216_41101# a_1216_34691# a_1159_41101# vdd_buf sky130_fd_pr__pfet_g5v0d10v5 ad=0.84 pd=6.28 as=1.71 ps=12.57 w=6 l=20
X269 a_3749_67673# w_9788_71372# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X270 a_1007_51154# a2 vdd_dec vdd_dec sky130_fd_pr__pfet_g5v0d10v5 ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84 l=0.5
X272 a_1389_85828# fg2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.7 pd=5.28 as=1.425 ps=10.57 w=5 l=5
X276 vss vss sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X277 a_1389_71828# pix1 sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X278 selb7 a_653_51154# vdd_dec vdd_dec sky130_fd_pr__pfet_g5v0d10v5 ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84 l=0.5
X282 a_1389_127828# pix5 sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X285 fg6 pix6 sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X286 w_9788_127372# phi1b pix5 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=1
X288 selb8 a_653_51154# vdd_dec vdd_dec sky130_fd_pr__pfet_g5v0d10v5 ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84 l=0.5
X289 vdd fg1 a_1389_71828# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.425 pd=10.57 as=0.7 ps=5.28 w=5 l=5
X294 a_1389_141828# fg6 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.7 pd=5.28 as=1.425 ps=10.57 w=5 l=5
X296 selb5 a_2069_51154# vdd_dec vdd_dec sky130_fd_pr__pfet_g5v0d10v5 ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84 l=0.5
X297 a_2152_8788# col.t19 w_0_19329# w_0_19329# sky130_fd_pr__pfet_g5v0d10v5 ad=4.275 pd=30.57 as=4.275 ps=30.57 w=15 l=20
X298 a_702_65647# a_702_65647# a_4099_66507# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X301 a_1389_99828# fg3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.7 pd=5.28 as=1.425 ps=10.57 w=5 l=5
X302 selb6 a_2069_51154# vdd_dec vdd_dec sky130_fd_pr__pfet_g5v0d10v5 ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84 l=0.5
X307 fg3 phi1b w_9788_99372# w_9788_99372# sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=1
X308 a_3749_151673# w_9788_155372# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X312 a_3749_165673# phi1b a_3902_164507# w_9788_169372# sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.75
X313 a_418_8788# out.t15 w_0_19329# w_0_19329# sky130_fd_pr__pfet_g5v0d10v5 ad=4.275 pd=30.57 as=4.275 ps=30.57 w=15 l=20
X314 vss vss sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X315 a_3902_108507# a_702_107647# a_645_108507# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X316 vdd fg2 a_1389_85828# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.425 pd=10.57 as=0.7 ps=5.28 w=5 l=5
X317 a_1389_155828# fg7 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.7 pd=5.28 as=1.425 ps=10.57 w=5 l=5
X320 a_3749_151673# w_9788_155372# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X321 a_299_51154# a_399_50289# vdd_dec vdd_dec sky130_fd_pr__pfet_g5v0d10v5 ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84 l=0.5
X322 a_3902_66507# a_702_65647# a_645_66507# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X323 a_3749_67673# w_9788_71372# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X327 w_9788_141372# phi1 a_3902_136507# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=1
X328 a_13328_36271# a_1216_34691# a_9272_36271# vdd_buf sky130_fd_pr__pfet_g5v0d10v5 ad=0.84 pd=6.28 as=0.84 ps=6.28 w=6 l=20
X329 fg2 pix2 sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X334 fg4 phi1b w_9788_113372# w_9788_113372# sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=1
X336 vss vss sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X340 a_3749_67673# phi1b a_3902_66507# w_9788_71372# sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.75
X341 vdd fg3 a_1389_99828# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.425 pd=10.57 as=0.7 ps=5.28 w=5 l=5
X342 fg5 pix5 sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X346 a_9272_39463# a_1216_34691# a_5216_39463# vdd_buf sky130_fd_pr__pfet_g5v0d10v5 ad=0.84 pd=6.28 as=0.84 ps=6.28 w=6 l=20
X348 a_1389_169828# fg8 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.7 pd=5.28 as=1.425 ps=10.57 w=5 l=5
X351 a_3749_123673# w_9788_127372# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X352 a_4099_164507# a_702_163647# a_3902_163673# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X353 a_4099_94507# a_702_93647# a_3902_93673# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X356 w_9788_155372# phi1 a_3902_150507# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=1
X358 selb4 a_1007_51154# vdd_dec vdd_dec sky130_fd_pr__pfet_g5v0d10v5 ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84 l=0.5
X359 col.t2 selb2 pix2 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=20
X360 selb3 a_1007_51154# vdd_dec vdd_dec sky130_fd_pr__pfet_g5v0d10v5 ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84 l=0.5
X361 vss vss sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X366 fg5 phi1b w_9788_127372# w_9788_127372# sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=1
X367 a_1726_44409# out.t3 sky130_fd_pr__cap_mim_m3_1 l=48 w=48
X369 col.t0 selb8 pix8 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=20
X373 w_0_19329# w_0_19329# w_0_19329# w_0_19329# sky130_fd_pr__pfet_g5v0d10v5 ad=4.275 pd=30.57 as=0 ps=0 w=15 l=1.5
X374 a_3749_81673# phi1b a_3902_80507# w_9788_85372# sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.75
X376 a_399_50289# a0 vdd_dec vdd_dec sky130_fd_pr__pfet_g5v0d10v5 ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84 l=0.5
X378 a_13328_42655# a_1216_34691# a_9272_42655# vdd_buf sky130_fd_pr__pfet_g5v0d10v5 ad=0.84 pd=6.28 as=0.84 ps=6.28 w=6 l=20
X379 a_3749_151673# w_9788_155372# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X382 a_2409_8788# out.t0 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X384 a_2152_8788# col.t17 w_0_19329# w_0_19329# sky130_fd_pr__pfet_g5v0d10v5 ad=4.275 pd=30.57 as=4.275 ps=30.57 w=15 l=20
X386 a_7356_121673# a_702_121647# vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X387 fg4 pix4 sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X389 w_9788_169372# phi1 a_3902_164507# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=1
X394 vss vss sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X396 a_418_8788# out.t18 w_0_19329# w_0_19329# sky130_fd_pr__pfet_g5v0d10v5 ad=4.275 pd=30.57 as=4.275 ps=30.57 w=15 l=20
X397 fg3 pix3 sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X398 a_3749_81673# w_9788_85372# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X400 pix6 a_2189_141854# vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.57 pd=4.57 as=0.57 ps=4.57 w=2 l=8
X401 vss vss sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X403 fg8 pix8 sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X404 vss vss sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X405 vss vss sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X407 a_3749_123673# w_9788_127372# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X409 selb5 a_399_50289# vdd_dec vdd_dec sky130_fd_pr__pfet_g5v0d10v5 ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84 l=0.5
X411 a_7356_135673# a_702_135647# vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X414 a_3749_165673# w_9788_169372# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X415 a_1159_41101# a_1216_34691# a_13328_39463# vdd_buf sky130_fd_pr__pfet_g5v0d10v5 ad=1.71 pd=12.57 as=0.84 ps=6.28 w=6 l=20
X417 a_5216_36271# a_1216_34691# a_1159_36271# vdd_buf sky130_fd_pr__pfet_g5v0d10v5 ad=0.84 pd=6.28 as=1.71 ps=12.57 w=6 l=20
X420 a_3749_123673# w_9788_127372# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X423 w_0_19329# w_0_19329# w_0_19329# w_0_19329# sky130_fd_pr__pfet_g5v0d10v5 ad=4.275 pd=30.57 as=0 ps=0 w=15 l=1.5
X426 pix7 a_2189_155854# vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.57 pd=4.57 as=0.57 ps=4.57 w=2 l=8
X428 vss vss sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X429 a_1389_155828# pix7 sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X430 w_0_19329# w_0_19329# w_0_19329# w_0_19329# sky130_fd_pr__pfet_g5v0d10v5 ad=4.275 pd=30.57 as=0 ps=0 w=15 l=1.5
X431 a_418_8788# out.t19 w_0_19329# w_0_19329# sky130_fd_pr__pfet_g5v0d10v5 ad=4.275 pd=30.57 as=4.275 ps=30.57 w=15 l=20
X433 a_7356_149673# a_702_149647# vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X435 selb8 a_2069_51154# vdd_dec vdd_dec sky130_fd_pr__pfet_g5v0d10v5 ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84 l=0.5
X437 a_3749_81673# w_9788_85372# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X442 a_3902_150507# a_702_149647# a_645_150507# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X444 fg3 pix3 sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X447 a_645_122507# a_702_121647# a_7356_121673# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X448 fg1 pix1 sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X450 a_9272_34717# a_1216_34691# a_5216_34717# vdd_buf sky130_fd_pr__pfet_g5v0d10v5 ad=0.84 pd=6.28 as=0.84 ps=6.28 w=6 l=20
X451 selb4 a_299_51154# vdd_dec vdd_dec sky130_fd_pr__pfet_g5v0d10v5 ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84 l=0.5
X452 a_5216_42655# a_1216_34691# a_1159_42655# vdd_buf sky130_fd_pr__pfet_g5v0d10v5 ad=0.84 pd=6.28 as=1.71 ps=12.57 w=6 l=20
X453 selb2 a_299_51154# vdd_dec vdd_dec sky130_fd_pr__pfet_g5v0d10v5 ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84 l=0.5
X454 fg6 pix6 sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X455 vss vss sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X456 a_3749_165673# w_9788_169372# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X457 a_3947_44383# a_3947_44383# vdd_buf vdd_buf sky130_fd_pr__pfet_g5v0d10v5 ad=0.57 pd=4.57 as=0.57 ps=4.57 w=2 l=10
X458 a_7356_65673# a_702_65647# vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X460 a_3749_123673# w_9788_127372# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X461 a_418_8788# out.t16 w_0_19329# w_0_19329# sky130_fd_pr__pfet_g5v0d10v5 ad=4.275 pd=30.57 as=4.275 ps=30.57 w=15 l=20
X462 a_9573_10245# a_3947_44383# vdd_buf vdd_buf sky130_fd_pr__pfet_g5v0d10v5 ad=0.57 pd=4.57 as=0.57 ps=4.57 w=2 l=10
X464 fg8 pix8 sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X467 a_2189_99854# a_2189_99854# vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.57 pd=4.57 as=0.57 ps=4.57 w=2 l=8
X469 w_0_19329# w_0_19329# w_0_19329# w_0_19329# sky130_fd_pr__pfet_g5v0d10v5 ad=4.275 pd=30.57 as=0 ps=0 w=15 l=1.5
X470 a_3902_164507# a_702_163647# a_645_164507# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X474 a_418_8788# out.t13 w_0_19329# w_0_19329# sky130_fd_pr__pfet_g5v0d10v5 ad=4.275 pd=30.57 as=4.275 ps=30.57 w=15 l=20
X475 a_645_136507# a_702_135647# a_7356_135673# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X476 vss vss sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X477 a_645_66507# a_702_65647# a_7356_65673# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X478 a_3902_107673# a_702_107647# vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X480 pix1 a_2189_71854# vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.57 pd=4.57 as=0.57 ps=4.57 w=2 l=8
X481 a_3902_65673# a_702_65647# vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X482 a_7356_79673# a_702_79647# vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X483 vss vss sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X484 fg3 pix3 sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X485 vss vss sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X487 vss vss sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X489 fg8 phi1b w_9788_169372# w_9788_169372# sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=1
X494 w_0_47226# a_1073_44383# a_1016_44409# vdd_buf sky130_fd_pr__pfet_g5v0d10v5 ad=0.7 pd=5.28 as=1.425 ps=10.57 w=5 l=1
X495 a_2189_113854# a_2189_113854# vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.57 pd=4.57 as=0.57 ps=4.57 w=2 l=8
X498 a_3749_137673# w_9788_141372# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X499 a_1389_169828# pix8 sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X503 col.t1 selb6 pix6 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=20
X504 pix2 a_2189_85854# vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.57 pd=4.57 as=0.57 ps=4.57 w=2 l=8
X505 a_3902_79673# a_702_79647# vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X506 fg1 pix1 sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X508 a_1389_127828# pix5 sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X509 a_3749_81673# w_9788_85372# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X510 selb1 a_399_50289# vdd_dec vdd_dec sky130_fd_pr__pfet_g5v0d10v5 ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84 l=0.5
X513 a_1159_36271# a_1216_34691# a_13328_34717# vdd_buf sky130_fd_pr__pfet_g5v0d10v5 ad=1.71 pd=12.57 as=0.84 ps=6.28 w=6 l=20
X519 a_13328_39463# a_1216_34691# a_9272_39463# vdd_buf sky130_fd_pr__pfet_g5v0d10v5 ad=0.84 pd=6.28 as=0.84 ps=6.28 w=6 l=20
X520 a_1389_85828# pix2 sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X521 a_2189_127854# a_2189_127854# vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.57 pd=4.57 as=0.57 ps=4.57 w=2 l=8
X522 vss vss sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X527 a_11300_45863# a_1216_34691# a_7244_45863# vdd_buf sky130_fd_pr__pfet_g5v0d10v5 ad=0.07 pd=0.78 as=0.07 ps=0.78 w=0.5 l=20
X530 fg6 pix6 sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X533 a_702_107647# a_702_107647# a_4099_108507# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X536 selb7 a_399_50289# vdd_dec vdd_dec sky130_fd_pr__pfet_g5v0d10v5 ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84 l=0.5
X539 a_7244_45863# a_1216_34691# vdd_buf vdd_buf sky130_fd_pr__pfet_g5v0d10v5 ad=0.07 pd=0.78 as=0.1425 ps=1.57 w=0.5 l=20
X546 fg1 pix1 sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X547 a_3749_137673# w_9788_141372# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X548 fg4 pix4 sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X552 a_3749_109673# w_9788_113372# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X554 a_3749_81673# w_9788_85372# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X562 vss vss sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X565 a_3749_81673# w_9788_85372# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X567 a_1389_113828# fg4 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.7 pd=5.28 as=1.425 ps=10.57 w=5 l=5
X572 a_1983_44409# a_1073_44383# a_1726_44409# vdd_buf sky130_fd_pr__pfet_g5v0d10v5 ad=0.7 pd=5.28 as=1.425 ps=10.57 w=5 l=1
X574 fg8 pix8 sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X575 a_1389_141828# pix6 sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X576 out.t6 a_1983_44409# vdd_buf vdd_buf sky130_fd_pr__pfet_g5v0d10v5 ad=1.197 pd=8.97 as=1.197 ps=8.97 w=4.2 l=6
X581 selb6 a_299_51154# vdd_dec vdd_dec sky130_fd_pr__pfet_g5v0d10v5 ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84 l=0.5
X582 a_3749_165673# w_9788_169372# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X585 a_1216_34691# a_1216_34691# a_11300_45863# vdd_buf sky130_fd_pr__pfet_g5v0d10v5 ad=0.1425 pd=1.57 as=0.07 ps=0.78 w=0.5 l=20
X588 a_5216_39463# a_1216_34691# vdd_buf vdd_buf sky130_fd_pr__pfet_g5v0d10v5 ad=0.84 pd=6.28 as=1.71 ps=12.57 w=6 l=20
X590 a_3749_137673# phi1b a_3902_136507# w_9788_141372# sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.75
X591 a_1016_44409# a_1073_44383# w_0_47226# vdd_buf sky130_fd_pr__pfet_g5v0d10v5 ad=1.425 pd=10.57 as=0.7 ps=5.28 w=5 l=1
X596 a_1389_127828# fg5 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.7 pd=5.28 as=1.425 ps=10.57 w=5 l=5
X598 a_1726_44409# a_1073_44383# a_1983_44409# vdd_buf sky130_fd_pr__pfet_g5v0d10v5 ad=1.425 pd=10.57 as=0.7 ps=5.28 w=5 l=1
X599 a_4099_122507# a_702_121647# a_3902_121673# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X603 w_9788_113372# phi1 a_3902_108507# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=1
X604 vss vss sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X605 a_1389_85828# pix2 sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X606 a_2152_8788# col.t20 w_0_19329# w_0_19329# sky130_fd_pr__pfet_g5v0d10v5 ad=4.275 pd=30.57 as=4.275 ps=30.57 w=15 l=20
X607 a_2189_71854# a_2189_71854# vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.57 pd=4.57 as=0.57 ps=4.57 w=2 l=8
X608 fg4 pix4 sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X609 vss vss sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X610 fg7 pix7 sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X613 a_13328_34717# a_1216_34691# a_9272_34717# vdd_buf sky130_fd_pr__pfet_g5v0d10v5 ad=0.84 pd=6.28 as=0.84 ps=6.28 w=6 l=20
X614 a_3749_151673# phi1b a_3902_150507# w_9788_155372# sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.75
X615 a_3749_81673# w_9788_85372# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X618 a_3902_163673# a_702_163647# vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X620 a_4099_136507# a_702_135647# a_3902_135673# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X621 a_4099_66507# a_702_65647# a_3902_65673# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X622 a_3749_109673# w_9788_113372# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X625 w_9788_127372# phi1 a_3902_122507# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=1
X626 a_9272_37909# a_1216_34691# a_5216_37909# vdd_buf sky130_fd_pr__pfet_g5v0d10v5 ad=0.84 pd=6.28 as=0.84 ps=6.28 w=6 l=20
X627 a_2189_85854# a_2189_85854# vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.57 pd=4.57 as=0.57 ps=4.57 w=2 l=8
X628 a_3749_165673# w_9788_169372# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X629 selb3 a_399_50289# vdd_dec vdd_dec sky130_fd_pr__pfet_g5v0d10v5 ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84 l=0.5
X632 fg6 pix6 sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X634 a_2189_169854# a_2189_169854# vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.57 pd=4.57 as=0.57 ps=4.57 w=2 l=8
X636 pix3 a_2189_99854# vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.57 pd=4.57 as=0.57 ps=4.57 w=2 l=8
X637 a_3749_165673# w_9788_169372# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X638 a_702_149647# a_702_149647# a_4099_150507# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X642 fg3 pix3 sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X643 a_753_50289# a1 vdd_dec vdd_dec sky130_fd_pr__pfet_g5v0d10v5 ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84 l=0.5
X644 a_4099_150507# a_702_149647# a_3902_149673# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X645 a_4099_80507# a_702_79647# a_3902_79673# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X647 a_2152_8788# col.t14 w_0_19329# w_0_19329# sky130_fd_pr__pfet_g5v0d10v5 ad=4.275 pd=30.57 as=4.275 ps=30.57 w=15 l=20
X651 vdd fg6 a_1389_141828# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.425 pd=10.57 as=0.7 ps=5.28 w=5 l=5
X657 a_418_8788# out.t20 w_0_19329# w_0_19329# sky130_fd_pr__pfet_g5v0d10v5 ad=4.275 pd=30.57 as=4.275 ps=30.57 w=15 l=20
X660 pix4 a_2189_113854# vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.57 pd=4.57 as=0.57 ps=4.57 w=2 l=8
X662 a_1389_113828# pix4 sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X663 a_3749_137673# w_9788_141372# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X664 a_702_163647# a_702_163647# a_4099_164507# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X667 a_1983_44409# out.t5 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X668 a_7356_107673# a_702_107647# vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X672 vdd fg7 a_1389_155828# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.425 pd=10.57 as=0.7 ps=5.28 w=5 l=5
X676 a_1016_44409# a_1216_34691# a_13328_37909# vdd_buf sky130_fd_pr__pfet_g5v0d10v5 ad=1.71 pd=12.57 as=0.84 ps=6.28 w=6 l=20
X678 w_9788_141372# phi1b pix6 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=1
X681 a_3749_165673# w_9788_169372# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X682 a_5216_34717# a_1216_34691# vdd_buf vdd_buf sky130_fd_pr__pfet_g5v0d10v5 ad=0.84 pd=6.28 as=1.71 ps=12.57 w=6 l=20
X683 pix5 a_2189_127854# vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.57 pd=4.57 as=0.57 ps=4.57 w=2 l=8
X685 fg5 pix5 sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X686 vss vss sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X689 a_702_79647# a_702_79647# a_4099_80507# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=16
X693 w_0_19329# w_0_19329# w_0_19329# w_0_19329# sky130_fd_pr__pfet_g5v0d10v5 ad=4.275 pd=30.57 as=0 ps=0 w=15 l=1.5
X694 vss vss sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X695 vdd fg8 a_1389_169828# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.425 pd=10.57 as=0.7 ps=5.28 w=5 l=5
X696 a_3749_95673# w_9788_99372# sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X697 selb8 a_299_51154# vdd_dec vdd_dec sky130_fd_pr__pfet_g5v0d10v5 ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84 l=0.5
X699 fg1 pix1 sky130_fd_pr__cap_mim_m3_1 l=5.815 w=5.815
X700 a_1389_169828# pix8 sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
C19 phi1 a_4099_122507# 0.08005f
C35 phi1 a_702_121647# 0.8231f
C38 a_645_122507# phi1 0.08852f
C43 phi1 a_1438_123699# 1.22802f
C44 phi1b fg6 0.51448f
C47 phi1 a_3902_122507# 0.26228f
C49 phi1 a_3749_123673# 0.51199f
C50 pix5 phi1 0.60241f
C56 phi1 a_1389_127828# 1.05133f
C62 phi1 a_2189_127854# 0.41896f
C78 phi1 a_4099_136507# 0.08005f
C93 phi1b phi1 54.8425f
C99 a_645_136507# phi1 0.08852f
C103 a_702_135647# phi1 0.8231f
C107 phi1b fg8 0.5095f
C108 phi1 a_1438_137699# 1.22802f
C118 a_3902_136507# phi1 0.26228f
C119 phi1 a_3749_137673# 0.51199f
C131 phi1 pix6 0.62995f
C139 a_1389_141828# phi1 1.05133f
C141 phi1 a_2189_141854# 0.41896f
C161 phi1 a_645_150507# 0.08852f
C171 phi1 a_4099_150507# 0.08005f
C179 a_702_149647# phi1 0.8231f
C195 a_1438_151699# phi1 1.22802f
C204 phi1 a_3902_150507# 0.26228f
C205 phi1 a_3749_151673# 0.51199f
C221 phi1 pix7 0.60238f
C231 a_1389_155828# phi1 1.05133f
C240 a_2189_155854# phi1 0.41896f
C283 phi1 a_4099_164507# 0.08005f
C294 a_645_164507# phi1 0.08852f
C295 a_702_163647# phi1 0.8231f
C300 a_1438_165699# phi1 1.22802f
C303 a_3902_164507# phi1 0.26228f
C310 a_3749_165673# phi1 0.51194f
C326 phi1 pix8 0.60212f
C339 a_1389_169828# phi1 1.05133f
C352 phi1 a_2189_169854# 0.41896f
C359 w_9788_71372# phi1 5.28878f
C361 w_9788_99372# phi1 5.28966f
C363 w_9788_85372# phi1 5.28934f
C403 w_9788_113372# phi1 5.28966f
C410 phi1 w_9788_127372# 5.28966f
C421 w_9788_141372# phi1 5.28966f
C426 w_9788_169372# phi1 5.28966f
C429 phi1 w_9788_155372# 5.28966f
C500 phi1 fg2 0.88045f
C505 phi1b vdd 8.72108f
C511 fg4 phi1 0.88045f
C544 phi1 vref 0.00128f
C632 phi1 fg3 0.88045f
C654 phi1b selb8 0
C656 phi1b selb7 0
C719 phi1b a_4099_66507# 0.09999f
C740 phi1b a_645_66507# 0.11001f
C741 phi1b a_702_65647# 0.01266f
C744 phi1b fg1 0.42952f
C753 phi1b a_1438_67699# 0.03141f
C758 phi1b a_3902_66507# 0.94705f
C764 phi1b a_3749_67673# 0.34628f
C784 phi1b pix1 7.22107f
C807 phi1b fg5 0.51446f
C834 phi1b a_1389_71828# 0.01621f
C837 phi1b a_2189_71854# 0.00622f
C860 phi1b a_4099_80507# 0.09999f
C864 phi1b a_645_80507# 0.11001f
C884 phi1b a_702_79647# 0.01266f
C889 phi1b a_1438_81699# 0.03141f
C891 phi1b a_3902_80507# 0.94705f
C894 phi1b a_3749_81673# 0.34628f
C897 phi1 fg6 0.88045f
C906 phi1b ibias_pix 0.14299f
C917 phi1b pix2 3.62658f
C930 phi1b a_1389_85828# 0.01621f
C952 phi1b a_2189_85854# 0.00622f
C965 phi1b a_4099_94507# 0.09999f
C970 fg8 phi1 0.87547f
C973 phi1b a_645_94507# 0.11001f
C975 phi1b a_702_93647# 0.01266f
C976 phi1b a_1438_95699# 0.03141f
C990 phi1b a_3902_94507# 0.94705f
C997 phi1b fg7 0.51448f
C1002 phi1b a_3749_95673# 0.34628f
C1012 phi1b pix3 2.54072f
C1016 phi1b a_1389_99828# 0.01621f
C1018 phi1b a_2189_99854# 0.00622f
C1063 phi1b a_4099_108507# 0.09999f
C1073 phi1b a_702_107647# 0.01266f
C1074 phi1b a_645_108507# 0.11001f
C1081 phi1b a_1438_109699# 0.03141f
C1084 phi1b a_3902_108507# 0.94705f
C1102 phi1b a_3749_109673# 0.34628f
C1107 phi1b pix4 1.96889f
C1168 phi1b a_1389_113828# 0.01621f
C1173 phi1b a_2189_113854# 0.00622f
C1257 phi1b a_4099_122507# 0.09999f
C1284 phi1b a_702_121647# 0.01266f
C1286 phi1b a_645_122507# 0.11001f
C1290 phi1b a_1438_123699# 0.03141f
C1295 phi1b a_3902_122507# 0.94705f
C1297 phi1b pix5 1.61651f
C1299 phi1b a_3749_123673# 0.34628f
C1308 phi1b a_1389_127828# 0.01621f
C1319 phi1b a_2189_127854# 0.00622f
C1348 phi1b a_4099_136507# 0.09999f
C1388 phi1b a_645_136507# 0.11001f
C1397 phi1b a_702_135647# 0.01266f
C1408 phi1b a_1438_137699# 0.03141f
C1419 phi1b a_3902_136507# 0.94705f
C1422 phi1b a_3749_137673# 0.34628f
C1429 phi1b pix6 1.39767f
C1437 phi1b a_1389_141828# 0.01621f
C1439 phi1b a_2189_141854# 0.00622f
C1442 vdd phi1 15.2883f
C1473 phi1b a_645_150507# 0.11001f
C1482 phi1b a_4099_150507# 0.09999f
C1488 phi1b a_702_149647# 0.01266f
C1503 phi1b a_1438_151699# 0.03141f
C1511 phi1b a_3902_150507# 0.94705f
C1514 phi1b a_3749_151673# 0.34628f
C1522 phi1b pix7 1.20428f
C1531 phi1b a_1389_155828# 0.01621f
C1546 phi1b a_2189_155854# 0.00622f
C1597 phi1 selb8 0
C1598 selb7 phi1 0
C1603 phi1b a_4099_164507# 0.09999f
C1619 phi1b a_645_164507# 0.11001f
C1621 phi1b a_702_163647# 0.01266f
C1625 phi1b a_1438_165699# 0.03141f
C1631 phi1b a_3902_164507# 0.94705f
C1634 phi1b a_3749_165673# 0.34622f
C1666 phi1b pix8 1.07307f
C1681 phi1b a_1389_169828# 0.01621f
C1682 phi1 a_4099_66507# 0.08005f
C1694 phi1b a_2189_169854# 0.00622f
C1706 phi1b w_9788_71372# 6.19393f
C1709 phi1 a_645_66507# 0.08852f
C1713 a_702_65647# phi1 0.8231f
C1718 phi1 fg1 0.88045f
C1720 phi1b w_9788_99372# 6.85724f
C1723 phi1b w_9788_85372# 6.64297f
C1729 phi1 a_1438_67699# 1.22802f
C1732 a_3902_66507# phi1 0.26228f
C1739 a_3749_67673# phi1 0.51199f
C1756 pix1 phi1 0.60364f
C1762 phi1b w_9788_113372# 6.97119f
C1772 phi1b w_9788_127372# 7.01773f
C1777 phi1b w_9788_141372# 7.01773f
C1779 fg5 phi1 0.88045f
C1781 phi1b w_9788_155372# 7.01773f
C1782 phi1b w_9788_169372# 7.01773f
C1799 a_1389_71828# phi1 1.05133f
C1800 a_2189_71854# phi1 0.41896f
C1826 phi1 a_4099_80507# 0.08005f
C1830 phi1 a_645_80507# 0.08852f
C1846 phi1 a_702_79647# 0.8231f
C1850 a_1438_81699# phi1 1.22802f
C1856 phi1 a_3902_80507# 0.26228f
C1860 a_3749_81673# phi1 0.51199f
C1878 phi1 ibias_pix 1.97592f
C1880 phi1b fg2 0.4498f
C1904 phi1 pix2 0.6032f
C1907 phi1b fg4 0.48816f
C1924 phi1 a_1389_85828# 1.05133f
C1965 a_2189_85854# phi1 0.41896f
C1979 a_4099_94507# phi1 0.08005f
C1989 phi1 a_645_94507# 0.08852f
C1998 a_702_93647# phi1 0.8231f
C1999 a_1438_95699# phi1 1.22802f
C2016 phi1 a_3902_94507# 0.26228f
C2032 fg7 phi1 0.88045f
C2043 a_3749_95673# phi1 0.51199f
C2046 pix3 phi1 0.60247f
C2048 phi1 a_1389_99828# 1.05133f
C2051 a_2189_99854# phi1 0.41896f
C2069 phi1b fg3 0.46945f
C2132 a_4099_108507# phi1 0.08005f
C2142 phi1 a_702_107647# 0.8231f
C2144 phi1 a_645_108507# 0.08852f
C2151 a_1438_109699# phi1 1.22802f
C2158 phi1 a_3902_108507# 0.26228f
C2176 phi1 a_3749_109673# 0.51199f
C2178 phi1 pix4 0.60241f
C2240 phi1 a_1389_113828# 1.05133f
C2245 a_2189_113854# phi1 0.41896f
C2284 phi1b vss 22.177f
C2286 phi1 vss 34.5223f
