meetmargin refresh: energy of one row refresh with every row at 1

.include ../circuits/gc_macro.sp
.include bench_cells.sp
.param period=50n edge=0.3n

* Row 0 starts as decayed ones, cycle 0 refreshes it, cycle 1 idles and cycle 2 reads it
* back. Rows 1 to 15 start out holding ones. Inputs move at falling edges, and the first
* rising edge is at one period.
* code 11 with half (10.5 LSB), the replica midpoint at tt (macro bench: 7.32 and 13.76 LSB)
.param code0=1 code1=1 code2=0 code3=1 half=1
.param fall0={period/2}

* decayed level of row 0
* A 1 read back at this level needs no refresh, so the refresh must be seen to restore
* every storage node of the row as well.
.param decayed={vdd-0.04}
* A refreshed 1 sits above vdd once WWLB has risen.
.csparam restore_level={vdd}

* supplies, the macro on its own source so that its energy is read alone
vsupply vdd 0 {vdd}
vmacro vdd_macro 0 {vdd}

* clock
vclock clock_source 0 pulse(0 {vdd} {period} {edge} {edge} {period/2-edge} {period})
rclock clock_source clock_in 1k
xclock clock_in clk vdd 0 clock_buffer

* row 0 throughout
va0 sa0 0 0
va1 sa1 0 0
va2 sa2 0 0
va3 sa3 0 0

* cycle kinds
vce sce 0 pwl(0 0 {fall0} 0 {fall0+edge} {vdd} {fall0+period} {vdd} {fall0+period+edge} 0
+ {fall0+2*period} 0 {fall0+2*period+edge} {vdd} {fall0+3*period} {vdd} {fall0+3*period+edge} 0)
vwe swe 0 0
vrfsh srfsh 0 pwl(0 0 {fall0} 0 {fall0+edge} {vdd} {fall0+period} {vdd} {fall0+period+edge} 0)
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

* row 0 decayed
.ic v(xmacro.xarray.xr0.xc0.sn)={decayed} v(xmacro.xarray.xr0.xc1.sn)={decayed}
+ v(xmacro.xarray.xr0.xc2.sn)={decayed} v(xmacro.xarray.xr0.xc3.sn)={decayed}
+ v(xmacro.xarray.xr0.xc4.sn)={decayed} v(xmacro.xarray.xr0.xc5.sn)={decayed}
+ v(xmacro.xarray.xr0.xc6.sn)={decayed} v(xmacro.xarray.xr0.xc7.sn)={decayed}
+ v(xmacro.xarray.xr0.xc8.sn)={decayed} v(xmacro.xarray.xr0.xc9.sn)={decayed}
+ v(xmacro.xarray.xr0.xc10.sn)={decayed} v(xmacro.xarray.xr0.xc11.sn)={decayed}
+ v(xmacro.xarray.xr0.xc12.sn)={decayed} v(xmacro.xarray.xr0.xc13.sn)={decayed}
+ v(xmacro.xarray.xr0.xc14.sn)={decayed} v(xmacro.xarray.xr0.xc15.sn)={decayed}
+ v(xmacro.xarray.xr0.xc16.sn)={decayed}

* rows 1 to 15 holding ones
* Their level is set in bench_cells.sp, as for sense_mc.
.ic v(xmacro.xarray.xr1.xc0.sn)={background} v(xmacro.xarray.xr1.xc1.sn)={background}
+ v(xmacro.xarray.xr1.xc2.sn)={background} v(xmacro.xarray.xr1.xc3.sn)={background}
+ v(xmacro.xarray.xr1.xc4.sn)={background} v(xmacro.xarray.xr1.xc5.sn)={background}
+ v(xmacro.xarray.xr1.xc6.sn)={background} v(xmacro.xarray.xr1.xc7.sn)={background}
+ v(xmacro.xarray.xr1.xc8.sn)={background} v(xmacro.xarray.xr1.xc9.sn)={background}
+ v(xmacro.xarray.xr1.xc10.sn)={background} v(xmacro.xarray.xr1.xc11.sn)={background}
+ v(xmacro.xarray.xr1.xc12.sn)={background} v(xmacro.xarray.xr1.xc13.sn)={background}
+ v(xmacro.xarray.xr1.xc14.sn)={background} v(xmacro.xarray.xr1.xc15.sn)={background}
+ v(xmacro.xarray.xr1.xc16.sn)={background}
.ic v(xmacro.xarray.xr2.xc0.sn)={background} v(xmacro.xarray.xr2.xc1.sn)={background}
+ v(xmacro.xarray.xr2.xc2.sn)={background} v(xmacro.xarray.xr2.xc3.sn)={background}
+ v(xmacro.xarray.xr2.xc4.sn)={background} v(xmacro.xarray.xr2.xc5.sn)={background}
+ v(xmacro.xarray.xr2.xc6.sn)={background} v(xmacro.xarray.xr2.xc7.sn)={background}
+ v(xmacro.xarray.xr2.xc8.sn)={background} v(xmacro.xarray.xr2.xc9.sn)={background}
+ v(xmacro.xarray.xr2.xc10.sn)={background} v(xmacro.xarray.xr2.xc11.sn)={background}
+ v(xmacro.xarray.xr2.xc12.sn)={background} v(xmacro.xarray.xr2.xc13.sn)={background}
+ v(xmacro.xarray.xr2.xc14.sn)={background} v(xmacro.xarray.xr2.xc15.sn)={background}
+ v(xmacro.xarray.xr2.xc16.sn)={background}
.ic v(xmacro.xarray.xr3.xc0.sn)={background} v(xmacro.xarray.xr3.xc1.sn)={background}
+ v(xmacro.xarray.xr3.xc2.sn)={background} v(xmacro.xarray.xr3.xc3.sn)={background}
+ v(xmacro.xarray.xr3.xc4.sn)={background} v(xmacro.xarray.xr3.xc5.sn)={background}
+ v(xmacro.xarray.xr3.xc6.sn)={background} v(xmacro.xarray.xr3.xc7.sn)={background}
+ v(xmacro.xarray.xr3.xc8.sn)={background} v(xmacro.xarray.xr3.xc9.sn)={background}
+ v(xmacro.xarray.xr3.xc10.sn)={background} v(xmacro.xarray.xr3.xc11.sn)={background}
+ v(xmacro.xarray.xr3.xc12.sn)={background} v(xmacro.xarray.xr3.xc13.sn)={background}
+ v(xmacro.xarray.xr3.xc14.sn)={background} v(xmacro.xarray.xr3.xc15.sn)={background}
+ v(xmacro.xarray.xr3.xc16.sn)={background}
.ic v(xmacro.xarray.xr4.xc0.sn)={background} v(xmacro.xarray.xr4.xc1.sn)={background}
+ v(xmacro.xarray.xr4.xc2.sn)={background} v(xmacro.xarray.xr4.xc3.sn)={background}
+ v(xmacro.xarray.xr4.xc4.sn)={background} v(xmacro.xarray.xr4.xc5.sn)={background}
+ v(xmacro.xarray.xr4.xc6.sn)={background} v(xmacro.xarray.xr4.xc7.sn)={background}
+ v(xmacro.xarray.xr4.xc8.sn)={background} v(xmacro.xarray.xr4.xc9.sn)={background}
+ v(xmacro.xarray.xr4.xc10.sn)={background} v(xmacro.xarray.xr4.xc11.sn)={background}
+ v(xmacro.xarray.xr4.xc12.sn)={background} v(xmacro.xarray.xr4.xc13.sn)={background}
+ v(xmacro.xarray.xr4.xc14.sn)={background} v(xmacro.xarray.xr4.xc15.sn)={background}
+ v(xmacro.xarray.xr4.xc16.sn)={background}
.ic v(xmacro.xarray.xr5.xc0.sn)={background} v(xmacro.xarray.xr5.xc1.sn)={background}
+ v(xmacro.xarray.xr5.xc2.sn)={background} v(xmacro.xarray.xr5.xc3.sn)={background}
+ v(xmacro.xarray.xr5.xc4.sn)={background} v(xmacro.xarray.xr5.xc5.sn)={background}
+ v(xmacro.xarray.xr5.xc6.sn)={background} v(xmacro.xarray.xr5.xc7.sn)={background}
+ v(xmacro.xarray.xr5.xc8.sn)={background} v(xmacro.xarray.xr5.xc9.sn)={background}
+ v(xmacro.xarray.xr5.xc10.sn)={background} v(xmacro.xarray.xr5.xc11.sn)={background}
+ v(xmacro.xarray.xr5.xc12.sn)={background} v(xmacro.xarray.xr5.xc13.sn)={background}
+ v(xmacro.xarray.xr5.xc14.sn)={background} v(xmacro.xarray.xr5.xc15.sn)={background}
+ v(xmacro.xarray.xr5.xc16.sn)={background}
.ic v(xmacro.xarray.xr6.xc0.sn)={background} v(xmacro.xarray.xr6.xc1.sn)={background}
+ v(xmacro.xarray.xr6.xc2.sn)={background} v(xmacro.xarray.xr6.xc3.sn)={background}
+ v(xmacro.xarray.xr6.xc4.sn)={background} v(xmacro.xarray.xr6.xc5.sn)={background}
+ v(xmacro.xarray.xr6.xc6.sn)={background} v(xmacro.xarray.xr6.xc7.sn)={background}
+ v(xmacro.xarray.xr6.xc8.sn)={background} v(xmacro.xarray.xr6.xc9.sn)={background}
+ v(xmacro.xarray.xr6.xc10.sn)={background} v(xmacro.xarray.xr6.xc11.sn)={background}
+ v(xmacro.xarray.xr6.xc12.sn)={background} v(xmacro.xarray.xr6.xc13.sn)={background}
+ v(xmacro.xarray.xr6.xc14.sn)={background} v(xmacro.xarray.xr6.xc15.sn)={background}
+ v(xmacro.xarray.xr6.xc16.sn)={background}
.ic v(xmacro.xarray.xr7.xc0.sn)={background} v(xmacro.xarray.xr7.xc1.sn)={background}
+ v(xmacro.xarray.xr7.xc2.sn)={background} v(xmacro.xarray.xr7.xc3.sn)={background}
+ v(xmacro.xarray.xr7.xc4.sn)={background} v(xmacro.xarray.xr7.xc5.sn)={background}
+ v(xmacro.xarray.xr7.xc6.sn)={background} v(xmacro.xarray.xr7.xc7.sn)={background}
+ v(xmacro.xarray.xr7.xc8.sn)={background} v(xmacro.xarray.xr7.xc9.sn)={background}
+ v(xmacro.xarray.xr7.xc10.sn)={background} v(xmacro.xarray.xr7.xc11.sn)={background}
+ v(xmacro.xarray.xr7.xc12.sn)={background} v(xmacro.xarray.xr7.xc13.sn)={background}
+ v(xmacro.xarray.xr7.xc14.sn)={background} v(xmacro.xarray.xr7.xc15.sn)={background}
+ v(xmacro.xarray.xr7.xc16.sn)={background}
.ic v(xmacro.xarray.xr8.xc0.sn)={background} v(xmacro.xarray.xr8.xc1.sn)={background}
+ v(xmacro.xarray.xr8.xc2.sn)={background} v(xmacro.xarray.xr8.xc3.sn)={background}
+ v(xmacro.xarray.xr8.xc4.sn)={background} v(xmacro.xarray.xr8.xc5.sn)={background}
+ v(xmacro.xarray.xr8.xc6.sn)={background} v(xmacro.xarray.xr8.xc7.sn)={background}
+ v(xmacro.xarray.xr8.xc8.sn)={background} v(xmacro.xarray.xr8.xc9.sn)={background}
+ v(xmacro.xarray.xr8.xc10.sn)={background} v(xmacro.xarray.xr8.xc11.sn)={background}
+ v(xmacro.xarray.xr8.xc12.sn)={background} v(xmacro.xarray.xr8.xc13.sn)={background}
+ v(xmacro.xarray.xr8.xc14.sn)={background} v(xmacro.xarray.xr8.xc15.sn)={background}
+ v(xmacro.xarray.xr8.xc16.sn)={background}
.ic v(xmacro.xarray.xr9.xc0.sn)={background} v(xmacro.xarray.xr9.xc1.sn)={background}
+ v(xmacro.xarray.xr9.xc2.sn)={background} v(xmacro.xarray.xr9.xc3.sn)={background}
+ v(xmacro.xarray.xr9.xc4.sn)={background} v(xmacro.xarray.xr9.xc5.sn)={background}
+ v(xmacro.xarray.xr9.xc6.sn)={background} v(xmacro.xarray.xr9.xc7.sn)={background}
+ v(xmacro.xarray.xr9.xc8.sn)={background} v(xmacro.xarray.xr9.xc9.sn)={background}
+ v(xmacro.xarray.xr9.xc10.sn)={background} v(xmacro.xarray.xr9.xc11.sn)={background}
+ v(xmacro.xarray.xr9.xc12.sn)={background} v(xmacro.xarray.xr9.xc13.sn)={background}
+ v(xmacro.xarray.xr9.xc14.sn)={background} v(xmacro.xarray.xr9.xc15.sn)={background}
+ v(xmacro.xarray.xr9.xc16.sn)={background}
.ic v(xmacro.xarray.xr10.xc0.sn)={background} v(xmacro.xarray.xr10.xc1.sn)={background}
+ v(xmacro.xarray.xr10.xc2.sn)={background} v(xmacro.xarray.xr10.xc3.sn)={background}
+ v(xmacro.xarray.xr10.xc4.sn)={background} v(xmacro.xarray.xr10.xc5.sn)={background}
+ v(xmacro.xarray.xr10.xc6.sn)={background} v(xmacro.xarray.xr10.xc7.sn)={background}
+ v(xmacro.xarray.xr10.xc8.sn)={background} v(xmacro.xarray.xr10.xc9.sn)={background}
+ v(xmacro.xarray.xr10.xc10.sn)={background} v(xmacro.xarray.xr10.xc11.sn)={background}
+ v(xmacro.xarray.xr10.xc12.sn)={background} v(xmacro.xarray.xr10.xc13.sn)={background}
+ v(xmacro.xarray.xr10.xc14.sn)={background} v(xmacro.xarray.xr10.xc15.sn)={background}
+ v(xmacro.xarray.xr10.xc16.sn)={background}
.ic v(xmacro.xarray.xr11.xc0.sn)={background} v(xmacro.xarray.xr11.xc1.sn)={background}
+ v(xmacro.xarray.xr11.xc2.sn)={background} v(xmacro.xarray.xr11.xc3.sn)={background}
+ v(xmacro.xarray.xr11.xc4.sn)={background} v(xmacro.xarray.xr11.xc5.sn)={background}
+ v(xmacro.xarray.xr11.xc6.sn)={background} v(xmacro.xarray.xr11.xc7.sn)={background}
+ v(xmacro.xarray.xr11.xc8.sn)={background} v(xmacro.xarray.xr11.xc9.sn)={background}
+ v(xmacro.xarray.xr11.xc10.sn)={background} v(xmacro.xarray.xr11.xc11.sn)={background}
+ v(xmacro.xarray.xr11.xc12.sn)={background} v(xmacro.xarray.xr11.xc13.sn)={background}
+ v(xmacro.xarray.xr11.xc14.sn)={background} v(xmacro.xarray.xr11.xc15.sn)={background}
+ v(xmacro.xarray.xr11.xc16.sn)={background}
.ic v(xmacro.xarray.xr12.xc0.sn)={background} v(xmacro.xarray.xr12.xc1.sn)={background}
+ v(xmacro.xarray.xr12.xc2.sn)={background} v(xmacro.xarray.xr12.xc3.sn)={background}
+ v(xmacro.xarray.xr12.xc4.sn)={background} v(xmacro.xarray.xr12.xc5.sn)={background}
+ v(xmacro.xarray.xr12.xc6.sn)={background} v(xmacro.xarray.xr12.xc7.sn)={background}
+ v(xmacro.xarray.xr12.xc8.sn)={background} v(xmacro.xarray.xr12.xc9.sn)={background}
+ v(xmacro.xarray.xr12.xc10.sn)={background} v(xmacro.xarray.xr12.xc11.sn)={background}
+ v(xmacro.xarray.xr12.xc12.sn)={background} v(xmacro.xarray.xr12.xc13.sn)={background}
+ v(xmacro.xarray.xr12.xc14.sn)={background} v(xmacro.xarray.xr12.xc15.sn)={background}
+ v(xmacro.xarray.xr12.xc16.sn)={background}
.ic v(xmacro.xarray.xr13.xc0.sn)={background} v(xmacro.xarray.xr13.xc1.sn)={background}
+ v(xmacro.xarray.xr13.xc2.sn)={background} v(xmacro.xarray.xr13.xc3.sn)={background}
+ v(xmacro.xarray.xr13.xc4.sn)={background} v(xmacro.xarray.xr13.xc5.sn)={background}
+ v(xmacro.xarray.xr13.xc6.sn)={background} v(xmacro.xarray.xr13.xc7.sn)={background}
+ v(xmacro.xarray.xr13.xc8.sn)={background} v(xmacro.xarray.xr13.xc9.sn)={background}
+ v(xmacro.xarray.xr13.xc10.sn)={background} v(xmacro.xarray.xr13.xc11.sn)={background}
+ v(xmacro.xarray.xr13.xc12.sn)={background} v(xmacro.xarray.xr13.xc13.sn)={background}
+ v(xmacro.xarray.xr13.xc14.sn)={background} v(xmacro.xarray.xr13.xc15.sn)={background}
+ v(xmacro.xarray.xr13.xc16.sn)={background}
.ic v(xmacro.xarray.xr14.xc0.sn)={background} v(xmacro.xarray.xr14.xc1.sn)={background}
+ v(xmacro.xarray.xr14.xc2.sn)={background} v(xmacro.xarray.xr14.xc3.sn)={background}
+ v(xmacro.xarray.xr14.xc4.sn)={background} v(xmacro.xarray.xr14.xc5.sn)={background}
+ v(xmacro.xarray.xr14.xc6.sn)={background} v(xmacro.xarray.xr14.xc7.sn)={background}
+ v(xmacro.xarray.xr14.xc8.sn)={background} v(xmacro.xarray.xr14.xc9.sn)={background}
+ v(xmacro.xarray.xr14.xc10.sn)={background} v(xmacro.xarray.xr14.xc11.sn)={background}
+ v(xmacro.xarray.xr14.xc12.sn)={background} v(xmacro.xarray.xr14.xc13.sn)={background}
+ v(xmacro.xarray.xr14.xc14.sn)={background} v(xmacro.xarray.xr14.xc15.sn)={background}
+ v(xmacro.xarray.xr14.xc16.sn)={background}
.ic v(xmacro.xarray.xr15.xc0.sn)={background} v(xmacro.xarray.xr15.xc1.sn)={background}
+ v(xmacro.xarray.xr15.xc2.sn)={background} v(xmacro.xarray.xr15.xc3.sn)={background}
+ v(xmacro.xarray.xr15.xc4.sn)={background} v(xmacro.xarray.xr15.xc5.sn)={background}
+ v(xmacro.xarray.xr15.xc6.sn)={background} v(xmacro.xarray.xr15.xc7.sn)={background}
+ v(xmacro.xarray.xr15.xc8.sn)={background} v(xmacro.xarray.xr15.xc9.sn)={background}
+ v(xmacro.xarray.xr15.xc10.sn)={background} v(xmacro.xarray.xr15.xc11.sn)={background}
+ v(xmacro.xarray.xr15.xc12.sn)={background} v(xmacro.xarray.xr15.xc13.sn)={background}
+ v(xmacro.xarray.xr15.xc14.sn)={background} v(xmacro.xarray.xr15.xc15.sn)={background}
+ v(xmacro.xarray.xr15.xc16.sn)={background}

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

* KLU solves the macro's matrix faster; chgtol is set for every bench in the configuration
.option klu
.control
set num_threads=1
save v(vdd) v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8)
+ v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(rdout) i(vmacro)
+ v(xmacro.rwlb0) v(xmacro.wwlb0)
+ v(xmacro.xarray.xr0.xc0.sn) v(xmacro.xarray.xr0.xc1.sn) v(xmacro.xarray.xr0.xc2.sn) v(xmacro.xarray.xr0.xc3.sn) v(xmacro.xarray.xr0.xc4.sn) v(xmacro.xarray.xr0.xc5.sn) v(xmacro.xarray.xr0.xc6.sn) v(xmacro.xarray.xr0.xc7.sn)
+ v(xmacro.xarray.xr0.xc8.sn) v(xmacro.xarray.xr0.xc9.sn) v(xmacro.xarray.xr0.xc10.sn) v(xmacro.xarray.xr0.xc11.sn) v(xmacro.xarray.xr0.xc12.sn) v(xmacro.xarray.xr0.xc13.sn) v(xmacro.xarray.xr0.xc14.sn) v(xmacro.xarray.xr0.xc15.sn) v(xmacro.xarray.xr0.xc16.sn)
tran 0.1n 0.2u 0 0.5n

* energy from the falling edge that raises ce (25 ns) to the end of the next precharge
meas tran charge integ i(vmacro) from=25n to=100n
let supply = v(vdd)[0]
let energy_pj = -charge * supply * 1e12

* count the storage nodes of row 0 restored by the write-back, before the next access
let restored = 0
foreach node xmacro.xarray.xr0.xc0.sn xmacro.xarray.xr0.xc1.sn xmacro.xarray.xr0.xc2.sn xmacro.xarray.xr0.xc3.sn xmacro.xarray.xr0.xc4.sn xmacro.xarray.xr0.xc5.sn xmacro.xarray.xr0.xc6.sn xmacro.xarray.xr0.xc7.sn xmacro.xarray.xr0.xc8.sn xmacro.xarray.xr0.xc9.sn xmacro.xarray.xr0.xc10.sn xmacro.xarray.xr0.xc11.sn xmacro.xarray.xr0.xc12.sn xmacro.xarray.xr0.xc13.sn xmacro.xarray.xr0.xc14.sn xmacro.xarray.xr0.xc15.sn xmacro.xarray.xr0.xc16.sn
  meas tran level find v($node) at=99n
  if level gt restore_level
    let restored = restored + 1
  end
end
print restored

* read back row 0 just before the falling edge of cycle 2
let sample = 174n
let ones = 0
foreach name dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 rdout
  meas tran level find v($name) at=$&sample
  if level gt supply / 2
    let ones = ones + 1
  end
end
print ones
if ones eq 17
  if restored eq 17
    print energy_pj
  end
end
.endc

.end
