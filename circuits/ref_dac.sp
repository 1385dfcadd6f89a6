* ref_dac
.subckt ref_dac vref code0 code1 code2 code3 half ce vdd vss

* Every resistor is the same unit (2.4 kohm at tt), so the taps follow vdd at every
* corner. The string holds 50 units whatever half is, because half moves half a unit
* from the bottom to the top. The LSB is vdd/50 in both states.

* half-LSB shift at the top
* Both branches pass through an equal pfet, so the switch drop is common to both
* states and the shift is exactly the half unit.
xmhp halfb half vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives 44 um of switch gates
xmhn halfb half vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives 44 um of switch gates
xmha t15 half vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=41.2 ps=41.2 $ about 100 ohm at ss, tap 15 within 1/20 LSB of vdd
xrh0 vdd upper vss sky130_fd_pr__res_high_po_0p69 l=4 $ half unit, one of a parallel pair
xrh1 vdd upper vss sky130_fd_pr__res_high_po_0p69 l=4 $ half unit, one of a parallel pair
xmhb t15 halfb upper vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=41.2 ps=41.2 $ matches xmha

* taps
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

* lower string, 35 units with half low
xrb0 t0 b1 vss sky130_fd_pr__res_high_po_0p69 l=4 $ unit
xrb1 b1 b2 vss sky130_fd_pr__res_high_po_0p69 l=4 $ unit
xrb2 b2 b3 vss sky130_fd_pr__res_high_po_0p69 l=4 $ unit
xrb3 b3 b4 vss sky130_fd_pr__res_high_po_0p69 l=4 $ unit
xrb4 b4 b5 vss sky130_fd_pr__res_high_po_0p69 l=4 $ unit
xrb5 b5 b6 vss sky130_fd_pr__res_high_po_0p69 l=4 $ unit
xrb6 b6 b7 vss sky130_fd_pr__res_high_po_0p69 l=4 $ unit
xrb7 b7 b8 vss sky130_fd_pr__res_high_po_0p69 l=4 $ unit
xrb8 b8 b9 vss sky130_fd_pr__res_high_po_0p69 l=4 $ unit
xrb9 b9 b10 vss sky130_fd_pr__res_high_po_0p69 l=4 $ unit
xrb10 b10 b11 vss sky130_fd_pr__res_high_po_0p69 l=4 $ unit
xrb11 b11 b12 vss sky130_fd_pr__res_high_po_0p69 l=4 $ unit
xrb12 b12 b13 vss sky130_fd_pr__res_high_po_0p69 l=4 $ unit
xrb13 b13 b14 vss sky130_fd_pr__res_high_po_0p69 l=4 $ unit
xrb14 b14 b15 vss sky130_fd_pr__res_high_po_0p69 l=4 $ unit
xrb15 b15 b16 vss sky130_fd_pr__res_high_po_0p69 l=4 $ unit
xrb16 b16 b17 vss sky130_fd_pr__res_high_po_0p69 l=4 $ unit
xrb17 b17 b18 vss sky130_fd_pr__res_high_po_0p69 l=4 $ unit
xrb18 b18 b19 vss sky130_fd_pr__res_high_po_0p69 l=4 $ unit
xrb19 b19 b20 vss sky130_fd_pr__res_high_po_0p69 l=4 $ unit
xrb20 b20 b21 vss sky130_fd_pr__res_high_po_0p69 l=4 $ unit
xrb21 b21 b22 vss sky130_fd_pr__res_high_po_0p69 l=4 $ unit
xrb22 b22 b23 vss sky130_fd_pr__res_high_po_0p69 l=4 $ unit
xrb23 b23 b24 vss sky130_fd_pr__res_high_po_0p69 l=4 $ unit
xrb24 b24 b25 vss sky130_fd_pr__res_high_po_0p69 l=4 $ unit
xrb25 b25 b26 vss sky130_fd_pr__res_high_po_0p69 l=4 $ unit
xrb26 b26 b27 vss sky130_fd_pr__res_high_po_0p69 l=4 $ unit
xrb27 b27 b28 vss sky130_fd_pr__res_high_po_0p69 l=4 $ unit
xrb28 b28 b29 vss sky130_fd_pr__res_high_po_0p69 l=4 $ unit
xrb29 b29 b30 vss sky130_fd_pr__res_high_po_0p69 l=4 $ unit
xrb30 b30 b31 vss sky130_fd_pr__res_high_po_0p69 l=4 $ unit
xrb31 b31 b32 vss sky130_fd_pr__res_high_po_0p69 l=4 $ unit
xrb32 b32 b33 vss sky130_fd_pr__res_high_po_0p69 l=4 $ unit
xrb33 b33 fixed vss sky130_fd_pr__res_high_po_0p69 l=4 $ unit
xrf0 fixed shift vss sky130_fd_pr__res_high_po_0p69 l=4 $ half unit, one of a parallel pair
xrf1 fixed shift vss sky130_fd_pr__res_high_po_0p69 l=4 $ half unit, one of a parallel pair
xmsa shift half foot vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 250 ohm, 1/10 unit
xrs0 shift lower vss sky130_fd_pr__res_high_po_0p69 l=4 $ half unit that half removes, one of a pair
xrs1 shift lower vss sky130_fd_pr__res_high_po_0p69 l=4 $ half unit that half removes, one of a pair
xmsb lower halfb foot vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmsa

* footer
xmf foot ce vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 500 ohm, lowers the LSB by 0.4%

* code complements
xmcp0 codeb0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives eight NAND inputs
xmcn0 codeb0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives eight NAND inputs
xmcp1 codeb1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives eight NAND inputs
xmcn1 codeb1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives eight NAND inputs
xmcp2 codeb2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives eight NAND inputs
xmcn2 codeb2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives eight NAND inputs
xmcp3 codeb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives eight NAND inputs
xmcn3 codeb3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives eight NAND inputs

* one-hot decoder and tap switches
* Switches 0 to 7 sit in an n-well tied to tap 8. This removes most of their body
* effect at ss, where tap 0 is only 1.13 V, and no drain junction is ever forward
* biased by more than 7 LSB. Switches 8 to 15 sit in the vdd well.
* tap 0
xmp0_0 selb0 codeb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmp0_1 selb0 codeb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmp0_2 selb0 codeb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmp0_3 selb0 codeb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmn0_0 selb0 codeb0 n0_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmn0_1 n0_1 codeb1 n0_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmn0_2 n0_2 codeb2 n0_3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmn0_3 n0_3 codeb3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmt0 vref selb0 t0 t8 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um, wider switches add more drain capacitance on vref than they save in resistance
* tap 1
xmp1_0 selb1 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmp1_1 selb1 codeb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmp1_2 selb1 codeb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmp1_3 selb1 codeb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmn1_0 selb1 code0 n1_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmn1_1 n1_1 codeb1 n1_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmn1_2 n1_2 codeb2 n1_3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmn1_3 n1_3 codeb3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmt1 vref selb1 t1 t8 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um, wider switches add more drain capacitance on vref than they save in resistance
* tap 2
xmp2_0 selb2 codeb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmp2_1 selb2 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmp2_2 selb2 codeb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmp2_3 selb2 codeb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmn2_0 selb2 codeb0 n2_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmn2_1 n2_1 code1 n2_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmn2_2 n2_2 codeb2 n2_3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmn2_3 n2_3 codeb3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmt2 vref selb2 t2 t8 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um, wider switches add more drain capacitance on vref than they save in resistance
* tap 3
xmp3_0 selb3 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmp3_1 selb3 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmp3_2 selb3 codeb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmp3_3 selb3 codeb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmn3_0 selb3 code0 n3_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmn3_1 n3_1 code1 n3_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmn3_2 n3_2 codeb2 n3_3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmn3_3 n3_3 codeb3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmt3 vref selb3 t3 t8 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um, wider switches add more drain capacitance on vref than they save in resistance
* tap 4
xmp4_0 selb4 codeb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmp4_1 selb4 codeb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmp4_2 selb4 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmp4_3 selb4 codeb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmn4_0 selb4 codeb0 n4_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmn4_1 n4_1 codeb1 n4_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmn4_2 n4_2 code2 n4_3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmn4_3 n4_3 codeb3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmt4 vref selb4 t4 t8 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um, wider switches add more drain capacitance on vref than they save in resistance
* tap 5
xmp5_0 selb5 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmp5_1 selb5 codeb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmp5_2 selb5 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmp5_3 selb5 codeb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmn5_0 selb5 code0 n5_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmn5_1 n5_1 codeb1 n5_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmn5_2 n5_2 code2 n5_3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmn5_3 n5_3 codeb3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmt5 vref selb5 t5 t8 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um, wider switches add more drain capacitance on vref than they save in resistance
* tap 6
xmp6_0 selb6 codeb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmp6_1 selb6 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmp6_2 selb6 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmp6_3 selb6 codeb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmn6_0 selb6 codeb0 n6_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmn6_1 n6_1 code1 n6_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmn6_2 n6_2 code2 n6_3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmn6_3 n6_3 codeb3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmt6 vref selb6 t6 t8 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um, wider switches add more drain capacitance on vref than they save in resistance
* tap 7
xmp7_0 selb7 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmp7_1 selb7 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmp7_2 selb7 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmp7_3 selb7 codeb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmn7_0 selb7 code0 n7_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmn7_1 n7_1 code1 n7_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmn7_2 n7_2 code2 n7_3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmn7_3 n7_3 codeb3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmt7 vref selb7 t7 t8 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um, wider switches add more drain capacitance on vref than they save in resistance
* tap 8
xmp8_0 selb8 codeb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmp8_1 selb8 codeb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmp8_2 selb8 codeb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmp8_3 selb8 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmn8_0 selb8 codeb0 n8_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmn8_1 n8_1 codeb1 n8_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmn8_2 n8_2 codeb2 n8_3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmn8_3 n8_3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmt8 vref selb8 t8 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um, wider switches add more drain capacitance on vref than they save in resistance
* tap 9
xmp9_0 selb9 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmp9_1 selb9 codeb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmp9_2 selb9 codeb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmp9_3 selb9 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmn9_0 selb9 code0 n9_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmn9_1 n9_1 codeb1 n9_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmn9_2 n9_2 codeb2 n9_3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmn9_3 n9_3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmt9 vref selb9 t9 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um, wider switches add more drain capacitance on vref than they save in resistance
* tap 10
xmp10_0 selb10 codeb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmp10_1 selb10 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmp10_2 selb10 codeb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmp10_3 selb10 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmn10_0 selb10 codeb0 n10_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmn10_1 n10_1 code1 n10_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmn10_2 n10_2 codeb2 n10_3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmn10_3 n10_3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmt10 vref selb10 t10 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um, wider switches add more drain capacitance on vref than they save in resistance
* tap 11
xmp11_0 selb11 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmp11_1 selb11 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmp11_2 selb11 codeb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmp11_3 selb11 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmn11_0 selb11 code0 n11_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmn11_1 n11_1 code1 n11_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmn11_2 n11_2 codeb2 n11_3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmn11_3 n11_3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmt11 vref selb11 t11 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um, wider switches add more drain capacitance on vref than they save in resistance
* tap 12
xmp12_0 selb12 codeb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmp12_1 selb12 codeb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmp12_2 selb12 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmp12_3 selb12 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmn12_0 selb12 codeb0 n12_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmn12_1 n12_1 codeb1 n12_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmn12_2 n12_2 code2 n12_3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmn12_3 n12_3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmt12 vref selb12 t12 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um, wider switches add more drain capacitance on vref than they save in resistance
* tap 13
xmp13_0 selb13 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmp13_1 selb13 codeb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmp13_2 selb13 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmp13_3 selb13 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmn13_0 selb13 code0 n13_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmn13_1 n13_1 codeb1 n13_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmn13_2 n13_2 code2 n13_3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmn13_3 n13_3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmt13 vref selb13 t13 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um, wider switches add more drain capacitance on vref than they save in resistance
* tap 14
xmp14_0 selb14 codeb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmp14_1 selb14 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmp14_2 selb14 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmp14_3 selb14 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmn14_0 selb14 codeb0 n14_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmn14_1 n14_1 code1 n14_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmn14_2 n14_2 code2 n14_3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmn14_3 n14_3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmt14 vref selb14 t14 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um, wider switches add more drain capacitance on vref than they save in resistance
* tap 15
xmp15_0 selb15 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmp15_1 selb15 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmp15_2 selb15 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmp15_3 selb15 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one switch gate load
xmn15_0 selb15 code0 n15_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmn15_1 n15_1 code1 n15_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmn15_2 n15_2 code2 n15_3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmn15_3 n15_3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, doubled
xmt15 vref selb15 t15 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um, wider switches add more drain capacitance on vref than they save in resistance
.ends
