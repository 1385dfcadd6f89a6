* gc_cell
.subckt gc_cell wwlb wbl rwlb rbl vdd vss
xmw sn wwlb wbl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L at least 0.5 for the retention of a held 1
xmr rbl sn rwlb vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L 1 slows the RBL to what the timing column can follow

* storage capacitor
* Its channel is inverted for SN above about 0.6 V, so a 0 and a 1 see nearly the same capacitance.
* WWLB's rising edge then lifts a written 1 by 64 to 109 mV over the corners.
xmc vss sn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends gc_cell
