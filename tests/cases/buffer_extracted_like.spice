* Hand-written stand-in for a Magic parasitic netlist of classab_buffer (structure only, not a
* circuit to simulate): devices named X0..X7 as ext2spice names them, parameters on continuation
* lines, the out net split by extresist into out / out.n0 / out.t1 joined by resistors, and two
* decoys: a gate on a net called `outb` (a name like out's, not connected) and a gate on out.t9
* (a name like the wire's, not joined by any resistor).
.subckt classab_buffer vdd vss ibias in
+ out
X0 a_10_20# in a_5_5# vss sky130_fd_pr__nfet_g5v0d10v5
+ ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=20
X1 a_12_20# out.n0 a_5_5# vss sky130_fd_pr__nfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=20
X2 a_30_20# in a_6_6# a_6_6# sky130_fd_pr__pfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=20
X3 a_32_20# out.t1 a_6_6# a_6_6# sky130_fd_pr__pfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=20
X4 out a_40_1# vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.2 pd=9 as=1.2 ps=9 w=4.2 l=6
X5 out.t2 a_41_1# vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.3 pd=16 as=2.3 ps=16 w=8 l=2
X6 a_50_1# outb vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=5 as=1 ps=5 w=2 l=2
X7 a_51_1# out.t9 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=5 as=1 ps=5 w=2 l=2
R0 out out.n0 3.2
R1 out.n0 out.t1 5.1
R2 out out.t2 1.7
C0 out vss 12.5f
C1 out.n0 a_12_20# 0.3f
.ends
