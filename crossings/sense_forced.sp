meetmargin sense_forced: both replica levels and a data row read at a forced code, for the crossing runs only

* The netlist is the sense deck's own, from benches/sense_path.sp. Only the control
* section is new: the rows are written as in the sense deck and read once each at the
* code and half given by --at code=N --at half=0|1, with no search.

.include ../circuits/column_io.sp
.include ../circuits/ref_dac.sp
.include ../circuits/timing_ctrl.sp
.include ../circuits/row_decoder.sp
.include ../circuits/gc_cell.sp
.include ../benches/bench_cells.sp
* supply
vsupply vdd 0 {vdd}
.include ../benches/sense_path.sp

* forced code from the command line
.csparam forced_code={code}
.csparam forced_half={half}

* KLU solves the matrix faster; chgtol is set for every bench in the configuration
.option klu
.control
set num_threads=1
save v(vdd) v(clk) v(sae) v(xcol0.rhold) v(xcol0.vhold) v(xcol1.rhold) v(xcol1.vhold)
+ v(xcol2.rhold) v(xcol2.vhold) v(xcol3.rhold) v(xcol3.vhold) v(xcol4.rhold) v(xcol4.vhold)
+ v(xcol5.rhold) v(xcol5.vhold) v(xcol6.rhold) v(xcol6.vhold) v(xcol7.rhold) v(xcol7.vhold)
+ v(xcol8.rhold) v(xcol8.vhold) v(xcol9.rhold) v(xcol9.vhold) v(xcol10.rhold)
+ v(xcol10.vhold) v(xcol11.rhold) v(xcol11.vhold) v(xcol12.rhold) v(xcol12.vhold)
+ v(xcol13.rhold) v(xcol13.vhold) v(xcol14.rhold) v(xcol14.vhold) v(xcol15.rhold)
+ v(xcol15.vhold) v(xcol16.rhold) v(xcol16.vhold) v(dout0) v(dout1) v(dout2) v(dout3)
+ v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12)
+ v(dout13) v(dout14) v(dout15) v(rdout) v(code0) v(code1) v(code2) v(code3) v(half)

* run cycle 0, the write of ones into row 0
stop when time > 75n
tran 0.1n 0.226u 0 0.5n
let supply = v(vdd)[length(v(vdd))-1]

* write zeros into row 1 in cycle 1
alter vsdin dc = 0
alter vsrdin dc = 0
alter vspl0 dc = 0
alter vspl1 dc = $&supply
delete all
stop when time > 125n
resume

* read row 0 in cycle 2 at the forced code
alter vswe dc = 0
alter vspl0 dc = $&supply
alter vspl1 dc = 0
let level = (forced_code - 2 * floor(forced_code / 2)) * supply
alter vscode0 dc = $&level
let level = (floor(forced_code / 2) - 2 * floor(forced_code / 4)) * supply
alter vscode1 dc = $&level
let level = (floor(forced_code / 4) - 2 * floor(forced_code / 8)) * supply
alter vscode2 dc = $&level
let level = floor(forced_code / 8) * supply
alter vscode3 dc = $&level
let level = forced_half * supply
alter vshalf dc = $&level
delete all
stop when time > 175n
resume

* read row 1 in cycle 3
alter vspl0 dc = 0
alter vspl1 dc = $&supply
delete all
resume
write sense_forced.raw
.endc

.end
