* timing_ctrl

* delay stage, long-channel inverter pair with a MOS load between them
.subckt timing_delay a y vdd vss
xi1 a mid vdd vss logic_inv wn=0.42 wp=0.84 l=1
* gate-oxide load of about 25 fF sets roughly 1 ns a stage at tt
xcap vss mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2 mid y vdd vss logic_inv wn=0.42 wp=0.84
.ends timing_delay

.subckt timing_ctrl clk ce we rfsh rwe tbl precharge_b kick rwl_en wwl_en sae wbl_en dac_en
+ din_sel rdin_sel vdd vss

* clock and precharge
xck1 clk clk_b vdd vss logic_inv wn=0.64 wp=1.28
* drives 18 precharge pfets and the read enable gate, about 60 fF
xck2 clk_b precharge_b vdd vss logic_inv wn=2 wp=4
xkick precharge_b kick vdd vss logic_inv wn=1 wp=2
* timing bitline precharge, three times a column's pull for three times the discharge
xtp tbl precharge_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* timing bitline detector
xdet tbl sensed vdd vss logic_inv wn=0.42 wp=0.84
xdetb sensed sensed_b vdd vss logic_inv wn=0.42 wp=0.84

* read wordline enable, ended by the detector
xre precharge_b ce sensed_b read_b vdd vss logic_nand3
xreb read_b rwl_en vdd vss logic_inv wn=1 wp=2

* sense enable, held off in write cycles
xweb we we_b vdd vss logic_inv
xsa sensed we_b sae_b vdd vss logic_nand2
* drives 17 latch tails and a wire, about 80 fF
xsab sae_b sae vdd vss logic_inv wn=2 wp=4

* write sequence from the detector
xd1 sensed step1 vdd vss timing_delay
xd2 step1 step2 vdd vss logic_inv wn=0.42 wp=0.84 l=0.5
xd2b step2 step2_d vdd vss logic_inv wn=0.42 wp=0.84 l=0.5
xd3a step2_d step3a vdd vss timing_delay
xd3b step3a step3b vdd vss timing_delay
xd3c step3b step3c vdd vss timing_delay
xd3d step3c step3 vdd vss timing_delay
xd4 step3 step4 vdd vss timing_delay
xs3b step3 step3_b vdd vss logic_inv
xs4b step4 step4_b vdd vss logic_inv

* write cycle: a write or a refresh
xrfb rfsh rfsh_b vdd vss logic_inv
xwr we_b rfsh_b write vdd vss logic_nand2

* bitline drive window encloses the wordline pulse
xwb step1 step4_b write wbl_en_b vdd vss logic_nand3
xwbb wbl_en_b wbl_en vdd vss logic_inv wn=1 wp=2
xww step2_d step3_b write wwl_en_b vdd vss logic_nand3
xwwb wwl_en_b wwl_en vdd vss logic_inv wn=1 wp=2

* reference on from ce until the latches have decided
xs1b step1 step1_b vdd vss logic_inv
xde ce step1_b dac_en_b vdd vss logic_nand2
xdeb dac_en_b dac_en vdd vss logic_inv

* data source selects
xds we_b din_sel vdd vss logic_inv wn=0.64 wp=1.28
xrweb rwe rwe_b vdd vss logic_inv
xrs we_b rwe_b rdin_sel vdd vss logic_nand2

* control wires across 17 columns (estimate)
cwpre precharge_b vss 15f
cwkick kick vss 15f
cwsae sae vss 15f
cwwbl wbl_en vss 15f
cwds din_sel vss 15f
.ends timing_ctrl
