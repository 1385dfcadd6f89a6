* timing_ctrl

* delay stages, named by the first inverter's length in um and the load's width
* Only the rising edge is timed. The long-channel nfet discharges the MOS load, so the
* rise delay spreads little over the corners, while the fall (the reset) is slower. Each
* stage is a subcircuit of its own, as in logic_inv, for ngspice's loading time.
.subckt timing_delay_l1 a y vdd vss
xp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1 mid a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap vss mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2 mid y vdd vss logic_inv
.ends timing_delay_l1

.subckt timing_delay_l2 a y vdd vss
xp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1 mid a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap vss mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2 mid y vdd vss logic_inv
.ends timing_delay_l2

.subckt timing_delay_l2_c2 a y vdd vss
xp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1 mid a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap vss mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2 mid y vdd vss logic_inv
.ends timing_delay_l2_c2

.subckt timing_delay_l4 a y vdd vss
xp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1 mid a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap vss mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2 mid y vdd vss logic_inv
.ends timing_delay_l4

.subckt timing_ctrl clk ce we rfsh rwe tbl precharge_b track rwl_en wwl_en sae wbl_en dac_en din_sel
+ rdin_sel vdd vss

* buffer the clock
xck1 clk clk_b vdd vss logic_inv_0p64
xck2 clk_b clk_int vdd vss logic_inv_0p64

* start the precharge once SAE has fallen
* The hold nodes reconnect to VREF with the precharge. The latches' kickback leaves them
* 0.45 to 0.75 V low until SAE falls and the latches reset, so they reconnect only after
* that, and VREF sees the reset charge instead of the kick.
xsal sae sae_low vdd vss logic_inv
xck3 clk_b sae_low precharge_b vdd vss logic_nand2_4 $ 18 precharge and 17 sample gates, 17 kick inverters and wire, about 95 fF

* decode the cycle
xweb we we_b vdd vss logic_inv
xrfb rfsh rfsh_b vdd vss logic_inv
xrd ce we_b read_b vdd vss logic_nand2
xrdb read_b read vdd vss logic_inv
xwr we_b rfsh_b write vdd vss logic_nand2

* precharge the timing bitline like a column
* Note that tbl carries no copy of the comparator input, so it falls several times
* faster than an RBL and the detector trips early in the read.
xtp tbl precharge_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* load the timing bitline
* The drawn RBL carries 16.3 fF of wire against the 8 fF first estimated, so a 1 swings less
* by the detection. This MOS capacitor delays the detection to match.
xtc vss tbl vss vss sky130_fd_pr__nfet_01v8 w=3 l=2.2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 55 fF; a 1 over ones then swings 271 mV at ss by SAE

* detect the timing bitline
xdp sensed tbl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trips 0.4 to 0.63 V below vdd, well above the RWLB floor
xdn sensed tbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* latch the detection, cleared while clk is low
* A write cycle sets the latch at the rising edge, so a write starts there.
xsr sensed clk_int set_read_b vdd vss logic_nand2
xsw we ce clk_int set_write_b vdd vss logic_nand3
xq set_read_b set_write_b hold_b done vdd vss logic_nand3
xh done clk_int hold_b vdd vss logic_nand2

* enable the read wordline until the detection
xre clk_int read hold_b rwl_en_b vdd vss logic_nand3
xreb rwl_en_b rwl_en vdd vss logic_inv_1 $ 16 decoder gates and wire, about 55 fF

* follow the read wordline's end through a copy of a row's select
* A 1 keeps falling until the decoder has restored RWLB, about five gates after the
* detection. Freezing at the detection left the latch 169 of the 242 mV that the bitlines
* reach at ss, so the samples freeze only once this copy of rsel has fallen.
xen vdd vdd rwl_en row_off vdd vss logic_nand3
xes row_off row_on vdd vss logic_inv_0p84
xel1 vdd row_on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the RWLB restore pfet's gate
xel2 row_on row_load vdd vss logic_inv_1 $ the follower's gate driver
xel3 vss row_on vss vss sky130_fd_pr__nfet_01v8 w=2.94 l=0.5 ad=0.853 as=0.853 pd=6.46 ps=6.46 $ the timing device's gate
xeb row_on row_ended vdd vss logic_inv

* freeze the bitline samples once the wordline has ended
xtr1 done row_ended track_b vdd vss logic_nand2
xtr2 track_b track vdd vss logic_inv_1 $ 17 switch gates and wire, about 25 fF

* sense once the samples are frozen, never in a write
xsa track read sae_b vdd vss logic_nand2
xsab sae_b sae vdd vss logic_inv_3 $ 17 comparator tails and wire, about 120 fF

* time the write from the detection
* The buffer keeps the long-channel load of the first stage off the detection latch.
xdb1 done done_n vdd vss logic_inv
xdb2 done_n done_buf vdd vss logic_inv
xd1 done_buf step1 vdd vss timing_delay_l4 $ the column latches decide before WBL is driven
xd2 step1 step2 vdd vss timing_delay_l2 $ WBL settles before WWLB falls
xd3a step2 step3a vdd vss timing_delay_l4 $ WWLB pulse, 4.3 ns at ff to 6.9 ns at ss
xd3b step3a step3b vdd vss timing_delay_l4
xd3c step3b step3 vdd vss timing_delay_l1
xd4 step3 step4 vdd vss timing_delay_l2_c2 $ WWLB back at vdd 0.7 ns or more before WBL moves
xs3b step3 step3_b vdd vss logic_inv
xs4b step4 step4_b vdd vss logic_inv

* drive the write bitlines around the wordline pulse
xwb write step1 step4_b wbl_en_b vdd vss logic_nand3
xwbb wbl_en_b wbl_en vdd vss logic_inv_1p5 $ 17 driver gates and wire, about 65 fF

* pulse the write wordline
* The pulse also ends with the detection latch, so a clk fall that cuts the sequence short
* ends WWLB one delay stage before WBL.
xwg write done wgo_b vdd vss logic_nand2
xwgb wgo_b wgo vdd vss logic_inv
xww wgo step2 step3_b wwl_en_b vdd vss logic_nand3
xwwb wwl_en_b wwl_en vdd vss logic_inv_1 $ 16 decoder gates and wire, about 55 fF

* power the reference from ce until the latches have decided, never in a write
* The decision is gated with clk so that the reference turns on at the falling edge,
* without waiting for the slow reset of the delay chain.
xs1g step1 clk_int decided_b vdd vss logic_nand2
xde ce we_b decided_b dac_en_b vdd vss logic_nand3
xdeb dac_en_b dac_en vdd vss logic_inv

* select the write data
xds we_b din_sel vdd vss logic_inv_1 $ 16 column gates and wire, about 50 fF
xrweb rwe rwe_b vdd vss logic_inv
xrs we_b rwe_b rdin_sel vdd vss logic_nand2

* control wires across 17 columns (estimate)
cwpre precharge_b vss 15f
cwsae sae vss 15f
cwtrk track vss 15f
cwwbl wbl_en vss 15f
cwds din_sel vss 15f
cwrw rwl_en vss 15f
cwww wwl_en vss 15f
.ends timing_ctrl
