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

* row 0 decayed, named as the extracted array names its storage nodes
.ic v(xmacro.xarray.xr0_xc0_sn)={decayed} v(xmacro.xarray.xr0_xc1_sn)={decayed}
+ v(xmacro.xarray.xr0_xc2_sn)={decayed} v(xmacro.xarray.xr0_xc3_sn)={decayed}
+ v(xmacro.xarray.xr0_xc4_sn)={decayed} v(xmacro.xarray.xr0_xc5_sn)={decayed}
+ v(xmacro.xarray.xr0_xc6_sn)={decayed} v(xmacro.xarray.xr0_xc7_sn)={decayed}
+ v(xmacro.xarray.xr0_xc8_sn)={decayed} v(xmacro.xarray.xr0_xc9_sn)={decayed}
+ v(xmacro.xarray.xr0_xc10_sn)={decayed} v(xmacro.xarray.xr0_xc11_sn)={decayed}
+ v(xmacro.xarray.xr0_xc12_sn)={decayed} v(xmacro.xarray.xr0_xc13_sn)={decayed}
+ v(xmacro.xarray.xr0_xc14_sn)={decayed} v(xmacro.xarray.xr0_xc15_sn)={decayed}
+ v(xmacro.xarray.xr0_xc16_sn)={decayed}

* rows 1 to 15 holding ones
* Their level is set in bench_cells.sp, as for sense_mc.
.ic v(xmacro.xarray.xr1_xc0_sn)={background} v(xmacro.xarray.xr1_xc1_sn)={background}
+ v(xmacro.xarray.xr1_xc2_sn)={background} v(xmacro.xarray.xr1_xc3_sn)={background}
+ v(xmacro.xarray.xr1_xc4_sn)={background} v(xmacro.xarray.xr1_xc5_sn)={background}
+ v(xmacro.xarray.xr1_xc6_sn)={background} v(xmacro.xarray.xr1_xc7_sn)={background}
+ v(xmacro.xarray.xr1_xc8_sn)={background} v(xmacro.xarray.xr1_xc9_sn)={background}
+ v(xmacro.xarray.xr1_xc10_sn)={background} v(xmacro.xarray.xr1_xc11_sn)={background}
+ v(xmacro.xarray.xr1_xc12_sn)={background} v(xmacro.xarray.xr1_xc13_sn)={background}
+ v(xmacro.xarray.xr1_xc14_sn)={background} v(xmacro.xarray.xr1_xc15_sn)={background}
+ v(xmacro.xarray.xr1_xc16_sn)={background}
.ic v(xmacro.xarray.xr2_xc0_sn)={background} v(xmacro.xarray.xr2_xc1_sn)={background}
+ v(xmacro.xarray.xr2_xc2_sn)={background} v(xmacro.xarray.xr2_xc3_sn)={background}
+ v(xmacro.xarray.xr2_xc4_sn)={background} v(xmacro.xarray.xr2_xc5_sn)={background}
+ v(xmacro.xarray.xr2_xc6_sn)={background} v(xmacro.xarray.xr2_xc7_sn)={background}
+ v(xmacro.xarray.xr2_xc8_sn)={background} v(xmacro.xarray.xr2_xc9_sn)={background}
+ v(xmacro.xarray.xr2_xc10_sn)={background} v(xmacro.xarray.xr2_xc11_sn)={background}
+ v(xmacro.xarray.xr2_xc12_sn)={background} v(xmacro.xarray.xr2_xc13_sn)={background}
+ v(xmacro.xarray.xr2_xc14_sn)={background} v(xmacro.xarray.xr2_xc15_sn)={background}
+ v(xmacro.xarray.xr2_xc16_sn)={background}
.ic v(xmacro.xarray.xr3_xc0_sn)={background} v(xmacro.xarray.xr3_xc1_sn)={background}
+ v(xmacro.xarray.xr3_xc2_sn)={background} v(xmacro.xarray.xr3_xc3_sn)={background}
+ v(xmacro.xarray.xr3_xc4_sn)={background} v(xmacro.xarray.xr3_xc5_sn)={background}
+ v(xmacro.xarray.xr3_xc6_sn)={background} v(xmacro.xarray.xr3_xc7_sn)={background}
+ v(xmacro.xarray.xr3_xc8_sn)={background} v(xmacro.xarray.xr3_xc9_sn)={background}
+ v(xmacro.xarray.xr3_xc10_sn)={background} v(xmacro.xarray.xr3_xc11_sn)={background}
+ v(xmacro.xarray.xr3_xc12_sn)={background} v(xmacro.xarray.xr3_xc13_sn)={background}
+ v(xmacro.xarray.xr3_xc14_sn)={background} v(xmacro.xarray.xr3_xc15_sn)={background}
+ v(xmacro.xarray.xr3_xc16_sn)={background}
.ic v(xmacro.xarray.xr4_xc0_sn)={background} v(xmacro.xarray.xr4_xc1_sn)={background}
+ v(xmacro.xarray.xr4_xc2_sn)={background} v(xmacro.xarray.xr4_xc3_sn)={background}
+ v(xmacro.xarray.xr4_xc4_sn)={background} v(xmacro.xarray.xr4_xc5_sn)={background}
+ v(xmacro.xarray.xr4_xc6_sn)={background} v(xmacro.xarray.xr4_xc7_sn)={background}
+ v(xmacro.xarray.xr4_xc8_sn)={background} v(xmacro.xarray.xr4_xc9_sn)={background}
+ v(xmacro.xarray.xr4_xc10_sn)={background} v(xmacro.xarray.xr4_xc11_sn)={background}
+ v(xmacro.xarray.xr4_xc12_sn)={background} v(xmacro.xarray.xr4_xc13_sn)={background}
+ v(xmacro.xarray.xr4_xc14_sn)={background} v(xmacro.xarray.xr4_xc15_sn)={background}
+ v(xmacro.xarray.xr4_xc16_sn)={background}
.ic v(xmacro.xarray.xr5_xc0_sn)={background} v(xmacro.xarray.xr5_xc1_sn)={background}
+ v(xmacro.xarray.xr5_xc2_sn)={background} v(xmacro.xarray.xr5_xc3_sn)={background}
+ v(xmacro.xarray.xr5_xc4_sn)={background} v(xmacro.xarray.xr5_xc5_sn)={background}
+ v(xmacro.xarray.xr5_xc6_sn)={background} v(xmacro.xarray.xr5_xc7_sn)={background}
+ v(xmacro.xarray.xr5_xc8_sn)={background} v(xmacro.xarray.xr5_xc9_sn)={background}
+ v(xmacro.xarray.xr5_xc10_sn)={background} v(xmacro.xarray.xr5_xc11_sn)={background}
+ v(xmacro.xarray.xr5_xc12_sn)={background} v(xmacro.xarray.xr5_xc13_sn)={background}
+ v(xmacro.xarray.xr5_xc14_sn)={background} v(xmacro.xarray.xr5_xc15_sn)={background}
+ v(xmacro.xarray.xr5_xc16_sn)={background}
.ic v(xmacro.xarray.xr6_xc0_sn)={background} v(xmacro.xarray.xr6_xc1_sn)={background}
+ v(xmacro.xarray.xr6_xc2_sn)={background} v(xmacro.xarray.xr6_xc3_sn)={background}
+ v(xmacro.xarray.xr6_xc4_sn)={background} v(xmacro.xarray.xr6_xc5_sn)={background}
+ v(xmacro.xarray.xr6_xc6_sn)={background} v(xmacro.xarray.xr6_xc7_sn)={background}
+ v(xmacro.xarray.xr6_xc8_sn)={background} v(xmacro.xarray.xr6_xc9_sn)={background}
+ v(xmacro.xarray.xr6_xc10_sn)={background} v(xmacro.xarray.xr6_xc11_sn)={background}
+ v(xmacro.xarray.xr6_xc12_sn)={background} v(xmacro.xarray.xr6_xc13_sn)={background}
+ v(xmacro.xarray.xr6_xc14_sn)={background} v(xmacro.xarray.xr6_xc15_sn)={background}
+ v(xmacro.xarray.xr6_xc16_sn)={background}
.ic v(xmacro.xarray.xr7_xc0_sn)={background} v(xmacro.xarray.xr7_xc1_sn)={background}
+ v(xmacro.xarray.xr7_xc2_sn)={background} v(xmacro.xarray.xr7_xc3_sn)={background}
+ v(xmacro.xarray.xr7_xc4_sn)={background} v(xmacro.xarray.xr7_xc5_sn)={background}
+ v(xmacro.xarray.xr7_xc6_sn)={background} v(xmacro.xarray.xr7_xc7_sn)={background}
+ v(xmacro.xarray.xr7_xc8_sn)={background} v(xmacro.xarray.xr7_xc9_sn)={background}
+ v(xmacro.xarray.xr7_xc10_sn)={background} v(xmacro.xarray.xr7_xc11_sn)={background}
+ v(xmacro.xarray.xr7_xc12_sn)={background} v(xmacro.xarray.xr7_xc13_sn)={background}
+ v(xmacro.xarray.xr7_xc14_sn)={background} v(xmacro.xarray.xr7_xc15_sn)={background}
+ v(xmacro.xarray.xr7_xc16_sn)={background}
.ic v(xmacro.xarray.xr8_xc0_sn)={background} v(xmacro.xarray.xr8_xc1_sn)={background}
+ v(xmacro.xarray.xr8_xc2_sn)={background} v(xmacro.xarray.xr8_xc3_sn)={background}
+ v(xmacro.xarray.xr8_xc4_sn)={background} v(xmacro.xarray.xr8_xc5_sn)={background}
+ v(xmacro.xarray.xr8_xc6_sn)={background} v(xmacro.xarray.xr8_xc7_sn)={background}
+ v(xmacro.xarray.xr8_xc8_sn)={background} v(xmacro.xarray.xr8_xc9_sn)={background}
+ v(xmacro.xarray.xr8_xc10_sn)={background} v(xmacro.xarray.xr8_xc11_sn)={background}
+ v(xmacro.xarray.xr8_xc12_sn)={background} v(xmacro.xarray.xr8_xc13_sn)={background}
+ v(xmacro.xarray.xr8_xc14_sn)={background} v(xmacro.xarray.xr8_xc15_sn)={background}
+ v(xmacro.xarray.xr8_xc16_sn)={background}
.ic v(xmacro.xarray.xr9_xc0_sn)={background} v(xmacro.xarray.xr9_xc1_sn)={background}
+ v(xmacro.xarray.xr9_xc2_sn)={background} v(xmacro.xarray.xr9_xc3_sn)={background}
+ v(xmacro.xarray.xr9_xc4_sn)={background} v(xmacro.xarray.xr9_xc5_sn)={background}
+ v(xmacro.xarray.xr9_xc6_sn)={background} v(xmacro.xarray.xr9_xc7_sn)={background}
+ v(xmacro.xarray.xr9_xc8_sn)={background} v(xmacro.xarray.xr9_xc9_sn)={background}
+ v(xmacro.xarray.xr9_xc10_sn)={background} v(xmacro.xarray.xr9_xc11_sn)={background}
+ v(xmacro.xarray.xr9_xc12_sn)={background} v(xmacro.xarray.xr9_xc13_sn)={background}
+ v(xmacro.xarray.xr9_xc14_sn)={background} v(xmacro.xarray.xr9_xc15_sn)={background}
+ v(xmacro.xarray.xr9_xc16_sn)={background}
.ic v(xmacro.xarray.xr10_xc0_sn)={background} v(xmacro.xarray.xr10_xc1_sn)={background}
+ v(xmacro.xarray.xr10_xc2_sn)={background} v(xmacro.xarray.xr10_xc3_sn)={background}
+ v(xmacro.xarray.xr10_xc4_sn)={background} v(xmacro.xarray.xr10_xc5_sn)={background}
+ v(xmacro.xarray.xr10_xc6_sn)={background} v(xmacro.xarray.xr10_xc7_sn)={background}
+ v(xmacro.xarray.xr10_xc8_sn)={background} v(xmacro.xarray.xr10_xc9_sn)={background}
+ v(xmacro.xarray.xr10_xc10_sn)={background} v(xmacro.xarray.xr10_xc11_sn)={background}
+ v(xmacro.xarray.xr10_xc12_sn)={background} v(xmacro.xarray.xr10_xc13_sn)={background}
+ v(xmacro.xarray.xr10_xc14_sn)={background} v(xmacro.xarray.xr10_xc15_sn)={background}
+ v(xmacro.xarray.xr10_xc16_sn)={background}
.ic v(xmacro.xarray.xr11_xc0_sn)={background} v(xmacro.xarray.xr11_xc1_sn)={background}
+ v(xmacro.xarray.xr11_xc2_sn)={background} v(xmacro.xarray.xr11_xc3_sn)={background}
+ v(xmacro.xarray.xr11_xc4_sn)={background} v(xmacro.xarray.xr11_xc5_sn)={background}
+ v(xmacro.xarray.xr11_xc6_sn)={background} v(xmacro.xarray.xr11_xc7_sn)={background}
+ v(xmacro.xarray.xr11_xc8_sn)={background} v(xmacro.xarray.xr11_xc9_sn)={background}
+ v(xmacro.xarray.xr11_xc10_sn)={background} v(xmacro.xarray.xr11_xc11_sn)={background}
+ v(xmacro.xarray.xr11_xc12_sn)={background} v(xmacro.xarray.xr11_xc13_sn)={background}
+ v(xmacro.xarray.xr11_xc14_sn)={background} v(xmacro.xarray.xr11_xc15_sn)={background}
+ v(xmacro.xarray.xr11_xc16_sn)={background}
.ic v(xmacro.xarray.xr12_xc0_sn)={background} v(xmacro.xarray.xr12_xc1_sn)={background}
+ v(xmacro.xarray.xr12_xc2_sn)={background} v(xmacro.xarray.xr12_xc3_sn)={background}
+ v(xmacro.xarray.xr12_xc4_sn)={background} v(xmacro.xarray.xr12_xc5_sn)={background}
+ v(xmacro.xarray.xr12_xc6_sn)={background} v(xmacro.xarray.xr12_xc7_sn)={background}
+ v(xmacro.xarray.xr12_xc8_sn)={background} v(xmacro.xarray.xr12_xc9_sn)={background}
+ v(xmacro.xarray.xr12_xc10_sn)={background} v(xmacro.xarray.xr12_xc11_sn)={background}
+ v(xmacro.xarray.xr12_xc12_sn)={background} v(xmacro.xarray.xr12_xc13_sn)={background}
+ v(xmacro.xarray.xr12_xc14_sn)={background} v(xmacro.xarray.xr12_xc15_sn)={background}
+ v(xmacro.xarray.xr12_xc16_sn)={background}
.ic v(xmacro.xarray.xr13_xc0_sn)={background} v(xmacro.xarray.xr13_xc1_sn)={background}
+ v(xmacro.xarray.xr13_xc2_sn)={background} v(xmacro.xarray.xr13_xc3_sn)={background}
+ v(xmacro.xarray.xr13_xc4_sn)={background} v(xmacro.xarray.xr13_xc5_sn)={background}
+ v(xmacro.xarray.xr13_xc6_sn)={background} v(xmacro.xarray.xr13_xc7_sn)={background}
+ v(xmacro.xarray.xr13_xc8_sn)={background} v(xmacro.xarray.xr13_xc9_sn)={background}
+ v(xmacro.xarray.xr13_xc10_sn)={background} v(xmacro.xarray.xr13_xc11_sn)={background}
+ v(xmacro.xarray.xr13_xc12_sn)={background} v(xmacro.xarray.xr13_xc13_sn)={background}
+ v(xmacro.xarray.xr13_xc14_sn)={background} v(xmacro.xarray.xr13_xc15_sn)={background}
+ v(xmacro.xarray.xr13_xc16_sn)={background}
.ic v(xmacro.xarray.xr14_xc0_sn)={background} v(xmacro.xarray.xr14_xc1_sn)={background}
+ v(xmacro.xarray.xr14_xc2_sn)={background} v(xmacro.xarray.xr14_xc3_sn)={background}
+ v(xmacro.xarray.xr14_xc4_sn)={background} v(xmacro.xarray.xr14_xc5_sn)={background}
+ v(xmacro.xarray.xr14_xc6_sn)={background} v(xmacro.xarray.xr14_xc7_sn)={background}
+ v(xmacro.xarray.xr14_xc8_sn)={background} v(xmacro.xarray.xr14_xc9_sn)={background}
+ v(xmacro.xarray.xr14_xc10_sn)={background} v(xmacro.xarray.xr14_xc11_sn)={background}
+ v(xmacro.xarray.xr14_xc12_sn)={background} v(xmacro.xarray.xr14_xc13_sn)={background}
+ v(xmacro.xarray.xr14_xc14_sn)={background} v(xmacro.xarray.xr14_xc15_sn)={background}
+ v(xmacro.xarray.xr14_xc16_sn)={background}
.ic v(xmacro.xarray.xr15_xc0_sn)={background} v(xmacro.xarray.xr15_xc1_sn)={background}
+ v(xmacro.xarray.xr15_xc2_sn)={background} v(xmacro.xarray.xr15_xc3_sn)={background}
+ v(xmacro.xarray.xr15_xc4_sn)={background} v(xmacro.xarray.xr15_xc5_sn)={background}
+ v(xmacro.xarray.xr15_xc6_sn)={background} v(xmacro.xarray.xr15_xc7_sn)={background}
+ v(xmacro.xarray.xr15_xc8_sn)={background} v(xmacro.xarray.xr15_xc9_sn)={background}
+ v(xmacro.xarray.xr15_xc10_sn)={background} v(xmacro.xarray.xr15_xc11_sn)={background}
+ v(xmacro.xarray.xr15_xc12_sn)={background} v(xmacro.xarray.xr15_xc13_sn)={background}
+ v(xmacro.xarray.xr15_xc14_sn)={background} v(xmacro.xarray.xr15_xc15_sn)={background}
+ v(xmacro.xarray.xr15_xc16_sn)={background}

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
+ v(xmacro.xarray.xr0_xc0_sn) v(xmacro.xarray.xr0_xc1_sn) v(xmacro.xarray.xr0_xc2_sn) v(xmacro.xarray.xr0_xc3_sn) v(xmacro.xarray.xr0_xc4_sn) v(xmacro.xarray.xr0_xc5_sn) v(xmacro.xarray.xr0_xc6_sn) v(xmacro.xarray.xr0_xc7_sn)
+ v(xmacro.xarray.xr0_xc8_sn) v(xmacro.xarray.xr0_xc9_sn) v(xmacro.xarray.xr0_xc10_sn) v(xmacro.xarray.xr0_xc11_sn) v(xmacro.xarray.xr0_xc12_sn) v(xmacro.xarray.xr0_xc13_sn) v(xmacro.xarray.xr0_xc14_sn) v(xmacro.xarray.xr0_xc15_sn) v(xmacro.xarray.xr0_xc16_sn)
tran 0.1n 0.2u 0 0.5n

* energy from the falling edge that raises ce (25 ns) to the end of the next precharge
meas tran charge integ i(vmacro) from=25n to=100n
let supply = v(vdd)[0]
let energy_pj = -charge * supply * 1e12

* count the storage nodes of row 0 restored by the write-back, before the next access
let restored = 0
foreach node xmacro.xarray.xr0_xc0_sn xmacro.xarray.xr0_xc1_sn xmacro.xarray.xr0_xc2_sn xmacro.xarray.xr0_xc3_sn xmacro.xarray.xr0_xc4_sn xmacro.xarray.xr0_xc5_sn xmacro.xarray.xr0_xc6_sn xmacro.xarray.xr0_xc7_sn xmacro.xarray.xr0_xc8_sn xmacro.xarray.xr0_xc9_sn xmacro.xarray.xr0_xc10_sn xmacro.xarray.xr0_xc11_sn xmacro.xarray.xr0_xc12_sn xmacro.xarray.xr0_xc13_sn xmacro.xarray.xr0_xc14_sn xmacro.xarray.xr0_xc15_sn xmacro.xarray.xr0_xc16_sn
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
