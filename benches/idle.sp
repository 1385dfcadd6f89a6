meetmargin idle: supply current with the clock stopped, ce low and the latches set

.include ../circuits/gc_macro.sp
.include bench_cells.sp
.param period=50n edge=0.3n
.param code0=1 code1=1 code2=0 code3=1 half=1
.param fall0={period/2}

* supplies, the macro on its own source
vsupply vdd 0 {vdd}
vmacro vdd_macro 0 {vdd}

* two clock pulses, then the clock stops low
vclock clock_source 0 pwl(0 0 {period} 0 {period+edge} {vdd} {1.5*period} {vdd}
+ {1.5*period+edge} 0 {2*period} 0 {2*period+edge} {vdd} {2.5*period} {vdd}
+ {2.5*period+edge} 0)
rclock clock_source clock_in 1k
xclock clock_in clk vdd 0 clock_buffer

* one read of row 0 sets the column latches, then ce stays low
va0 sa0 0 0
va1 sa1 0 0
va2 sa2 0 0
va3 sa3 0 0
vce sce 0 pwl(0 0 {fall0} 0 {fall0+edge} {vdd} {fall0+period} {vdd} {fall0+period+edge} 0)
vwe swe 0 0
vrfsh srfsh 0 0
vdin sdin 0 0
vrwe srwe 0 0
vcode0 scode0 0 {vdd*code0}
vcode1 scode1 0 {vdd*code1}
vcode2 scode2 0 {vdd*code2}
vcode3 scode3 0 {vdd*code3}
vhalf shalf 0 {vdd*half}

* drivers into the macro
xbce sce ce vdd 0 input_buffer
xbwe swe we vdd 0 input_buffer
xbrfsh srfsh rfsh vdd 0 input_buffer
xbrwe srwe rwe vdd 0 input_buffer
xba0 sa0 a0 vdd 0 input_buffer
xba1 sa1 a1 vdd 0 input_buffer
xba2 sa2 a2 vdd 0 input_buffer
xba3 sa3 a3 vdd 0 input_buffer
xbdin sdin din vdd 0 input_buffer
xbc0 scode0 code0 vdd 0 input_buffer
xbc1 scode1 code1 vdd 0 input_buffer
xbc2 scode2 code2 vdd 0 input_buffer
xbc3 scode3 code3 vdd 0 input_buffer
xbhalf shalf half vdd 0 input_buffer

* macro
xmacro clk ce we rfsh rwe a0 a1 a2 a3 din din din din din din din din din din din din din din
+ din din din code0 code1 code2 code3 half dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 rdout vdd_macro 0 gc_macro

* The storage nodes start where the operating point leaves them. Their leakage is
* picoamperes a cell, far below the periphery's.
.csparam supply_v={vdd}

.option klu method=gear
.control
set num_threads=1
save v(clk) v(dout0) v(rdout) i(vmacro)

* resolve the leakage with gear integration and a 5 ns step
* Trapezoidal integration left charge errors of the size of the idle current itself. At
* ss 0 C it gave 4.28 nA at a 0.5 ns step and no net charge at 2 ns, where gear gives
* 1.61 nA at 0.5 ns and 1.40 nA at 2 and 5 ns. At tt gear gives 72.6 nA at 0.5 ns and
* 72.7 nA at 5 ns, and at ff 70 C both methods agree within 0.1 %.
tran 0.5n 3u 0 5n

* average over the last microsecond, long after the last edge
* At 0 C the idle current is a few nanoamperes, and nodes that are still settling can
* give the supply back more charge than it delivers. Such a record has not resolved the
* idle power, so nothing is printed and the run fails.
meas tran charge integ i(vmacro) from=2u to=3u
let idle_na = -charge / 1u * 1e9
let idle_uw = idle_na * supply_v * 1e-3
if idle_na > 0
  print idle_na idle_uw
else
  echo "idle: the supply delivered no net charge over the last microsecond"
end
.endc

.end
