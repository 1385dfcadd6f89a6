ref_dac testbench

* Each code is held for one step. The record starts with ce low from the operating
* point, where the standby current is taken.
.param step=60n edge=0.5n

* supplies
vdac vdd 0 {vdd}
vmid mid 0 0.9

* reference DAC
xdac vref code0 code1 code2 code3 half ce vdd 0 ref_dac

* latch inputs of 17 columns
xl1 mid vref mid 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2 mid vref mid 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl3 mid vref mid 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl4 mid vref mid 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl5 mid vref mid 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl6 mid vref mid 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl7 mid vref mid 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl8 mid vref mid 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl9 mid vref mid 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl10 mid vref mid 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl11 mid vref mid 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl12 mid vref mid 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl13 mid vref mid 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl14 mid vref mid 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl15 mid vref mid 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl16 mid vref mid 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl17 mid vref mid 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire vref 0 30f $ wire estimate across 17 columns

* controls, each through 1 kohm
vce ce_src 0 pwl(
+ 0 0 {2*step} 0 {2*step+edge} {vdd} {21*step} {vdd} {21*step+edge} 0
+ {23*step} 0 {23*step+edge} {vdd})
vhalf half_src 0 pwl(
+ 0 0 {22*step} 0 {22*step+edge} {vdd})
vcode0 code0_src 0 pwl(
+ 0 0 {3*step} 0 {3*step+edge} {vdd} {4*step} {vdd} {4*step+edge} 0
+ {5*step} 0 {5*step+edge} {vdd} {6*step} {vdd} {6*step+edge} 0
+ {7*step} 0 {7*step+edge} {vdd} {8*step} {vdd} {8*step+edge} 0
+ {9*step} 0 {9*step+edge} {vdd} {10*step} {vdd} {10*step+edge} 0
+ {11*step} 0 {11*step+edge} {vdd} {12*step} {vdd} {12*step+edge} 0
+ {13*step} 0 {13*step+edge} {vdd} {14*step} {vdd} {14*step+edge} 0
+ {15*step} 0 {15*step+edge} {vdd} {16*step} {vdd} {16*step+edge} 0
+ {17*step} 0 {17*step+edge} {vdd} {18*step} {vdd} {18*step+edge} 0
+ {19*step} 0 {19*step+edge} {vdd} {20*step} {vdd} {20*step+edge} 0
+ {24*step} 0 {24*step+edge} {vdd} {25*step} {vdd} {25*step+edge} 0
+ {26*step} 0 {26*step+edge} {vdd} {27*step} {vdd} {27*step+edge} 0
+ {28*step} 0 {28*step+edge} {vdd} {29*step} {vdd} {29*step+edge} 0
+ {30*step} 0 {30*step+edge} {vdd} {31*step} {vdd} {31*step+edge} 0
+ {32*step} 0 {32*step+edge} {vdd} {33*step} {vdd} {33*step+edge} 0
+ {34*step} 0 {34*step+edge} {vdd} {35*step} {vdd} {35*step+edge} 0
+ {36*step} 0 {36*step+edge} {vdd} {37*step} {vdd} {37*step+edge} 0
+ {38*step} 0 {38*step+edge} {vdd} {39*step} {vdd} {39*step+edge} 0
+ {40*step} 0 {40*step+edge} {vdd})
vcode1 code1_src 0 pwl(
+ 0 0 {4*step} 0 {4*step+edge} {vdd} {6*step} {vdd} {6*step+edge} 0
+ {8*step} 0 {8*step+edge} {vdd} {10*step} {vdd} {10*step+edge} 0
+ {12*step} 0 {12*step+edge} {vdd} {14*step} {vdd} {14*step+edge} 0
+ {16*step} 0 {16*step+edge} {vdd} {18*step} {vdd} {18*step+edge} 0
+ {19*step} 0 {19*step+edge} {vdd} {20*step} {vdd} {20*step+edge} 0
+ {25*step} 0 {25*step+edge} {vdd} {27*step} {vdd} {27*step+edge} 0
+ {29*step} 0 {29*step+edge} {vdd} {31*step} {vdd} {31*step+edge} 0
+ {33*step} 0 {33*step+edge} {vdd} {35*step} {vdd} {35*step+edge} 0
+ {37*step} 0 {37*step+edge} {vdd} {39*step} {vdd} {39*step+edge} 0
+ {40*step} 0 {40*step+edge} {vdd})
vcode2 code2_src 0 pwl(
+ 0 0 {6*step} 0 {6*step+edge} {vdd} {10*step} {vdd} {10*step+edge} 0
+ {14*step} 0 {14*step+edge} {vdd} {18*step} {vdd} {18*step+edge} 0
+ {19*step} 0 {19*step+edge} {vdd} {20*step} {vdd} {20*step+edge} 0
+ {27*step} 0 {27*step+edge} {vdd} {31*step} {vdd} {31*step+edge} 0
+ {35*step} 0 {35*step+edge} {vdd} {39*step} {vdd} {39*step+edge} 0
+ {40*step} 0 {40*step+edge} {vdd})
vcode3 code3_src 0 pwl(
+ 0 0 {10*step} 0 {10*step+edge} {vdd} {18*step} {vdd} {18*step+edge} 0
+ {19*step} 0 {19*step+edge} {vdd} {20*step} {vdd} {20*step+edge} 0
+ {31*step} 0 {31*step+edge} {vdd} {39*step} {vdd} {39*step+edge} 0
+ {40*step} 0 {40*step+edge} {vdd})
rce ce_src ce 1k
rhalf half_src half 1k
rcode0 code0_src code0 1k
rcode1 code1_src code1 1k
rcode2 code2_src code2 1k
rcode3 code3_src code3 1k

* figures come from python3 -m meetmargin.dac dac.txt
.control
save v(vref) v(vdd) v(ce) v(half) v(code0) v(code1) v(code2) v(code3) i(vdac)
tran 0.1n 2.46u
set wr_singlescale
set wr_vecnames
wrdata dac.txt v(vref) v(vdd) v(ce) v(half) v(code0) v(code1) v(code2) v(code3) i(vdac)
.endc

.end
