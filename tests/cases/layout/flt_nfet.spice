* flt_nfet: the planted-fault base cell of axtrode/faultlib/layout_faults.py, LVS reference
* written by hand from its definition mos("flt_nfet", "n", W=4, L=0.5, nf=4, dummies=1):
* 4 fingers of 1 um (netgen adds parallel W), one 1 um dummy at each end on the source column.
.subckt flt_nfet D G S B
XM D G S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
XDUML S B B B sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XDUMR S B B B sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends flt_nfet
