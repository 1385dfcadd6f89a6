* ref_dac

* one tap: a four-input NAND of the code lines and its pfet switch
.subckt ref_dac_tap vref tap sel0 sel1 sel2 sel3 well vdd vss
xp0 selb sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp1 selb sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2 selb sel2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp3 selb sel3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn0 selb sel0 n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.14 $ stack of four, doubled
xn1 n1 sel1 n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.126 pd=1.14 ps=1.14 $ stack of four, doubled
xn2 n2 sel2 n3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.126 pd=1.14 ps=1.14 $ stack of four, doubled
xn3 n3 sel3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.14 ps=2.26 $ stack of four, doubled
xsw vref selb tap well sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wider adds more drain capacitance on vref than it saves in resistance
.ends ref_dac_tap

.subckt ref_dac vref code0 code1 code2 code3 half ce vdd vss

* The string holds 56 units in both states of half, which moves half a unit from the
* bottom to the top, so the LSB is vdd/56 and every tap follows vdd at every corner.

* half-LSB shift at the top
* Both branches pass through an equal pfet, so the switch drop is common to both
* states and the shift is exactly the half unit.
xhalfb half halfb vdd vss logic_inv_0p84
xmha t15 half vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=41.2 ps=41.2 $ about 100 ohm at ss, tap 15 within 1/20 LSB of vdd
xrh0 vdd upper vss sky130_fd_pr__res_high_po_0p69 l=4 $ half unit, one of a parallel pair
xrh1 vdd upper vss sky130_fd_pr__res_high_po_0p69 l=4 $ half unit, one of a parallel pair
xmhb t15 halfb upper vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=41.2 ps=41.2 $ matches xmha

* taps, one unit apart
xrt15 t15 t14 vss sky130_fd_pr__res_high_po_0p69 l=4 $ one LSB
xrt14 t14 t13 vss sky130_fd_pr__res_high_po_0p69 l=4 $ one LSB
xrt13 t13 t12 vss sky130_fd_pr__res_high_po_0p69 l=4 $ one LSB
xrt12 t12 t11 vss sky130_fd_pr__res_high_po_0p69 l=4 $ one LSB
xrt11 t11 t10 vss sky130_fd_pr__res_high_po_0p69 l=4 $ one LSB
xrt10 t10 t9 vss sky130_fd_pr__res_high_po_0p69 l=4 $ one LSB
xrt9 t9 t8 vss sky130_fd_pr__res_high_po_0p69 l=4 $ one LSB
xrt8 t8 t7 vss sky130_fd_pr__res_high_po_0p69 l=4 $ one LSB
xrt7 t7 t6 vss sky130_fd_pr__res_high_po_0p69 l=4 $ one LSB
xrt6 t6 t5 vss sky130_fd_pr__res_high_po_0p69 l=4 $ one LSB
xrt5 t5 t4 vss sky130_fd_pr__res_high_po_0p69 l=4 $ one LSB
xrt4 t4 t3 vss sky130_fd_pr__res_high_po_0p69 l=4 $ one LSB
xrt3 t3 t2 vss sky130_fd_pr__res_high_po_0p69 l=4 $ one LSB
xrt2 t2 t1 vss sky130_fd_pr__res_high_po_0p69 l=4 $ one LSB
xrt1 t1 t0 vss sky130_fd_pr__res_high_po_0p69 l=4 $ one LSB

* lower string, 40 units and the shifted half unit
* Only its total sets the LSB, so it is drawn as five long pieces.
xrb0 t0 b1 vss sky130_fd_pr__res_high_po_0p69 l=39.5 $ eight units, lengthened for the seven contact ends it lacks
xrb1 b1 b2 vss sky130_fd_pr__res_high_po_0p69 l=39.5 $ eight units, lengthened for the seven contact ends it lacks
xrb2 b2 b3 vss sky130_fd_pr__res_high_po_0p69 l=39.5 $ eight units, lengthened for the seven contact ends it lacks
xrb3 b3 b4 vss sky130_fd_pr__res_high_po_0p69 l=39.5 $ eight units, lengthened for the seven contact ends it lacks
xrb4 b4 fixed vss sky130_fd_pr__res_high_po_0p69 l=39.5 $ eight units, lengthened for the seven contact ends it lacks
xrf0 fixed shift vss sky130_fd_pr__res_high_po_0p69 l=4 $ half unit, one of a parallel pair
xrf1 fixed shift vss sky130_fd_pr__res_high_po_0p69 l=4 $ half unit, one of a parallel pair
xmsa shift half foot vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small beside a unit
xrs0 shift lower vss sky130_fd_pr__res_high_po_0p69 l=4 $ half unit that half removes, one of a pair
xrs1 shift lower vss sky130_fd_pr__res_high_po_0p69 l=4 $ half unit that half removes, one of a pair
xmsb lower halfb foot vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmsa

* footer
xmf foot ce vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a fraction of a unit, counted in the LSB

* code complements, eight tap inputs each
xcodeb0 code0 codeb0 vdd vss logic_inv
xcodeb1 code1 codeb1 vdd vss logic_inv
xcodeb2 code2 codeb2 vdd vss logic_inv
xcodeb3 code3 codeb3 vdd vss logic_inv

* one-hot decoder and switches
* Switches 0 to 7 sit in an n-well tied to tap 8. This removes most of their body
* effect at ss, where tap 0 is lowest, and no drain junction is forward biased by
* more than 7 LSB. Switches 8 to 15 sit in the vdd well.
xtap0 vref t0 codeb0 codeb1 codeb2 codeb3 t8 vdd vss ref_dac_tap
xtap1 vref t1 code0 codeb1 codeb2 codeb3 t8 vdd vss ref_dac_tap
xtap2 vref t2 codeb0 code1 codeb2 codeb3 t8 vdd vss ref_dac_tap
xtap3 vref t3 code0 code1 codeb2 codeb3 t8 vdd vss ref_dac_tap
xtap4 vref t4 codeb0 codeb1 code2 codeb3 t8 vdd vss ref_dac_tap
xtap5 vref t5 code0 codeb1 code2 codeb3 t8 vdd vss ref_dac_tap
xtap6 vref t6 codeb0 code1 code2 codeb3 t8 vdd vss ref_dac_tap
xtap7 vref t7 code0 code1 code2 codeb3 t8 vdd vss ref_dac_tap
xtap8 vref t8 codeb0 codeb1 codeb2 code3 vdd vdd vss ref_dac_tap
xtap9 vref t9 code0 codeb1 codeb2 code3 vdd vdd vss ref_dac_tap
xtap10 vref t10 codeb0 code1 codeb2 code3 vdd vdd vss ref_dac_tap
xtap11 vref t11 code0 code1 codeb2 code3 vdd vdd vss ref_dac_tap
xtap12 vref t12 codeb0 codeb1 code2 code3 vdd vdd vss ref_dac_tap
xtap13 vref t13 code0 codeb1 code2 code3 vdd vdd vss ref_dac_tap
xtap14 vref t14 codeb0 code1 code2 code3 vdd vdd vss ref_dac_tap
xtap15 vref t15 code0 code1 code2 code3 vdd vdd vss ref_dac_tap
.ends ref_dac
