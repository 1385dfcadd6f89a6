* meetmargin sense path
* The blocks of gc_macro with the drivers of rows 0 and 1, their cells, and the rest of
* each column as wide devices, shared by sense_mc and the crossing decks. Wires,
* junctions and timing cells are those of the drawn array. Each deck places its own
* supply source vsupply and its own control.

.param period=50n edge=0.3n

* unselected cells of one column
* Rows 2 to 15 are one merged cell of 14, holding a 1 from the .ic below. The two edge
* dummy rows of the array are a merged cell of 2 whose storage node rests where the
* operating point leaves it, as in the array. Sizes and junctions are the sums of the
* cells' own. Each column gets its own instance, so each draws its own mismatch.
* Note that the wide read device falls in another model bin than a cell's, and below
* threshold it conducts about 0.5 to 0.7 of what 14 cells do (tt, 27 C, SN at vdd + 0.1 V).
.subckt unselected_cells wbl rbl vdd vss
xmw held vdd wbl vdd sky130_fd_pr__pfet_01v8 w=5.88 l=0.5 ad=1.68 as=1.68 pd=19.88 ps=19.88 $ 14 write devices
xmr rbl held vdd vss sky130_fd_pr__nfet_01v8 w=5.88 l=1 ad=1.68 as=1.68 pd=19.88 ps=19.88 $ 14 read devices on idle RWLBs
xmc vss held vss vss sky130_fd_pr__nfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=36.12 ps=36.12 $ 14 storage capacitors
xdw edge vdd wbl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ 2 dummy-row write devices
xdr rbl edge vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ 2 dummy-row read devices
xdc vss edge vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ 2 dummy-row storage capacitors
.ends unselected_cells

* timing cell as drawn
* The drawn timing device is two fingers of 1.47 um around one drain, which puts 0.41 um2
* and 3.5 um of junction on the timing bitline, half of what the schematic cell's one finger does.
.subckt drawn_timing_cell rwlb rsel tbl vdd vss
xma tbl rsel rwlb vss sky130_fd_pr__nfet_01v8 w=1.47 l=0.5 ad=0.2058 as=0.41895 pd=1.75 ps=3.51
xmb rwlb rsel tbl vss sky130_fd_pr__nfet_01v8 w=1.47 l=0.5 ad=0.41895 as=0.2058 pd=3.51 ps=1.75
.ends drawn_timing_cell

* timing cells of rows 2 to 15 and the two dummy rows, deselected
.subckt unselected_timing tbl vdd vss
xmr tbl vss vdd vss sky130_fd_pr__nfet_01v8 w=47.04 l=0.5 ad=6.586 as=13.405 pd=56 ps=112.3 $ 16 drawn timing cells, gate on a low RSEL, source on an idle RWLB
.ends unselected_timing

* wire on a storage node as drawn
* The drawn node carries 0.76 fF of wire, which the schematic cell leaves out.
.subckt storage_wire sn rwlb wwlb wbl
cground sn 0 0.588f
crwlb sn rwlb 0.07f $ pulls the node down as its RWLB falls in a read
cwwlb sn wwlb 0.045f $ lifts a written level as WWLB rises at the end of a write
cwbl sn wbl 0.06f $ pulls a written 1 down as WBL returns low
.ends storage_wire

* supply and clock
vclock clock_source 0 pulse(0 {vdd} {period} {edge} {edge} {period/2-edge} {period})
rclock clock_source clock_in 1k
xclock clock_in clk vdd 0 clock_buffer

* inputs of the first cycle, a write of ones into row 0
vsce sce 0 {vdd}
vswe swe 0 {vdd}
vsrfsh srfsh 0 0
vsrwe srwe 0 0
vspl0 spl0 0 {vdd}
vspl1 spl1 0 0
vsph0 sph0 0 {vdd}
vsdin sdin 0 {vdd}
vsrdin srdin 0 {vdd}
vscode0 scode0 0 0
vscode1 scode1 0 0
vscode2 scode2 0 0
vscode3 scode3 0 0
vshalf shalf 0 0

* drivers into the sense path
* The row drivers take the predecoded address, pl0 and pl1 for rows 0 and 1 with ph0.
xbce sce ce vdd 0 input_buffer
xbwe swe we vdd 0 input_buffer
xbrfsh srfsh rfsh vdd 0 input_buffer
xbrwe srwe rwe vdd 0 input_buffer
xbpl0 spl0 pl0 vdd 0 input_buffer
xbpl1 spl1 pl1 vdd 0 input_buffer
xbph0 sph0 ph0 vdd 0 input_buffer
xbdin sdin din vdd 0 input_buffer
xbrdin srdin rdin vdd 0 input_buffer
xbcode0 scode0 code0 vdd 0 input_buffer
xbcode1 scode1 code1 vdd 0 input_buffer
xbcode2 scode2 code2 vdd 0 input_buffer
xbcode3 scode3 code3 vdd 0 input_buffer
xbhalf shalf half vdd 0 input_buffer

* control and reference
xtiming clk ce we rfsh rwe tbl precharge_b track rwl_en wwl_en sae wbl_en dac_en din_sel rdin_sel vdd
+ 0 timing_ctrl
xref vref code0 code1 code2 code3 half dac_en vdd 0 ref_dac

* reference wire across 17 columns (estimate, as in gc_macro)
cvref vref 0 20f

* drivers of rows 0 and 1
xrow0 pl0 ph0 rwl_en wwl_en rwlb0 wwlb0 rsel0 vdd 0 row_driver
xrow1 pl1 ph0 rwl_en wwl_en rwlb1 wwlb1 rsel1 vdd 0 row_driver

* enable inputs of the 14 deselected row drivers
* One gate of 14 times the width on each enable line stands for their NAND3 inputs, with
* the row's predecode line low as in a deselected row.
.subckt deselected_row_gates a b c y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=11.76 l=0.15 ad=3.4104 as=3.4104 pd=24.1 ps=24.1
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=11.76 l=0.15 ad=3.4104 as=3.4104 pd=24.1 ps=24.1
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=11.76 l=0.15 ad=3.4104 as=3.4104 pd=24.1 ps=24.1
xna y a m1 vss sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.4104 as=1.764 pd=24.1 ps=12.06
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=1.764 as=1.764 pd=12.06 ps=12.06
xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=1.764 as=3.4104 pd=12.06 ps=24.1
.ends deselected_row_gates
xrwl_load 0 ph0 rwl_en rwl_load vdd 0 deselected_row_gates
xwwl_load 0 ph0 wwl_en wwl_load vdd 0 deselected_row_gates

* predecode wires (estimate, as in row_decoder)
cpl0 pl0 0 6f
cpl1 pl1 0 6f
cph0 ph0 0 6f

* timing column
xtiming0 rwlb0 rsel0 tbl vdd 0 drawn_timing_cell
xtiming1 rwlb1 rsel1 tbl vdd 0 drawn_timing_cell
xtiming_rest tbl vdd 0 unselected_timing

* cells of rows 0 and 1
xcell0_0 wwlb0 wbl0 rwlb0 rbl0 vdd 0 gc_cell
xcell0_1 wwlb0 wbl1 rwlb0 rbl1 vdd 0 gc_cell
xcell0_2 wwlb0 wbl2 rwlb0 rbl2 vdd 0 gc_cell
xcell0_3 wwlb0 wbl3 rwlb0 rbl3 vdd 0 gc_cell
xcell0_4 wwlb0 wbl4 rwlb0 rbl4 vdd 0 gc_cell
xcell0_5 wwlb0 wbl5 rwlb0 rbl5 vdd 0 gc_cell
xcell0_6 wwlb0 wbl6 rwlb0 rbl6 vdd 0 gc_cell
xcell0_7 wwlb0 wbl7 rwlb0 rbl7 vdd 0 gc_cell
xcell0_8 wwlb0 wbl8 rwlb0 rbl8 vdd 0 gc_cell
xcell0_9 wwlb0 wbl9 rwlb0 rbl9 vdd 0 gc_cell
xcell0_10 wwlb0 wbl10 rwlb0 rbl10 vdd 0 gc_cell
xcell0_11 wwlb0 wbl11 rwlb0 rbl11 vdd 0 gc_cell
xcell0_12 wwlb0 wbl12 rwlb0 rbl12 vdd 0 gc_cell
xcell0_13 wwlb0 wbl13 rwlb0 rbl13 vdd 0 gc_cell
xcell0_14 wwlb0 wbl14 rwlb0 rbl14 vdd 0 gc_cell
xcell0_15 wwlb0 wbl15 rwlb0 rbl15 vdd 0 gc_cell
xcell0_16 wwlb0 wbl16 rwlb0 rbl16 vdd 0 gc_cell
xcell1_0 wwlb1 wbl0 rwlb1 rbl0 vdd 0 gc_cell
xcell1_1 wwlb1 wbl1 rwlb1 rbl1 vdd 0 gc_cell
xcell1_2 wwlb1 wbl2 rwlb1 rbl2 vdd 0 gc_cell
xcell1_3 wwlb1 wbl3 rwlb1 rbl3 vdd 0 gc_cell
xcell1_4 wwlb1 wbl4 rwlb1 rbl4 vdd 0 gc_cell
xcell1_5 wwlb1 wbl5 rwlb1 rbl5 vdd 0 gc_cell
xcell1_6 wwlb1 wbl6 rwlb1 rbl6 vdd 0 gc_cell
xcell1_7 wwlb1 wbl7 rwlb1 rbl7 vdd 0 gc_cell
xcell1_8 wwlb1 wbl8 rwlb1 rbl8 vdd 0 gc_cell
xcell1_9 wwlb1 wbl9 rwlb1 rbl9 vdd 0 gc_cell
xcell1_10 wwlb1 wbl10 rwlb1 rbl10 vdd 0 gc_cell
xcell1_11 wwlb1 wbl11 rwlb1 rbl11 vdd 0 gc_cell
xcell1_12 wwlb1 wbl12 rwlb1 rbl12 vdd 0 gc_cell
xcell1_13 wwlb1 wbl13 rwlb1 rbl13 vdd 0 gc_cell
xcell1_14 wwlb1 wbl14 rwlb1 rbl14 vdd 0 gc_cell
xcell1_15 wwlb1 wbl15 rwlb1 rbl15 vdd 0 gc_cell
xcell1_16 wwlb1 wbl16 rwlb1 rbl16 vdd 0 gc_cell

* storage node wires of rows 0 and 1
* The merged cells below need none, as their level is set by the .ic and never written.
xwire0_0 xcell0_0.sn rwlb0 wwlb0 wbl0 storage_wire
xwire0_1 xcell0_1.sn rwlb0 wwlb0 wbl1 storage_wire
xwire0_2 xcell0_2.sn rwlb0 wwlb0 wbl2 storage_wire
xwire0_3 xcell0_3.sn rwlb0 wwlb0 wbl3 storage_wire
xwire0_4 xcell0_4.sn rwlb0 wwlb0 wbl4 storage_wire
xwire0_5 xcell0_5.sn rwlb0 wwlb0 wbl5 storage_wire
xwire0_6 xcell0_6.sn rwlb0 wwlb0 wbl6 storage_wire
xwire0_7 xcell0_7.sn rwlb0 wwlb0 wbl7 storage_wire
xwire0_8 xcell0_8.sn rwlb0 wwlb0 wbl8 storage_wire
xwire0_9 xcell0_9.sn rwlb0 wwlb0 wbl9 storage_wire
xwire0_10 xcell0_10.sn rwlb0 wwlb0 wbl10 storage_wire
xwire0_11 xcell0_11.sn rwlb0 wwlb0 wbl11 storage_wire
xwire0_12 xcell0_12.sn rwlb0 wwlb0 wbl12 storage_wire
xwire0_13 xcell0_13.sn rwlb0 wwlb0 wbl13 storage_wire
xwire0_14 xcell0_14.sn rwlb0 wwlb0 wbl14 storage_wire
xwire0_15 xcell0_15.sn rwlb0 wwlb0 wbl15 storage_wire
xwire0_16 xcell0_16.sn rwlb0 wwlb0 wbl16 storage_wire
xwire1_0 xcell1_0.sn rwlb1 wwlb1 wbl0 storage_wire
xwire1_1 xcell1_1.sn rwlb1 wwlb1 wbl1 storage_wire
xwire1_2 xcell1_2.sn rwlb1 wwlb1 wbl2 storage_wire
xwire1_3 xcell1_3.sn rwlb1 wwlb1 wbl3 storage_wire
xwire1_4 xcell1_4.sn rwlb1 wwlb1 wbl4 storage_wire
xwire1_5 xcell1_5.sn rwlb1 wwlb1 wbl5 storage_wire
xwire1_6 xcell1_6.sn rwlb1 wwlb1 wbl6 storage_wire
xwire1_7 xcell1_7.sn rwlb1 wwlb1 wbl7 storage_wire
xwire1_8 xcell1_8.sn rwlb1 wwlb1 wbl8 storage_wire
xwire1_9 xcell1_9.sn rwlb1 wwlb1 wbl9 storage_wire
xwire1_10 xcell1_10.sn rwlb1 wwlb1 wbl10 storage_wire
xwire1_11 xcell1_11.sn rwlb1 wwlb1 wbl11 storage_wire
xwire1_12 xcell1_12.sn rwlb1 wwlb1 wbl12 storage_wire
xwire1_13 xcell1_13.sn rwlb1 wwlb1 wbl13 storage_wire
xwire1_14 xcell1_14.sn rwlb1 wwlb1 wbl14 storage_wire
xwire1_15 xcell1_15.sn rwlb1 wwlb1 wbl15 storage_wire
xwire1_16 xcell1_16.sn rwlb1 wwlb1 wbl16 storage_wire

* rows 2 to 15 and the dummy rows
xrest0 wbl0 rbl0 vdd 0 unselected_cells
xrest1 wbl1 rbl1 vdd 0 unselected_cells
xrest2 wbl2 rbl2 vdd 0 unselected_cells
xrest3 wbl3 rbl3 vdd 0 unselected_cells
xrest4 wbl4 rbl4 vdd 0 unselected_cells
xrest5 wbl5 rbl5 vdd 0 unselected_cells
xrest6 wbl6 rbl6 vdd 0 unselected_cells
xrest7 wbl7 rbl7 vdd 0 unselected_cells
xrest8 wbl8 rbl8 vdd 0 unselected_cells
xrest9 wbl9 rbl9 vdd 0 unselected_cells
xrest10 wbl10 rbl10 vdd 0 unselected_cells
xrest11 wbl11 rbl11 vdd 0 unselected_cells
xrest12 wbl12 rbl12 vdd 0 unselected_cells
xrest13 wbl13 rbl13 vdd 0 unselected_cells
xrest14 wbl14 rbl14 vdd 0 unselected_cells
xrest15 wbl15 rbl15 vdd 0 unselected_cells
xrest16 wbl16 rbl16 vdd 0 unselected_cells

* wordline wires of rows 0 and 1
* Each is the extracted wire of the drawn array on that net, taken as a lumped load (WWLB
* 19.8 fF, RWLB 11.6 fF, rsel 1.2 fF), less the part that couples to the other nets of rows 0
* and 1, which is placed between the nets below.
cww0 wwlb0 0 19.8f
crw0 rwlb0 0 8.56f
crs0 rsel0 0 0.68f
cww1 wwlb1 0 19.8f
crw1 rwlb1 0 8.56f
crs1 rsel1 0 0.68f

* bitline wires
* Each is the extracted wire of the drawn array on that net, taken as a lumped load (RBL
* 16.3 fF, WBL 15.5 fF, timing bitline 15.5 fF), less the part that couples to the wordlines
* of rows 0 and 1, placed below.
cwb0 wbl0 0 15.5f
crb0 rbl0 0 16.02f
cwb1 wbl1 0 15.5f
crb1 rbl1 0 16.02f
cwb2 wbl2 0 15.5f
crb2 rbl2 0 16.02f
cwb3 wbl3 0 15.5f
crb3 rbl3 0 16.02f
cwb4 wbl4 0 15.5f
crb4 rbl4 0 16.02f
cwb5 wbl5 0 15.5f
crb5 rbl5 0 16.02f
cwb6 wbl6 0 15.5f
crb6 rbl6 0 16.02f
cwb7 wbl7 0 15.5f
crb7 rbl7 0 16.02f
cwb8 wbl8 0 15.5f
crb8 rbl8 0 16.02f
cwb9 wbl9 0 15.5f
crb9 rbl9 0 16.02f
cwb10 wbl10 0 15.5f
crb10 rbl10 0 16.02f
cwb11 wbl11 0 15.5f
crb11 rbl11 0 16.02f
cwb12 wbl12 0 15.5f
crb12 rbl12 0 16.02f
cwb13 wbl13 0 15.5f
crb13 rbl13 0 16.02f
cwb14 wbl14 0 15.5f
crb14 rbl14 0 16.02f
cwb15 wbl15 0 15.5f
crb15 rbl15 0 16.02f
cwb16 wbl16 0 15.5f
crb16 rbl16 0 16.02f
ctb tbl 0 14.66f

* coupling to the wordlines of rows 0 and 1
* A selected RWLB falls by about 0.9 V, and through these it pulls the bitlines and the
* timing bitline down with it, as in the drawn array.
ctr0 tbl rwlb0 0.28f
cts0 tbl rsel0 0.14f
csr0 rsel0 rwlb0 0.38f
crr0_0 rbl0 rwlb0 0.14f
crr0_1 rbl1 rwlb0 0.14f
crr0_2 rbl2 rwlb0 0.14f
crr0_3 rbl3 rwlb0 0.14f
crr0_4 rbl4 rwlb0 0.14f
crr0_5 rbl5 rwlb0 0.14f
crr0_6 rbl6 rwlb0 0.14f
crr0_7 rbl7 rwlb0 0.14f
crr0_8 rbl8 rwlb0 0.14f
crr0_9 rbl9 rwlb0 0.14f
crr0_10 rbl10 rwlb0 0.14f
crr0_11 rbl11 rwlb0 0.14f
crr0_12 rbl12 rwlb0 0.14f
crr0_13 rbl13 rwlb0 0.14f
crr0_14 rbl14 rwlb0 0.14f
crr0_15 rbl15 rwlb0 0.14f
crr0_16 rbl16 rwlb0 0.14f
ctr1 tbl rwlb1 0.28f
cts1 tbl rsel1 0.14f
csr1 rsel1 rwlb1 0.38f
crr1_0 rbl0 rwlb1 0.14f
crr1_1 rbl1 rwlb1 0.14f
crr1_2 rbl2 rwlb1 0.14f
crr1_3 rbl3 rwlb1 0.14f
crr1_4 rbl4 rwlb1 0.14f
crr1_5 rbl5 rwlb1 0.14f
crr1_6 rbl6 rwlb1 0.14f
crr1_7 rbl7 rwlb1 0.14f
crr1_8 rbl8 rwlb1 0.14f
crr1_9 rbl9 rwlb1 0.14f
crr1_10 rbl10 rwlb1 0.14f
crr1_11 rbl11 rwlb1 0.14f
crr1_12 rbl12 rwlb1 0.14f
crr1_13 rbl13 rwlb1 0.14f
crr1_14 rbl14 rwlb1 0.14f
crr1_15 rbl15 rwlb1 0.14f
crr1_16 rbl16 rwlb1 0.14f

* data columns, every one from one din
xcol0 rbl0 wbl0 vref precharge_b track sae wbl_en din_sel din dout0 vdd 0 column_io
xcol1 rbl1 wbl1 vref precharge_b track sae wbl_en din_sel din dout1 vdd 0 column_io
xcol2 rbl2 wbl2 vref precharge_b track sae wbl_en din_sel din dout2 vdd 0 column_io
xcol3 rbl3 wbl3 vref precharge_b track sae wbl_en din_sel din dout3 vdd 0 column_io
xcol4 rbl4 wbl4 vref precharge_b track sae wbl_en din_sel din dout4 vdd 0 column_io
xcol5 rbl5 wbl5 vref precharge_b track sae wbl_en din_sel din dout5 vdd 0 column_io
xcol6 rbl6 wbl6 vref precharge_b track sae wbl_en din_sel din dout6 vdd 0 column_io
xcol7 rbl7 wbl7 vref precharge_b track sae wbl_en din_sel din dout7 vdd 0 column_io
xcol8 rbl8 wbl8 vref precharge_b track sae wbl_en din_sel din dout8 vdd 0 column_io
xcol9 rbl9 wbl9 vref precharge_b track sae wbl_en din_sel din dout9 vdd 0 column_io
xcol10 rbl10 wbl10 vref precharge_b track sae wbl_en din_sel din dout10 vdd 0 column_io
xcol11 rbl11 wbl11 vref precharge_b track sae wbl_en din_sel din dout11 vdd 0 column_io
xcol12 rbl12 wbl12 vref precharge_b track sae wbl_en din_sel din dout12 vdd 0 column_io
xcol13 rbl13 wbl13 vref precharge_b track sae wbl_en din_sel din dout13 vdd 0 column_io
xcol14 rbl14 wbl14 vref precharge_b track sae wbl_en din_sel din dout14 vdd 0 column_io
xcol15 rbl15 wbl15 vref precharge_b track sae wbl_en din_sel din dout15 vdd 0 column_io

* replica column
xcol16 rbl16 wbl16 vref precharge_b track sae wbl_en rdin_sel rdin rdout vdd 0 column_io

* background of ones in rows 2 to 15
* Their level is set in bench_cells.sp.
.ic v(xrest0.held)={background} v(xrest1.held)={background} v(xrest2.held)={background} v(xrest3.held)={background}
+ v(xrest4.held)={background} v(xrest5.held)={background} v(xrest6.held)={background} v(xrest7.held)={background}
+ v(xrest8.held)={background} v(xrest9.held)={background} v(xrest10.held)={background} v(xrest11.held)={background}
+ v(xrest12.held)={background} v(xrest13.held)={background} v(xrest14.held)={background} v(xrest15.held)={background}
+ v(xrest16.held)={background}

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
