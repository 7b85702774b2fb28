* kit_sense: LVS reference written by hand from the cell's definition in axtrode/layout/kit.py
* (sense nfet W=0.5 L=0.5 gate on the met5 plate, one dummy each side; reset nfet W=0.5 L=0.5 from PLATE to VREF), not from the drawing code. netgen adds the W of parallel fingers.
.subckt kit_sense PLATE OUT S RST VREF B
XMS OUT PLATE S B sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
XMR PLATE RST VREF B sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
XDUMS S B B B sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
XDUMD OUT B B B sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
.ends kit_sense
