* gc_timing_cell

* the read device of a stored 1 with its gate on the row select
.subckt gc_timing_cell rwlb rsel tbl vdd vss
xmr tbl rsel rwlb vss sky130_fd_pr__nfet_01v8_lvt w=2.94 l=0.5 ad=0.853 as=0.853 pd=6.46 ps=6.46 $ sized so that a 1 over ones has swung 0.25 to 0.38 V at SAE at every corner
.ends gc_timing_cell
