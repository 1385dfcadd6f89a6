meetmargin sense_mc: replica search and a read of both levels in every column

.include ../circuits/gc_macro.sp
.include bench_cells.sp
.param period=50n edge=0.3n

* Rows 0 and 1 are written with ones and zeros, and rows 2 to 15 start out holding ones.
* The code of each replica is then searched in the control loop below, which sets every
* input at the falling edge before its cycle, so the sample's mismatch is kept for the
* whole search.

* supply and clock
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} {period} {edge} {edge} {period/2-edge} {period})
rclock clock_source clock_in 1k
xclock clock_in clk vdd 0 clock_buffer

* inputs of the first cycle, a write of ones into row 0
vsce sce 0 {vdd}
vswe swe 0 {vdd}
vsrfsh srfsh 0 0
vsrwe srwe 0 0
vsa0 sa0 0 0
vsa1 sa1 0 0
vsa2 sa2 0 0
vsa3 sa3 0 0
vsdin sdin 0 {vdd}
vsrdin srdin 0 {vdd}
vscode0 scode0 0 0
vscode1 scode1 0 0
vscode2 scode2 0 0
vscode3 scode3 0 0
vshalf shalf 0 0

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
xbrdin srdin rdin vdd 0 input_buffer
xbcode0 scode0 code0 vdd 0 input_buffer
xbcode1 scode1 code1 vdd 0 input_buffer
xbcode2 scode2 code2 vdd 0 input_buffer
xbcode3 scode3 code3 vdd 0 input_buffer
xbhalf shalf half vdd 0 input_buffer

* macro, every data column from one din
xmacro clk ce we rfsh rwe a0 a1 a2 a3 din din din din din din din din din din din din din din din din rdin code0 code1 code2 code3 half
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 rdout vdd 0 gc_macro

* background of ones in rows 2 to 15
* Their level is set in bench_cells.sp.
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
save v(vdd) v(clk) v(xmacro.sae) v(xmacro.xcol0.rhold) v(xmacro.xcol0.vhold)
+ v(xmacro.xcol1.rhold) v(xmacro.xcol1.vhold) v(xmacro.xcol2.rhold) v(xmacro.xcol2.vhold)
+ v(xmacro.xcol3.rhold) v(xmacro.xcol3.vhold) v(xmacro.xcol4.rhold) v(xmacro.xcol4.vhold)
+ v(xmacro.xcol5.rhold) v(xmacro.xcol5.vhold) v(xmacro.xcol6.rhold) v(xmacro.xcol6.vhold)
+ v(xmacro.xcol7.rhold) v(xmacro.xcol7.vhold) v(xmacro.xcol8.rhold) v(xmacro.xcol8.vhold)
+ v(xmacro.xcol9.rhold) v(xmacro.xcol9.vhold) v(xmacro.xcol10.rhold) v(xmacro.xcol10.vhold)
+ v(xmacro.xcol11.rhold) v(xmacro.xcol11.vhold) v(xmacro.xcol12.rhold) v(xmacro.xcol12.vhold)
+ v(xmacro.xcol13.rhold) v(xmacro.xcol13.vhold) v(xmacro.xcol14.rhold) v(xmacro.xcol14.vhold)
+ v(xmacro.xcol15.rhold) v(xmacro.xcol15.vhold) v(xmacro.xcol16.rhold) v(xmacro.xcol16.vhold)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
+ v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(rdout) v(code0) v(code1)
+ v(code2) v(code3) v(half)

* search state in half-LSB steps: index i sets code floor(i/2), half 1 - i mod 2
let tone = 0
let tzero = 0
let weight = 16
let index = 0
let k = 0
let t = 75n
stop when time > $&t
tran 0.1n 0.8u 0 0.5n
let supply = v(vdd)[length(v(vdd))-1]

while k < 14
  * replica latch of cycle k, read just after its falling edge
  let result = v(rdout)[length(v(rdout))-1] gt supply / 2

  * advance the replica searches with the read of cycle k
  if k ge 2
    if k le 11
      let step = floor((k - 2) / 2)
      let row = k - 2 - 2 * step
      if result eq 0
        if row eq 0
          let tone = tone + weight
        else
          let tzero = tzero + weight
        end
      end
      if row eq 1
        let weight = weight / 2
      end
    end
  end

  * inputs of cycle k + 1
  * The loop's own vectors must not share a name with a saved node, or they replace it.
  let next = k + 1
  let enable = 1
  let writing = 0
  let data = 0
  let row = 0
  if next le 1
    let writing = 1
    let row = next
    let data = next ne 1
  end
  if next ge 2
    if next le 11
      let row = next - 2 - 2 * floor((next - 2) / 2)
      let index = tone + weight - 1
      if row eq 1
        let index = tzero + weight - 1
      end
    end
  end
  if next eq 12
    let middle = (tone + tzero) / 2 - 0.5
    let index = floor(middle + 0.5)
    if index lt 0
      let index = 0
    end
    if index gt 31
      let index = 31
    end
  end
  if next eq 13
    let row = 1
  end
  if next ge 14
    let enable = 0
  end
  let code = floor(index / 2)
  let shift = 1 - (index - 2 * floor(index / 2))

  * apply them through the bench's drivers
  let level = enable * supply
  alter vsce dc = $&level
  let level = writing * supply
  alter vswe dc = $&level
  let level = data * supply
  alter vsdin dc = $&level
  alter vsrdin dc = $&level
  let level = (row - 2 * floor(row / 2)) * supply
  alter vsa0 dc = $&level
  let level = (floor(row / 2) - 2 * floor(row / 4)) * supply
  alter vsa1 dc = $&level
  let level = (floor(row / 4) - 2 * floor(row / 8)) * supply
  alter vsa2 dc = $&level
  let level = floor(row / 8) * supply
  alter vsa3 dc = $&level
  let level = (code - 2 * floor(code / 2)) * supply
  alter vscode0 dc = $&level
  let level = (floor(code / 2) - 2 * floor(code / 4)) * supply
  alter vscode1 dc = $&level
  let level = (floor(code / 4) - 2 * floor(code / 8)) * supply
  alter vscode2 dc = $&level
  let level = floor(code / 8) * supply
  alter vscode3 dc = $&level
  let level = shift * supply
  alter vshalf dc = $&level

  * run to the falling edge after cycle k + 1
  delete all
  let k = k + 1
  let t = (k + 1.5) * 50n
  stop when time > $&t
  resume
end
delete all
resume
write sense_mc.raw
.endc

.end
