* isfet_pixel as rendered at 5279205 (issue 36's design): the base of issue 43's attempts
* isfet_pixel: capacitive-feedback floating-gate ISFET pixel (Hu & Georgiou, Fig. 3), SKY130.
* Sizes come from spec/sizing.yaml (section `pixel`); rendered by axtrode.netlist.render().
* Pins: vdd vss; vref = OTA reference (ISFET drain level); ibias = 100 nA reference current in;
*       phi1/phi1b = reset clock and complement (reset while phi1 high); fg = floating gate
*       (the met5 plate / electrolyte Cp attaches here, outside the cell); out = pixel output.
.subckt isfet_pixel vdd vss vref ibias phi1 phi1b fg out
* ---- ISFET: source and bulk at vdd, gate = floating node, drain held at vref by the OTA
XMP0 d fg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=1.4 as=2.85 pd=10.56 ps=21.14
* ---- bias: nfet mirror of unit devices (one unit = 20 nA)
XMNB ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=11 ad=0.57 as=0.57 pd=4.57 ps=4.57 m=5 mult=5
XMN0 d ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=11 ad=0.57 as=0.57 pd=4.57 ps=4.57 m=5 mult=5
XMNT tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=11 ad=0.57 as=0.57 pd=4.57 ps=4.57 m=1 mult=1
XMNR gt ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=11 ad=0.57 as=0.57 pd=4.57 ps=4.57 m=4 mult=4
XMNA ta ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=11 ad=0.57 as=0.57 pd=4.57 ps=4.57 m=1 mult=1
* ---- OTA (5-transistor, nfet pair): ISFET drain on the non-inverting input so the loop is negative
*      (fg up -> ISFET current down -> d down -> out down -> fg down)
XM1 o1 d tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.14 as=1.14 pd=9.14 ps=9.14
XM2 out vref tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.14 as=1.14 pd=9.14 ps=9.14
XM3 o1 o1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.57 as=0.57 pd=4.57 ps=4.57
XM4 out o1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.57 as=0.57 pd=4.57 ps=4.57
* ---- Miller compensation out -> ISFET drain (paper Fig. 5 Yc), MIM units
XCc_1 d out sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCc_2 d out sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCc_3 d out sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
* ---- feedback capacitor Cf: identical cap_mim_m3_1 units, top plate (capm) on fg
XCf_1 fg out sky130_fd_pr__cap_mim_m3_1 w=5.815 l=5.815
XCf_2 fg out sky130_fd_pr__cap_mim_m3_1 w=5.815 l=5.815
XCf_3 fg out sky130_fd_pr__cap_mim_m3_1 w=5.815 l=5.815
XCf_4 fg out sky130_fd_pr__cap_mim_m3_1 w=5.815 l=5.815
* ---- guard buffer (issue 17): unity-gain follower of fg that drives the T-switch's middle node.
*      nfet pair MG5 (gate fg, on the diode side of the pfet load mirror) / MG6 (gate vxg, output
*      vx), tail from XMNR. Reset (phi1b low): MS4 ties vxg to vx (unity gain) while MS1/MS2 hold
*      mid at the fg level, so Cs (vxg -> mid) stores the buffer's own offset. Hold: MS4 opens,
*      MS3 ties vx to mid, and the buffer drives mid back to the sampled fg level.
XMG5 o2 fg gt vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=5.7 as=5.7 pd=41.14 ps=41.14
XMG6 vx vxg gt vss sky130_fd_pr__nfet_g5v0d10v5 w=19.84 l=10 ad=5.6544 as=5.6544 pd=40.82 ps=40.82
XMGLa1 la1 o2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.285 as=0.285 pd=2.57 ps=2.57
XMGLa2 la2 o2 la1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.285 as=0.285 pd=2.57 ps=2.57
XMGLa3 o2 o2 la2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.285 as=0.285 pd=2.57 ps=2.57
XMGLb1 lb1 o2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.285 as=0.285 pd=2.57 ps=2.57
XMGLb2 lb2 o2 lb1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.285 as=0.285 pd=2.57 ps=2.57
XMGLb3 vx o2 lb2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.285 as=0.285 pd=2.57 ps=2.57
* ---- low-leakage T reset switch fg <-> out (closed while phi1 high, phi1b low)
*      MS1: fg side, its own n-well tied to the middle node `mid`; in hold MS3 drives mid to vx
*      (the guard's output, = fg level), so MS1 sees Vds ~ 0 and an unbiased drain junction. MS1's drain diffusion
*      on fg is also the antenna diode of the met5 plate.
XMS1 fg phi1b mid mid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XMS2 mid phi1b out vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XMS3 mid phi1 vx vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
*      MS4: the guard's unity-gain switch (closed in reset), in MS1's n-well (mid): its storage-side
*      (vxg) junction sees only the buffer's offset in hold
XMS4 vxg phi1b vx mid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.75 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
*      MQ: takes back the charge MS4 leaves on vxg when it opens (gate vxg, drain = source = phi1,
*      which falls as phi1b rises); a gate, not a diffusion, on the storage node
XMQ phi1 vxg phi1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
* ---- Cs multiplier (issue 36): y = A (mid - vxg) + its own level drives the bottom plates of
*      pixel.cs_y_units of the Cs units; while the loop holds vxg, a charge leaking across Cs moves
*      mid by q / (Cs_mid + A Cs_y): the stored offset returns ~3x slower. MA1/MA2 nfet pair on XMNA;
*      MA3 diode on a, MA4 mirrors it into y (beta < 1, non-inverting), MA5 (series pfet diode) the
*      rest of MA2's current, whose low current sets A
XMA1 a mid ta vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.57 as=0.57 pd=4.57 ps=4.57
XMA2 y vxg ta vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.57 as=0.57 pd=4.57 ps=4.57
XMA3 a a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.285 as=0.285 pd=2.57 ps=2.57
XMA4 y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.85 l=8 ad=0.2423 as=0.2422 pd=2.27 ps=2.27
XMA51 y1 y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XMA52 y y y1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
* ---- offset-storage capacitor Cs (top plate vxg; bottom mid, or y on the multiplied units), MIM units
XCs_1 vxg mid sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCs_2 vxg mid sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCs_3 vxg mid sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCs_4 vxg y sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCs_5 vxg y sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCs_6 vxg y sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
.ends isfet_pixel
