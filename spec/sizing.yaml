# Written by `python -m axtrode.sizing` from docs/sizing.md's hand analysis. Do not edit.
pixel:
  isfet_w: 10.0
  isfet_l: 5.0
  isfet_ad: 1.4
  isfet_as: 2.85
  isfet_pd: 10.56
  isfet_ps: 21.14
  guard_w: 20.0
  guard_w6: 19.76
  guard_l: 10.0
  guard_units: 2
  guard_load_w: 1.0
  guard_load_l: 16.0
  guard_load_series: 3
  unit_current_nA: 25.0
  mirror_w: 2.0
  mirror_l: 11.0
  mirror_ad: 0.57
  mirror_as: 0.57
  mirror_pd: 4.57
  mirror_ps: 4.57
  bias_m: 4
  load_m: 4
  tail_m: 1
  guard_tail_m: 6
  amp_tail_m: 1
  cs_y_units: 3
  amp_ma3_w: 1.0
  amp_ma3_l: 8.0
  amp_ma4_w: 0.85
  amp_ma4_l: 8.0
  amp_ma5_w: 0.42
  amp_ma5_l: 15.0
  amp_ma5_series: 2
  ota_in_w: 4.0
  ota_in_l: 4.0
  ota_in_ad: 1.14
  ota_in_as: 1.14
  ota_in_pd: 9.14
  ota_in_ps: 9.14
  ota_ld_w: 2.0
  ota_ld_l: 8.0
  ota_ld_ad: 0.57
  ota_ld_as: 0.57
  ota_ld_pd: 4.57
  ota_ld_ps: 4.57
  sw_w: 0.42
  sw_l: 1.0
  sw_ad: 0.1197
  sw_as: 0.1197
  sw_pd: 1.41
  sw_ps: 1.41
  ms4_l: 0.75
  ms4_ad: 0.1197
  ms4_as: 0.1197
  ms4_pd: 1.41
  ms4_ps: 1.41
  qcomp_w: 0.42
  qcomp_l: 0.5
  qcomp_ad: 0.1197
  qcomp_as: 0.1197
  qcomp_pd: 1.41
  qcomp_ps: 1.41
  cf_unit_side: 5.815
  cf_units: 4
  cf_fF: 284.65
  cc_unit_side: 9.85
  cc_units: 3
  cc_fF: 600.0
  cs_unit_side: 15.66
  cs_units: 6
  cs_fF: 2999.473
  cf_lines: 'XCf_1 fg out sky130_fd_pr__cap_mim_m3_1 w=5.815 l=5.815

    XCf_2 fg out sky130_fd_pr__cap_mim_m3_1 w=5.815 l=5.815

    XCf_3 fg out sky130_fd_pr__cap_mim_m3_1 w=5.815 l=5.815

    XCf_4 fg out sky130_fd_pr__cap_mim_m3_1 w=5.815 l=5.815'
  cc_lines: 'XCc_1 d out sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

    XCc_2 d out sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

    XCc_3 d out sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85'
  cs_lines: 'XCs_1 vxg mid sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

    XCs_2 vxg mid sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

    XCs_3 vxg mid sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

    XCs_4 vxg y sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

    XCs_5 vxg y sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

    XCs_6 vxg y sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66'
  guard_lines: 'XMG5 o2 fg gt vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=5.7 as=5.7
    pd=41.14 ps=41.14

    XMG6 vx vxg gt vss sky130_fd_pr__nfet_g5v0d10v5 w=19.76 l=10 ad=5.6316 as=5.6316
    pd=40.66 ps=40.66

    XMGLa1 la1 o2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.285 as=0.285
    pd=2.57 ps=2.57

    XMGLa2 la2 o2 la1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.285 as=0.285
    pd=2.57 ps=2.57

    XMGLa3 o2 o2 la2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.285 as=0.285 pd=2.57
    ps=2.57

    XMGLb1 lb1 o2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.285 as=0.285
    pd=2.57 ps=2.57

    XMGLb2 lb2 o2 lb1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.285 as=0.285
    pd=2.57 ps=2.57

    XMGLb3 vx o2 lb2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.285 as=0.285 pd=2.57
    ps=2.57'
  amp_lines: 'XMA1 a mid ta vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.57 as=0.57
    pd=4.57 ps=4.57

    XMA2 y vxg ta vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.57 as=0.57 pd=4.57
    ps=4.57

    XMA3 a a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.285 as=0.285 pd=2.57
    ps=2.57

    XMA4 y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.85 l=8 ad=0.2423 as=0.2422 pd=2.27
    ps=2.27

    XMA51 y1 y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=15 ad=0.1197 as=0.1197
    pd=1.41 ps=1.41

    XMA52 y y y1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=15 ad=0.1197 as=0.1197
    pd=1.41 ps=1.41'
  cp_fF: 358.595
  cp_fringe_fF: 436.895
  gain_design: 1.25977
  plate_side: 54.0
  vref_below_vdd_V: 1.0
  ibias_nA: 100.0
buffer:
  bias_n_w: 2.0
  bias_n_l: 10.0
  bias_p_w: 2.0
  bias_p_l: 10.0
  top_w: 2.0
  top_l: 20.0
  bot_w: 5.0
  bot_l: 16.0
  vcp_w: 0.5
  vcp_l: 20.0
  vcn_w: 0.42
  vcn_l: 20.0
  casp_w: 10.0
  casp_l: 1.0
  casn_w: 30.0
  casn_l: 1.0
  fsp_w: 8.0
  fsp_l: 4.0
  abp_w: 4.0
  abp_l: 4.0
  abn_w: 2.0
  abn_l: 2.0
  outp_w: 4.2
  outp_l: 6.0
  outn_w: 8.0
  outn_l: 2.0
  cm_w: 10.0
  cm_l: 10.0
  topd_w: 0.5
  ibias_nA: 50.0
  pd1_w: 0.525
  pd1_l: 6.0
  nd1_w: 1.0
  nd1_l: 2.0
  pd2_w: 4.0
  pd2_l: 4.0
  nd2_w: 2.0
  nd2_l: 2.0
  top_m: 3
  pair_n_m: 6
  pair_p_m: 8
  pair_p_w: 15.0
  pair_p_l: 20.0
  pair_n_w: 15.0
  pair_n_l: 10.0
  cc_w: 48.0
  cc_l: 48.0
column:
  sw_w: 0.42
  sw_l: 20.0
  logic_l: 0.5
  inv_n_w: 0.42
  inv_p_w: 0.84
  nand_n_w: 0.84
  nand_p_w: 0.84
  rows: 8
frontend:
  iso_w: 0.42
  iso_l: 20.0
  iso_ad: 0.1197
  iso_as: 0.1197
  iso_pd: 1.41
  iso_ps: 1.41
  iso_r_min_MOhm: 0.676
  iso_r_max_MOhm: 2.267
