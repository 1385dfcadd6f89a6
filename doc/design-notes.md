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
