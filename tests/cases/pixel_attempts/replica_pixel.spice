* test input: the isfet_pixel netlist of revision b58dfc1 (the replica design), rendered
* isfet_pixel: capacitive-feedback floating-gate ISFET pixel (Hu & Georgiou, Fig. 3), SKY130.
* Sizes come from spec/sizing.yaml (section `pixel`); rendered by axtrode.netlist.render().
* Pins: vdd vss; vref = OTA reference (ISFET drain level); ibias = 100 nA reference current in;
*       phi1/phi1b = reset clock and complement (reset while phi1 high); fg = floating gate
*       (the met5 plate / electrolyte Cp attaches here, outside the cell); out = pixel output.
.subckt isfet_pixel vdd vss vref ibias phi1 phi1b fg out
* ---- ISFET: source and bulk at vdd, gate = floating node, drain held at vref by the OTA
XMP0 d fg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=1.4 as=2.85 pd=10.56 ps=21.14
* ---- bias: nfet mirror of unit devices (one unit = 10 nA)
XMNB ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.285 as=0.285 pd=2.57 ps=2.57 m=10 mult=10
XMN0 d ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.285 as=0.285 pd=2.57 ps=2.57 m=10 mult=10
XMNT tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.285 as=0.285 pd=2.57 ps=2.57 m=2 mult=2
XMNR vx ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.285 as=0.285 pd=2.57 ps=2.57 m=10 mult=10
* ---- OTA (5-transistor, nfet pair): ISFET drain on the non-inverting input so the loop is negative
*      (fg up -> ISFET current down -> d down -> out down -> fg down)
XM1 o1 d tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.14 as=1.14 pd=9.14 ps=9.14
XM2 out vref tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.14 as=1.14 pd=9.14 ps=9.14
XM3 o1 o1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.57 as=0.57 pd=4.57 ps=4.57
XM4 out o1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.57 as=0.57 pd=4.57 ps=4.57
* ---- Miller compensation out -> ISFET drain (paper Fig. 5 Yc), MIM units
XCc_1 d out sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCc_2 d out sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
* ---- feedback capacitor Cf: identical cap_mim_m3_1 units, top plate (capm) on fg
XCf_1 fg out sky130_fd_pr__cap_mim_m3_1 w=5.815 l=5.815
XCf_2 fg out sky130_fd_pr__cap_mim_m3_1 w=5.815 l=5.815
XCf_3 fg out sky130_fd_pr__cap_mim_m3_1 w=5.815 l=5.815
XCf_4 fg out sky130_fd_pr__cap_mim_m3_1 w=5.815 l=5.815
* ---- replica of the ISFET (same current density), offset-cancelled (issue 9): its gate vxg sits on
*      Cs (vxg -> mid). Reset (phi1b low): MS4 makes it a diode (vxg = vx) at the mirror's current
*      while MS1/MS2 hold mid at the fg level, so Cs stores (diode level - fg). Hold: MS4 opens, MS3
*      ties its drain vx to mid, and the replica, a diode through the stored offset, drives mid back
*      to the sampled fg level whatever the ISFET/replica/mirror mismatch.
XMR vx vxg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=1.4 as=2.85 pd=10.56 ps=21.14
* ---- low-leakage T reset switch fg <-> out (closed while phi1 high, phi1b low)
*      MS1: fg side, its own n-well tied to the middle node `mid`; in hold MS3 drives mid to vx
*      (= fg level), so MS1 sees Vds ~ 0 and an unbiased drain junction. MS1's drain diffusion
*      on fg is also the antenna diode of the met5 plate.
XMS1 fg phi1b mid mid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XMS2 mid phi1b out vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XMS3 mid phi1 vx vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
*      MS4: replica diode switch (closed in reset), in MS1's n-well (mid): its storage-side (vxg)
*      junction sees only the cancelled offset in hold
XMS4 vxg phi1b vx mid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
* ---- offset-storage capacitor Cs (top plate vxg, bottom mid), MIM units
XCs_1 vxg mid sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCs_2 vxg mid sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCs_3 vxg mid sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
.ends isfet_pixel
