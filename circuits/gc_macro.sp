* gc_macro
.subckt gc_macro clk ce we rfsh rwe a0 a1 a2 a3 din0 din1 din2 din3 din4 din5 din6 din7 din8
+ din9 din10 din11 din12 din13 din14 din15 rdin code0 code1 code2 code3 half dout0 dout1 dout2
+ dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 rdout vdd
+ vss

* control
xtiming clk ce we rfsh rwe tbl precharge_b track rwl_en wwl_en sae wbl_en dac_en din_sel rdin_sel vdd
+ vss timing_ctrl
xrows a0 a1 a2 a3 rwl_en wwl_en rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9
+ rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7
+ wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rsel0 rsel1 rsel2 rsel3 rsel4 rsel5
+ rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15 vdd vss row_decoder
xref vref code0 code1 code2 code3 half dac_en vdd vss ref_dac

* array core
xarray wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13
+ wwlb14 wwlb15 rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11
+ rwlb12 rwlb13 rwlb14 rwlb15 rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9
+ rsel10 rsel11 rsel12 rsel13 rsel14 rsel15 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9
+ wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wbl16 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9
+ rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rbl16 tbl vdd vss gc_array

* data columns
xcol0 rbl0 wbl0 vref precharge_b track sae wbl_en din_sel din0 dout0 vdd vss column_io
xcol1 rbl1 wbl1 vref precharge_b track sae wbl_en din_sel din1 dout1 vdd vss column_io
xcol2 rbl2 wbl2 vref precharge_b track sae wbl_en din_sel din2 dout2 vdd vss column_io
xcol3 rbl3 wbl3 vref precharge_b track sae wbl_en din_sel din3 dout3 vdd vss column_io
xcol4 rbl4 wbl4 vref precharge_b track sae wbl_en din_sel din4 dout4 vdd vss column_io
xcol5 rbl5 wbl5 vref precharge_b track sae wbl_en din_sel din5 dout5 vdd vss column_io
xcol6 rbl6 wbl6 vref precharge_b track sae wbl_en din_sel din6 dout6 vdd vss column_io
xcol7 rbl7 wbl7 vref precharge_b track sae wbl_en din_sel din7 dout7 vdd vss column_io
xcol8 rbl8 wbl8 vref precharge_b track sae wbl_en din_sel din8 dout8 vdd vss column_io
xcol9 rbl9 wbl9 vref precharge_b track sae wbl_en din_sel din9 dout9 vdd vss column_io
xcol10 rbl10 wbl10 vref precharge_b track sae wbl_en din_sel din10 dout10 vdd vss column_io
xcol11 rbl11 wbl11 vref precharge_b track sae wbl_en din_sel din11 dout11 vdd vss column_io
xcol12 rbl12 wbl12 vref precharge_b track sae wbl_en din_sel din12 dout12 vdd vss column_io
xcol13 rbl13 wbl13 vref precharge_b track sae wbl_en din_sel din13 dout13 vdd vss column_io
xcol14 rbl14 wbl14 vref precharge_b track sae wbl_en din_sel din14 dout14 vdd vss column_io
xcol15 rbl15 wbl15 vref precharge_b track sae wbl_en din_sel din15 dout15 vdd vss column_io

* replica column
xcol16 rbl16 wbl16 vref precharge_b track sae wbl_en rdin_sel rdin rdout vdd vss column_io

* reference wire across 17 columns (estimate)
cvref vref vss 20f
.ends gc_macro
