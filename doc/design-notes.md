# Design notes

Each note is a failure met while the macro was built, with its cause and the fix. Figures name the run that made them and whether they come from the schematic or an extracted layout. Until the array core is drawn, every figure here comes from the schematic.

## Bench mechanics

**The controller drove 0.9 V into the macro before its first falling edge.** gc_ctrl's outputs are unknown in Icarus until the first falling edge with rst_n low, and a dac_bridge with its default settings turns an unknown into half the supply. The macro's first access then saw half-rail inputs. Fix: `out_undef=0` on the bridge model of the macro bench, and rst_n held low across two falling edges.

**A command bench's progress lines were read as figures.** signoff reads every line of a command's standard output that looks like `name = value`. Fix: the retention bench writes its progress to standard error and only its figures to standard output.

**A stop condition on time stays true.** In the sense_mc control loop, `stop when time > T` fired again at once after `resume`. Fix: `delete all` clears the breakpoint before the next one is set.

**The macro bench ran 2.5 times slower than the plan's estimate.** With gc_ctrl in the deck through d_cosim, ngspice lowers the truncation tolerance trtol from 7 to 1 for the whole circuit, and a refresh cycle of the assembled macro at tt took about 22 s of CPU (8 cycles in 175 s, `ngspice -b` on the deck that `signoff sim` wrote, `rusage all`). Fix: `set xtrtol=7` in the bench's control section keeps the analog tolerance, and the same 600 ns took 81 s instead of 202 s. Loading the netlist costs a further 2 minutes, almost all of it in subcircuit and parameter expansion of the kit's device models.

## Sense path

**Seventeen StrongARM latches kicked the shared reference by 0.2 to 0.9 V.** With every latch input on VREF, the decision of each latch moved VREF within 0.2 ns and every column read 0 (column bench at tt). Fix: each column samples VREF onto a hold capacitor through a pfet that opens with the precharge, so the latch compares RBL with the held sample and the shared VREF moves by at most 0.03 mV.

**The held samples slowed the reference.** With a 17 fF hold capacitor in each column, VREF took 50 to 66 ns to settle within 1/8 LSB after ce rose or the code changed (dac bench, tt, ss and ff), longer than the 25 ns low phase before the sample is taken. Fix, in part: the hold capacitor was cut to about 5.5 fF, which brings the settling to 30 ns at tt (`signoff sim` dac, tt), still above the 20 ns budget. Its larger turn-off step is the same in every column and in the replica, so calibration takes it out.

**A latch decision leaned towards the previous one.** The NAND inputs of the SR latch present a capacitance that depends on the stored state, so a +20 mV input read 1 after a 1 and 0 after a 0 (column bench, tt). Fix: two inverters buffer each comparator output before the SR latch.

## The degraded 0

A written 0 settles near the write pfet's threshold, 0.83 to 1.06 V over the corners, and a read device with its source at 0 V would conduct on it. The first cut keeps the 0 off with a raised low level of the selected read wordline. Each row driver pulls its RWLB down through its own lvt pfet source follower with its gate driven to vss, so RWLB stops near that pfet's threshold, which tracks the write pfet that sets the 0. The follower draws no standby current. The read device is an nfet_01v8_lvt of 0.42 by 1 um, so a 1 still conducts over the raised level at ss 1.62 V 0 C.

These figures come from a block deck of timing_ctrl, row_decoder, gc_array and 17 column_io with VREF from a divider, run at each corner during design. That deck is not one of the project's benches, and the macro bench reproduces its outcome (no bit errors at tt).

| Corner | SN of a 0 after write (V) | RWLB low, ones row / zeros row (V) | Swing of a 1 over ones at SAE (V) | RBL of a 0 from RWLB fall to SAE (mV) |
|---|---|---|---|---|
| tt | 1.048 | 0.762 / 0.621 | 0.33 to 0.35 | -6 |
| ss | 1.061 | 0.751 / 0.670 | 0.26 to 0.29 | -4 |
| ff | 1.013 | 0.767 / 0.560 | 0.38 to 0.39 | -6 |
| sf | 1.013 | 0.746 / 0.625 | 0.27 to 0.29 | -4 |
| fs | 0.876 | 0.582 / 0.447 | 0.27 to 0.29 | -4 |

A read 0 does not discharge its RBL before SAE at any corner, so I(0)/I(1) is below about 0.02. Two aims of the plan are not met. The low level sits at 0.45 to 0.77 V rather than 0.2 to 0.5 V, and an all-ones row sits 0.08 to 0.21 V above an all-zeros row rather than within 50 mV. The timing device of each row shares its RWLB, so a slower 1 on a higher RWLB also delays SAE, and the swing of a 1 at SAE stays in its range except at ff, where it is up to 9 mV over 0.38 V.

**A diode to vss did not hold the level.** An nfet_01v8_lvt diode as the pull-down sat at 0.71 V for a ones row and drifted to 0.48 V for a zeros row (tt). Fix: the source follower above.

**A regular read device was too weak at ss.** With an nfet_01v8 read device over the raised RWLB, a 1 discharged its RBL at only 0.1 V/ns at ss 1.62 V 0 C. Fix: the lvt read device.

## Calibration

**The replica levels at the middle of SAE were off by several LSB.** A read 1 still falls at about 1 V/ns when SAE rises, and the latch has decided before SAE reaches half the supply, so the RBL read there lay 0.2 V below the level that the latch saw. The first macro run at tt gave cal_error_lsb 4.6 from those levels, although the search had found the trip of the replica 1 between codes 5.5 and 6 and no read failed. Fix: the macro and retention benches read the replica latch's inputs (RBL and the held sample of VREF in the replica column) where SAE crosses 0.3 vdd, as the latch's tail turns on.

**A smaller hold capacitor made the replica latch's decisions erratic.** After the hold capacitor was cut to about 5.5 fF, the macro still read every bit right at tt, but at ss (sense_mc without mismatch, `signoff sim` sense_mc, ss) the replica 1 read 1 at code 7 in one cycle and 0 at the same code eight cycles later with the same RBL level, and every column then misread at the calibrated code. The retention bench's reads of uniform rows at a fixed code were not monotonic in the storage level either (tt, 27 and 70 C). The held sample of the replica column sat 13 mV above VREF at tt in the macro bench but 259 mV below it at tt 70 C in the retention bench, so the latch's kick onto the small hold node, which no longer matches the bitline's, was suspected. It is not the whole cause: with the 17 fF hold capacitor restored, sense_mc at ss still gave 17 misreading columns (at code 5, smallest latch input 45 mV). Not fixed yet. The next steps are a read of the latch's own inputs and outputs through the search cycles at ss, and a reference that settles within the low phase.

## CPU time

Each bench was timed once at tt on this 8-core machine while other runs shared it (`signoff sim`, wall time of one run on one thread).

| Bench | Runs in `signoff run` | Time of one run |
|---|---|---|
| macro | 5 | 19.7 min (about 2 min of it loading the netlist) |
| sense_mc | 40 (20 samples at ss and at ff) | 4.2 min at ss without mismatch |
| retention | 6 (five corners and tt at 70 C) | about 3.5 min |
| refresh | 1 | 3.5 min |
| dac | 5 | 0.5 min at tt, up to 5 min at ff |

The sum is about 330 CPU minutes, over the 180 that CI must stay under to land on a 2-core machine. sense_mc is the largest part, because every sample loads the whole macro for about 2 minutes before its 29 cycles.
