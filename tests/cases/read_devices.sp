* read devices: two good cells and one lvt device in a small array
.subckt gc_cell wwlb wbl rwlb rbl vdd vss
xmw sn wwlb wbl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
xmr rbl sn rwlb vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
xmc vss sn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends gc_cell
.include read_devices_timing.sp
.subckt gc_array rwlb0 rwlb1 rbl0 rbl1 rsel0 tbl vdd vss
X0 rbl0 sn0 rwlb0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
X1 rwlb1 sn1 rbl1
+ vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
X2 vss sn0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
X3 tbl rsel0 rwlb0 vss sky130_fd_pr__nfet_01v8 w=1.47 l=0.5
X4 sn0 wwlb0 wbl0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
.ends gc_array
