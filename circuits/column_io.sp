* column_io

* StrongARM comparator
* outv falls when inp is below inn, outr falls when inp is above it.
.subckt sense_latch inp inn sae outr outv vdd vss
xtail tail sae vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ decides 20 mV in 0.24 ns at ss
xinr xr inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 um2, 4.5 mV threshold sigma each at tt
xinv xv inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xinr
xnr outr outv xr vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnv outv outr xv vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpr outr outv vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpv outv outr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset while sae is low
* The inner nodes are reset as well, so every decision starts from the same charge
* and the kickback on inn does not depend on the last decision.
xrr outr sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrv outv sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrxr xr sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrxv xv sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends sense_latch

.subckt column_io rbl wbl vref precharge_b track sae wbl_en din_sel din dout vdd vss

* read bitline precharge
xpre rbl precharge_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small, so its turn-off step matches xsample's

* precharge step compensation
* xpre's turn-off lifts the bitline about 15 mV and a 0 leaves it there, so the replica 0
* sat 0.6 to 1.0 LSB above tap 15 and its search ended at the top code. The overlaps of an
* off nfet couple the falling complement of the precharge onto the bitline after xpre is
* off, and move the 0 and the 1 down alike.
xpreb precharge_b precharge vdd vss logic_inv
xkick rbl precharge rbl vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ about 50 mV down at tt, the 0 about 1 LSB inside tap 15; off, as its gate stays at or below vdd

* reference sample
* vref is sampled onto a local node that is disconnected with the precharge, so the
* comparator's kickback stays off the shared reference.
xsample vref precharge_b vhold vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches xpre
xhold vss vhold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.7 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 6 fF, so 17 of them let the string settle within the low phase

* bitline sample
* The bitline is tracked onto a copy of the reference's hold node and frozen at the
* detection, just before SAE. Both latch inputs then carry the same capacitance and
* take the same kickback, which on the bitline itself (about 45 fF with the unselected
* cells conducting) against the small hold node gave 60 to 210 mV of offset.
xtrack rbl track rhold vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches xsample
xrhold vss rhold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.7 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xhold

* comparator, dout = 1 when rbl is below vref
xsense rhold vhold sae outr outv vdd vss sense_latch

* output latch, holds through write cycles
* Buffer both comparator outputs first. A NAND input's capacitance depends on the
* latch's state, which would pull the next decision towards the last one.
xbv1 outv outv_b vdd vss logic_inv
xbv2 outv_b setb vdd vss logic_inv
xbr1 outr outr_b vdd vss logic_inv
xbr2 outr_b clrb vdd vss logic_inv
xset setb qb q vdd vss logic_nand2
xclr clrb q qb vdd vss logic_nand2
xout qb dout vdd vss logic_inv_0p84 $ 10 fF of wire and the controller's input

* write data select
xselb din_sel din_sel_b vdd vss logic_inv
xuser din din_sel user_b vdd vss logic_nand2
xback q din_sel_b back_b vdd vss logic_nand2
xdata user_b back_b data vdd vss logic_nand2

* write bitline driver, two stages from wbl_en
xgate data wbl_en wbl_b vdd vss logic_nand2_1
xwbl wbl_b wbl vdd vss logic_inv_1 $ about 14 fF of wire and drains
.ends column_io
