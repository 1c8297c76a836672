* colslice, a short made-up extraction for the wiring reader
.subckt colslice BL BLB WL0 SAE ISO VPWR VGND
X0 q0 WL0 BL VGND sky130_fd_pr__nfet_01v8 w=0.58 l=0.15
Cw0 BL BLB 1.0e-16
Cw1 BL VGND 5.0e-15
Cw2 VGND BLB 6f
Cw3 WL0 VGND 1.2e-15
Cw4 SAE ISO 0.5f
Cw5 ISO VGND 1.0e-15
.ends colslice
