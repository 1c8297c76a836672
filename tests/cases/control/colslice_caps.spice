* colslice, a short made-up extraction for the control block's wiring
.subckt colslice BL BLB PCH_B WEN CLK ISO SAE VPWR VGND
X0 q0 WL0 BL VGND sky130_fd_pr__nfet_01v8 w=0.58 l=0.15
Cw0 BL VGND 10f
Cw1 BLB VGND 11f
Cw2 PCH_B VGND 1.0f
Cw3 WEN VGND 1.5f
Cw4 CLK VGND 2.0f
Cw5 ISO SAE 0.5f
Cw6 ISO VGND 1.0f
Cw7 SAE VGND 0.5f
Cw8 WL0 VGND 1.2f
Cw9 WL1 VGND 1.2f
Cw10 WL2 VGND 1.2f
Cw11 WL3 VGND 1.2f
Cw12 WL4 VGND 1.2f
Cw13 WL5 VGND 1.2f
Cw14 WL6 VGND 1.2f
Cw15 WL7 VGND 1.2f
Cw16 WL8 VGND 1.2f
Cw17 WL9 VGND 1.2f
Cw18 WL10 VGND 1.2f
Cw19 WL11 VGND 1.2f
Cw20 WL12 VGND 1.2f
Cw21 WL13 VGND 1.2f
Cw22 WL14 VGND 1.2f
Cw23 WL15 VGND 1.2f
.ends colslice
