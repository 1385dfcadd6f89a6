meetmargin supply_rise: sense path calibrated and written at a low supply, read after a rise, for the crossing runs only

.include ../circuits/column_io.sp
.include ../circuits/ref_dac.sp
.include ../circuits/timing_ctrl.sp
.include ../circuits/row_decoder.sp
.include ../circuits/gc_cell.sp
.include ../benches/bench_cells.sp
* The rows are written and the code searched at vdd - rise, and the supply steps to vdd
* at the falling edge before the final reads. The coupling to a stored 1 is capacitive,
* so a step moves it as far as a slow ramp would.
vsupply vdd 0 {vdd-rise}
.csparam read_supply={vdd}
.include ../benches/sense_path.sp

* KLU solves the matrix faster; chgtol is set for every bench in the configuration
.option klu
.control
set num_threads=1
save v(vdd) v(clk) v(sae) v(xcol0.rhold) v(xcol0.vhold) v(xcol1.rhold) v(xcol1.vhold)
+ v(xcol2.rhold) v(xcol2.vhold) v(xcol3.rhold) v(xcol3.vhold) v(xcol4.rhold) v(xcol4.vhold)
+ v(xcol5.rhold) v(xcol5.vhold) v(xcol6.rhold) v(xcol6.vhold) v(xcol7.rhold) v(xcol7.vhold)
+ v(xcol8.rhold) v(xcol8.vhold) v(xcol9.rhold) v(xcol9.vhold) v(xcol10.rhold)
+ v(xcol10.vhold) v(xcol11.rhold) v(xcol11.vhold) v(xcol12.rhold) v(xcol12.vhold)
+ v(xcol13.rhold) v(xcol13.vhold) v(xcol14.rhold) v(xcol14.vhold) v(xcol15.rhold)
+ v(xcol15.vhold) v(xcol16.rhold) v(xcol16.vhold) v(dout0) v(dout1) v(dout2) v(dout3)
+ v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12)
+ v(dout13) v(dout14) v(dout15) v(rdout) v(code0) v(code1) v(code2) v(code3) v(half)
+ v(rwlb0) v(rwlb1) v(rsel0) v(rsel1) v(wwlb0) v(xcell0_0.sn) v(xcell0_1.sn) v(xcell0_2.sn) v(xcell0_3.sn)
+ v(xcell0_4.sn) v(xcell0_5.sn) v(xcell0_6.sn) v(xcell0_7.sn) v(xcell0_8.sn) v(xcell0_9.sn)
+ v(xcell0_10.sn) v(xcell0_11.sn) v(xcell0_12.sn) v(xcell0_13.sn) v(xcell0_14.sn)
+ v(xcell0_15.sn) v(xcell0_16.sn) v(din) v(rdin)

* search state in half-LSB steps: index i sets code floor(i/2), half 1 - i mod 2
* As in gc_ctrl, cycles 2 to 6 search the replica 1 on row 0 and cycles 7 to 11 the replica
* 0 on row 1, four coarse reads and one half-LSB read each.
let tone = 0
let tzero = 0
let weight = 16
let index = 0
let k = 0
let t = 75n
stop when time > $&t
tran 0.1n 0.726u 0 0.5n
let supply = v(vdd)[length(v(vdd))-1]

while k < 13
  * take the replica latch of cycle k, just after its falling edge
  let result = v(rdout)[length(v(rdout))-1] gt supply / 2

  * advance the search with it
  if k ge 2
    if k le 11
      if result eq 0
        if k le 6
          let tone = tone + weight
        else
          let tzero = tzero + weight
        end
      end
      let weight = weight / 2
      if k eq 6
        let weight = 16
      end
    end
  end

  * set the inputs of cycle k + 1
  * The loop's own vectors must not share a name with a saved node, or they replace it.
  let next = k + 1
  let writing = 0
  let data = 0
  let row = 0
  if next le 1
    let writing = 1
    let row = next
    let data = next ne 1
  end
  if next ge 2
    if next le 6
      let index = tone + weight - 1
    end
  end
  if next ge 7
    if next le 11
      let row = 1
      let index = tzero + weight - 1
    end
  end
  if next eq 12
    alter vsupply dc = $&read_supply
    let supply = read_supply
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
  let code = floor(index / 2)
  let shift = 1 - (index - 2 * floor(index / 2))

  * apply them through the bench's drivers
  let level = writing * supply
  alter vswe dc = $&level
  let level = data * supply
  alter vsdin dc = $&level
  alter vsrdin dc = $&level
  let level = (row eq 0) * supply
  alter vspl0 dc = $&level
  let level = (row eq 1) * supply
  alter vspl1 dc = $&level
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
write supply_rise.raw
.endc

.end
