meetmargin refresh: energy of one row refresh with every row at 1

.include ../circuits/gc_macro.sp
.include bench_cells.sp
.param period=50n edge=0.3n

* Cycles 0 to 15 write ones into rows 0 to 15, cycle 16 idles, cycle 17 refreshes row 0,
* cycle 18 idles and cycle 19 reads row 0 back. Inputs move at falling edges, and the
* first rising edge is at one period.
* code 12, the replica midpoint at tt (sense_mc without mismatch)
.param code0=0 code1=0 code2=1 code3=1 half=0
.param fall0={period/2}

* supplies, the macro on its own source so that its energy is read alone
vsupply vdd 0 {vdd}
vmacro vdd_macro 0 {vdd}

* clock
vclock clock_source 0 pulse(0 {vdd} {period} {edge} {edge} {period/2-edge} {period})
rclock clock_source clock_in 1k
xclock clock_in clk vdd 0 clock_buffer

* address counts through the rows once, then stays at row 0
va0 sa0 0 pulse(0 {vdd} {fall0+period} {edge} {edge} {period-edge} {2*period} 8)
va1 sa1 0 pulse(0 {vdd} {fall0+2*period} {edge} {edge} {2*period-edge} {4*period} 4)
va2 sa2 0 pulse(0 {vdd} {fall0+4*period} {edge} {edge} {4*period-edge} {8*period} 2)
va3 sa3 0 pulse(0 {vdd} {fall0+8*period} {edge} {edge} {8*period-edge} {16*period} 1)

* cycle kinds
vce sce 0 pwl(0 0 {fall0} 0 {fall0+edge} {vdd} {fall0+16*period} {vdd} {fall0+16*period+edge} 0
+ {fall0+17*period} 0 {fall0+17*period+edge} {vdd} {fall0+18*period} {vdd} {fall0+18*period+edge} 0
+ {fall0+19*period} 0 {fall0+19*period+edge} {vdd} {fall0+20*period} {vdd} {fall0+20*period+edge} 0)
vwe swe 0 pwl(0 0 {fall0} 0 {fall0+edge} {vdd} {fall0+16*period} {vdd} {fall0+16*period+edge} 0)
vrfsh srfsh 0 pwl(0 0 {fall0+17*period} 0 {fall0+17*period+edge} {vdd} {fall0+18*period} {vdd}
+ {fall0+18*period+edge} 0)
vdin sdin 0 {vdd}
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

* macro, every data input and the replica input at 1
xmacro clk ce we rfsh rwe a0 a1 a2 a3 din din din din din din din din din din din din din din
+ din din din code0 code1 code2 code3 half dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 rdout vdd_macro 0 gc_macro

* output wires (estimate)
cdout0 dout0 0 10f
cdout1 dout1 0 10f
cdout2 dout2 0 10f
cdout3 dout3 0 10f
cdout4 dout4 0 10f
cdout5 dout5 0 10f
cdout6 dout6 0 10f
cdout7 dout7 0 10f
cdout8 dout8 0 10f
cdout9 dout9 0 10f
cdout10 dout10 0 10f
cdout11 dout11 0 10f
cdout12 dout12 0 10f
cdout13 dout13 0 10f
cdout14 dout14 0 10f
cdout15 dout15 0 10f
cdoutr rdout 0 10f

* a charge tolerance below a latch node's charge keeps the step short through SAE
.option klu chgtol=1e-16
.control
set num_threads=1
save v(vdd) v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8)
+ v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(rdout) i(vmacro)
+ v(xmacro.rwlb0) v(xmacro.wwlb0)
tran 0.1n 1.05u 0 0.5n

* energy from the falling edge that raises ce (875 ns) to the end of the next precharge
meas tran charge integ i(vmacro) from=875n to=950n
let supply = v(vdd)[0]
let energy_pj = -charge * supply * 1e12

* read back row 0 just before the falling edge of cycle 19
let sample = 1024n
let ones = 0
foreach name dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 rdout
  meas tran level find v($name) at=$&sample
  if level gt supply / 2
    let ones = ones + 1
  end
end
print ones
if ones eq 17
  print energy_pj
end
.endc

.end
