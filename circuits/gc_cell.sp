* gc_cell
.subckt gc_cell wwlb wbl rwlb rbl vdd vss
* write device, long channel for low subthreshold leakage of a stored 1
xmw sn wwlb wbl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* read device, gate is the storage node; L above minimum trims the fast-corner read slope
xmr rbl sn rwlb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends gc_cell
