* rowslice, a short made-up extraction for the control block's wiring
.subckt rowslice PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 WLEN RWL PCH_B DONE VPWR VGND
Cw0 PA0 VGND 18f
Cw1 PA1 VGND 18.5f
Cw2 PA2 VGND 19f
Cw3 PA3 VGND 18f
Cw4 PB0 VGND 17f
Cw5 PB1 VGND 16f
Cw6 PB2 VGND 16f
Cw7 PB3 VGND 15f
Cw8 WLEN VGND 30f
Cw9 RWL VGND 2.5f
Cw10 PCH_B VGND 1.0f
Cw11 DONE VGND 0.5f
Cw12 WL0 VGND 1.5f
Cw13 WL1 VGND 1.5f
Cw14 WL2 VGND 1.5f
Cw15 WL3 VGND 1.5f
Cw16 WL4 VGND 1.5f
Cw17 WL5 VGND 1.5f
Cw18 WL6 VGND 1.5f
Cw19 WL7 VGND 1.5f
Cw20 WL8 VGND 1.5f
Cw21 WL9 VGND 1.5f
Cw22 WL10 VGND 1.5f
Cw23 WL11 VGND 1.5f
Cw24 WL12 VGND 1.5f
Cw25 WL13 VGND 1.5f
Cw26 WL14 VGND 1.5f
Cw27 WL15 VGND 1.5f
.ends rowslice
