* gc_array

* one row: timing cell, 16 data cells, replica cell, edge dummy
.subckt gc_row wwlb rwlb rsel wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11
+ wbl12 wbl13 wbl14 wbl15 wbl16 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10
+ rbl11 rbl12 rbl13 rbl14 rbl15 rbl16 tbl vdd vss
xt rwlb rsel tbl vdd vss gc_timing_cell
xc0 wwlb wbl0 rwlb rbl0 vdd vss gc_cell
xc1 wwlb wbl1 rwlb rbl1 vdd vss gc_cell
xc2 wwlb wbl2 rwlb rbl2 vdd vss gc_cell
xc3 wwlb wbl3 rwlb rbl3 vdd vss gc_cell
xc4 wwlb wbl4 rwlb rbl4 vdd vss gc_cell
xc5 wwlb wbl5 rwlb rbl5 vdd vss gc_cell
xc6 wwlb wbl6 rwlb rbl6 vdd vss gc_cell
xc7 wwlb wbl7 rwlb rbl7 vdd vss gc_cell
xc8 wwlb wbl8 rwlb rbl8 vdd vss gc_cell
xc9 wwlb wbl9 rwlb rbl9 vdd vss gc_cell
xc10 wwlb wbl10 rwlb rbl10 vdd vss gc_cell
xc11 wwlb wbl11 rwlb rbl11 vdd vss gc_cell
xc12 wwlb wbl12 rwlb rbl12 vdd vss gc_cell
xc13 wwlb wbl13 rwlb rbl13 vdd vss gc_cell
xc14 wwlb wbl14 rwlb rbl14 vdd vss gc_cell
xc15 wwlb wbl15 rwlb rbl15 vdd vss gc_cell
xc16 wwlb wbl16 rwlb rbl16 vdd vss gc_cell
xd vdd vss vdd vdd vdd vss gc_cell
.ends gc_row

* 16 rows with a dummy row at each end, timing column on the left
.subckt gc_array wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11
+ wwlb12 wwlb13 wwlb14 wwlb15 rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9
+ rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15 rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7
+ rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6
+ wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wbl16 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5
+ rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rbl16 tbl vdd vss
xdb vdd vdd vss wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13
+ wbl14 wbl15 wbl16 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12
+ rbl13 rbl14 rbl15 rbl16 tbl vdd vss gc_row
xr0 wwlb0 rwlb0 rsel0 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12
+ wbl13 wbl14 wbl15 wbl16 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11
+ rbl12 rbl13 rbl14 rbl15 rbl16 tbl vdd vss gc_row
xr1 wwlb1 rwlb1 rsel1 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12
+ wbl13 wbl14 wbl15 wbl16 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11
+ rbl12 rbl13 rbl14 rbl15 rbl16 tbl vdd vss gc_row
xr2 wwlb2 rwlb2 rsel2 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12
+ wbl13 wbl14 wbl15 wbl16 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11
+ rbl12 rbl13 rbl14 rbl15 rbl16 tbl vdd vss gc_row
xr3 wwlb3 rwlb3 rsel3 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12
+ wbl13 wbl14 wbl15 wbl16 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11
+ rbl12 rbl13 rbl14 rbl15 rbl16 tbl vdd vss gc_row
xr4 wwlb4 rwlb4 rsel4 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12
+ wbl13 wbl14 wbl15 wbl16 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11
+ rbl12 rbl13 rbl14 rbl15 rbl16 tbl vdd vss gc_row
xr5 wwlb5 rwlb5 rsel5 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12
+ wbl13 wbl14 wbl15 wbl16 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11
+ rbl12 rbl13 rbl14 rbl15 rbl16 tbl vdd vss gc_row
xr6 wwlb6 rwlb6 rsel6 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12
+ wbl13 wbl14 wbl15 wbl16 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11
+ rbl12 rbl13 rbl14 rbl15 rbl16 tbl vdd vss gc_row
xr7 wwlb7 rwlb7 rsel7 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12
+ wbl13 wbl14 wbl15 wbl16 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11
+ rbl12 rbl13 rbl14 rbl15 rbl16 tbl vdd vss gc_row
xr8 wwlb8 rwlb8 rsel8 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12
+ wbl13 wbl14 wbl15 wbl16 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11
+ rbl12 rbl13 rbl14 rbl15 rbl16 tbl vdd vss gc_row
xr9 wwlb9 rwlb9 rsel9 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12
+ wbl13 wbl14 wbl15 wbl16 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11
+ rbl12 rbl13 rbl14 rbl15 rbl16 tbl vdd vss gc_row
xr10 wwlb10 rwlb10 rsel10 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11
+ wbl12 wbl13 wbl14 wbl15 wbl16 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10
+ rbl11 rbl12 rbl13 rbl14 rbl15 rbl16 tbl vdd vss gc_row
xr11 wwlb11 rwlb11 rsel11 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11
+ wbl12 wbl13 wbl14 wbl15 wbl16 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10
+ rbl11 rbl12 rbl13 rbl14 rbl15 rbl16 tbl vdd vss gc_row
xr12 wwlb12 rwlb12 rsel12 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11
+ wbl12 wbl13 wbl14 wbl15 wbl16 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10
+ rbl11 rbl12 rbl13 rbl14 rbl15 rbl16 tbl vdd vss gc_row
xr13 wwlb13 rwlb13 rsel13 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11
+ wbl12 wbl13 wbl14 wbl15 wbl16 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10
+ rbl11 rbl12 rbl13 rbl14 rbl15 rbl16 tbl vdd vss gc_row
xr14 wwlb14 rwlb14 rsel14 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11
+ wbl12 wbl13 wbl14 wbl15 wbl16 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10
+ rbl11 rbl12 rbl13 rbl14 rbl15 rbl16 tbl vdd vss gc_row
xr15 wwlb15 rwlb15 rsel15 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11
+ wbl12 wbl13 wbl14 wbl15 wbl16 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10
+ rbl11 rbl12 rbl13 rbl14 rbl15 rbl16 tbl vdd vss gc_row
xdt vdd vdd vss wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13
+ wbl14 wbl15 wbl16 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12
+ rbl13 rbl14 rbl15 rbl16 tbl vdd vss gc_row

.ends gc_array
