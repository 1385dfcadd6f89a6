* row_decoder

* one row: select, read wordline with raised low level, write wordline
.subckt row_driver pa pb rwl_en wwl_en rwlb wwlb rwl_low vdd vss
xrn pa pb rwl_en rsel_b vdd vss logic_nand3
xri rsel_b rgate vdd vss logic_inv wn=0.84 wp=1.68
* pull-up restores a 30 fF read wordline within 0.3 ns after sense
xrp rwlb rgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switch to the shared clamp, carries up to 17 cell currents with under 50 mV drop
xrs rwlb rgate rwl_low vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
xwn pa pb wwl_en wsel_b vdd vss logic_nand3
xwi wsel_b wsel vdd vss logic_inv wn=0.64 wp=1.28
* write wordline driver, 19 write gates and wire, about 45 fF
xwd wsel wwlb vdd vss logic_inv wn=1.5 wp=3
.ends row_driver

.subckt row_decoder a0 a1 a2 a3 rwl_en wwl_en rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13
+ rwlb14 rwlb15 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11
+ wwlb12 wwlb13 wwlb14 wwlb15 vdd vss

* address complements
xa0 a0 a0_b vdd vss logic_inv
xa1 a1 a1_b vdd vss logic_inv
xa2 a2 a2_b vdd vss logic_inv
xa3 a3 a3_b vdd vss logic_inv

* predecode, low pair and high pair
xpl0 a0_b a1_b pl0_b vdd vss logic_nand2
xplb0 pl0_b pl0 vdd vss logic_inv wn=0.64 wp=1.28
xpl1 a0 a1_b pl1_b vdd vss logic_nand2
xplb1 pl1_b pl1 vdd vss logic_inv wn=0.64 wp=1.28
xpl2 a0_b a1 pl2_b vdd vss logic_nand2
xplb2 pl2_b pl2 vdd vss logic_inv wn=0.64 wp=1.28
xpl3 a0 a1 pl3_b vdd vss logic_nand2
xplb3 pl3_b pl3 vdd vss logic_inv wn=0.64 wp=1.28
xph0 a2_b a3_b ph0_b vdd vss logic_nand2
xphb0 ph0_b ph0 vdd vss logic_inv wn=0.64 wp=1.28
xph1 a2 a3_b ph1_b vdd vss logic_nand2
xphb1 ph1_b ph1 vdd vss logic_inv wn=0.64 wp=1.28
xph2 a2_b a3 ph2_b vdd vss logic_nand2
xphb2 ph2_b ph2 vdd vss logic_inv wn=0.64 wp=1.28
xph3 a2 a3 ph3_b vdd vss logic_nand2
xphb3 ph3_b ph3 vdd vss logic_inv wn=0.64 wp=1.28

* row drivers
xr0 pl0 ph0 rwl_en wwl_en rwlb0 wwlb0 rwl_low vdd vss row_driver
xr1 pl1 ph0 rwl_en wwl_en rwlb1 wwlb1 rwl_low vdd vss row_driver
xr2 pl2 ph0 rwl_en wwl_en rwlb2 wwlb2 rwl_low vdd vss row_driver
xr3 pl3 ph0 rwl_en wwl_en rwlb3 wwlb3 rwl_low vdd vss row_driver
xr4 pl0 ph1 rwl_en wwl_en rwlb4 wwlb4 rwl_low vdd vss row_driver
xr5 pl1 ph1 rwl_en wwl_en rwlb5 wwlb5 rwl_low vdd vss row_driver
xr6 pl2 ph1 rwl_en wwl_en rwlb6 wwlb6 rwl_low vdd vss row_driver
xr7 pl3 ph1 rwl_en wwl_en rwlb7 wwlb7 rwl_low vdd vss row_driver
xr8 pl0 ph2 rwl_en wwl_en rwlb8 wwlb8 rwl_low vdd vss row_driver
xr9 pl1 ph2 rwl_en wwl_en rwlb9 wwlb9 rwl_low vdd vss row_driver
xr10 pl2 ph2 rwl_en wwl_en rwlb10 wwlb10 rwl_low vdd vss row_driver
xr11 pl3 ph2 rwl_en wwl_en rwlb11 wwlb11 rwl_low vdd vss row_driver
xr12 pl0 ph3 rwl_en wwl_en rwlb12 wwlb12 rwl_low vdd vss row_driver
xr13 pl1 ph3 rwl_en wwl_en rwlb13 wwlb13 rwl_low vdd vss row_driver
xr14 pl2 ph3 rwl_en wwl_en rwlb14 wwlb14 rwl_low vdd vss row_driver
xr15 pl3 ph3 rwl_en wwl_en rwlb15 wwlb15 rwl_low vdd vss row_driver

* read wordline clamp, shared by every row
* An lvt pfet with its gate at ground holds the selected read wordline near the pfet threshold
* with body effect. It tracks the write device that sets a stored 0, so the 0 stays off at sf.
xclamp rwl_low vss vss vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.6 ps=80.6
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
