* gc_timing_cell

* the read device of a stored 1 with its gate on the row select
* Two fingers of 1.47 um share one drain on the timing bitline, as drawn, so the bitline
* carries 0.41 um2 of drain junction rather than the 0.85 um2 of one 2.94 um finger.
.subckt gc_timing_cell rwlb rsel tbl vdd vss
xma tbl rsel rwlb vss sky130_fd_pr__nfet_01v8 w=1.47 l=0.5 ad=0.2058 as=0.41895 pd=1.75 ps=3.51 $ 2.94 um in all, sized with the timing bitline's load to set the swing of a 1 at SAE
xmb rwlb rsel tbl vss sky130_fd_pr__nfet_01v8 w=1.47 l=0.5 ad=0.41895 as=0.2058 pd=3.51 ps=1.75
.ends gc_timing_cell
