* butterfly curves of colslice row 0 under read bias
* Two copies of the column let one sweep break the loop from both sides. Copy A
* has Q0 forced and QB0 recorded, copy B has QB0 forced and Q0 recorded.

* SUPPLIES AND FORCING
VDD vpwr 0 {vdd}
VSS vgnd 0 0
VSWEEP forced 0 0

* BL, BLB AND WL0 AT VDD, OTHER WORD LINES LOW, PERIPHERY IDLE
XA vpwr vpwr vpwr 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 forced qb_a
+ vpwr 0 0 0 0 vpwr 0 sao_a saob_a out_a vpwr vgnd colslice
XB vpwr vpwr vpwr 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 q_b forced_b
+ vpwr 0 0 0 0 vpwr 0 sao_b saob_b out_b vpwr vgnd colslice
EB forced_b 0 forced 0 1

.dc VSWEEP 0 {vdd} 0.001

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata butterfly_a.dat v(qb_a)
wrdata butterfly_b.dat v(q_b)
.endc

.end
