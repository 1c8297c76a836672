* write trip margin of colslice row 0
* Copy A writes a 0 through its own write driver while WGND falls slowly. Copy
* B has its driver off and an ideal source on BL, which gives the cell's own
* write trip point for comparison. Both ramps start at VDD, not VDD/2, because
* at sf the cell trips above 500 mV and leaves a start at VDD/2 little room.

* SUPPLIES
VDD vpwr 0 {vdd}
VSS vgnd 0 0

* COPY A, DRIVER WRITES A 0
VWGND wgnd 0 pwl(0 {vdd} 5n {vdd} 2005n 0)
XA bl_a vpwr vpwr 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 q_a qb_a vpwr vpwr 0 0 wgnd vpwr 0 sao_a saob_a out_a vpwr vgnd colslice

* COPY B, IDEAL SOURCE ON BL
VBL bl_b 0 pwl(0 {vdd} 5n {vdd} 2005n 0)
XB bl_b vpwr vpwr 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 q_b qb_b vpwr 0 0 0 vgnd vpwr 0 sao_b saob_b out_b vpwr vgnd colslice

* A slow ramp, not a DC sweep, because with the kit's HSPICE compatibility
* mode a DC sweep of the whole column falls back to gmin stepping at many
* points and can land in the other state. At 0.6 mV per ns the flip lags the
* static trip by about 4 mV at ss and 85 C, which only lowers the margin.
.ic v(q_a)={vdd} v(qb_a)=0 v(q_b)={vdd} v(qb_b)=0
.tran 0.1n 2005n 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let level_a = v(wgnd)
let level_b = v(bl_b)
let q_a = v(q_a)
let qb_a = v(qb_a)
let q_b = v(q_b)
let qb_b = v(qb_b)
setscale level_a
wrdata writetrip_a.dat q_a qb_a
setscale level_b
wrdata writetrip_b.dat q_b qb_b
.endc

.end
