meetmargin dac_settle: reference settling and standby current

* The code counts from 0 to 15 once with half low and once with half high, one code
* a step. The record starts with ce low, where the standby current is taken.
.param step=50n edge=0.5n

* supplies, the reference alone on vdac
vdac vdd 0 {vdd}
vcol vcol 0 {vdd}

* reference DAC
xdac vref code0 code1 code2 code3 half ce vdd 0 ref_dac
cwire vref 0 30f $ wire estimate across 17 columns

* 17 columns as the load, bitlines precharged and references sampled, latches reset
xcol0 rbl0 wbl0 vref 0 0 0 0 0 0 dout0 vcol 0 column_io
xcol1 rbl1 wbl1 vref 0 0 0 0 0 0 dout1 vcol 0 column_io
xcol2 rbl2 wbl2 vref 0 0 0 0 0 0 dout2 vcol 0 column_io
xcol3 rbl3 wbl3 vref 0 0 0 0 0 0 dout3 vcol 0 column_io
xcol4 rbl4 wbl4 vref 0 0 0 0 0 0 dout4 vcol 0 column_io
xcol5 rbl5 wbl5 vref 0 0 0 0 0 0 dout5 vcol 0 column_io
xcol6 rbl6 wbl6 vref 0 0 0 0 0 0 dout6 vcol 0 column_io
xcol7 rbl7 wbl7 vref 0 0 0 0 0 0 dout7 vcol 0 column_io
xcol8 rbl8 wbl8 vref 0 0 0 0 0 0 dout8 vcol 0 column_io
xcol9 rbl9 wbl9 vref 0 0 0 0 0 0 dout9 vcol 0 column_io
xcol10 rbl10 wbl10 vref 0 0 0 0 0 0 dout10 vcol 0 column_io
xcol11 rbl11 wbl11 vref 0 0 0 0 0 0 dout11 vcol 0 column_io
xcol12 rbl12 wbl12 vref 0 0 0 0 0 0 dout12 vcol 0 column_io
xcol13 rbl13 wbl13 vref 0 0 0 0 0 0 dout13 vcol 0 column_io
xcol14 rbl14 wbl14 vref 0 0 0 0 0 0 dout14 vcol 0 column_io
xcol15 rbl15 wbl15 vref 0 0 0 0 0 0 dout15 vcol 0 column_io
xcol16 rbl16 wbl16 vref 0 0 0 0 0 0 dout16 vcol 0 column_io

* enable and half
vce ce_src 0 pwl(0 0 {2*step} 0 {2*step+edge} {vdd} {18*step} {vdd} {18*step+edge} 0
+ {20*step} 0 {20*step+edge} {vdd})
vhalf half_src 0 pwl(0 0 {19*step} 0 {19*step+edge} {vdd})

* code counter from ce's first rise, so codes 2 to 15 and 0 to 1 follow its second
vcode0 code0_src 0 pulse(0 {vdd} {3*step} {edge} {edge} {step-edge} {2*step})
vcode1 code1_src 0 pulse(0 {vdd} {4*step} {edge} {edge} {2*step-edge} {4*step})
vcode2 code2_src 0 pulse(0 {vdd} {6*step} {edge} {edge} {4*step-edge} {8*step})
vcode3 code3_src 0 pulse(0 {vdd} {10*step} {edge} {edge} {8*step-edge} {16*step})

* controls through 1 kohm
rce ce_src ce 1k
rhalf half_src half 1k
rcode0 code0_src code0 1k
rcode1 code1_src code1 1k
rcode2 code2_src code2 1k
rcode3 code3_src code3 1k

* figures come from python3 -m meetmargin.dac dac.txt
.control
* The latches stay reset here, so the default charge tolerance serves and a 1 ns step
* resolves the settling to a fraction of its 20 ns budget.
option chgtol=1e-14
save v(vref) v(vdd) v(ce) v(half) v(code0) v(code1) v(code2) v(code3) i(vdac)
tran 0.1n 1.8u 0 1n
set wr_singlescale
set wr_vecnames
wrdata dac.txt v(vref) v(vdd) v(ce) v(half) v(code0) v(code1) v(code2) v(code3) i(vdac)
.endc

.end
