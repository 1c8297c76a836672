* pattern bench of colbuf16x12, written by mim::pattern::deck from tests/cases/patterns/main.pat

* SUPPLY AND CLOCK
* CLK at 130 MHz with 0.1 ns edges, rising at (n + 1/2) T and falling at n T.
VDD vpwr 0 {vdd}
VCLK clk 0 pulse(0 {vdd} 3.8462n 0.1n 0.1n 3.7462n 7.6923n)

* INPUTS
* 39 cycles of tests/cases/patterns/main.pat, each set at the falling edge before it.
VCS cs 0 pwl(0 0 15.3846n 0 15.4846n {vdd} 300.0000n {vdd}
+ 300.1000n 0)
VWE we 0 pwl(0 0 15.3846n 0 15.4846n {vdd} 138.4615n {vdd}
+ 138.5615n 0 269.2308n 0 269.3308n {vdd} 276.9231n {vdd}
+ 277.0231n 0 284.6154n 0 284.7154n {vdd} 292.3077n {vdd}
+ 292.4077n 0)
VA0 a0 0 pwl(0 0 23.0769n 0 23.1769n {vdd} 30.7692n {vdd}
+ 30.8692n 0 38.4615n 0 38.5615n {vdd} 46.1538n {vdd}
+ 46.2538n 0 53.8462n 0 53.9462n {vdd} 61.5385n {vdd}
+ 61.6385n 0 69.2308n 0 69.3308n {vdd} 76.9231n {vdd}
+ 77.0231n 0 84.6154n 0 84.7154n {vdd} 92.3077n {vdd}
+ 92.4077n 0 100.0000n 0 100.1000n {vdd} 107.6923n {vdd}
+ 107.7923n 0 115.3846n 0 115.4846n {vdd} 123.0769n {vdd}
+ 123.1769n 0 130.7692n 0 130.8692n {vdd} 138.4615n {vdd}
+ 138.5615n 0 146.1538n 0 146.2538n {vdd} 153.8462n {vdd}
+ 153.9462n 0 161.5385n 0 161.6385n {vdd} 169.2308n {vdd}
+ 169.3308n 0 176.9231n 0 177.0231n {vdd} 184.6154n {vdd}
+ 184.7154n 0 192.3077n 0 192.4077n {vdd} 200.0000n {vdd}
+ 200.1000n 0 207.6923n 0 207.7923n {vdd} 215.3846n {vdd}
+ 215.4846n 0 223.0769n 0 223.1769n {vdd} 230.7692n {vdd}
+ 230.8692n 0 238.4615n 0 238.5615n {vdd} 246.1538n {vdd}
+ 246.2538n 0 253.8462n 0 253.9462n {vdd} 269.2308n {vdd}
+ 269.3308n 0 284.6154n 0 284.7154n {vdd} 300.0000n {vdd}
+ 300.1000n 0)
VA1 a1 0 pwl(0 0 30.7692n 0 30.8692n {vdd} 46.1538n {vdd}
+ 46.2538n 0 61.5385n 0 61.6385n {vdd} 76.9231n {vdd}
+ 77.0231n 0 92.3077n 0 92.4077n {vdd} 107.6923n {vdd}
+ 107.7923n 0 123.0769n 0 123.1769n {vdd} 138.4615n {vdd}
+ 138.5615n 0 153.8462n 0 153.9462n {vdd} 169.2308n {vdd}
+ 169.3308n 0 184.6154n 0 184.7154n {vdd} 200.0000n {vdd}
+ 200.1000n 0 215.3846n 0 215.4846n {vdd} 230.7692n {vdd}
+ 230.8692n 0 246.1538n 0 246.2538n {vdd} 261.5385n {vdd}
+ 261.6385n 0 269.2308n 0 269.3308n {vdd} 284.6154n {vdd}
+ 284.7154n 0)
VA2 a2 0 pwl(0 0 46.1538n 0 46.2538n {vdd} 76.9231n {vdd}
+ 77.0231n 0 107.6923n 0 107.7923n {vdd} 138.4615n {vdd}
+ 138.5615n 0 169.2308n 0 169.3308n {vdd} 200.0000n {vdd}
+ 200.1000n 0 230.7692n 0 230.8692n {vdd} 261.5385n {vdd}
+ 261.6385n 0 284.6154n 0 284.7154n {vdd} 300.0000n {vdd}
+ 300.1000n 0)
VA3 a3 0 pwl(0 0 76.9231n 0 77.0231n {vdd} 138.4615n {vdd}
+ 138.5615n 0 200.0000n 0 200.1000n {vdd} 261.5385n {vdd}
+ 261.6385n 0)
VD0 d0 0 pwl(0 0 23.0769n 0 23.1769n {vdd} 38.4615n {vdd}
+ 38.5615n 0 46.1538n 0 46.2538n {vdd} 53.8462n {vdd}
+ 53.9462n 0 69.2308n 0 69.3308n {vdd} 84.6154n {vdd}
+ 84.7154n 0 92.3077n 0 92.4077n {vdd} 100.0000n {vdd}
+ 100.1000n 0 107.6923n 0 107.7923n {vdd} 115.3846n {vdd}
+ 115.4846n 0 123.0769n 0 123.1769n {vdd} 130.7692n {vdd}
+ 130.8692n 0)
VD1 d1 0 pwl(0 0 23.0769n 0 23.1769n {vdd} 30.7692n {vdd}
+ 30.8692n 0 38.4615n 0 38.5615n {vdd} 53.8462n {vdd}
+ 53.9462n 0 69.2308n 0 69.3308n {vdd} 84.6154n {vdd}
+ 84.7154n 0 92.3077n 0 92.4077n {vdd} 100.0000n {vdd}
+ 100.1000n 0 107.6923n 0 107.7923n {vdd} 115.3846n {vdd}
+ 115.4846n 0 130.7692n 0 130.8692n {vdd} 138.4615n {vdd}
+ 138.5615n 0 284.6154n 0 284.7154n {vdd} 292.3077n {vdd}
+ 292.4077n 0)
VD2 d2 0 pwl(0 0 23.0769n 0 23.1769n {vdd} 38.4615n {vdd}
+ 38.5615n 0 53.8462n 0 53.9462n {vdd} 61.5385n {vdd}
+ 61.6385n 0 69.2308n 0 69.3308n {vdd} 84.6154n {vdd}
+ 84.7154n 0 100.0000n 0 100.1000n {vdd} 107.6923n {vdd}
+ 107.7923n 0 115.3846n 0 115.4846n {vdd} 123.0769n {vdd}
+ 123.1769n 0 130.7692n 0 130.8692n {vdd} 138.4615n {vdd}
+ 138.5615n 0)
VD3 d3 0 pwl(0 0 23.0769n 0 23.1769n {vdd} 30.7692n {vdd}
+ 30.8692n 0 38.4615n 0 38.5615n {vdd} 46.1538n {vdd}
+ 46.2538n 0 53.8462n 0 53.9462n {vdd} 61.5385n {vdd}
+ 61.6385n 0 69.2308n 0 69.3308n {vdd} 84.6154n {vdd}
+ 84.7154n 0 100.0000n 0 100.1000n {vdd} 107.6923n {vdd}
+ 107.7923n 0 115.3846n 0 115.4846n {vdd} 130.7692n {vdd}
+ 130.8692n 0 284.6154n 0 284.7154n {vdd} 292.3077n {vdd}
+ 292.4077n 0)
VD4 d4 0 pwl(0 0 23.0769n 0 23.1769n {vdd} 38.4615n {vdd}
+ 38.5615n 0 46.1538n 0 46.2538n {vdd} 53.8462n {vdd}
+ 53.9462n 0 61.5385n 0 61.6385n {vdd} 69.2308n {vdd}
+ 69.3308n 0 84.6154n 0 84.7154n {vdd} 92.3077n {vdd}
+ 92.4077n 0 100.0000n 0 100.1000n {vdd} 107.6923n {vdd}
+ 107.7923n 0 115.3846n 0 115.4846n {vdd} 123.0769n {vdd}
+ 123.1769n 0 130.7692n 0 130.8692n {vdd} 138.4615n {vdd}
+ 138.5615n 0 284.6154n 0 284.7154n {vdd} 292.3077n {vdd}
+ 292.4077n 0)
VD5 d5 0 pwl(0 0 23.0769n 0 23.1769n {vdd} 30.7692n {vdd}
+ 30.8692n 0 38.4615n 0 38.5615n {vdd} 53.8462n {vdd}
+ 53.9462n 0 61.5385n 0 61.6385n {vdd} 69.2308n {vdd}
+ 69.3308n 0 84.6154n 0 84.7154n {vdd} 92.3077n {vdd}
+ 92.4077n 0 100.0000n 0 100.1000n {vdd} 115.3846n {vdd}
+ 115.4846n 0 123.0769n 0 123.1769n {vdd} 130.7692n {vdd}
+ 130.8692n 0)
VD6 d6 0 pwl(0 0 23.0769n 0 23.1769n {vdd} 38.4615n {vdd}
+ 38.5615n 0 53.8462n 0 53.9462n {vdd} 69.2308n {vdd}
+ 69.3308n 0 84.6154n 0 84.7154n {vdd} 100.0000n {vdd}
+ 100.1000n 0 115.3846n 0 115.4846n {vdd} 123.0769n {vdd}
+ 123.1769n 0 130.7692n 0 130.8692n {vdd} 138.4615n {vdd}
+ 138.5615n 0 284.6154n 0 284.7154n {vdd} 292.3077n {vdd}
+ 292.4077n 0)
VD7 d7 0 pwl(0 0 23.0769n 0 23.1769n {vdd} 30.7692n {vdd}
+ 30.8692n 0 38.4615n 0 38.5615n {vdd} 46.1538n {vdd}
+ 46.2538n 0 53.8462n 0 53.9462n {vdd} 69.2308n {vdd}
+ 69.3308n 0 84.6154n 0 84.7154n {vdd} 100.0000n {vdd}
+ 100.1000n 0 115.3846n 0 115.4846n {vdd} 130.7692n {vdd}
+ 130.8692n 0)
VD8 d8 0 pwl(0 0 23.0769n 0 23.1769n {vdd} 38.4615n {vdd}
+ 38.5615n 0 46.1538n 0 46.2538n {vdd} 53.8462n {vdd}
+ 53.9462n 0 69.2308n 0 69.3308n {vdd} 76.9231n {vdd}
+ 77.0231n 0 84.6154n 0 84.7154n {vdd} 100.0000n {vdd}
+ 100.1000n 0 107.6923n 0 107.7923n {vdd} 115.3846n {vdd}
+ 115.4846n 0 130.7692n 0 130.8692n {vdd} 138.4615n {vdd}
+ 138.5615n 0)
VD9 d9 0 pwl(0 0 23.0769n 0 23.1769n {vdd} 30.7692n {vdd}
+ 30.8692n 0 38.4615n 0 38.5615n {vdd} 53.8462n {vdd}
+ 53.9462n 0 69.2308n 0 69.3308n {vdd} 76.9231n {vdd}
+ 77.0231n 0 84.6154n 0 84.7154n {vdd} 100.0000n {vdd}
+ 100.1000n 0 115.3846n 0 115.4846n {vdd} 130.7692n {vdd}
+ 130.8692n 0 284.6154n 0 284.7154n {vdd} 292.3077n {vdd}
+ 292.4077n 0)
VD10 d10 0 pwl(0 0 23.0769n 0 23.1769n {vdd} 38.4615n {vdd}
+ 38.5615n 0 53.8462n 0 53.9462n {vdd} 61.5385n {vdd}
+ 61.6385n 0 69.2308n 0 69.3308n {vdd} 76.9231n {vdd}
+ 77.0231n 0 84.6154n 0 84.7154n {vdd} 92.3077n {vdd}
+ 92.4077n 0 100.0000n 0 100.1000n {vdd} 107.6923n {vdd}
+ 107.7923n 0 115.3846n 0 115.4846n {vdd} 130.7692n {vdd}
+ 130.8692n 0)
VD11 d11 0 pwl(0 0 23.0769n 0 23.1769n {vdd} 30.7692n {vdd}
+ 30.8692n 0 38.4615n 0 38.5615n {vdd} 46.1538n {vdd}
+ 46.2538n 0 53.8462n 0 53.9462n {vdd} 61.5385n {vdd}
+ 61.6385n 0 69.2308n 0 69.3308n {vdd} 76.9231n {vdd}
+ 77.0231n 0 84.6154n 0 84.7154n {vdd} 92.3077n {vdd}
+ 92.4077n 0 100.0000n 0 100.1000n {vdd} 107.6923n {vdd}
+ 107.7923n 0 115.3846n 0 115.4846n {vdd} 123.0769n {vdd}
+ 123.1769n 0 130.7692n 0 130.8692n {vdd} 138.4615n {vdd}
+ 138.5615n 0 284.6154n 0 284.7154n {vdd} 292.3077n {vdd}
+ 292.4077n 0)

* MACRO AND LOADS
XDUT clk cs we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 vpwr 0 colbuf16x12
CQ0 q0 0 10f
CQ1 q1 0 10f
CQ2 q2 0 10f
CQ3 q3 0 10f
CQ4 q4 0 10f
CQ5 q5 0 10f
CQ6 q6 0 10f
CQ7 q7 0 10f
CQ8 q8 0 10f
CQ9 q9 0 10f
CQ10 q10 0 10f
CQ11 q11 0 10f

* KLU, and only the measured nodes are kept, to hold one run to a few minutes.
.option klu
.tran 0.02n 303.8462n 0 0.1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(xdut.sao_0) v(xdut.saob_0) v(xdut.sao_1) v(xdut.saob_1) v(xdut.sao_2) v(xdut.saob_2) v(xdut.sao_3) v(xdut.saob_3) v(xdut.sao_4) v(xdut.saob_4) v(xdut.sao_5) v(xdut.saob_5) v(xdut.sao_6) v(xdut.saob_6) v(xdut.sao_7) v(xdut.saob_7) v(xdut.sao_8) v(xdut.saob_8) v(xdut.sao_9) v(xdut.saob_9) v(xdut.sao_10) v(xdut.saob_10) v(xdut.sao_11) v(xdut.saob_11) v(xdut.lclk) v(xdut.xcontrol.p_b) v(xdut.wlen) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15) v(xdut.done) v(xdut.sae)
run
wrdata pattern.dat v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(xdut.sao_0) v(xdut.saob_0) v(xdut.sao_1) v(xdut.saob_1) v(xdut.sao_2) v(xdut.saob_2) v(xdut.sao_3) v(xdut.saob_3) v(xdut.sao_4) v(xdut.saob_4) v(xdut.sao_5) v(xdut.saob_5) v(xdut.sao_6) v(xdut.saob_6) v(xdut.sao_7) v(xdut.saob_7) v(xdut.sao_8) v(xdut.saob_8) v(xdut.sao_9) v(xdut.saob_9) v(xdut.sao_10) v(xdut.saob_10) v(xdut.sao_11) v(xdut.saob_11) v(xdut.lclk) v(xdut.xcontrol.p_b) v(xdut.wlen) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15) v(xdut.done) v(xdut.sae)
.endc

.end
