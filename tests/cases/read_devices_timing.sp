* timing cell for read_devices.sp
.subckt gc_timing_cell rwlb rsel tbl vdd vss
xma tbl rsel rwlb vss sky130_fd_pr__nfet_01v8 w=1.47 l=0.5
xmb rwlb rsel tbl vss sky130_fd_pr__nfet_01v8 w=1.47 l=0.5
.ends gc_timing_cell
