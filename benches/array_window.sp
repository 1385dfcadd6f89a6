meetmargin array_window: read 1 over ones against read 0 on the drawn array

* The periphery is the bench's own schematic fixture, and only gc_array comes from the
* configuration, extracted.
.include ../circuits/gc_macro.sp
.include ../circuits/row_decoder.sp
.include ../circuits/timing_ctrl.sp
.include ../circuits/ref_dac.sp
.include ../circuits/column_io.sp
.include ../circuits/logic_inv.sp
.include ../circuits/logic_nand2.sp
.include ../circuits/logic_nand3.sp
.include bench_cells.sp
.param period=50n edge=0.3n
.param fall0={period/2}

* Cycle 0 writes ones into row 0 and cycle 1 zeros into row 1, both through the macro's
* own write path, so the 0 is the degraded level that a real write leaves. Cycle 2 reads
* row 0 and cycle 3 reads row 1. Rows 2 to 15 start out holding ones, the worst background
* for a read 1. The code is fixed, since only the bitline levels at SAE are judged.
* code 11 with half, as in the refresh bench
.param code0=1 code1=1 code2=0 code3=1 half=1

* supply and clock
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} {period} {edge} {edge} {period/2-edge} {period})
rclock clock_source clock_in 1k
xclock clock_in clk vdd 0 clock_buffer

* cycle inputs, each moved at the falling edge before its cycle
vce sce 0 pwl(0 0 {fall0} 0 {fall0+edge} {vdd} {fall0+4*period} {vdd} {fall0+4*period+edge} 0)
vwe swe 0 pwl(0 0 {fall0} 0 {fall0+edge} {vdd} {fall0+2*period} {vdd} {fall0+2*period+edge} 0)
va0 sa0 0 pwl(0 0 {fall0+period} 0 {fall0+period+edge} {vdd} {fall0+2*period} {vdd}
+ {fall0+2*period+edge} 0 {fall0+3*period} 0 {fall0+3*period+edge} {vdd})
vdin sdin 0 pwl(0 {vdd} {fall0+period} {vdd} {fall0+period+edge} 0)
va1 sa1 0 0
va2 sa2 0 0
va3 sa3 0 0
vrfsh srfsh 0 0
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

* macro, every column and the replica from one din
xmacro clk ce we rfsh rwe a0 a1 a2 a3 din din din din din din din din din din din din din din
+ din din din code0 code1 code2 code3 half dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 rdout vdd 0 gc_macro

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

* background of ones in rows 2 to 15
* Their level is set in bench_cells.sp. The names are those of the extracted netlist, which
* is flat inside gc_array (xr2.xc0.sn of the schematic becomes xr2_xc0_sn).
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

.option klu
.control
set num_threads=1
save v(vdd) v(xmacro.sae) v(xmacro.rbl0) v(xmacro.rbl1) v(xmacro.rbl2) v(xmacro.rbl3) v(xmacro.rbl4) v(xmacro.rbl5) v(xmacro.rbl6) v(xmacro.rbl7) v(xmacro.rbl8) v(xmacro.rbl9) v(xmacro.rbl10) v(xmacro.rbl11) v(xmacro.rbl12) v(xmacro.rbl13) v(xmacro.rbl14) v(xmacro.rbl15) v(xmacro.rbl16) v(xmacro.xcol0.rhold) v(xmacro.xcol1.rhold) v(xmacro.xcol2.rhold) v(xmacro.xcol3.rhold) v(xmacro.xcol4.rhold) v(xmacro.xcol5.rhold) v(xmacro.xcol6.rhold) v(xmacro.xcol7.rhold) v(xmacro.xcol8.rhold) v(xmacro.xcol9.rhold) v(xmacro.xcol10.rhold) v(xmacro.xcol11.rhold) v(xmacro.xcol12.rhold) v(xmacro.xcol13.rhold) v(xmacro.xcol14.rhold) v(xmacro.xcol15.rhold) v(xmacro.xcol16.rhold)
tran 0.1n 0.23u 0 0.5n

* find SAE in the high phase of each read
* SAE also pulses at the falling edge that ends a write, when the next cycle reads, so each
* read is searched in its own window (rising clock edges at 150 ns and 200 ns).
let supply = v(vdd)[0]
let decision = 0.3 * supply
meas tran sense_one when v(xmacro.sae)=$&decision rise=1 from=150n to=175n
meas tran sense_zero when v(xmacro.sae)=$&decision rise=1 from=200n to=225n

* bitline levels at SAE, the highest 1 and the lowest 0 over the 17 columns
let one_high = 0
let zero_low = 2 * supply
foreach bitline xmacro.rbl0 xmacro.rbl1 xmacro.rbl2 xmacro.rbl3 xmacro.rbl4 xmacro.rbl5 xmacro.rbl6 xmacro.rbl7 xmacro.rbl8 xmacro.rbl9 xmacro.rbl10 xmacro.rbl11 xmacro.rbl12 xmacro.rbl13 xmacro.rbl14 xmacro.rbl15 xmacro.rbl16
  meas tran level_one find v($bitline) at=$&sense_one
  meas tran level_zero find v($bitline) at=$&sense_zero
  if level_one gt one_high
    let one_high = level_one
  end
  if level_zero lt zero_low
    let zero_low = level_zero
  end
end
let one_mv = (supply - one_high) * 1e3
let zero_mv = (supply - zero_low) * 1e3
let window_mv = (zero_low - one_high) * 1e3
print one_mv
print zero_mv
print window_mv

* the same on the latch inputs, which were frozen as the read wordline ended
let one_high = 0
let zero_low = 2 * supply
foreach hold xmacro.xcol0.rhold xmacro.xcol1.rhold xmacro.xcol2.rhold xmacro.xcol3.rhold xmacro.xcol4.rhold xmacro.xcol5.rhold xmacro.xcol6.rhold xmacro.xcol7.rhold xmacro.xcol8.rhold xmacro.xcol9.rhold xmacro.xcol10.rhold xmacro.xcol11.rhold xmacro.xcol12.rhold xmacro.xcol13.rhold xmacro.xcol14.rhold xmacro.xcol15.rhold xmacro.xcol16.rhold
  meas tran held_one find v($hold) at=$&sense_one
  meas tran held_zero find v($hold) at=$&sense_zero
  if held_one gt one_high
    let one_high = held_one
  end
  if held_zero lt zero_low
    let zero_low = held_zero
  end
end
let held_window_mv = (zero_low - one_high) * 1e3
print held_window_mv
.endc

.end
