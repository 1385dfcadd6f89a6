* row_decoder

* one row: read select, read wordline with its raised low level, write wordline
.subckt row_driver pa pb rwl_en wwl_en rwlb wwlb rsel vdd vss

* select the read wordline
xrn pa pb rwl_en rsel_b vdd vss logic_nand3
xri rsel_b rsel vdd vss logic_inv_0p84 $ pull-up gate, timing device gate and the next inverter, about 15 fF
xrg rsel fall_b vdd vss logic_inv_1 $ follower gate, about 25 fF

* restore the read wordline
xrp rwlb rsel vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores RWLB within about 0.3 ns after sense

* pull the read wordline down to a raised low level
* The lvt pfet is a source follower with its gate at vss, so the selected RWLB stops near
* its threshold. It follows the write pfet's threshold, which sets a written 0, so the 0
* cell stays off at sf and fs, and it draws no standby current. Its n-well is tied to
* RWLB, which removes the body effect and lowers the level by about 0.15 V, so that a 1
* still turns the nfet_01v8 read device well on at ss. The level still rises with the
* current of the 1 cells in the row, and the timing device on the same RWLB follows that.
xrf rwlb fall_b foot rwlb sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ sinks 17 cell currents and the timing device's

* foot the follower while the row is idle
* An idle follower sits at Vgs = 0 and its lvt leakage was most of the macro's standby
* current. The footer opens only while the row is selected.
xfi rsel_b foot_on vdd vss logic_inv_0p84
xfn foot foot_on vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ a few mV at the 17 cells' current, so the low level stays the follower's

* drive the write wordline
xwn pa pb wwl_en wsel_b vdd vss logic_nand3
xwi wsel_b wsel vdd vss logic_inv_0p64
xwd wsel wwlb vdd vss logic_inv_1p5 $ 19 write gates and wire, about 20 fF
.ends row_driver

.subckt row_decoder a0 a1 a2 a3 rwl_en wwl_en rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6
+ rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4
+ wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rsel0 rsel1 rsel2
+ rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15 vdd
+ vss

* address complements
xa0 a0 a0_b vdd vss logic_inv
xa1 a1 a1_b vdd vss logic_inv
xa2 a2 a2_b vdd vss logic_inv
xa3 a3 a3_b vdd vss logic_inv

* predecode the low and high address pairs
xpl0 a0_b a1_b pl0_b vdd vss logic_nand2
xplb0 pl0_b pl0 vdd vss logic_inv_0p64
xpl1 a0 a1_b pl1_b vdd vss logic_nand2
xplb1 pl1_b pl1 vdd vss logic_inv_0p64
xpl2 a0_b a1 pl2_b vdd vss logic_nand2
xplb2 pl2_b pl2 vdd vss logic_inv_0p64
xpl3 a0 a1 pl3_b vdd vss logic_nand2
xplb3 pl3_b pl3 vdd vss logic_inv_0p64
xph0 a2_b a3_b ph0_b vdd vss logic_nand2
xphb0 ph0_b ph0 vdd vss logic_inv_0p64
xph1 a2 a3_b ph1_b vdd vss logic_nand2
xphb1 ph1_b ph1 vdd vss logic_inv_0p64
xph2 a2_b a3 ph2_b vdd vss logic_nand2
xphb2 ph2_b ph2 vdd vss logic_inv_0p64
xph3 a2 a3 ph3_b vdd vss logic_nand2
xphb3 ph3_b ph3 vdd vss logic_inv_0p64

* row drivers
xr0 pl0 ph0 rwl_en wwl_en rwlb0 wwlb0 rsel0 vdd vss row_driver
xr1 pl1 ph0 rwl_en wwl_en rwlb1 wwlb1 rsel1 vdd vss row_driver
xr2 pl2 ph0 rwl_en wwl_en rwlb2 wwlb2 rsel2 vdd vss row_driver
xr3 pl3 ph0 rwl_en wwl_en rwlb3 wwlb3 rsel3 vdd vss row_driver
xr4 pl0 ph1 rwl_en wwl_en rwlb4 wwlb4 rsel4 vdd vss row_driver
xr5 pl1 ph1 rwl_en wwl_en rwlb5 wwlb5 rsel5 vdd vss row_driver
xr6 pl2 ph1 rwl_en wwl_en rwlb6 wwlb6 rsel6 vdd vss row_driver
xr7 pl3 ph1 rwl_en wwl_en rwlb7 wwlb7 rsel7 vdd vss row_driver
xr8 pl0 ph2 rwl_en wwl_en rwlb8 wwlb8 rsel8 vdd vss row_driver
xr9 pl1 ph2 rwl_en wwl_en rwlb9 wwlb9 rsel9 vdd vss row_driver
xr10 pl2 ph2 rwl_en wwl_en rwlb10 wwlb10 rsel10 vdd vss row_driver
xr11 pl3 ph2 rwl_en wwl_en rwlb11 wwlb11 rsel11 vdd vss row_driver
xr12 pl0 ph3 rwl_en wwl_en rwlb12 wwlb12 rsel12 vdd vss row_driver
xr13 pl1 ph3 rwl_en wwl_en rwlb13 wwlb13 rsel13 vdd vss row_driver
xr14 pl2 ph3 rwl_en wwl_en rwlb14 wwlb14 rsel14 vdd vss row_driver
xr15 pl3 ph3 rwl_en wwl_en rwlb15 wwlb15 rsel15 vdd vss row_driver

* predecode wires, four rows each (estimate)
cpl0 pl0 vss 6f
cph0 ph0 vss 6f
cpl1 pl1 vss 6f
cph1 ph1 vss 6f
cpl2 pl2 vss 6f
cph2 ph2 vss 6f
cpl3 pl3 vss 6f
cph3 ph3 vss 6f
.ends row_decoder
