meetmargin macro: calibration, then a checkerboard and its inverse at 20 MHz

.include ../circuits/gc_macro.sp
.include bench_cells.sp
.param period=50n edge=0.3n

* supply
vsupply vdd 0 {vdd}


* clock, idle low, first rising edge at one period
vclock clock_source 0 pulse(0 {vdd} {period} {edge} {edge} {period/2-edge} {period})
rclock clock_source clock_in 1k
xclock clock_in clk vdd 0 clock_buffer

* reset released in a high phase, gc_ctrl synchronises it
vreset reset_source 0 pwl(0 0 {3.2*period} 0 {3.2*period+edge} {vdd})
rreset reset_source rst_n 1k
creset rst_n 0 10f

* controller inputs
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
ainputs [clk rst_n dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5
+ dout4 dout3 dout2 dout1 dout0 rdout]
+ [d_clk d_rst_n d_dout15 d_dout14 d_dout13 d_dout12 d_dout11 d_dout10 d_dout9 d_dout8
+ d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_rdout] to_logic

* controller and the bench's user, in Icarus
actrl [d_clk d_rst_n d_dout15 d_dout14 d_dout13 d_dout12 d_dout11 d_dout10 d_dout9 d_dout8
+ d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_rdout]
+ [d_ce d_we d_rfsh d_rwe d_a3 d_a2 d_a1 d_a0 d_din15 d_din14 d_din13 d_din12 d_din11 d_din10
+ d_din9 d_din8 d_din7 d_din6 d_din5 d_din4 d_din3 d_din2 d_din1 d_din0 d_rdin d_code3 d_code2
+ d_code1 d_code0 d_half d_cal_done d_done d_cal_fail] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/macro_ctrl.vvp"] delay=200p

* controller outputs
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p input_load=1f
aoutputs [d_ce d_we d_rfsh d_rwe d_a3 d_a2 d_a1 d_a0 d_din15 d_din14 d_din13 d_din12 d_din11
+ d_din10 d_din9 d_din8 d_din7 d_din6 d_din5 d_din4 d_din3 d_din2 d_din1 d_din0 d_rdin d_code3
+ d_code2 d_code1 d_code0 d_half d_cal_done d_done d_cal_fail]
+ [s_ce s_we s_rfsh s_rwe s_a3 s_a2 s_a1 s_a0 s_din15 s_din14 s_din13 s_din12 s_din11 s_din10
+ s_din9 s_din8 s_din7 s_din6 s_din5 s_din4 s_din3 s_din2 s_din1 s_din0 s_rdin s_code3 s_code2
+ s_code1 s_code0 s_half cal_done done cal_fail] to_analog

* drivers into the macro
xbce s_ce ce vdd 0 input_buffer
xbwe s_we we vdd 0 input_buffer
xbrfsh s_rfsh rfsh vdd 0 input_buffer
xbrwe s_rwe rwe vdd 0 input_buffer
xba0 s_a0 a0 vdd 0 input_buffer
xba1 s_a1 a1 vdd 0 input_buffer
xba2 s_a2 a2 vdd 0 input_buffer
xba3 s_a3 a3 vdd 0 input_buffer
xbd0 s_din0 din0 vdd 0 input_buffer
xbd1 s_din1 din1 vdd 0 input_buffer
xbd2 s_din2 din2 vdd 0 input_buffer
xbd3 s_din3 din3 vdd 0 input_buffer
xbd4 s_din4 din4 vdd 0 input_buffer
xbd5 s_din5 din5 vdd 0 input_buffer
xbd6 s_din6 din6 vdd 0 input_buffer
xbd7 s_din7 din7 vdd 0 input_buffer
xbd8 s_din8 din8 vdd 0 input_buffer
xbd9 s_din9 din9 vdd 0 input_buffer
xbd10 s_din10 din10 vdd 0 input_buffer
xbd11 s_din11 din11 vdd 0 input_buffer
xbd12 s_din12 din12 vdd 0 input_buffer
xbd13 s_din13 din13 vdd 0 input_buffer
xbd14 s_din14 din14 vdd 0 input_buffer
xbd15 s_din15 din15 vdd 0 input_buffer
xbrdin s_rdin rdin vdd 0 input_buffer
xbc0 s_code0 code0 vdd 0 input_buffer
xbc1 s_code1 code1 vdd 0 input_buffer
xbc2 s_code2 code2 vdd 0 input_buffer
xbc3 s_code3 code3 vdd 0 input_buffer
xbhalf s_half half vdd 0 input_buffer

* macro
xmacro clk ce we rfsh rwe a0 a1 a2 a3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10
+ din11 din12 din13 din14 din15 rdin code0 code1 code2 code3 half dout0 dout1 dout2 dout3
+ dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 rdout vdd 0
+ gc_macro

* output wires to the controller (estimate)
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
* The run stops once done is past the measurement's threshold of half the supply. A fixed
* 0.9 V stopped it below that at 1.98 V, and the record then held no end of the sequence.
.csparam done_stop={0.75*vdd}
.control
set num_threads=1

* ngspice lowers trtol to 1 for the whole circuit when an XSPICE device is present, which
* slows every cycle. The latches are kept accurate by chgtol instead.
set xtrtol=7
save v(vdd) v(clk) v(rst_n) v(cal_done) v(cal_fail) v(done) v(ce) v(we) v(rfsh) v(rwe) v(a0) v(a1) v(a2)
+ v(a3) v(din0) v(din1) v(din2) v(din3) v(din4) v(din5) v(din6) v(din7) v(din8) v(din9)
+ v(din10) v(din11) v(din12) v(din13) v(din14) v(din15) v(rdin) v(code0) v(code1) v(code2)
+ v(code3) v(half) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(rdout)
+ v(xmacro.sae) v(xmacro.vref) v(xmacro.xcol16.vhold) v(xmacro.xcol16.rhold) v(xmacro.xref.t0) v(xmacro.xref.t15)
+ v(xmacro.wbl0) v(xmacro.wbl1) v(xmacro.wbl16)
+ v(xmacro.rwlb0) v(xmacro.rwlb1) v(xmacro.rwlb2) v(xmacro.rwlb3) v(xmacro.rwlb4)
+ v(xmacro.rwlb5) v(xmacro.rwlb6) v(xmacro.rwlb7) v(xmacro.rwlb8) v(xmacro.rwlb9)
+ v(xmacro.rwlb10) v(xmacro.rwlb11) v(xmacro.rwlb12) v(xmacro.rwlb13) v(xmacro.rwlb14)
+ v(xmacro.rwlb15) v(xmacro.wwlb0) v(xmacro.wwlb1) v(xmacro.wwlb2) v(xmacro.wwlb3)
+ v(xmacro.wwlb4) v(xmacro.wwlb5) v(xmacro.wwlb6) v(xmacro.wwlb7) v(xmacro.wwlb8)
+ v(xmacro.wwlb9) v(xmacro.wwlb10) v(xmacro.wwlb11) v(xmacro.wwlb12) v(xmacro.wwlb13)
+ v(xmacro.wwlb14) v(xmacro.wwlb15)
stop when v(done) > $&done_stop
tran 0.1n 9u 0 0.5n
write macro.raw
.endc

.end
