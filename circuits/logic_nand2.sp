* logic_nand2

* Each size is a subcircuit of its own, as in logic_inv, for ngspice's loading time.
* The series pair shares its middle diffusion.

* minimum gate
.subckt logic_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.096 pd=1.86 ps=0.94
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.096 as=0.1856 pd=0.94 ps=1.86
.ends logic_nand2

* sized gates, named by the nfet's width in um
.subckt logic_nand2_1 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna y a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=1.3 ps=2.58
.ends logic_nand2_1

.subckt logic_nand2_4 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna y a mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=0.6 pd=8.58 ps=4.3
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.6 as=1.16 pd=4.3 ps=8.58
.ends logic_nand2_4
