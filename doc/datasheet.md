# meetmargin 256-bit gain-cell eDRAM

meetmargin is a 256-bit embedded DRAM macro for SKY130, organised as 16 rows of 16 bits, for a supply of 1.62 to 1.98 V and 0 to 70 C. It is meant for an always-on line buffer that must hold its data at a few microwatts.

Each bit is a hybrid 2T gain cell. A pfet_01v8 write device charges a storage node, which is the gate of an nfet_01v8 read device and has a MOS capacitor of its own. A read pulls the row's read wordline (RWLB) down to a raised low level, a stored 1 then discharges its read bitline (RBL), and a StrongARM latch on each column compares the bitline with a shared reference, VREF. A written 0 sits near the write device's threshold rather than at ground, and both bitline levels move with corner, temperature and time since refresh. The macro therefore places VREF itself at power-up: a replica column holds a 1 and a 0, and the controller binary-searches the code of a 4-bit resistor-string DAC at which the replica latch trips on each level, then keeps the midpoint.

The macro consists of two parts that you place together:

| Part | Contents |
|---|---|
| gc_macro | The array core (16 x 17 cells with the replica column, a timing column and a dummy ring, drawn), the row decoder, timing_ctrl, ref_dac and 17 column_io blocks (schematic) |
| gc_ctrl | Synthesisable SystemVerilog controller: reset, calibration, refresh bursts and the user port. Routed with the stock OpenROAD flow on sky130_fd_sc_hd |

You connect only to gc_ctrl's user port. gc_ctrl changes every input of gc_macro on falling clock edges, so nothing in the array moves while it changes them.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.80 | 1.98 | V |
| Temperature | 0 | 27 | 70 | C |
| Clock frequency while accessed | | 20 | 20 | MHz |
| Clock duty cycle | | 50 | | % |
| Supply rise between two refreshes of a row | | | 0.18 | V |

The clock idles low. An access starts on its rising edge, and the bitlines are precharged while it is low. The macro was simulated at 20 MHz only. The supply-rise rule comes from the sense path at ss (see Refresh and standby).

## Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| vdd, vss | supply | | 1.62 to 1.98 V |
| clk | in | 1 | Clock. Idles low between bursts |
| rst_n | in | 1 | Reset, active low. Synchronised to the falling edge inside gc_ctrl, so it can be asserted in either clock phase |
| req | in | 1 | Access request, taken at a falling edge when ready is high |
| we | in | 1 | With req, write wdata to addr; otherwise read addr |
| addr | in | 4 | Row address |
| wdata | in | 16 | Write data |
| ready | out | 1 | gc_ctrl takes a request at the next falling edge |
| rdata | out | 16 | Read data, updated by user reads only |
| rfsh_req | in | 1 | Refresh request, a four-phase handshake with busy. Each rising edge asks for one burst that refreshes all 16 rows |
| cal_req | in | 1 | Calibration request, a four-phase handshake with busy |
| busy | out | 1 | High while a sampled request is still high, while rows are pending, during calibration and while the DAC is powered. Stop the clock only while busy is low |
| cal_done | out | 1 | The reference search has ended and its code is applied |
| cal_fail | out | 1 | A replica search ended at an end of its range (a level below -0.5 LSB or above 14.5 LSB). The midpoint is applied all the same |

## Timing

gc_ctrl samples every user input, and changes every user output, on the falling edge of clk. Launch the inputs from the rising edge and capture the outputs on the rising edge. The routed gc_ctrl is timed for that window alone (slow and fast corners with a 5 % derate), so logic that changes the inputs on the falling edge is not timed.

| Parameter | Value | Unit | Notes |
|---|---|---|---|
| Input hold after the rising edge | 0.5 | ns | rst_n, req, we, addr, wdata, rfsh_req and cal_req change no sooner than this after the rising edge |
| Input settled after the rising edge | 15 | ns | The same inputs settle no later than this, 10 ns before the falling edge that samples them |
| Output valid before the rising edge | 10 | ns | ready, rdata, busy, cal_done and cal_fail are valid at least this long before the next rising edge |
| Clock period | 50 | ns | 20 MHz |
| Request to access | 0.5 | cycles | The access runs in the high phase after the falling edge that takes the request |
| Read latency | 1 | cycle | rdata is valid after the falling edge that follows the access |
| Read access, RWLB falling to latched output | 1.61 to 4.82 | ns | Inside gc_macro, extracted array, every corner, checkerboard and its inverse |
| Calibration after reset | 28 | cycles | 16 refreshes that write the replica pattern, two searches of 5 reads, then the code is applied |
| Refresh burst | 16 | cycles | One row a cycle, plus the handshake |

A user who streams requests every cycle while a refresh is pending is held off by ready for the pending rows and loses no request.

## Calibration

gc_ctrl calibrates after every reset, and again on each rising edge of cal_req. A rising edge of cal_req during a calibration starts it again from the first refresh. It first refreshes all 16 rows with the replica column taking its pattern (a 0 on row 1 and a 1 elsewhere), so that the replica 1 is read over a background of ones, the worst case for a 1. It then searches the replica 1 on row 0 and the replica 0 on row 1, four coarse reads and one half-LSB read each, and applies the midpoint in half-LSB steps. Your data is refreshed, not lost, during calibration.

A code found at one end of the temperature and supply ranges reads correctly at the other end. On the sense path, codes found at 1.62 V 0 C and at 1.98 V 70 C were each read at the opposite temperature at 1.62 and 1.98 V at tt, ss and ff without an error (`make crossings`, recorded in doc/crossings.md). The supply-rise limit below was measured before the read devices became nfet_01v8 and has not been run again. You therefore need not raise cal_req when the temperature or the supply moves inside the operating range. Raise it after any change of the supply by more than 0.18 V that was not followed by a refresh of every row.

When cal_fail is high, the search for a replica ended at an end of its range, and the applied midpoint takes that end in place of the replica's level. A replica 0 between 14.5 and 15 LSB, inside the string, also raises it. A new calibration at the same supply and temperature ends the same way, so raise cal_req after cal_fail only once the supply or the temperature has moved.

## Refresh and standby

A stored 0 rises towards its read trip through the write device's drain junction, and this sets the retention. On the extracted array with the calibrated reference a level holds for 10.2 s at tt 27 C and for 42.7 ms (fs) to 96.5 ms (ff) at 70 C, with a 0 under write disturb crossing first. Over 32 lone cells with the kit's mismatch the model gives a shortest retention of 8.64 s at tt 27 C, against 10.1 s on average.

In standby you raise rfsh_req at a fixed interval, keep clocking gc_ctrl until you have seen busy high at a rising edge, lower the request, clock on until busy is low, and stop the clock low. A burst refreshes all 16 rows in 17 cycles. Any interval up to half the retention at the hottest temperature of use keeps the data. The standby power at tt 27 C comes from the model on block simulations of the macro and on the routed gc_ctrl:

| Refresh interval | Standby power |
|---|---|
| 20 us | 9.64 uW |
| 50 us | 3.94 uW |
| 100 us | 2.04 uW |
| 1 ms | 0.325 uW |
| 100 ms | 0.136 uW |
| 5.11 s (half the 27 C retention) | 0.135 uW |

At 50 us, 2.35 uW of it is the 16 row refreshes (7.33 pJ each), 1.46 uW is gc_ctrl over the burst (72.9 pJ, of which the clock network and the register clock pins take 3.0 pJ a cycle) and 0.13 uW is idle leakage. The figures come from the standby bench at tt in the last clean-clone run of `.ci/run` (model on block simulations of the extracted array and on the routed gc_ctrl).

A stored 1 is lost if the supply rises by more than 0.18 V between its last refresh and its next read, because SAE is timed from a device whose gate follows the present supply. Refresh every row after such a rise before you read it.

## Figures

Every row of the specification, and the project's own rows, from the last clean-clone run of `.ci/run`. The margin is the distance from the limit on the safe side, so a negative margin is a missed row. Rows that are missed stand in signoff/pending with their best figure and reason. That run, on commit a2ad701, ended SIGNOFF PASS on signoff/gc_array.toml and SIGNOFF OPEN on signoff/meetmargin.toml.

<!-- figures: begin -->
<!-- generated by scripts/datasheet.py from build/signoff -->
| Figure | Value | Limit | Margin | Unit | Status | Source |
|---|---|---|---|---|---|---|
| Checkerboard and inverse at 20 MHz after calibration, bit errors, typical (transistors) | 0 | at most 0 | 0 |  | met on the schematic | `signoff run signoff/meetmargin.toml`, bench macro, tt; extracted array, schematic periphery, gc_ctrl in Icarus |
| Checkerboard and inverse at 20 MHz after calibration, bit errors (transistors) | 0 | at most 0 | 0 |  | met on the schematic | `signoff run signoff/meetmargin.toml`, bench macro, tt; extracted array, schematic periphery, gc_ctrl in Icarus |
| Read access, read wordline asserted to latched output (extracted array) | 4.8182 | at most 8 | 3.182 | ns | met on the schematic | `signoff run signoff/meetmargin.toml`, bench macro, ss; extracted array, schematic periphery, gc_ctrl in Icarus |
| Clock cycles from reset release to the end of the reference search (transistors) | 28 | at most 64 | 36 | cycles | met on the schematic | `signoff run signoff/meetmargin.toml`, bench macro, tt; extracted array, schematic periphery, gc_ctrl in Icarus |
| Calibrated reference against the replica midpoint (transistors) | 0.59627 | at most 1 | 0.4037 | LSB | met on the schematic | `signoff run signoff/meetmargin.toml`, bench macro, sf; extracted array, schematic periphery, gc_ctrl in Icarus |
| Column latches that misread either replica level at the calibrated code, 20 mismatch samples (transistors) | 0 | at most 0 | 0 |  | met on the schematic | `signoff run signoff/meetmargin.toml`, bench sense_mc, ss sample 1; schematic sense path |
| Reference DAC step, largest of the 15 (transistors) | 35.36 | at most 40 | 4.64 | mV | met on the schematic | `signoff run signoff/meetmargin.toml`, bench dac, ff; schematic |
| Retention at 70 C with the calibrated reference (extracted array) | 42718 | at least 10 | 4.271e+04 | us | met on the schematic | `signoff run signoff/meetmargin.toml`, bench retention, fs temp=70; extracted array, schematic periphery |
| Retention at 27 C with the calibrated reference (extracted array) | 1.0216e+07 | at least 100 | 1.022e+07 | us | met on the schematic | `signoff run signoff/meetmargin.toml`, bench retention, tt; extracted array, schematic periphery |
| Retention at 70 C, stretch (extracted array) | 42718 | at least 40 | 4.268e+04 | us | met on the schematic (stretch) | `signoff run signoff/meetmargin.toml`, bench retention, fs temp=70; extracted array, schematic periphery |
| Energy of one row refresh, all ones, 1.8 V and 27 C (extracted array) | 8.1521 | at most 10 | 1.848 | pJ | met on the schematic | `signoff run signoff/meetmargin.toml`, bench refresh, tt; extracted array, schematic periphery |
| Standby power with every row refreshed each 50 us, typical and 27 C (model) | 3.938 | at most 6 | 2.062 | uW | met on the schematic | `signoff run signoff/meetmargin.toml`, bench standby, tt; model, from block simulations and gc_ctrl's routed netlist |
| Standby power with refresh at half the 27 C retention, stretch (model) | 0.1346 | at most 1 | 0.8654 | uW | met on the schematic (stretch) | `signoff run signoff/meetmargin.toml`, bench standby, tt; model, from block simulations and gc_ctrl's routed netlist |
| Model retention against the extracted array at 70 C | 0.42199 | at most 20 | 19.58 | % | met on the schematic | `signoff run signoff/meetmargin.toml`, bench retention, sf temp=70; model against the extracted array |
| Model retention against the extracted array at 27 C | 0.043376 | at most 20 | 19.96 | % | met on the schematic | `signoff run signoff/meetmargin.toml`, bench retention, tt; model against the extracted array |
| Self-checking bench of the controller around the model, failed checks | 0 | at most 0 | 0 |  | met on the schematic | `signoff run signoff/meetmargin.toml`, bench logic, tt; RTL in Icarus around the model |
| Longest reference search over the bench's replica levels (model) | 29 | at most 64 | 35 | cycles | met on the schematic | `signoff run signoff/meetmargin.toml`, bench logic, tt; RTL in Icarus around the model |
| Controller outputs unknown after reset in Icarus | 0 | at most 0 | 0 |  | met on the schematic | `signoff run signoff/meetmargin.toml`, bench logic, tt; RTL in Icarus around the model |
| Worst setup slack of the routed controller, slow and fast, 5% derate | 1.314 | at least 0 | 1.314 | ns | met | `signoff run signoff/meetmargin.toml`, bench flow, tt; routed gc_ctrl, OpenROAD |
| Worst hold slack of the routed controller, slow and fast, 5% derate | 0.1789 | at least 0 | 0.1789 | ns | met | `signoff run signoff/meetmargin.toml`, bench flow, tt; routed gc_ctrl, OpenROAD |
| Detailed-route and antenna violations of the routed controller | 0 | at most 0 | 0 |  | met | `signoff run signoff/meetmargin.toml`, bench flow, tt; routed gc_ctrl, OpenROAD |
| Read and timing devices of the bit cell, the timing cell and the extracted array that are not nfet_01v8 | 0 | at most 0 | 0 |  | met on the schematic | `signoff run signoff/meetmargin.toml`, bench read_device, tt; netlists of the schematic cells and the extracted array |
| Reference DAC step, largest of the 15, 20 mismatch samples (transistors) | 36.64 | at most 40 | 3.36 | mV | met on the schematic | `signoff run signoff/meetmargin.toml`, bench dac, ff sample 18; schematic |
| Supply power with the clock stopped, ce low and the latches set, typical and 27 C (transistors) | 0.13092 | at most 0.1 | -0.03092 | uW | missed on the schematic | `signoff run signoff/meetmargin.toml`, bench idle, tt; extracted array, schematic periphery |
| Supply power with the clock stopped, ce low and the latches set (transistors) | 13.892 | at most 6 | -7.892 | uW | missed on the schematic | `signoff run signoff/meetmargin.toml`, bench idle, ff; extracted array, schematic periphery |
| Reference settling within 1/8 LSB after dac_en rises, with the 17 hold loads (transistors) | 33.858 | at most 20 | -13.86 | ns | missed on the schematic | `signoff run signoff/meetmargin.toml`, bench dac_settle, ss; schematic |
| Raised RWLB level as the wordline ends, row 0 of ones against row 1 of zeros (transistors, sense path) | 235.18 | at most 50 | -185.2 | mV | missed on the schematic | `signoff run signoff/meetmargin.toml`, bench sense_mc, ff; schematic sense path |
| Highest written 1 of row 0 above vdd (transistors, sense path) | 95.038 | at most 100 | 4.962 | mV | met on the schematic | `signoff run signoff/meetmargin.toml`, bench sense_mc, ff; schematic sense path |
| Columns that misread either row after calibrating with row 0's data columns at zero (transistors, sense path) | 0 | at most 0 | 0 |  | met on the schematic | `signoff run signoff/meetmargin.toml`, bench sense_mc, ff row0_data=0; schematic sense path |
| Storage nodes of the refreshed row back above vdd before the next access, of 17 (transistors) | 17 | at least 17 | 0 |  | met on the schematic | `signoff run signoff/meetmargin.toml`, bench refresh, tt; extracted array, schematic periphery |
| Bitline window at SAE, highest read 1 over ones against lowest read 0, 17 columns (extracted array) | 271.42 | at least 250 | 21.42 | mV | met | `signoff run signoff/gc_array.toml`, bench array_window, ss; extracted array |
| Window on the latch inputs at SAE, highest held 1 over ones against lowest held 0, 17 columns (extracted array) | 266.75 | at least 250 | 16.75 | mV | met | `signoff run signoff/gc_array.toml`, bench array_window, ss; extracted array |
<!-- figures: end -->

## Area

The array core is taken from its layout. The periphery is not drawn, so its area is an estimate from the footprint of its devices, and gc_ctrl's comes from the routed flow.

<!-- area: begin -->
<!-- generated by scripts/area.py -->
| Part | Area (um2) | Source |
|---|---|---|
| Array core (16 x 17 cells, timing column, dummy ring) | 4,522 | drawn: 62.80 um x 72.00 um from the layout |
| timing_ctrl (162 transistors) | 1,010 | estimate: 253 um2 of devices x 4 |
| row_decoder (456 transistors) | 3,931 | estimate: 983 um2 of devices x 4 |
| ref_dac (159 transistors) | 2,809 | estimate: 702 um2 of devices x 4 |
| 17 x column_io (969 transistors) | 4,440 | estimate: 1,110 um2 of devices x 4 |
| gc_ctrl (routed standard cells) | 11,232 | die of the routed flow, 5,216 um2 of it in cells |
| Total | 27,943 | estimate: 24,896 to 30,991 um2 over a layout factor of 3 to 5 |
<!-- area: end -->

## Plots

The plots are drawn by scripts/plots.py from the runs of the last clean-clone `signoff run signoff/meetmargin.toml`.

![Reference DAC transfer at each corner (dac bench, schematic)](dac_transfer.png)

![Smallest latch input of a read 1 and a read 0 at the calibrated code, each corner at its own temperature (sense_mc bench, schematic sense path)](read_window.png)

![Retention against temperature (retention bench, extracted array)](retention.png)

![Standby power against refresh interval at tt 27 C (standby bench, model)](standby.png)

![Array core layout](gc_array_layout.png)
