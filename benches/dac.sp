meetmargin dac: reference taps at every code

* supplies, the reference alone on vdac
vdac vdd 0 {vdd}

* reference DAC
* The column loads of the settling bench draw no DC current, so the taps are taken unloaded.
xdac vref code0 code1 code2 code3 half ce vdd 0 ref_dac

* controls through 1 kohm
vce ce_src 0 {vdd}
vhalf half_src 0 0
vcode0 code0_src 0 0
vcode1 code1_src 0 0
vcode2 code2_src 0 0
vcode3 code3_src 0 0
rce ce_src ce 1k
rhalf half_src half 1k
rcode0 code0_src code0 1k
rcode1 code1_src code1 1k
rcode2 code2_src code2 1k
rcode3 code3_src code3 1k

* figures come from python3 -m meetmargin.taps taps.txt
.csparam supply={vdd}
.control
echo "half code vref current" > taps.txt

* every code, half off then on
* Each op opens a plot of its own, so the loop's vectors live in the const plot.
setplot const
let setting = 0
while setting < 32
  let shifted = floor(setting / 16)
  let tap = setting - 16 * shifted
  alter @vhalf[dc] = supply * shifted
  alter @vcode0[dc] = supply * (tap - 2 * floor(tap / 2))
  alter @vcode1[dc] = supply * (floor(tap / 2) - 2 * floor(tap / 4))
  alter @vcode2[dc] = supply * (floor(tap / 4) - 2 * floor(tap / 8))
  alter @vcode3[dc] = supply * floor(tap / 8)
  op
  let level = v(vref)
  let current = -i(vdac)
  echo "$&shifted $&tap $&level $&current" >> taps.txt
  setplot const
  let setting = setting + 1
end
.endc

.end
