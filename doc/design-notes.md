# Design notes

Each note is a failure met while the macro was built, with its cause and the fix. Figures name the run that made them and whether they come from the schematic or an extracted layout. Figures from before the array core was drawn come from the schematic.

## Bench mechanics

**The controller drove 0.9 V into the macro before its first falling edge.** gc_ctrl's outputs are unknown in Icarus until the first falling edge with rst_n low, and a dac_bridge with its default settings turns an unknown into half the supply. The macro's first access then saw half-rail inputs. Fix: `out_undef=0` on the bridge model of the macro bench, and rst_n held low across two falling edges.

**A command bench's progress lines were read as figures.** signoff reads every line of a command's standard output that looks like `name = value`. Fix: the retention bench writes its progress to standard error and only its figures to standard output.

**The kit's models took over two minutes to load.** Reading the assembled macro (about 2,100 devices) took 160 s at ss before the first time step. With `set ngbehavior=hsa` and `set ng_nomodcheck` in the configuration's [spice] init it took 60 s, and a sense_mc run at ss gave the same figures to the last digit.

**A fixed stop level cut the ff record short.** The macro deck stopped its run when done passed 0.9 V, and the measurement looks for done at half the supply. At ff, 1.98 V, the run stopped at 6550.5 ns with done between the two, so the record held no end of the sequence and the bench printed no figure (clean-clone `signoff run`, macro ff); the earlier runs had passed only because a time step happened to land beyond 0.99 V. Measured from that record with the end forced, ff had no bit error. Fix: the deck takes its stop level as 0.75 of its own supply through `.csparam`.

**A stop condition on time stays true.** In the sense_mc control loop, `stop when time > T` fired again at once after `resume`. Fix: `delete all` clears the breakpoint before the next one is set.

**A control variable replaced a saved node.** The sense_mc loop kept its half-LSB setting in a vector named half, and `let half` replaced the saved node v(half) in the record, so the printed code lost its half step. Fix: the loop's vectors have names that no node uses.

**The macro bench ran 2.5 times slower than the plan's estimate.** With gc_ctrl in the deck through d_cosim, ngspice lowers the truncation tolerance trtol from 7 to 1 for the whole circuit, and a refresh cycle of the assembled macro at tt took about 22 s of CPU (8 cycles in 175 s, `ngspice -b` on the deck that `signoff sim` wrote, `rusage all`). `set xtrtol=7` brought the same 600 ns down to 81 s, but the looser tolerance made the latches' decisions wrong (see the sense path below), so the bench runs at trtol 1 again and its time is in the table at the end. Loading the netlist costs a further 2 minutes, almost all of it in subcircuit and parameter expansion of the kit's device models.

**The DAC's step could not fail as configured.** Without mismatch the transient bench printed vdd/56, 35.36 mV at ff, the same in every run. Fix: the taps come from a DC deck (an operating point at each of the 32 settings, about 2 s a run), and the project's own row dac_lsb_mismatch takes the largest step over 20 mismatch samples at ss and at ff. Three samples at ff gave 35.99 to 36.49 mV (`signoff sim` dac ff, schematic). Settling and the off current stay in the transient bench dac_settle, which runs at ngspice's default charge tolerance with a 1 ns maximum step (34 s CPU at ss). It settles within 1/8 LSB in 33.9 ns at ss against the plan's 20 ns, which is longer than the 25 ns low phase before the sample is frozen. The replica and the data columns are compared with the same held sample, and calibration places the replica levels as the latch sees them, so the error moves both alike, but the plan's margin is not met and stands in signoff/pending.

## Sense path

**Seventeen StrongARM latches kicked the shared reference by 0.2 to 0.9 V.** With every latch input on VREF, the decision of each latch moved VREF within 0.2 ns and every column read 0 (column bench at tt). Fix: each column samples VREF onto a hold capacitor through a pfet that opens with the precharge, so the latch compares RBL with the held sample and the shared VREF moves by at most 0.03 mV.

**The held samples slowed the reference.** With a 17 fF hold capacitor in each column, VREF took 50 to 66 ns to settle within 1/8 LSB after ce rose or the code changed (dac bench, tt, ss and ff), longer than the 25 ns low phase before the sample is taken. Fix: the hold capacitor was cut to about 6 fF (nfet 1 by 0.7 um).

**The reference was switched on 7 ns into the low phase.** dac_en came from ce and the first stage of the write chain, whose reset after the falling edge is slow, so the string only started to settle about 18 ns before the sample (sense_mc, ss, probed). Fix: the chain's output is gated with clk, so the string turns on at the falling edge.

**A latch decision leaned towards the previous one.** The NAND inputs of the SR latch present a capacitance that depends on the stored state, so a +20 mV input read 1 after a 1 and 0 after a 0 (column bench, tt). Fix: two inverters buffer each comparator output before the SR latch.

**The kicked hold nodes pulled VREF down at every falling edge.** At the decision both held inputs of a latch drop by 0.45 to 0.75 V, and the 17 hold nodes reconnected to VREF with the precharge at the falling edge, while SAE was still high. VREF dipped 452 mV at ss and settled within 1/8 LSB only 16.4 ns after the edge. Fix: the precharge, and with it the reconnection, starts only once SAE has fallen and the latches have reset, so VREF sees the reset charge instead of the kick. The macro bench prints the dip and the settling after the falling edge: 95 mV and 18.4 ns at tt on the extracted array (`signoff sim` macro tt). The plan's 20 ns settling of the DAC alone is still missed at ss (see the DAC notes).

**The reference drew current before every write.** dac_en rose with ce at the falling edge, so the string drew for about 28 ns before each write, where nothing reads it. Fix: dac_en is gated with we in timing_ctrl, so it rises only for reads, refreshes and calibration reads.

## The degraded 0

A written 0 settles near the write pfet's threshold, 0.83 to 1.06 V over the corners, and a read device with its source at 0 V would conduct on it. The 0 is kept off with a raised low level of the selected read wordline. Each row driver pulls its RWLB down through its own lvt pfet source follower with its gate driven to vss and its n-well tied to RWLB, so RWLB stops near that pfet's threshold without body effect, which tracks the write pfet that sets the 0. The follower draws no standby current. The read device is an nfet_01v8 of 0.42 by 1 um, as the specification names.

The levels below are the sense path's raised RWLB as the wordline ends (`signoff sim signoff/meetmargin.toml sense_mc --samples 0`, schematic with the drawn array's wire loads, 3.3 minutes of wall time for the six runs). The currents come from DC decks of a lone nfet_01v8 of the cell's size at those levels, drain at vdd, gate at vdd + 50 mV for a 1 and at the written 0 of each corner (1.048, 1.061, 1.013, 1.013 and 0.876 V) for a 0. Those decks are not benches of the project.

| Corner | RWLB, ones row / zeros row (V) | 1 cell on the ones row (uA) | 0 cell against 1 cell on the zeros row | Smallest latch input (mV) |
|---|---|---|---|---|
| tt | 0.626 / 0.471 | 12.6 | 0.0006 | 155.4 |
| ss | 0.623 / 0.533 | 4.71 | 0.00006 | 131.0 |
| ff | 0.629 / 0.393 | 22.8 | 0.0042 | 191.3 |
| sf | 0.625 / 0.493 | 7.38 | 0.0018 | 133.1 |
| fs | 0.458 / 0.296 | 10.6 | 0.0012 | 137.0 |

A 0 draws at most 0.42 % of a 1's current on the same level, so 3 sigma of cell mismatch (about 90 mV on the 0's overdrive, ten times the current) still leaves it under a tenth. The plan's aim of a row of ones within 50 mV of a row of zeros is not met (see Row decoder).

**A diode to vss did not hold the level.** An nfet_01v8_lvt diode as the pull-down sat at 0.71 V for a ones row and drifted to 0.48 V for a zeros row (tt). Fix: the source follower above.

**An nfet_01v8 read device was too weak at ss over the follower's level.** With the follower's n-well at vdd, its body effect held the selected RWLB at 0.75 V at ss 1.62 V 0 C, and an nfet_01v8 read device discharged its RBL at only 0.1 V/ns there. The cell then took an nfet_01v8_lvt, against the specification. Fix: the follower's n-well is tied to RWLB. In DC decks of the follower at 5 to 300 uA this lowers the level by 0.08 to 0.21 V at every corner, and a 1 on the nfet_01v8 then carries 4.71 uA at ss, against 4.17 uA on the lvt device over the former level. The timing cell and the sense path's merged cells took the same device, and the layout lost its lvt implant. Of the rows in signoff/pending, raised_level moved from 224.8 to 236.4 mV at ff (5 %), and idle_power_typical, idle_power and dac_settling did not grow (clean-clone `signoff run` on a2ad701 against the runs before, idle at the same 0.5 ns step).

## Calibration

**A saturated search was not flagged.** A replica outside the string's span ends its search at code 0 or 15 with half set, and the midpoint is then placed at an end without notice. Fix: gc_ctrl raises cal_fail with cal_done when either search ends at an end of its range, the macro bench prints it (0 at tt on the extracted array), and the Icarus bench of gc_ctrl drives replica levels at both ends and checks the flag. sense.py signs each latch input (vhold minus rhold, positive reads 1), so a misread column counts its margin as negative.

**The replica levels at the middle of SAE were off by several LSB.** A read 1 still falls at about 1 V/ns when SAE rises, and the latch has decided before SAE reaches half the supply, so the RBL read there lay 0.2 V below the level that the latch saw. The first macro run at tt gave cal_error_lsb 4.6 from those levels, although the search had found the trip of the replica 1 between codes 5.5 and 6 and no read failed. Fix: the macro and retention benches read the replica latch's inputs where SAE crosses 0.3 vdd, as the latch's tail turns on. Since the bitline is frozen onto its own hold node before SAE (below), those inputs are the two held samples in the replica column.

**The latch decisions were wrong in simulation, not in the circuit.** At ss the replica 1 read 1 at code 7 in one cycle and 0 at the same code eight cycles later, one decision went the wrong way with 126 mV at the latch inputs, and the retention bench's reads were not monotonic in the storage level. The record showed time steps of 0.3 to 0.5 ns straight through SAE and the latch's regeneration. ngspice's default charge tolerance (chgtol, 1e-14 C) is larger than the whole charge of a latch node (a few fF at under 2 V), so the truncation error of those nodes never limited the step. Four sense_mc runs at ss without mismatch were compared cycle by cycle (`signoff sim`): with trtol 1, the same with a 0.1 ns maximum step, and with chgtol 1e-16 at the default trtol, every decision agreed, SAE repeated within 20 ps and the latch inputs within 3 mV, against a 0.4 ns spread of SAE before. trtol 3 and chgtol 1e-15 left 60 to 80 ps of spread. Fix: every bench that reads the array sets chgtol=1e-16. A run costs about 1.5 to 2.4 times its former CPU time.

**Kickback on the small hold node offset the latch by 60 to 210 mV.** With the tolerance fixed, the replica latch at ss tripped only when RBL sat about 135 mV below the held reference. As SAE pulls the latch's tail from about 0.95 V to 0 V, each input device couples about 4 fC onto its gate node. The hold node (about 6 fF plus the gate) then moved by 0.44 V and the bitline, which carries about 45 fF while the unselected 1 cells conduct, by 0.2 V. A column deck with one column_io on a bitline of 18 cells, an ideal VREF through 5 kohm and a bisection on VREF gave these offsets at ss, 0 C, 1.62 V: 213 mV with the 6 fF hold, 107 mV with 12 fF, 64 mV with 17.6 fF and 32 mV with 25 fF. Only the 0's trip moves out of the span with it, because the 0 sits at vdd, so the midpoint lost half of the offset. Fix: each column tracks its bitline onto a second hold node that matches the reference's, through a matching pfet, and freezes it at the detection. SAE follows the freeze by two gates. Both latch inputs then take the same kickback, and the same deck gave an offset of 5 mV. In sense_mc without mismatch the replica latch then tripped between -12 and +4 mV at tt, -4.5 and +4.2 mV at ss, and -1.1 and +17 mV at ff (`signoff sim` sense_mc, one run each). The bitline also stops moving at the latch's input, so the decision no longer depends on how fast RBL falls through SAE.

**The replica 0 sat just above tap 15.** A 0 leaves its bitline at the precharge level, and the precharge pfet's turn-off lifts it about 15 mV above vdd (probe deck of two writes and three reads on the macro, tt, schematic). The track switch then puts 43 mV on the held bitline and the sample switch 54 mV on the held reference at code 15, so at tap 15 the replica latch saw the 0 about 7 mV above the reference and read 0: the search for the 0 ended at the top code, and the midpoint fell low. The printed level, 15.6 to 16.0 LSB (macro bench, every corner, `signoff run`), overstated it, because it subtracted the sample step at the calibrated code, and that step grows with the code (20.6 mV at code 8, 45 to 54 mV at code 15, both at tt). Fix: each column couples the falling complement of the precharge onto its bitline through the overlaps of an off nfet (W 1.26 um), which moves the 0 and the 1 down alike by about 50 mV at tt once the precharge is off. The macro bench and the retention calibration now place each replica as the latch sees it, VREF plus the difference of the held inputs, at a read near that replica's trip. With the fix the retention calibration places the 0 at 13.86 LSB at sf 70 C and 13.74 LSB at tt 27 C, and the 1 at 7.91 and 7.78 LSB (`signoff sim` retention, schematic). In the clean-clone `signoff run` the macro bench places the 1 at 6.47 to 8.03 LSB and the 0 at 13.75 to 13.87 LSB at the five corners, both inside the span, with a calibration error of 0.002 to 0.25 LSB and no bit error (schematic).

**sense_mc calibrated only in a row of ones.** The power-up refresh runs at the reset code and writes zeros across the array, so in the macro the replica 1 is searched in a row that draws nothing but the replica's current, on the lowest raised level, while sense_mc always wrote row 0 full of ones. Fix: the deck's parameter row0_data (1 by default) writes row 0's data columns with zeros when set to 0, sense.py judges every column against what din and rdin wrote, and the row calibration_zeros_row holds that case to zero misread columns at ff, where the level moves most with the data. It adds one sense_mc run at ff to CI. With the pfet follower at ff the row of zeros calibrated to code 10 against 10.5 in the row of ones, both rows read back in all 17 columns, and the smallest latch input was 130.7 mV against 109.3 mV (`signoff sim signoff/meetmargin.toml sense_mc --corner ff --samples 0 -j 1`, both runs in 6.9 CPU min). Two mismatch samples each at ss and at ff, which keep row 0 full of ones, read every column of both rows, with smallest latch inputs of 59.4 mV at ss and 106.6 mV at ff (`--samples 2`, 10.6 and 12.1 CPU min with the nominal and row-of-zeros runs that signoff sim starts beside them). Note that raised_ones_v is then the level of row 0, which holds only the replica's 1.

## Reference

**VREF takes 34 ns to settle from standby at ss.** dac_settle prints 33.9 ns at ss against the plan's 20 ns (`signoff sim` dac_settle ss, schematic, 57 CPU s), and 25.6 ns at ff. Two events set it, both a full-scale move down to tap 0: ce rising at code 0 after standby, where the string has floated VREF to vdd (33.9 ns), and the code wrapping from 15 to 0 with ce high (33.7 ns). A one-LSB code step settles within 14.6 ns. An AC analysis of a scratch copy of the deck at ss and code 0 gives 35.0 kohm at VREF, of which 29.3 kohm is the string's Thevenin resistance at tap 0 and 5.7 kohm the switch, against 212 fF, of which 186 fF is the 17 hold loads with the 30 fF wire estimate and 26 fF the DAC's own switch drains. The time constant is 7.4 ns, and 15 LSB down to 1/8 LSB takes ln(120), or 4.8 of them. Without the hold loads the time constant is 0.9 ns, so neither the turn-on of dac_en nor the string's own capacitance matters. The tap wiring is not in the schematic.

The row cannot be met by a resistor string within the plan's 20 uA. With tap 15 at vdd, the Thevenin resistance at tap 0 is 15.5 x 40.5 / 56² of the string's total, or 0.2 vdd over the string current. The string draws 16.8 uA at ff and 11.4 uA at ss, so at 20 uA at ff it draws at most 13.6 uA at ss, and tap 0 sees at least 23.8 kohm. With an ideal switch and no capacitance of the DAC's own, 23.8 kohm, 186 fF and 4.8 time constants still take 21.2 ns. The three attempts below were run on scratch copies of the dac_settle deck at ss, schematic, about 1 CPU minute each, and none was kept.

| Attempt | String at ss | ce rising at code 0 | Code 15 to 0, ce high | Energy at ss |
|---|---|---|---|---|
| As built | 11.4 uA | 33.9 ns | 33.7 ns | 0.81 pJ |
| Units shortened from 4 to 3.3 um (lower pieces 33.9 um), which draws 19.5 uA at ff | 13.2 uA | 30.7 ns | 30.7 ns | 0.95 pJ |
| Charge sharing at ce rise: a 70 fF MIM capacitor, reset to vss while ce is low, shared onto VREF through a W 2 pfet for the delay of five L 0.5 inverters (a NAND of ce and its delayed complement), and a W 1 pfet that parks VREF at vdd while ce is low | 11.9 uA | 18.8 ns | 34.1 ns | 0.96 pJ |
| Charge sharing as above, without the parking pfet, with the shortened units | 13.9 uA | 17.9 ns | 30.9 ns | 1.10 pJ |

The charge sharing lands VREF near tap 1 from vdd, with a ratio of capacitances that follows vdd as the taps do, so it only serves an event that starts from vdd. It settles both entries from standby that the bench makes (code 0 and code 2) within 18.8 ns, but not a large code step with ce high. gc_ctrl changes the code only at a falling edge, where ce rises, so the macro itself never makes that step, but the plan's budget covers it. In the macro the hold nodes also come back to VREF with their latches' kickback, which this bench leaves out, so the landing there was not checked. Doubling the switches of taps 0 to 7 was not run, because it would save about 2.9 kohm and add about 13 fF on VREF. What would meet the row is a smaller hold capacitance in column_io, an active assist that pulls VREF down towards an unloaded copy of the selected tap, or a budget that leaves out code steps with ce high.

## Row decoder

Each row driver pulls its selected RWLB down through an lvt pfet source follower (W 20, L 0.35) with its gate on fall_b and its n-well on RWLB, footed by an nfet that opens only while the row is selected (see the degraded 0 above and the standby notes).

**The raised read wordline follows the row's data.** The follower sinks the current of every 1 cell in the row as well as the timing device's, and its Vgs grows with that current. The timing device also stops conducting as the timing bitline falls to RWLB, about 0.3 ns before SAE, so at SAE a row of zeros carries almost no current and its RWLB is still drifting down. Row 0 of ones sits 90 to 236 mV above row 1 of zeros, against the 50 mV that the plan allows. Not fixed: the one pull-down that met 50 mV raised the level so far that a decayed 1 no longer reads, and the row stays in signoff/pending.

Every run below is `signoff sim signoff/meetmargin.toml sense_mc --corner C --samples 0 -j 1` (schematic periphery with the drawn array's wire loads), 2.2 to 3.9 CPU minutes a run on the loaded machine. The spread is the raised level of row 0 of ones against row 1 of zeros at SAE.

| Pull-down | Spread at ff (mV) | Other corners |
|---|---|---|
| lvt pfet follower W 20 with a W 10 footer, n-well at vdd, lvt read devices | 199.9 | tt 131.0, ss 76.0, sf 123.9, fs 134.9 |
| the same with its n-well on RWLB and nfet_01v8 read devices (as built) | 236.4 | tt 155.0, ss 89.7, sf 131.2, fs 162.0 |
| lvt pfet follower W 80 with a W 40 footer | 154.6 | not run |
| two pnp emitter followers (pnp_05v5_W3p40L3p40), bases on fall_b, no bias | 78.4 | not run |
| two pnps, bias pfet W 1 from vdd while selected | 56.4 | tt 19.0 |
| four pnps, bias pfet W 1 | 59.1 | not run |
| two pnps, bias pfet W 2 (180 to 400 uA) | 44.5 | tt 14.9, ss 2.4, sf 9.5, fs 6.0 |

The wider pfet gains little, because the cells' current rises as the level falls, and a pfet in strong inversion would need a gm several times larger than any practical width gives. A pnp's Vbe moves by only Vt for each factor e in current, so with a bias of about the current of 17 cells, which keeps a row of zeros from running dry, the spread fell within 50 mV at all five corners. No column misread in any of these runs, nor in two mismatch samples at ss (smallest latch input 94.7 and 98.4 mV), and an idle macro drew 0.214 uW at tt (`signoff sim` idle tt, 2.2 CPU min), because an idle row holds base and emitter at vdd.

The pnps hold RWLB one Vbe above vss, 0.75 to 0.86 V at SAE, where the pfet follower held 0.45 to 0.77 V. The smallest latch input at fs fell from 82.0 to 48.2 mV and at tt from 110.9 to 90.5 mV. The refresh bench, whose row 0 starts 40 mV below vdd and is read at the fixed code 10.5, then read 0 in all 17 columns, wrote zeros back and printed no energy (`signoff sim signoff/meetmargin.toml refresh --corner tt`, 2.4 CPU min). With the pfet follower the same bench restores all 17 nodes for 7.19 pJ (3.6 CPU min). sense_mc at tt still calibrated to code 10.5 with the pnps, so the decayed 1 was lost to its own weaker read over the higher level, and a held 1 that rests 8 to 28 mV below vdd could lose its margin too, which no retention run with the pnps measured. After each read RWLB also rose 0.21 to 0.26 V above vdd for about 1 ns, as the pnps' stored base charge returned when fall_b rose. A stiff level near the pfet follower's would need a bias that sets it, such as a flipped voltage follower, which is a feedback loop and needs its own stability and start-up benches.

## Retention

**The trip search read levels that disagreed between its passes.** The bench found the storage level at which a read flips by reading 16 rows held at 16 levels in one run, a coarse pass over 0.5 V to vdd + 0.1 V and then a fine pass between the two coarse levels around the flip. A row's read depends on the levels in the other rows, because unselected cells above a falling bitline conduct (finding 28 of the review), so the fine pass, where every row is near the trip, saw a different background than the coarse pass. At tt 27 C the fine pass read every level from 1.713 to 1.807 V as a 1, and at sf 70 C its lowest level read as a 1 (`signoff run` retention). Fix: each pass reads row 0 once, with the levels of the ramp spread over its 16 data columns, while rows 1 to 15 and the replica column hold one fixed background. Each column's bitline then sees the same unselected cells whatever level it tests. The trip of a 1 is found over ones at vdd + 0.1 V and the trip of a 0 over zeros at the written 0's level, and each stored level is held to its own trip. The fine pass spans two coarse steps centred on the flip, 12 mV a level. At sf 70 C the trips are 1.549 V (1) and 1.538 V (0), at tt 70 C 1.679 and 1.667 V, and both levels hold past the 5 ms record (`signoff sim` retention, schematic).

**The retention figure was the record's length.** The hold ran for 5 ms and printed 5000 us wherever nothing crossed, so retention_us could not fail. Fix: the hold deck runs at gmin 1e-18 S (at 1e-15 S gmin supplied about 40 % of a stored 0's pull-up at 27 C), first over 60 s and then again over one and a half times the first crossing, and a stored 0 that never reaches its trip is an error. The trips are read in the calibration deck itself. Rows 0 and 1 take the replica pattern with ones in data columns 0 to 7 and zeros in 8 to 15, row 2 holds a ramp of eight storage levels in each half, and the ramp row is read at four settings around the midpoints that the calibration places (7.5, 8.5, 9 and 9.5 LSB). The placed code picks its read, and the trip is interpolated from the latch inputs on both sides of the flip. A code outside the four is read again in a deck of its own, which costs about 3.5 minutes on the slower machine. Until the read settings were moved there from 10 to 11 LSB, where the midpoints lay before the read devices became nfet_01v8, every corner took that extra deck. At tt the whole bench took 5.2 minutes of wall time a run on the loaded machine, against about 15 with four trip decks (`signoff sim` retention tt, both tt runs). The 0 under write disturb crosses its trip after 10.5 s at 27 C and 91.6 ms at 70 C, and the resting 1 sits 65 mV and 116 mV above its trip (schematic).

**The first ramp of the one-deck trip read was judged flat.** Below the read device's threshold the latch inputs stay within a few millivolts of each other and wander, so a check for a monotonic ramp over all eight levels failed at tt. Fix: only the two levels on each side of the flip are interpolated and must be monotonic.

**The held 0 was probed in a column written with a 1.** With the data halves written apart, row 1 holds a 1 in column 3, and the hold started its 0 at 1.89 V, above the trip, so every retention came out 0. Fix: the 0 is probed in column 11.

**The second hold stopped before the idle 0 crossed.** The hold ran again over 1.5 times the first crossing of the long record. At fs 70 C on the extracted array the 0 under write disturb crossed at 43 ms and the idle 0 only at 88 ms, so the second record of 65 ms held no crossing of the idle 0, and the bench failed in the first clean-clone run. Fix: the second record runs 1.5 times the last crossing of the long record. The clean-clone run after it gives 41.8 ms at fs 70 C, the disturbed 0 crossing first.

## Standby

**The row clamps leaked in standby.** Each row driver's lvt follower sat at Vgs = 0 while idle and drew most of the macro's idle current (the review measured 334 of 404 nA at tt 27 C). Fix: an nfet foots each follower and opens only while its row is selected. The idle bench (one read, then the clock stopped low with ce low) prints 83 nA (0.150 uW) at tt 27 C and 6.85 uA (13.6 uW) at ff 1.98 V 70 C (`signoff sim` idle, schematic). Both are still over their bars, 0.1 uW from the plan at tt and the standby limit at every corner, and stand in signoff/pending.

**The idle bench printed a negative power when cold.** At 0 C and 1.98 V (a crossing run of `make crossings`) the supply delivered less charge than it took back over the 200 ns after the last edge, because nodes were still settling against a leakage of a few nanoamperes, and the bench printed -0.0485 uW. Fix: the record runs 3 us and the average is taken over its last microsecond, and a record whose net charge is not drawn from the supply prints no figure, so its run fails. At ss 1.62 V 0 C it now prints 0.093 uW (`signoff sim` idle ss, 2.1 CPU min).

**The idle power is spread over the periphery.** A scratch copy of the idle deck that gives every block its own supply source (extracted array, each block's average over the last microsecond, about 2.2 CPU minutes a run, with the idle deck's former 10 ns maximum step) splits the idle current as below. The totals agree with `signoff sim` idle at both corners (125.16 nA and 7038.9 nA).

| Block | tt, 27 C | ff, 1.98 V, 70 C |
|---|---|---|
| column_io, 17 columns | 86.8 nA (5.1 each) | 3058 nA (180 each) |
| timing_ctrl | 32.1 nA | 1439 nA |
| row_decoder | 19.5 nA | 2373 nA |
| ref_dac | 1.5 nA | 112 nA |
| gc_array | -14.7 nA | 57.5 nA |
| Total | 125.2 nA (0.225 uW) | 7039 nA (13.94 uW) |

At tt the array's own supply takes back 14.7 nA, which the macro's figure nets against the rest, so the periphery draws about 140 nA. The 0.1 uW of the plan is 55.6 nA at 1.8 V. No single block holds enough of it for a local fix to reach that figure, and ref_dac holds about 1 %. A split inside the macro's blocks was not obtained. A 0 V source on every instance of one column, timing_ctrl and one row driver slowed the run from about 2 to more than 17 CPU minutes, where it was stopped, and the devices' own drain currents did not add up to the blocks' supply currents. A deck of one column_io alone, biased as in idle (precharge on, track and sae low, RBL and VREF at vdd from their own sources, the output latch set either way, with a nodeset, because the operating point leaves it halfway), draws 1.9 to 2.2 nA at tt, 0.24 to 0.48 nA in each of its logic gates, and 178 to 224 nA at ff, under 1 CPU s a run. In the macro a column draws 5.1 nA at tt. A 0 V source between the array and the RBL ports of columns 0 and 16 in the scratch macro deck measures 2.80 nA flowing from each column into the array at tt (1.9 CPU minutes), so 47.6 nA of the macro's 125 nA leaves the precharged bitlines into the array, the largest single part. With 0 V sources on every RWLB and row select line and on one write bitline as well (2.0 CPU minutes), 3.0 nA of it comes back out through the 16 RWLB lines into the decoder and 0.08 nA through write bitline 0 (about 1.4 nA if every column is alike), and the rest leaves through the array's own vss and vdd pins. Which devices of the array carry it was not traced. At ff the column's own logic accounts for its share.

**The idle figure depended on the integration method.** At ss 0 C the idle bench's trapezoidal integration gave 4.28 nA at its 0.5 ns step and no net charge at all at 2 ns, while gear gave 1.61 nA at 0.5 ns and 1.40 nA at both 2 and 5 ns. At tt gear gave 72.6 nA at 0.5 ns and 72.7 nA at 5 ns against 70.1 nA from the trapezoidal rule at 0.5 ns, and at ff 70 C the two methods agreed within 0.1 % (7,017 and 7,019 nA). Those are hand runs of the idle decks that signoff wrote for the clean-clone run on 07b9884, with the method and step edited. Which nodes carry the trapezoidal rule's error was not traced. Fix: the idle bench integrates with gear at a 5 ns maximum step, which also cuts a run from about 9 to about 3 minutes on the slower machine.

## Refresh

**The refresh bench could not see a missing write-back.** Row 0 had been written at full level just before, so a plain read printed the same figure. Fix: row 0 starts 40 mV below vdd, about 70 mV above its trip at tt, and the bench prints energy_pj only when all 17 storage nodes are back above vdd before the next access and the row reads back as ones. A first try at vdd - 80 mV read every cell as 0, below the trip at code 10.5. At tt the refresh costs 6.77 pJ (`signoff sim` refresh tt, schematic), above the 4.90 pJ of a row that needed no restoring.

## Model

The model, `gc_macro_model` in model/gc_macro_model.sv, runs in Icarus (`iverilog -g2012`) with the ports of gc_macro in the same order. It holds one real storage level per cell, `sn[row][column]` with the replica in column 16, and moves each level between accesses as dV/dt = -I(V)/C(V). I is the lone cell's current out of its storage node with WBL at 0 V, or with WBL at vdd for the measured WBL high time after each write of 1 in the column (or throughout, when a bench sets `disturb_hold`). I is linear between table points 5 mV apart, so each segment is solved in closed form and a level that meets I = 0 settles there without passing it. A read compares each column's read bitline at SAE, looked up against the cell's level, with the DAC tap of the code and half, and a latch output of 1 means the bitline lies below the tap. The bitline is blended between its table over zeros and its table over ones by the mean level of the column's 15 unselected cells. A write or a refresh sets the written levels. Each read, write and refresh adds its energy, the idle power accrues with time, and a rising clk edge after 1 us without one adds the clock's energy of a refresh burst.

The model reads every number from the file that you name with `+model_params=PATH`, and stops with `$fatal` if the plusarg or the file is missing or a line does not parse. `python3 -m meetmargin.model_params FILE`, run from a command bench so that $SIGNOFF_HEADER and $SIGNOFF_NETLIST are set, writes that file at the bench's corner. Its format is given at the top of meetmargin/model_params.py. The energies are optional, and the model prints a line for each one that the file leaves out and counts it as 0.

| Parameter | Simulation |
|---|---|
| leak_idle, leak_disturb | Lone gc_cell, storage node forced from a source, DC sweep from 0 to vdd + 0.4 V in 5 mV steps, WBL at 0 V and at vdd, the hold deck's gmin of 1e-18 S |
| c_sn | The same cell, small-signal capacitance at 1 MHz every 50 mV |
| vref_half0, vref_half1 | ref_dac alone, an operating point at each of the 32 settings, unloaded as in the dac bench |
| rbl_ones, rbl_zeros | One read of the storage ramp in row 0 of gc_macro (extracted array), eight levels over ones and eight over zeros, given as the static tap plus the held latch input difference at SAE and resampled every 5 mV along a monotone curve |
| sn_one, sn_zero, wbl_high_ns, access_ns | The same deck's write of row 1 and its read |
| e_write_pj, e_read_pj, e_refresh_pj | The same deck, each access from its ce rise to the next one (model_params only) |
| p_idle_uw, e_refresh_pj | The standby bench's own deck, a refresh of a row of ones and then the clock stopped (standby bench only) |
| e_burst_pj | `python3 -m meetmargin.burst` (standby bench only) |

The retention bench builds its file from its own run. The lone cell and DAC decks cost about 2 s, and the bitline tables, written levels and access time come from the calibration deck's read of the ramp at the placed code (or the trip deck's, when the code is not among the candidates). model/hold_tb.sv writes every row with ones in columns 0 to 7 and zeros in 8 to 15, stops the clock, and reads one row at a time at times that grow by 20 % until a read fails, then runs again from just before the last passing read in steps of 0.2 %. It runs once with WBL idle and once with every WBL at vdd, and model_retention_us is the shorter, as retention_us is on transistors. The two Icarus runs cost about 3 s a corner.

| Corner | retention_us | model_retention_us | model_error_pct |
|---|---|---|---|
| tt, 27 C | 9,588,750 | 9,639,710 | 0.53 |
| tt, 70 C | 87,552 | 88,389 | 0.96 |
| fs, 70 C | 41,089 | 41,430 | 0.83 |
| ss, 70 C | 79,116 | 79,627 | 0.65 |
| sf, 70 C | 79,753 | 80,426 | 0.84 |
| ff, 70 C | 97,114 | 98,459 | 1.39 |

Each row is `signoff sim signoff/meetmargin.toml retention --corner X -j 1` (extracted array, schematic periphery). Such a run also runs the corner at 70 C, and the pair cost 10.4 CPU minutes at tt, 10.2 at fs, 10.0 at ss, 6.9 at sf and 13.0 at ff on the shared machine. The model adds about 5 CPU s to each run. The ss corner itself runs at 0 C, where the stored 0 was still below its trip at the end of the 60 s record, so that run printed no figure (the retention bench as it stood, before the model is reached) and the table gives ss at 70 C only.

The standby bench (`python3 -m meetmargin.standby`) takes the burst energy from the burst command, simulates one refresh of a row of ones at code 11 with half followed by 2 us with the clock stopped, measures the 27 C retention with the retention bench's own functions, and then runs model/standby_tb.sv with every row refreshed once each interval. standby_uw refreshes every 50 us and standby_half_uw at half the transistor retention. The bench also prints standby power at intervals from 20 us to 1 s (standby_uw_at_50us and so on) and writes them to standby_intervals.csv in its run folder for the datasheet. The retention spread comes from 32 lone cells with the kit's mismatch, each swept as above and held on the model with its own leakage tables (the read path and C_SN stay nominal).

The burst command has not landed, so the standby bench fails at its first step. For one run a stand-in that printed the plan's 30 pJ was placed in the package and removed afterwards (`signoff sim signoff/meetmargin.toml standby --corner tt -j 1`, extracted array, 9.3 CPU minutes in all). It gave these figures, of which only the burst energy is not simulated:

| Figure | Value |
|---|---|
| refresh_pj, one row of ones | 7.80 pJ |
| idle_uw | 0.137 uW |
| retention_us, transistors | 9.59 s |
| standby_uw, every 50 us | 3.23 uW |
| standby_half_uw, every 4.79 s | 0.137 uW |
| Retention spread over 32 mismatched cells (model) | shortest 8.16 s, mean 9.68 s, sigma 0.71 s |

**The standby deck's operating point left a column latch metastable.** With the nfet_01v8 read devices in, the standby bench printed a refresh of 57.97 pJ and standby_uw = 20.1 uW at tt against the 6 uW limit (`signoff sim` standby tt, extracted array), while the refresh bench gave 7.30 pJ for the same refresh. A probe of the deck showed the macro drawing 1.12 mA from the start of the record until the first rising edge, and an operating point of the same deck put the output latch of column 0 at q = qb = 0.86 V. The operating point had found the latch's metastable point, which a real latch never holds, and its crowbar current fell inside the refresh's window. Fix: the standby deck sets every output latch with a nodeset as a read of ones leaves it (q at vdd, qb at 0 V). The probe then drew 13.4 uA before the edge, which is the reference string, and the bench gave a refresh of 7.33 pJ and standby_uw = 3.94 uW (`signoff sim` standby tt, 12.2 CPU minutes).

**The idle bench's step did not resolve the idle current.** The idle bench ran with a 10 ns maximum step and printed 0.226 uW at tt 27 C, while the standby deck, whose idle term feeds the model, gave 0.137 uW. The step was the cause. The same bench gave 0.1273 uW with a 0.5 ns maximum step (`signoff sim` idle tt, extracted array, 5.1 CPU minutes) and 0.1325 uW with 0.25 ns (7.6 CPU minutes), which moves the figure by 4.1 %. Fix: the idle deck runs with a 0.5 ns maximum step, so the 0.226 uW of the earlier runs was an overestimate and the model's idle term agrees with the bench within about 8 %. The standby deck's refresh of 7.80 pJ sits below the refresh bench's 8.12 pJ at tt (`signoff sim` refresh tt), and 7.78 pJ with a 0.5 ns step, so the step does not explain that difference, which was not traced.

With the burst command on the routed gc_ctrl (clock gates in, 72.93 pJ for a 17-cycle burst at tt), `signoff sim signoff/meetmargin.toml standby --corner tt -j 1` gave standby_uw = 4.09 uW with every row refreshed each 50 us and standby_half_uw = 0.137 uW at half of the 9.59 s retention, with refresh_pj = 7.80 pJ and idle_uw = 0.137 uW (extracted array and the model, 10.9 CPU minutes). Of the 4.09 uW, 2.50 uW is the 16 row refreshes, 1.46 uW gc_ctrl's burst and 0.14 uW idle leakage. The burst costs more than twice the plan's 30 pJ, so the clock line of the plan's standby budget is missed while the row is met.

The planted fault tests/faults/ref_dac_footer_on.patch ties the reference string's footer on. Applied to a clone, the same command gave idle_uw = 24.1 uW and standby_uw = 28.7 uW, so standby_power fails on it (11.5 CPU minutes). The fault reaches the row only through the standby bench's idle deck, which fills the model's p_idle_uw.

**The model places the replica 1 lower than the whole macro.** Calibrated in the logic bench on parameters from `meetmargin.model_params` at tt, the model puts the replica 1 at about 2.25 LSB and ends at code 8 with half off, while the macro bench at tt puts it at 4.03 LSB, with the replica 0 at 13.80 LSB and the reference 0.17 LSB from their midpoint. The model's bitline tables come from a ramp read in the data columns of row 0, blended by the background of the column. The replica column is not read in that ramp, which is the likely cause, but the difference was not traced. The retention rows are not touched by it, because the retention bench fills its tables from its own calibration at its own code, but the logic bench's calibration sweep runs on those levels. Not mended: a ramp read in the replica column was not built.

**Icarus took a table as a keyword.** The first model named a table index `table`, which is a Verilog keyword for primitives, and failed to parse. Fix: the index is named `kind`.

**A case statement on strings dispatched the parameter file wrongly.** In Icarus 13 `case (key)` on a string compiled, but at run time each comparison reported an operand width mismatch, and the points of one table landed in another, which then failed its rising check. Fix: an if-else chain compares the strings. Icarus also lacks `string.getc` (indexing serves) and refuses a function port that is not an input.

**A model hold cost 45 CPU s a case.** The rows are written 50 ns apart, so 16 rows of ones and zeros hold 32 distinct levels, which overflowed the 16 levels that each update solved once, and every read then solved all 272 cells; the hold read every 0.5 % of elapsed time, 3,700 reads to 11 s. Fix: each row's levels are solved once per update, the benches keep no view of `sn` between accesses (VIEW_STEP_V = 0), and the hold reads coarsely and then finely around the failure. On the same file at tt 27 C both holds together now cost 2.8 CPU s, compile included, and give 11.137 and 8.846 s against 11.113 and 8.835 s, within the old spacing of 0.5 %.

**The parameter file landed in the project's root.** signoff starts a command bench in the project's root, and the relative OUTFILE was taken from there. Fix: a relative name is taken in $SIGNOFF_DIR.

**The mismatched cells were all alike.** For a nominal run the header that signoff writes sets `MC_MM_SWITCH=0` and `.option seed=1` (a mismatch sample gets `MC_MM_SWITCH=1` and its own number as the seed), so a nominal deck that only includes it draws no mismatch: four lone cells gave the same idle leakage at 1.8 V (0.175 fA) to four digits. Fix: the mismatch deck sets `.param MC_MM_SWITCH=1` after the header, and the same four cells then gave 0.088 to 0.145 fA. The seed stays fixed, and two runs wrote the same tables byte for byte. The bench fails if all 32 cells give one retention.

**model_params costs about 3 CPU minutes.** A run at tt, whose macro deck holds a write, the ramp read, a refresh and an idle cycle, took 187 CPU s, and with two more idle cycles it took 185 s, so loading the macro's netlist sets its cost, not the cycles (`signoff sim` on a scratch configuration that adds a command bench for it). It stays above the 2 CPU minutes that the plan gives it. The retention and standby benches do not run this deck.

## Supply rise

**A stored 1 is lost when the supply rises between its write and its read.** SAE is timed from the timing column, whose device has the row select at the present supply as its gate, while a stored 1 keeps the level it was written at. After a rise SAE comes early and a 1 has not yet pulled its bitline below the held reference. Not fixed: a timing cell written with its row is not built. The crossing bench crossings/supply_rise.sp (the sense path deck, calibrated and written at vdd minus the rise, with the supply stepped to vdd at the falling edge before the final reads) measures what a 1 survives. Each run is `signoff sim crossings/meetmargin.toml supply_rise --corner C --samples 0 -j 1 --at vdd=1.98 --at rise=R`, about 2.5 CPU minutes, schematic periphery with the drawn array's wire loads. The smallest latch input of a 1 over the 17 columns:

| Corner | Rise 0.12 V | Rise 0.18 V | Rise 0.24 V | Rise 0.36 V |
|---|---|---|---|---|
| tt, 27 C | +50.9 mV | not run | -4.9 mV, 17 errors | -46.6 mV, 17 errors |
| ss, 0 C | not run | +20.8 mV | not run | -79.4 mV, 17 errors |
| ff, 70 C | not run | +38.4 mV | not run | -11.4 mV, 17 errors |

Every 0 read correctly, with at least 84 mV. The largest rise read without an error is 0.12 V at tt and 0.18 V at ss and ff, and 0.24 V already fails at tt. sf and fs were not run in this first set.

The bitline freeze at the end of the read wordline (see Timing) moved SAE later and gave the 1 more time to fall, so the same bench was run again at every corner with the freeze in (the same command, 2.5 to 4 CPU minutes a run). The smallest latch input of a 1:

| Corner | Rise 0.12 V | Rise 0.18 V | Rise 0.24 V |
|---|---|---|---|
| tt, 27 C | not run | +56.3 mV | +31.7 mV |
| ss, 0 C | +81.6 mV | +42.7 mV | -4.0 mV, 17 errors |
| ff, 70 C | not run | not run | +92.7 mV |
| sf, 70 C | not run | +85.5 mV | +46.9 mV |
| fs, 70 C | not run | +94.1 mV | +74.9 mV |

Every 0 read correctly, with at least 132 mV. A stored 1 now survives 0.24 V at every corner but ss, where it survives 0.18 V and is lost at 0.24 V. Until SAE follows the data, the supply must not rise by more than 0.18 V between two refreshes of a row.

## The drawn array

The array core is drawn by layout/gc_array.py with klayout.db (`make layout`, GDS in build/) and judged in its own configuration, signoff/gc_array.toml: DRC with no error (KLayout and Magic), LVS against circuits/gc_array.sp with unique match, and capacitance-only extraction. The core measures 62.80 by 72.00 um (4,522 um²) with a cell of 3.2 by 4.0 um. The sign-off's DRC (the kit's KLayout deck and Magic's full rules) passes a drawing in which psdm ends flush with a p-tap, so tests/test_layout.py checks on the drawn array that psdm and nsdm enclose every diffusion and tap by 0.125 um (psd.5a, nsd.5a), with no exception for butted junctions, of which the array has none. Each cell's p-tap stops 0.135 um short of the cell's sides for that enclosure at the ends of the rows; the li rail joins the pieces, which stand 0.27 um apart (difftap.3). A planted fault leaves out the via of the timing bitline's tap, and LVS catches it. Every figure below comes from the extracted array, in `signoff run signoff/gc_array.toml` and `signoff sim` of its bench array_window.

| Net | Drawn, wire only (fF) | Schematic estimate (fF) |
|---|---|---|
| RBL | 16.3 | 8 |
| WBL | 15.5 to 15.6 | 8 |
| timing bitline | 15.5 | 8 |
| RWLB | 11.6 | 9 |
| WWLB | 19.8 | 9 |
| rsel | 1.2 | 1 |

The storage node holds 9.0 to 9.8 fF as drawn: 8.3 fF (at 0.8 V) to 9.1 fF (at 1.9 V) of devices, from a one-cell AC deck at tt that is not one of the benches, and 0.76 fF of wire, 0.045 fF of it to the cell's own WWLB. The schematic holds the devices only.

**The drawn bitlines halved the window.** With twice the estimated wire on every RBL and SAE at the same time, a 1 over ones had swung only 178 mV at ss by SAE, and the window at the bitlines fell from 243 mV on the schematic to 164 mV (tt 247, sf 201, fs 223, ff 327 mV). Fix: a MOS capacitor on the timing bitline in timing_ctrl delays the detection. 30 fF brought ss to 208 mV (latch inputs 164 mV), and 55 fF to 248.9 mV (latch inputs 201 mV; `signoff sim signoff/gc_array.toml array_window --corner ss`, extracted, 2.7 CPU min). That was the third recorded attempt, 1.1 mV short of the plan's 250 mV. The latch inputs held less still, and the freeze at the end of the read wordline (see Timing) raised both.

**The extracted array's storage nodes are flat.** Magic names the storage node of cell xc3 in row xr5 `xr5_xc3_sn`, and signoff maps a schematic path onto it only for an array placed at the top of a deck. Inside gc_macro, ngspice stopped with an `.ic` syntax error. Fix: the refresh and retention benches name `xmacro.xarray.xrN_xcM_sn`.

## Timing

**The bitline was frozen while a 1 was still falling.** The track switches opened at the detection, but the read wordline ends five gates later, when the decoder has pulled the selected RWLB back up, and a 1 keeps falling until then. At ss a 1 over ones stood at 1.384 V as the switches opened and reached its lowest level, 1.324 V, 0.65 ns later. At ff it stood at 1.660 V and went down to 1.482 V, and the unselected 1 cells then pulled it back up by 42 mV over the next 3 ns. The latch inputs therefore held far less than the bitlines. Fix: timing_ctrl drives a copy of a row select from rwl_en (the decoder's NAND3 and inverter, loaded with the gates that a row select drives), and the track switches open only when the detection is latched and that copy has fallen. They now open 0.12 ns after the selected RWLB is restored at ss and 0.07 ns after at ff, when the 1 stands 8 mV (ss) and 10 mV (ff) above its lowest level. A 1 that the unselected cells pull back up after that no longer reaches the latch. This was the first attempt at the freeze, and both rows of signoff/gc_array.toml are met at ss with it.

| Figure (`signoff sim signoff/gc_array.toml array_window`, extracted) | ss before | ss after | ff before | ff after |
|---|---|---|---|---|
| Window at SAE on the bitlines | 244.1 mV | 260.9 mV | 387.5 mV | 446.5 mV |
| Window on the latch inputs | 198.9 mV | 256.2 mV | 262.4 mV | 427.4 mV |
| Swing of a 1 over ones at SAE | 258.1 mV | 270.6 mV | 397.5 mV | 452.2 mV |
| SAE after the selected RWLB falls | 3.50 ns | 4.23 ns | 0.83 ns | 1.25 ns |
| CPU time of the run | 177 s | 254 s | 187 s | 246 s |

With the change the other corners give 346.8 mV at the bitlines and 332.6 mV at the latch inputs at tt, 297.6 and 284.0 mV at sf, and 298.1 and 288.8 mV at fs (the same command, 231 to 240 CPU s a run), so ss stays the corner of both rows. `signoff run signoff/gc_array.toml` still passes DRC, LVS and its planted fault with the timing cell's schematic drawn as two fingers. The SAE times and the bitline levels quoted above come from copies of the same decks with the timing nodes saved, which print the same windows. The hold nodes still sit 19 to 23 mV above their bitlines at SAE, the turn-off charge of the track switch, which costs 4.7 mV of window at ss. Note that a 1 now swings 452 mV at ff, 2 mV over the plan's 0.45 V. SAE comes 0.73 ns later at ss, and in the last clean-clone `signoff run` the macro's read access at ss grew from 3.89 to 4.71 ns (1.57 to 4.71 ns over the five corners), with no bit error at any corner. The first step of the write chain still follows SAE by 2.06 ns at ss and 1.30 ns at ff, so a refresh writes back decided data.

On the sense path (`signoff sim signoff/meetmargin.toml sense_mc --samples 0`, schematic with the drawn array's wire loads) the smallest latch input of the final reads grew from 103.7 to 124.7 mV at ss and from 108.9 to 193.9 mV at ff, with no error at either corner. The calibrated code moved from 10.5 to 9.5 LSB at ss and to 8 LSB at ff, because the replica 1 now reaches the latch lower. The figures before the change come from the decks that `signoff sim` wrote, run again with the earlier timing_ctrl (184 and 204 CPU s), and those after from `signoff sim` itself (210 and 204 CPU s).

The refresh of a row of ones at tt rose from 7.19 to 8.12 pJ (`signoff sim signoff/meetmargin.toml refresh --corner tt`, 184 CPU s, with the earlier figure from its deck run again with the earlier timing_ctrl). About 0.07 pJ of the increase is drawn at the wordline's start, in the copy of the row select, and about 0.7 pJ from 0.1 to 0.3 ns after the latches have decided, where the supply current stays at 1.3 to 2.8 mA while no saved node moves. The same deck with the macro's supply split by block through 0 V sources (a scratch copy, 435 CPU s) printed 7.33 pJ for the same circuit, and its record draws 0.1 mA over those 0.2 ns and follows the earlier design's within 0.06 pJ to the end. The rise is therefore most likely numerical, in the record of the supply current at the decision, and not in the circuit. It is still the figure that the bench prints, inside the specification's 10 pJ but over the plan's 7 pJ.

Note that the sense path bench takes the raised RWLB level at SAE, which now falls after the wordline has been restored, so it prints the restored level (1.617 and 1.618 V at ss, a spread of 0.4 mV). Taken 0.27 ns before RWLB rises through half the supply at ss (0.18 ns at ff), where SAE used to be, the same records give 76.4 mV at ss and 208.0 mV at ff against 76.0 and 199.9 mV before the change. The raised level is therefore not moved by the freeze, and the bench must take it before the wordline ends.

**The detection is slow in a row of ones at ss.** SAE follows the timing bitline's crossing of vdd - 0.5 V by 1.59 ns at ss (array_window, read of row 0 before the change), and 0.81 ns of that is spent before the detector's output reaches half the supply. The detector is a ratioed inverter (lvt pfet 2 by 0.35 um against an nfet 0.42 by 1 um) whose DC trip sits at 0.992 V at ss (a DC sweep of the two devices, outside the benches), 0.63 V below vdd and only 0.23 V above the raised RWLB of a row of ones (0.765 V). Its gain there is about 20, and the timing bitline falls at only 0.25 to 0.28 V/ns, so the output crosses half the supply only when the input is about 60 mV below the trip, about 0.25 ns later. Any change of 10 mV in where the bitline stands, from the row's RWLB level or from the integration error over time steps of 0.25 to 0.4 ns on this slow ramp, then moves SAE by about 40 ps. A row of zeros, with RWLB at 0.67 V, detects 0.6 ns sooner. With a 0.1 ns maximum step in place of 0.5 ns, the same deck (before the change, a scratch copy, 253 CPU s) put SAE 19 ps later after the same crossing of the timing bitline, moved the latch of the detection by 67 ps, and printed 203.0 mV at the latch inputs instead of 198.9 mV, so the path carries tens of picoseconds of numerical uncertainty even at chgtol 1e-16. It is the likely cause of the spread of SAE from read to read of row 0 in the whole macro (see The sense path against the whole macro), which was not run again here. It is not fixed, since a detector that trips nearer vdd needs the timing bitline's load and every corner set again.

## The sense path against the whole macro

The sense_mc bench simulates the sense path alone: the 17 columns, ref_dac, timing_ctrl with its timing column, the drivers of rows 0 and 1 with their cells, and the other 16 rows of each column as merged cells. Its wires are those extracted from the drawn array, taken as lumped loads, and the parts that couple the bitlines and the timing bitline to the wordlines of rows 0 and 1 are placed between those nets. The deck also takes three details of the drawn array that the schematic cells lack. Each storage node carries 0.76 fF of wire, the timing device is drawn as two fingers around one drain, and so the 18 timing cells put 7.41 um² and 63 um of junction on the timing bitline instead of the schematic's 15.35 um² and 116 um. With the schematic's junctions SAE came 60 to 100 ps late. Without the storage node's wire, and its 0.06 fF to WBL in particular, a written 1 sat 13 mV high at ss (1.688 V against 1.675 V in the whole macro, 1.680 V with the wire).

The reference is the earlier sense_mc deck on gc_macro with the extracted array, run from a scratch configuration outside the repository. Its control loop was changed to gc_ctrl's order, so that both decks make the same reads, and its storage nodes are named as extracted. The two cannot be compared on one mismatch sample. ngspice draws each device's mismatch in the order of the flattened netlist, and the whole macro holds devices that the sense path does not (the decoder, 14 rows of cells and 16 timing cells), so one seed gives the two decks different draws. Both ran without mismatch at ss and at ff, with `signoff sim signoff/meetmargin.toml sense_mc --corner ss --samples 0` for the sense path and the same command on the scratch configuration for the whole macro. The held nodes are compared where SAE crosses 0.1 vdd, as the latch's tail turns on, and the latch inputs (vhold - rhold) where it crosses 0.3 vdd, where the bench reads them. CPU time is user and system time from `/usr/bin/time`, on the shared machine at a load of 5 to 7.

The sense path was also run at ss with the codes of the whole macro's search forced in its loop (a scratch copy of the deck), so that every read can be compared at one code.

| | ss, own search | ss, codes forced | ff, own search |
|---|---|---|---|
| Final code, sense path / whole macro | 10.5 / 11 LSB | 11 / 11 LSB | 10.5 / 10.5 LSB |
| Reads decided alike, of 12 | 7 | 10 | 12 |
| Held nodes at the final read of the 1 / of the 0 | (other codes) | 6.4 / 0.8 mV | 3.2 / 1.4 mV |
| Latch inputs at the final read of the 1 / of the 0 | (other codes) | 6.2 / 1.0 mV | 2.2 / 2.0 mV |
| Held nodes at the search reads of row 0 / of row 1 | (other codes) / 1.5 mV | 19 / 1.4 mV | 7.5 / 1.7 mV |
| Errors, sense path / whole macro | 0 / 0 | 0 / 0 | 0 / 0 |
| CPU time of the run, sense path / whole macro | 198 / 343 s | 201 s / (same run) | 218 / 361 s |

Every figure is the largest difference over the 17 columns between the two decks, from the runs named above (sense path and extracted array, without mismatch). At ff every read was decided alike, and the final reads agree within 5 mV. The reads of a 0, whose bitline hardly moves before SAE, agree within 2 mV at both corners. At ss the reads of the 1 do not. The first read of the replica 1, at code 7, landed within 5 mV of its trip in both decks (+0.7 mV in the sense path, -4.4 mV in the whole macro), the sense path read it as 1 and the whole macro as 0, and the two searches went on at other codes and ended half an LSB apart. With the codes forced, the reads of row 0 still differ by 4 to 19 mV, most of it at rhold.

That spread is about the size of the whole macro's own. With chgtol 1e-16 in place of 1e-15 the whole macro put the first read at -15.8 mV, moved its held nodes in the reads of row 0 by up to 12 mV at the same codes (row 1 within 0.8 mV) and ended at 10.5 LSB. Splitting each column's merged read device of the sense path into its 14 cells moved the held nodes of row 0 by up to 17 mV either way, and those of row 1 by at most 0.3 mV. What moves is SAE. In the decks that were probed, the timing bitline of row 0 crosses vdd - 0.5 V at the same time within 10 ps from read to read, while SAE follows it 1.57 to 1.66 ns later (whole macro at ss, chgtol 1e-15), so a 1 that is still falling is frozen up to 0.1 ns earlier or later. The reads of row 1 detect 0.6 ns sooner and repeat far better. The sense path therefore matches the whole macro at ss about as closely as the whole macro repeats itself, and at ff within 3.2 mV at the final reads. The delay from the timing bitline to SAE in a ones row at ss is a finding for timing_ctrl.

Note that at the 0.3 vdd crossing of SAE, where the bench reads the held nodes, the latch's kickback is already moving both of them at ff. There the nodes of the two decks differ by up to 28 mV, while the inputs, which take the same kick on both sides, differ by at most 7.9 mV.

A sense_mc run with mismatch costs about 3.3 CPU minutes at ss and 2.8 at ff, against the plan's 1.5 minutes (`signoff sim signoff/meetmargin.toml sense_mc --corner ss --samples 2`, 403 s for seeds 1 and 2 at ss and 330 s at ff, and 178 s for seed 1 at ss alone with `rusage all` in the deck). Loading takes 46 s of it, almost all in subcircuit and parameter expansion of the kit's models. The transient takes 133 s for 3,650 accepted and 1,108 rejected time points and 19,900 Newton iterations, and 78 % of that is the evaluation of the 1,629 devices, 969 of them in the 17 column_io. Each of the 14 cycles (two writes and twelve reads) takes about 250 time points, and the search in gc_ctrl's order needs every read, so nothing was cut. Note that the machine's load moves these times by up to a factor of two: the same deck took 92 s without mismatch at a load of 5 and 198 s at a load of 6.5.

**Three decks held one netlist.** The crossing decks sense_forced and supply_rise were copies of the sense deck's netlist, and only one of them was checked against it. Fix: the netlist lives in benches/sense_path.sp, and each deck places its own supply and control around it. With the supply ahead of the include the assembled deck holds the same elements in the same order as before, and `signoff sim` sense_mc ss (nominal) printed exactly the figures of the clean-clone run.

## Controller

gc_ctrl registers every output on the falling edge of clk. The registers that a refresh does not use are clocked through two of the kit's clock-gate cells (sky130_fd_sc_hd__dlclkp_1), so a refresh burst clocks 29 of the 81 flops.

| Gated clock | Registers | Enabled |
|---|---|---|
| user_clk | din, rdata (32 flops) | in reset, at the edge that takes a write, at the edge after a read |
| search_clk | step, trial code and level of the search, code, half (20 flops) | in reset and while calibrating |

The cell gates the rising edge of its clock, so it is fed the inverted clock and the gated edge falls with clk. Its latch is open while clk is high, so the enable may settle anywhere in the high phase, and it holds the enable through the low phase, while the gated clock is high. Both gates are enabled in reset, so the gated registers take their reset values at the same falling edge as the others.

Icarus compiles the kit's own functional model of the cell from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog` (primitives.v and sky130_fd_sc_hd.v with `-DFUNCTIONAL -DUNIT_DELAY=`), in the Makefile's rtl target, the logic bench and the pytest tests. The model's gates have no delay, so the gated clock settles within the time step of the edge, before any nonblocking update, and the gated registers sample the same values as the others.

With the gates in, `signoff sim signoff/meetmargin.toml macro --corner tt -j 1` (extracted array, schematic periphery, gc_ctrl in Icarus through d_cosim) gave bit_errors = 0, cal_cycles = 28, cal_error_lsb = 0.171 and cal_fail = 0, with the replicas at 4.03 and 13.80 LSB, in 44.1 CPU minutes. gc_ctrl's macro-side outputs under the macro bench's own user (benches/macro_ctrl.sv, on the stand-in of the macro) match those of the controller without the gates at every edge.

A rising edge of cal_req during a calibration starts it again from the first refresh. Before, it was ignored, and a request made during the power-up calibration was answered by a search that had begun before the request.

Note that cal_fail is raised when the replica 0 lies above 14.5 LSB, although the budget of the replica levels (meetmargin architecture, Budgets) lets the 0 sit at tap 15 or above for a quarter LSB of error. The code is still applied.

### Logic bench

The logic bench (`python3 -m meetmargin.logic`) writes the model's parameter file with `python3 -m meetmargin.model_params` at tt, then compiles and runs the testbench (tb/gc_ctrl_tb.sv) and the reset test (tb/gc_ctrl_reset.sv) in Icarus with that file. It prints `failures` (both benches), `search_cycles` (the testbench) and `unknown_outputs` (the reset test). It fails when a tool or the kit's cell models are missing, a run exits non-zero, or a bench's output does not end with its counts and figure.

The testbench drives gc_ctrl around gc_macro_model and checks every falling edge: ce is low whenever busy is low, ready is low while calibrating or while refresh rows are pending, no request is taken while rows are pending, rdin carries the row's replica pattern, rdata changes only with a user read and then matches a reference memory, and no output is unknown. Its cases are:

| Case | Checked |
|---|---|
| Calibration sweep | replica_shift_v from -0.60 to 0.30 V in 30 mV steps, each calibrated on cal_req. The code, half and cal_fail must match the trip points that a second model instance finds by reading both replicas at every setting, with the array copied into it. Both ends must saturate somewhere in the sweep |
| Random traffic | 200 requests from a fixed seed, half of them writes |
| Requests with refreshes | 300 requests presented every cycle while rfsh_req is raised every 37 cycles. Every request is taken and every row is refreshed exactly once a request |
| Stopped clock | rfsh_req held 24 cycles, longer than a burst, with busy high throughout, then lowered and the clock stopped once busy falls. The next request is raised (once also lowered and raised again) with the clock stopped, and must be served |
| cal_req in traffic | 200 requests with refreshes, cal_req after 100, then every row read back |
| Reset in a high phase | rst_n falls 10 ns into the high phase of a write. No output moves before the falling edge, and the reset values appear at it |

The reset test counts the outputs that are unknown at a falling edge after reset: at power-up with the clock running, with rst_n asserted and released in high phases, asserted with the clock stopped, in a 5 ns pulse inside a low phase, and with rfsh_req and cal_req held high through reset.

| Figure | Value | Limit |
|---|---|---|
| failures | 0 | at most 0 |
| search_cycles | 29 (28 on cal_req) | at most 64 |
| unknown_outputs | 0 | at most 0 |

These come from `signoff sim signoff/meetmargin.toml logic -j 1` (tt, the model on parameters simulated in the same run), which took 3.1 CPU minutes. meetmargin.model_params took 2.4 of them while another bench ran beside it, and the two Icarus benches about 38 s, most of it in the model's update of the storage nodes at each edge.

The planted fault tests/faults/search_weight_early.patch gives each weight of the search to the step before the one that reads its result. Applied to a copy of the tree, the same `signoff sim` there gave failures = 36, so logic_bench fails on it (3.4 CPU minutes).

**The testbench dropped a refresh request raised with the clock stopped.** When the clock started again, the bench saw busy low at the first rising edge and took the request as served, because no falling edge had yet sampled it. The burst then began at the next falling edge, after the bench had stopped the clock again, and ce was left high (testbench on a parameter file written by hand, before meetmargin.model_params landed). gc_ctrl was right, since busy answers a request only from the falling edge after it rises, and busy is also high for user traffic. Fix in the testbench, which is also the rule for the system that drives rfsh_req and cal_req: lower a request only when busy is seen high at a rising edge after at least one falling edge with the request high, and stop the clock only when busy is low after that.

## Flow

gc_ctrl is placed and routed by the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform sky130hd) through `flow/run.sh`, which runs it on one thread into the folder that you give it. `make flow` builds it into build/flow, where the routed netlist (6_final.v), its parasitics (6_final.spef) and the final metrics lie under results/, logs/ and reports/. The flow bench (`python3 -m meetmargin.flow`) runs the flow afresh in its own folder and then times the routed netlist with OpenSTA, one Liberty corner at a time, with the committed constraints, the 5 % derate and the extracted parasitics.

The flow repairs both corners at once (CORNERS = slow fast). The kit has no sky130_fd_sc_hd Liberty at 1.62 or 1.98 V, so each corner takes the nearest file outside the range:

| Corner | Liberty | Why |
|---|---|---|
| slow | ss, 1.60 V, -40 C | Cold is slower than hot at this supply. On the same routed netlist it gave 2.50 ns of setup slack against 2.83 ns for ss, 1.60 V, 100 C |
| fast | ff, 1.95 V, -40 C | 1.95 V is the highest supply the kit has. Its registers are faster than at 100 C, and it gave 0.166 ns of hold slack against 0.181 ns |

Every register takes the falling edge, and the macro starts its access on the rising edge, so every port budget counts from the rising edge at the clk port. The reasons are written beside each number in flow/constraint.sdc.

| Ports | Budget from the rising edge | Reason |
|---|---|---|
| rst_n, req, we, addr, wdata, rfsh_req, cal_req | arrive 0.5 to 15 ns after | The user launches them from the rising edge, which leaves gc_ctrl 10 ns before the falling edge |
| dout, rdout | arrive 1 to 10 ns after | The plan allows the access 5 ns at ss from the fall of the read wordline, which follows the rising edge by a few gates |
| mwe, rfsh, rwe, maddr, din, rdin | settled 2 ns before, held 20 ns after | The macro's inputs must hold until its one-shots end, at least 5 ns before the falling edge |
| ce, code, half | settled 20 ns before, held 20 ns after | The reference needs 20 ns to settle after ce rises or the code moves |
| ready, rdata, busy, cal_done, cal_fail | settled 10 ns before | The user's registers take the rising edge |

Every input is driven by a buf_4 and every output carries 30 fF.

**The read data's budget failed the search arithmetic at the slow corner.** With dout and rdout settled only 20 ns after the rising edge, the path from rdout through the search's adders to code[2] and code[3] had 5 ns. The flow's repair left it 0.26 ns short at the slow corner after global routing and 0.055 ns short in its final report (first flow run). The plan's access limit bounds the read data much earlier, so the budget was taken from it (10 ns), and the logic was left as it is. The path from rdout to code[2] now has 9.0 ns of slack at the slow corner.

**Port pins met the power grid at the right edge.** In a trial run with a sky130_fd_sc_hd__dlclkp_1 instance gating the rdata registers (a scratch copy of the RTL, to make sure the flow takes the clock gate), the core grew so that a met4 stripe landed at its right edge. Nine port nets on met3 broke the metal spacing to the stripe's via stacks, and the detailed router was still at those 9 violations after 10 CPU minutes, when it was stopped. Fix: CORE_MARGIN of 4 um, after which the same trial routed with no violation. The trial also showed that synthesis keeps the cell, that the clock tree builder gives its gated clock its own tree, and that OpenSTA times its gating check (22 ns of slack at slow).

**The stock clock tree cost half of the refresh burst's energy.** For 79 registers the flow built a tree of nine clkbuf_16 and balanced it with dummy loads (two bufinv_16 among them). The clock then cost 7.84 pJ a cycle with the data still, 3.6 pJ of it in those buffers and loads, and a refresh burst cost 155.0 pJ. Fix: the tree is built of clkbuf_2 and clkbuf_4 with no dummy load (CTS_ARGS in flow/config.mk). The clock now costs 5.70 pJ a cycle and the burst 118.6 pJ, and the slack at both corners moved by less than 0.04 ns.

Note that sky130_fd_sc_hd has no plain falling-edge flip-flop, so every register is a dfxtp behind its own inv_1, which the flow clones next to each register. Of the 5.70 pJ a cycle, 3.17 pJ goes into the registers' clock pins, 1.50 pJ into the nine clkbuf_4 and 1.03 pJ into those inverters.

The burst's energy (`python3 -m meetmargin.burst`) comes from the routed netlist, simulated in Icarus with the kit's functional cell models (registers switch 0.1 ns after their clock), through reset and calibration against a behavioural stand-in for the macro whose rows hold a checkerboard. The VCD covers exactly the burst's 17 cycles of 50 ns, which hold the rise of rfsh_req and every edge until busy has fallen after the request was lowered, and OpenSTA reads it with the routed parasitics and the typical Liberty (tt, 1.8 V, 25 C). The energy is the reported power times the window. The clock's energy a cycle is taken the same way from four clocked cycles after the burst, when nothing else moves. In the trial with the clock gate, the gated branch showed no power in cycles when its gate was closed, so the report follows the gate.

| Figure | Value | Run |
|---|---|---|
| Setup slack, slow / fast | 2.465 / 4.174 ns | `signoff sim signoff/meetmargin.toml flow`, 3.0 CPU minutes |
| Hold slack, slow / fast | 0.583 / 0.178 ns | the same run |
| Route and antenna violations | 0 | the same run |
| Cell area (no fill) | 5273 um2 in a die of 11252 um2 | the same run |
| Refresh burst, tt | 118.6 pJ over 17 cycles | `python3 -m meetmargin.burst` on `make flow`, 1.7 CPU s |
| Clock a cycle, data still, tt | 5.70 pJ | the same run |

The plan budgets about 30 pJ for gc_ctrl's clock over one burst with clock gating. Without gating the burst costs 118.6 pJ, which is 2.4 uW at one burst every 50 us. In the gating trial above, gating only the 16 rdata registers brought the burst to 108.4 pJ.

## CPU time

The last clean-clone run of `.ci/run` (`make test`) on this 8-core machine, with the bitline freeze in, took 71 minutes of wall time and 487 CPU minutes, measured with `/usr/bin/time -v` over the whole run with an empty HOME, and ended SIGNOFF PASS on signoff/gc_array.toml and SIGNOFF OPEN on signoff/meetmargin.toml. The two runs before the freeze took 55 and 52 minutes and 367 and 366 CPU minutes. signoff schedules the runs of every bench on all cores at once. CPU time of single runs in the last run, read from the process table every 15 s (so each is short by up to 15 s, and runs shorter than that, such as the DC runs of the DAC taps, are barely seen):

| Bench | Runs in `signoff run` | CPU time of one run | CPU minutes in all |
|---|---|---|---|
| macro | 5 | 51.2 to 57.5 min | 271 |
| sense_mc | 46 (20 samples at ss and at ff, the nominal run at each corner, and row 0's data at zero at ff) | 2.5 to 3.9 min | 143 |
| retention | 6 (five corners at 70 C and tt at 27 C) | about 6.4 min, in 11 ngspice runs | 38 |
| idle | 5 | 1.9 to 2.1 min | 10 |
| refresh, and its planted fault | 2 | 2.5 and 3.1 min | 6 |
| array_window (gc_array) | 1 | 3.5 min | 3.5 |
| dac_settle | 1 | 1.1 min | 1.1 |
| dac | 45 | under 15 s | not seen |

This is over the 220 CPU minutes that CI must stay under to land on a 2-core machine within 120 minutes (487 CPU minutes would take about four hours there), and one macro run is over the 30 CPU minutes allowed a single run. The freeze made the macro about a fifth dearer: `signoff sim` macro took 53.2 CPU minutes at tt and 50.8 at ss with it, against 43.9 and 45.1 before (the same loaded machine). The macro run grew from about 32 CPU minutes on the schematic array before the array was drawn, and the schematic array costs as many Newton iterations as the extracted one (next section), so that growth came from the changes to the circuit since then or from the machine's load, not from the wire capacitors. Note that CPU time on this machine moves by up to a third with its load: the same 0.75 us window of the macro took 236 s at a load of 4 and 307 s at a load of 7. The next section gives what was tried on the macro bench.

The clean-clone `.ci/run` on 57bcd7c, with the model, standby, logic and flow benches added, took 80.5 minutes on 8 cores and 478 CPU minutes (`/usr/bin/time`). Its ngspice processes, sampled every 15 s, account for 451 of them. The rest is the flow (about 4 CPU minutes in `make flow` and about 4 in the flow bench), Icarus, Magic and Netgen.

| Bench (ngspice only) | Runs | CPU min a run | CPU min |
|---|---|---|---|
| macro | 5 | 46.1 to 52.0 | 244.8 |
| sense_mc | 46 | 2.3 to 3.3 | 132.8 |
| retention, with the model | 6 | up to 4.6 a deck | 34.3 |
| standby | 1 | 8.8 over its decks | 8.8 |
| idle | 5 | 1.4 to 1.9 | 8.4 |
| logic (model_params at tt) | 1 | 3.0 | 3.0 |
| faults: ref_dac_footer_on, search_weight_early, refresh_no_writeback | 3 | 9.5, 2.4 and 2.1 | 14.0 |
| refresh, array_window, dac_settle, dac | 8 | under 2.4 | 5.1 |

The clean-clone `.ci/run` on a2ad701, with the nfet_01v8 read devices, the idle bench's 0.5 ns step and the array's window rows at ss and sf, took 82.9 minutes on 8 cores and 530.6 CPU minutes (`/usr/bin/time` over the whole run with an empty HOME), 0.6 over the 530 allowed. It ended SIGNOFF PASS on signoff/gc_array.toml and SIGNOFF OPEN on signoff/meetmargin.toml. The times below are each run's wall time, from the first to the last file of its run folder, with one thread a run and at most eight runs on the eight cores, so they stand close to CPU time but were not read from the process table.

| Bench | Runs | Minutes a run | Minutes in all |
|---|---|---|---|
| macro | 5 | 50.0 to 55.1 | 263.0 |
| sense_mc | 46 | 2.1 to 4.0 | 148.1 |
| retention, with the model | 6 | 6.2 to 8.3 | 45.5 |
| idle | 5 | 4.5 to 4.8 | 23.0 |
| standby | 1 | 11.7 | 11.7 |
| logic, refresh, flow | 3 | 3.3 to 3.5 | 10.1 |
| dac, dac_settle, read_device | 51 | under 1.0 | 2.4 |

The faults took 639 s of wall time in signoff's own report and the gc_array configuration 221 s for its window runs.

The clean-clone `.ci/run` on 07b9884, whose array core ends each cell's p-tap 0.135 um inside the cell, ran on a slower 8-core machine (Intel Xeon at 2.0 GHz) and took 140.2 minutes and 863.7 CPU minutes (`/usr/bin/time -v`, empty HOME). Every row of signoff/meetmargin.toml but the flow's gave the figure of the run on a2ad701, and signoff/gc_array.toml ended SIGNOFF PASS. The flow bench did not finish within its 8-minute time-out (`make flow` alone had taken 7 minutes on the idle machine before the benches began), so its three rows were not measured and signoff/meetmargin.toml ended SIGNOFF FAIL; the macro runs took 78 to 89 minutes from their deck to their last file, against a time-out of 90. The configuration now sets `patience = 2`, which doubles every time-out (a flow bench with a 1-minute time-out was stopped after 2 minutes by `signoff sim`). `signoff sim signoff/meetmargin.toml flow` on the same machine, alone, gave setup slack 1.314 ns, hold slack 0.1789 ns and no route violation in 7.7 minutes (7.45 CPU minutes). Times as in the table above, first to last file of each run folder, but for the macro from its deck to its last file, since its folder is written while it waits for a core:

| Bench | Runs | Minutes a run | Minutes in all |
|---|---|---|---|
| macro | 5 | 78 to 89 | 419 |
| sense_mc | 46 | 4.8 to 6.1 | 251.0 |
| retention, with the model | 6 | 9.8 to 12.1 | 65.4 |
| idle | 5 | 8.6 to 9.1 | 44.5 |
| standby | 1 | 21.1 | 21.1 |
| flow (stopped), logic, refresh | 3 | 5.0 to 7.7 | 19.6 |
| dac, dac_settle, read_device | 47 | under 2.3 | 5.3 |

The faults took 1266 s in signoff's own report.

**The clean-clone CI on 72470f3 did not end within CI's two hours.** With the time-outs doubled, the work of the run on 07b9884 needs about 140 minutes on the slower machine. These changes cut it without easing a row:

- Netlist loading. ngspice expanded each instance of a subcircuit with parameters in about 0.1 s: 1,000 instances of logic_inv took 114 s to load, and 9 s once the inverter had fixed sizes. Loading took 113 s of the macro deck at tt and 53 s of a sense_mc deck at ss (hand runs of the decks that signoff wrote for the run on 07b9884, with its start-up file). The gates are now one subcircuit for each size (logic_inv_0p64 to logic_inv_3, logic_nand2_1 and logic_nand2_4, and four timing_delay stages), each listed as a cell, and a sense_mc deck loads in 7.9 s.
- The macro bench refreshes the checkerboard before reading it, and reads the inverse straight after writing it, so it runs 115 cycles instead of 131.
- The retention calibration reads its trip ramp at the settings that it places now (see Retention), which saves a deck at every corner and in the standby bench.
- The idle bench integrates with gear at a 5 ns maximum step, 2.7 minutes a run at ss against about 9 (see Standby).
- The standby bench runs its macro deck beside the retention calibration, and holds its 32 mismatched cells on the model four at a time.
- `make test` builds the flow while the tests and the array's configuration run, since only the macro's configuration reads it.

**Fixed sizes moved the figures.** A width of 1 um lies on the boundary between two of the kit's nfet_01v8 bins (0.55 to 1 um and 1 to 3 um). The write gate of column 10, a NAND2 with 1 um nfets, took the lower bin inside the subcircuit with parameters and takes the upper one at a fixed size (`show` and `showmod` on the operating point of a sense_mc deck at ss, hand runs). The other widths of the gates were not checked against the bins. In sense_mc at ss without mismatch the smallest latch input moved from 131.0 to 131.7 mV, the raised spread from 89.7 to 88.8 mV and the written 1 from 59.43 to 59.37 mV, with the same code of 9.5 (`signoff sim` sense_mc ss, schematic). The refresh energy rose by 12 %, from 7.30 to 8.15 pJ at tt (`signoff sim` refresh tt, extracted array), inside the specification's 10 pJ but over the plan's 7 pJ, and which gate's bin moved it was not traced. A width on a bin boundary makes a gate's model depend on how the netlist is written, and moving the gates' widths off the boundaries is not done.

The clean-clone `.ci/run` on e436e1f, with these changes, took 89.3 minutes and 616.8 CPU minutes on the same slower machine (`/usr/bin/time -v`, empty HOME), against 140.2 and 863.7 on 07b9884. It ended SIGNOFF PASS on signoff/gc_array.toml and SIGNOFF OPEN on signoff/meetmargin.toml with every failed row in signoff/pending. The tests, the array's configuration and the flow took the first 8 minutes, the macro's benches the next 74, and its planted faults the last 7.5. The mismatch samples of sense_mc drew other values than before, since the netlist's instances changed (the smallest latch input of sample 1 at ss went from 117.9 to 69.8 mV). No sample misread, and the smallest latch input over the 40 samples is now 47.7 mV (sample 13 at ss) against 72.2 mV (sample 15 at ss) in the earlier draw, while the run without mismatch at ss gives 131.7 against 131.0 mV. Times as in the table above:

| Bench | Runs | Minutes a run | Minutes in all |
|---|---|---|---|
| macro | 5 | 61.1 to 67.9 | 321.7 |
| sense_mc | 46 | 3.3 to 5.1 | 194.3 |
| retention, with the model | 6 | 4.7 to 6.5 | 33.8 |
| idle | 5 | 1.7 to 1.9 | 8.7 |
| standby (two decks at once for part of its run) | 1 | 7.1 | 7.1 |
| flow, logic, refresh | 3 | 2.2 to 6.2 | 13.3 |
| dac, dac_settle, read_device | 47 | under 1.3 | 3.6 |

The faults took 451 s in signoff's own report: 7.5 minutes for ref_dac_footer_on (the standby bench), 4.7 for search_weight_early and 3.0 for refresh_no_writeback. The gc_array configuration ended in about 6 minutes.

A second clean-clone `.ci/run`, on 409ce28, which differs from e436e1f in its documents alone, gave the same table and took 98.9 minutes and 683.3 CPU minutes on the same machine: the macro runs took 65 to 74 minutes from their deck to their last file, and the faults 461 s. The same work thus costs about a tenth more from one run to the next there, and CI's two hours keep a margin of 18 to 26 %.

## Cost of the macro bench

The runs in this section were made before the gates took fixed sizes and the bench dropped its second refresh burst. Since then a run takes 61 to 68 minutes on the slower machine (see CPU time). On the extracted array the macro bench costs about 44 CPU minutes a corner with the configuration's options, against 32 on the schematic array. Almost all of it is the transient itself. In a 0.75 us run of the bench at tt, device evaluation took 73 % of the analysis time and the LU factorisation 15 %, at about 5 Newton iterations for each time point. An active cycle takes 250 to 300 accepted time points and an idle cycle about 160, because the 0.5 ns maximum step sets the step through most of a quiet phase.

The falling clock edge takes about 55 points a cycle, most of them in 10 to 20 ps steps over the 1.3 ns that follow the edge. They come from the switching itself, not from breakpoints. timing_ctrl's NAND3 gates for dac_en and rwl_en switch first (their stack nodes, xde.m1 and xde.m2, idle at 2.0 to 2.3 V and discharge at up to 90 V/ns, the fastest edges in the macro), then the predecoders and the DAC's switch gates as gc_ctrl's outputs arrive 0.2 ns later, and last the precharge and latch clear of the 17 columns, 1.06 to 1.34 ns after the edge. The end of the clock's 0.3 ns edge and the start of the bridges' 100 ps ramps each cut the step to 2 to 8 ps, which accounts for about 6 of the 55 points, so no edge time or breakpoint can save more without moving the inputs against the edge.

Every run below was compared with a run at chgtol 1e-16 cycle by cycle: the code and half, and for every read and refresh read the 16 latched data bits and rdout. The table gives CPU minutes (user and system) and the transient's Newton iterations from `rusage all`, on the extracted array.

| Setting | CPU min, tt | CPU min, ss | Newton iterations, tt / ss | Every decision as at 1e-16 |
|---|---|---|---|---|
| chgtol 1e-16 (reference) | 62.9 | 63.4 | 263,564 / 262,588 | |
| chgtol 1e-15 (configured) | 43.9 | 45.1 | not counted / 187,962 | yes at tt, no at ss |
| chgtol 1e-15 and bypass=1 | 36.9 | 34.9 | 199,066 / 188,415 | no at tt, yes at ss |

The tt run at chgtol 1e-15 is `signoff sim signoff/meetmargin.toml macro --corner tt` itself, so its iterations were not counted. Its record holds 35,009 accepted time points against 51,150 at 1e-16. Every other row is `ngspice -b run.sp` on the deck that `signoff sim` wrote for that corner, with the option line edited, `rusage all` added after `tran`, SPICE_USERINIT_DIR pointing at the run's spice folder, and `python3 -m meetmargin.macro macro.raw` on the record.

Device bypass takes effect in ngspice 45 with `bypass=1` (its default is off): in the 0.75 us run the load time fell from 221 to 163 s at 1 % more iterations. It is not used, because it changes a decision. At tt the first read of the replica 1 (code 7) went from 6.1 mV on the 1 side to 11.4 mV on the 0 side, so the whole search for the 1 took another path and placed it at 7.71 LSB instead of 7.12 LSB, although the final code and half stayed at 11 and 1. Bypass also left the floating stack nodes of timing_ctrl's NAND3 gates up to 0.7 V off in quiet phases.

chgtol 1e-15 is not faithful either. At ss the first read of the replica 1 (code 7) sits 1.1 mV from its trip at 1e-16 and went the other way (0.3 mV on the 1 side), so the search for the 1 took another path, placing it at 7.14 LSB instead of 7.18 LSB with the same final code and half (11 and 1). At tt every decision matched, but SAE moved by up to 88 ps and the replica's held inputs by up to 24 mV, and the printed sample_step_mv fell from 36.0 to 15.3 mV. No setting measured here keeps every decision of 1e-16 at both corners, and none comes near 30 CPU minutes a corner. The configuration stays at chgtol 1e-15 without bypass.

Two other cuts were measured and gain nothing. A transient iteration limit of 30 (`itl4=30`) gave the same 18,229 iterations and 986 rejected points in the 0.75 us run, because every rejected point is a truncation-error rejection, not a Newton failure. The bench's own idle cycles are the two cycles in which the user waits for busy to fall after each refresh burst, about 330 of the 35,009 points (1 %). Starting the reads on ready instead would remove the only user reads that follow an idle cycle, in which the reference string is off, so the sequence is kept as it is.

Five more settings were counted on the same 0.75 us window at tt (calibration's refresh cycles, `ngspice -b` on the deck that `signoff sim` wrote, chgtol 1e-15, `rusage all`). Against 18,229 Newton iterations as configured, vntol 1e-5 took 17,624, abstol 1e-10 18,250, vntol 1e-4 with abstol 1e-9 16,607, xmu 0.3 19,297, and a 2 ns maximum step 16,407. The same window on the schematic array (`signoff sim --schematic`) took 18,083, so the extracted array's 4,800 wire capacitors add almost no time points, and LU factorisation is all that they cost. A run takes about four Newton iterations a time point whatever the tolerances, and the points come from the circuit's own edges: in a refresh cycle about 63 points fall in the 3 ns after the rising edge, 63 in the 2 ns after the falling edge, and about 70 are the 0.5 ns maximum step through the quiet phases.

The 2 ns maximum step was then run over the whole bench at tt and at ss. It took 187,265 and 179,052 iterations, 0.95 of today's at ss, and at ss it changed the outcome: the first read of row 0 after the second refresh burst read all eight ones and rdout as 0, so bit_errors was 8, and SAE moved by up to 520 ps. At tt every decision matched, with SAE up to 81 ps and the replica latch's inputs up to 18 mV away, and cal_error_lsb moved from 0.17 to 0.27 LSB. The maximum step stays at 0.5 ns. With the three settings of the table above this makes seven measured settings, and none brings a macro run near 30 CPU minutes without changing what it decides, so the CI's cost stays in signoff/pending.
