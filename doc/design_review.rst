Design review
=============

The plan was read by reviewers who had only the specification and the plan, then the
landed circuits were simulated block by block and the revised plan read once more. Each
row below is one finding: the case that fails, how serious it is, what the design does
about it, and the run or test that shows it. A run is named as configuration, bench and
corner (``signoff run`` or ``signoff sim`` of ``signoff/meetmargin.toml``). Where a
finding belongs to a part that is not built yet, the row says so, and the part stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 34 26

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Refresh of an all-ones row with ones in every other row: unselected 1 cells conduct
       from their idle read wordlines through the RBL while RWLB is held low, 23 to 107 pJ
       a refresh.
     - serious
     - Small-swing read. RWLB ends right after SAE, and only the selected row's timing
       device discharges the timing bitline.
     - refresh bench at tt (``refresh.energy_pj``, every row at 1)
   * - 2
     - Replica levels outside the DAC span at ss 1.62 V 0 C, so the 1 search saturates at
       code 0.
     - serious
     - SAE from the timing bitline sets a data 1's swing, tap 15 sits at vdd and the LSB is
       vdd/56. The precharge's turn-off step, which had lifted a 0 above tap 15, is coupled
       back off each bitline by an off nfet driven from the precharge's complement.
     - macro bench prints ``replica_one_lsb`` and ``replica_zero_lsb`` at each corner, as
       the replica latch sees them
   * - 3
     - End of write races the falling edge: WBL returns to 0 V while WWLB is still low.
     - serious
     - Every wordline and WBL event is self-timed from the rising edge, and WBL is released
       after WWLB is back at vdd.
     - macro bench ``write_gap_ns`` (smallest gap over every write and refresh)
   * - 4
     - The degraded 0 turns the read device on at sf 70 C 1.62 V and closes the window.
     - serious
     - The selected RWLB stops at a raised low level set by an lvt pfet source follower
       in each row driver, so a 0 near 0.9 V sees little gate drive. See the design notes.
     - macro bench ``bit_errors`` at every corner; sense_mc at ss and ff
   * - 5
     - Transmission-gate DAC switches are off near mid-supply at ss 0 C 1.62 V.
     - serious
     - VREF stays within about 0.5 V of vdd and the switches are pfets.
     - dac bench ``settle_ns`` at every corner
   * - 6
     - Calibration error without margin: quantisation alone reaches 0.98 LSB.
     - serious
     - The search resolves each trip point to half an LSB and the final setting keeps
       half, so the midpoint is placed to half an LSB.
     - macro bench ``cal_error_lsb``; Icarus bench of gc_ctrl (eight level pairs)
   * - 7
     - A free-running clock on gc_ctrl costs about 22 uW in standby.
     - serious
     - The clock runs only for accesses and refresh bursts. The energy of gc_ctrl over
       one burst comes from OpenSTA's power report on the routed netlist with the
       activity of a gate-level burst in Icarus, and the model adds it once a burst.
     - standby bench ``standby_uw`` (burst_pj printed beside it)
   * - 8
     - ngspice's default gmin lifts a stored 0 by about 1 pA, more than the junction.
     - serious
     - ``gmin=1e-15`` in the configuration's ``[spice]`` options.
     - every bench of ``signoff/meetmargin.toml``; retention bench
   * - 9
     - The reference cannot follow drift, and recalibration overwrote rows 0 and 1.
     - serious
     - Replica cells are written through rfsh and rwe, so the data columns are refreshed,
       and cal_req restarts calibration.
     - Icarus bench of gc_ctrl (recalibration keeps the data); crossing runs not built yet
   * - 10
     - Write traffic disturbs stored 0s through a WBL held at vdd.
     - moderate
     - WBL is driven only inside the write one-shot.
     - retention bench ``retention_disturb_us``
   * - 11
     - The standby bench needed another bench's result.
     - moderate
     - The standby bench will measure the 27 C retention itself.
     - not built yet (``signoff/pending``)
   * - 12
     - A misread all-ones refresh writes zeros back and looks cheaper.
     - moderate
     - The refresh bench reads the row back and prints the energy only when it is right.
     - refresh bench
   * - 13
     - Reset in a high phase changes the macro's inputs while it writes.
     - moderate
     - gc_ctrl synchronises rst_n to the falling edge.
     - logic bench ``failures`` (reset 10 ns into a high phase) and ``unknown_outputs``
   * - 14
     - A refresh overwrote the user's read data.
     - moderate
     - rdata is loaded by user reads only.
     - logic bench ``failures`` (rdata checked at every edge against a reference memory)
   * - 15
     - Decoder polarity: one inversion after the NAND3 gives active-high wordlines.
     - moderate
     - An even number of inversions drives each active-low wordline.
     - macro bench ``bit_errors``
   * - 16
     - Raising RWLB after the write-back couples a refreshed 0 up by 0.09 to 0.2 V.
     - moderate
     - RWLB ends right after SAE, before the write-back.
     - macro bench (every row refreshed before it is read)
   * - 17
     - Corner labels: the kit's sf is fast-n and slow-p.
     - moderate
     - The corner table names the stress correctly.
     - configuration corners
   * - 18
     - CI time with faults exceeds the aim.
     - moderate
     - The first macro run was timed and each bench's minutes set from it.
     - design notes, CPU times
   * - 19
     - DAC energy above its budget line.
     - moderate
     - The DAC is on from ce's rise until SAE.
     - refresh bench ``energy_pj``
   * - 20
     - The window budget left out cell mismatch.
     - moderate
     - Cell mismatch is part of the sense_mc samples.
     - sense_mc at ss and ff (20 samples each)
   * - 21
     - The timing bitline stalls above its trip point: idle timing devices pull it back up,
       so SAE never fires at 6 of 8 corners and RWLB stays low for the whole high phase.
     - serious
     - One lvt timing device a row, its gate on the row's read select (rsel), so only the
       selected row's device conducts. The dummy rows tie rsel to vss. The detector trips
       0.4 to 0.63 V below vdd.
     - array block bench at all five corners (SAE once per read); macro bench ``bit_errors``
   * - 22
     - The detection is not latched: at ss the read wordline fires three times in a cycle,
       and a write chain crosses the falling edge.
     - serious
     - A NAND detection latch, set by the detector (or by a write at the rising edge) and
       cleared while clk is low. Read enable, SAE and the write chain run from it, and a
       cycle cut short ends WWLB one stage before WBL.
     - array block bench at all five corners; macro bench ``write_gap_ns``
   * - 23
     - WWLB's rising edge lifts SN by 0.3 to 0.5 V with the read device's gate as the only
       storage capacitance.
     - serious
     - A 1 by 1 um MOS capacitor on SN. The step on a 1 is 68 to 109 mV over the corners
       and SN stays within 0.11 V of vdd.
     - array block bench at all five corners; to be printed by a bench figure with the
       extracted array
   * - 24
     - Retention at fs 1.62 V 70 C is 0.9 us.
     - serious
     - The storage capacitor of finding 23 and a write device of L 0.5 um.
     - retention bench ``retention_us`` at every corner, the smaller of the idle and the
       write-disturb case (``retention_idle_us``, ``retention_disturb_us``)
   * - 25
     - The DAC's largest step exceeds 40 mV under mismatch at ff.
     - serious
     - A string of 56 units, so the LSB is vdd/56 (35.4 mV at ff).
     - dac bench ``lsb_mv``; the mismatch run of the step is not built yet
   * - 26
     - gc_ctrl resets asynchronously and moves the macro's inputs during a write.
     - serious
     - A two-flop synchroniser on the falling edge; every register resets from it.
     - logic bench ``failures`` (reset 10 ns into a high phase) and ``unknown_outputs``
   * - 27
     - The read wordline's low level is set by charge sharing on a shared clamp.
     - moderate
     - Each row driver pulls RWLB down through its own lvt pfet source follower, its
       n-well on RWLB. The level is 0.30 to 0.63 V as the wordline ends, and a row of ones
       sits 0.09 to 0.24 V above a row of zeros (sense path), against the 50 mV aim. The timing device shares the row's RWLB, so the swing of
       a 1 at SAE still tracks. Not closed: the aim is open.
     - array block bench at all five corners; a printed bench figure is not built yet
   * - 28
     - The worst background for reading a 1 is ones in the other rows.
     - moderate
     - Benches read a 1 over ones: sense_mc fills rows 2 to 15 with ones, the refresh
       bench holds ones in every row, and the retention bench finds the trip of a 1 over
       ones in every other row and the trip of a 0 over zeros.
     - sense_mc; refresh bench; retention bench (``trip_one_v``, ``trip_zero_v``)
   * - 29
     - The end-of-write gap is 0.33 ns at ff.
     - moderate
     - WBL's drive ends one delay stage after WWLB. The smallest gap in the macro bench
       is 0.70 ns at ff and 0.94 ns at sf (``signoff run``, schematic).
     - macro bench ``write_gap_ns``
   * - 30
     - The DAC figures accept a NaN, and their worst-case picks are not tested.
     - moderate
     - A non-finite value fails, and every pick is tested with unequal values in both
       orders.
     - ``tests/test_dac.py``
   * - 31
     - A user access and a refresh collide and one of them is lost.
     - moderate
     - ready output; a pending refresh takes the next cycle with ready low.
     - logic bench ``failures`` (requests streamed with refreshes, every row once a request)
   * - 32
     - Stopping the clock after a refresh burst can leave the DAC on.
     - moderate
     - busy covers the request until ce is low again.
     - logic bench ``failures`` (ce low whenever busy is low, clock stopped)
   * - 33
     - Refresh write-back of mixed data is not checked.
     - moderate
     - The macro bench refreshes every row after writing the checkerboard and before
       reading it, and the refresh reads count in ``bit_errors``. The inverse is read
       without a refresh between, so each cell's write-back is checked for one of its two
       values, to keep the bench's 115 cycles inside CI's time.
     - macro bench ``bit_errors`` and ``refresh_reads``
   * - 34
     - The replica 1 is read over the kindest background.
     - moderate
     - rdin is 0 on row 1 and 1 elsewhere, and calibration first refreshes all 16 rows
       with rwe.
     - Icarus bench of gc_ctrl; macro bench ``cal_error_lsb``
   * - 35
     - Refresh requests are lost while the clock is stopped.
     - serious
     - Four-phase handshakes on rfsh_req and cal_req with busy.
     - logic bench ``failures`` (request held past a burst, then lowered and raised with
       the clock stopped)
   * - 36
     - The standby budget left out gc_ctrl's clock.
     - serious
     - One request refreshes all 16 rows in a burst. The registers that a refresh does not
       use (din, rdata, the search and its code) sit behind two of the kit's clock-gate
       cells, so a burst clocks 29 of the 81 flops. A burst costs 72.9 pJ against 118.6 pJ
       without the gates, more than the plan's 30 pJ (next table).
     - standby bench ``standby_uw``; the planted fault ref_dac_footer_on
   * - 37
     - The calibration error's allowances fill the limit before the replica latch's offset.
     - serious
     - The final setting keeps half, so the midpoint is placed to half an LSB. Most of the
       replica latch's offset came from unequal kickback on its inputs, the bitline against
       a small hold node (60 to 210 mV, see the design notes). Each column now freezes its
       bitline on a hold node that matches the reference's before SAE, and the replica
       latch tripped within about 10 mV of zero input in sense_mc without mismatch at tt,
       ss and ff (``signoff sim``, one run each). The reference also starts to settle at
       the falling edge. cal_error_lsb is 0.04 to 0.43 LSB over the five corners
       (``signoff run``, schematic). A printed offset figure is not built yet.
     - macro bench ``cal_error_lsb``; sense_mc
   * - 38
     - sense_mc on the whole macro would take about 300 CPU minutes.
     - moderate
     - sense_mc searches the code in the deck's own control loop on one transient per
       sample, and rows 2 to 15 start out holding ones instead of being written, so a
       sample runs 14 cycles. It still simulates the whole gc_macro (with its decoder), and
       the whole of CI is over the plan's CPU budget; see the design notes.
     - CPU times in the design notes
   * - 39
     - 3 fF does not hold the coupling step to 0.15 V.
     - moderate
     - About 8 fF on SN (finding 23).
     - array block bench at all five corners
   * - 40
     - retention_us was the length of the hold record, not a retention.
     - serious
     - The hold deck runs at gmin 1e-18 S, first over 60 s and then over one and a half
       times the first crossing, and the bench fails when a stored 0 never reaches its
       trip. A resting 1 prints its margin above its trip (``one_margin_mv``). The trips
       are read in the calibration deck, from one row holding a ramp of levels over a
       background of ones (columns 0 to 7) and of zeros (8 to 15). On the extracted array
       the 0 under write disturb crosses after 10.2 s at tt 27 C and after 42.5 (fs) to
       101 ms (ff) at 70 C, and the resting 1 sits 56 to 185 mV above its trip (last
       clean-clone ``signoff run``).
     - retention bench ``retention_us`` and ``one_margin_mv`` at every corner;
       ``tests/test_retention.py`` (a 0 that never crosses fails)
   * - 41
     - The row clamps leaked 334 nA at tt 27 C and 36 uA at ff 70 C in standby.
     - serious
     - Each row's follower is footed by an nfet that opens only while the row is
       selected. The idle bench stops the clock low with ce low after one read and prints
       the supply over the last microsecond of a 3 us record (row 54 for its step). Both
       the typical and the ff figure are over their bars (budget lines below), so
       ``idle_power_typical`` and ``idle_power`` stand in ``signoff/pending``. A copy of
       the idle deck with a supply for each block, at the former 10 ns step, put 87 nA of
       125 nA at tt in the 17 columns, 48 nA of it flowing from the precharged bitlines into
       the array, 32 nA in timing_ctrl and 20 nA in the decoder (design notes, Standby).
     - idle bench ``idle_uw`` at every corner (rows ``idle_power_typical`` and
       ``idle_power``)
   * - 42
     - The raised RWLB level follows the row's data, and calibration reads the replica 1 in
       the kindest row.
     - serious
     - Not fixed. The sense path prints the level as the wordline ends for row 0 of ones
       against row 1 of zeros at every corner: 90 (ss) to 236 mV (ff) apart against the
       plan's 50 mV (last clean-clone ``signoff run``). Six pull-downs were tried (design notes, Row decoder). Two biased pnp
       emitter followers met 50 mV at all five corners, but held RWLB one Vbe above vss,
       where a 1 decayed 40 mV below vdd read as 0 in the refresh bench, so the lvt pfet
       follower stays. A flipped voltage follower, a feedback loop, was not built. The
       sense path calibrates with row 0 full of ones, and with its data columns at zero
       through the deck's parameter ``row0_data``: at ff the row of zeros calibrated to
       10 LSB against 10.5, and both rows read back in every column (``signoff sim``
       sense_mc ff).
     - row ``raised_level`` on sense_mc (``signoff/pending``); row
       ``calibration_zeros_row``
   * - 43
     - The bitline is frozen about 0.3 ns before SAE while a 1 is still falling.
     - moderate
     - The track switches open only when the detection is latched and a copy of a row
       select in timing_ctrl has fallen, so the samples freeze once the read wordline has
       ended. At ss the window is 260.9 mV at the bitlines and 256.2 mV at the latch
       inputs, against 244.1 and 198.9 mV before, and at ff 446.5 and 427.4 mV
       (``signoff sim signoff/gc_array.toml array_window``, extracted array). SAE comes
       0.73 ns later at ss.
     - rows ``array_window`` and ``array_window_held`` of the array
   * - 44
     - The latch's kickback comes back onto VREF at the falling edge.
     - moderate
     - The precharge, and with it the hold nodes' reconnection to VREF, starts only after
       SAE has fallen and the latches have reset. The macro bench prints VREF's dip and
       settling after the falling edge: a dip of 99 (ss) to 164 mV (ff), back within 1/8
       LSB in 17.0 to 19.5 ns at the five corners (clean-clone ``signoff run``, extracted
       array), against a 452 mV dip and 16.4 ns at ss in the review. The DAC's own
       settling from standby is still over the plan's 20 ns at ss (``signoff/pending``).
     - macro bench ``vref_dip_mv`` and ``vref_settle_ns``
   * - 45
     - A written 1 sits higher than the benches' background of ones.
     - moderate
     - The sense path prints a written 1's highest level in row 0 and the WWLB coupling
       step at every corner. A written 1 sits 60 (ss) to 96 mV (ff) above vdd (clean-clone
       ``signoff run``, sense path), below the benches' background of vdd + 0.1 V at every
       corner, and the project's row ``written_level`` fails if a written 1 rises above it.
       The review's 115 to 134 mV at ff came from an earlier macro, which was not run
       again.
     - row ``written_level`` on sense_mc
   * - 46
     - The refresh bench could not see a missing write-back.
     - serious
     - Row 0 starts 40 mV below vdd, about 70 mV above its read trip at tt, and the bench
       prints ``energy_pj`` only when all 17 storage nodes of row 0 are back above vdd
       before the next access and the row reads back as ones. 6.77 pJ at tt (``signoff
       sim`` refresh tt, schematic), and 8.15 pJ on the extracted array with the bitline
       freeze, the nfet_01v8 read devices and fixed-size gates (clean-clone ``signoff run``
       on e436e1f). A planted fault
       starts the write chain from we alone, so a refresh leaves its row decayed. On the
       extracted array it gave restored 0 with all 17 cells still reading 1, so the row
       ``refresh_restored`` fails by value (``signoff sim`` refresh tt on a patched copy).
     - refresh bench; fault ``tests/faults/refresh_no_writeback.patch`` on row
       ``refresh_restored``
   * - 47
     - dac_lsb could not fail as configured.
     - serious
     - The taps come from a DC deck, and the project's own row ``dac_lsb_mismatch`` takes
       the largest step over 20 mismatch samples at ss and at ff. The transient bench
       ``dac_settle`` keeps settling and the off current.
     - dac bench ``lsb_mv``; row ``dac_lsb_mismatch``; ``tests/test_taps.py``
   * - 48
     - A saturated search was not flagged, and sense.py took the absolute latch input.
     - serious
     - gc_ctrl raises cal_fail with cal_done when either search ends at an end of its
       range, and the macro bench prints it (0 at tt, extracted array). sense.py signs each
       latch input, so a misread column's margin is negative.
     - logic bench ``failures`` and ``search_cycles`` (replica shifts past both ends,
       code and flag checked against a second model);
       ``tests/test_sense.py``; macro bench ``cal_fail``
   * - 49
     - CI cost 484 CPU minutes, over 240 minutes on a 2-core machine.
     - serious
     - sense_mc on the sense path (about 2.3 CPU minutes a sample), the DAC's taps from a
       DC deck and the retention trips read in the calibration deck. The macro bench's
       cost was not cut: chgtol 1e-15 and device bypass each flip one calibration read
       that sits within about 1 mV of its trip, and a 2 ns maximum step lost a read at ss.
       Looser voltage and current tolerances, xmu and an iteration limit save at most 9 %
       of the iterations, and the schematic array takes as many as the extracted one, so
       the time points come from the circuit's own edges at about four iterations each.
       The last clean-clone CI costs 487 CPU minutes (71 minutes on 8 cores) against 220,
       and a macro run 51 to 58 against 30, a fifth more since the bitline freeze.
     - CPU times in the design notes; ``ci_cost`` in ``signoff/pending``
   * - 50
     - The DAC was powered before every write.
     - moderate
     - dac_en is gated with we in timing_ctrl, so the string is powered for reads,
       refreshes and calibration reads only.
     - macro bench (bit_errors 0 at tt on the extracted array with the gating in)
   * - 51
     - A supply that rises between a write and a read loses every stored 1.
     - serious
     - Not fixed. SAE is timed from a device whose gate follows the new supply, while a
       stored 1 keeps its written level. A sense path bench outside CI writes and
       calibrates at vdd minus a rise and reads at 1.98 V. With the bitline freeze in, a 1
       survives 0.24 V at tt, ff, sf and fs and 0.18 V at ss, where 0.24 V loses every 1,
       so the supply may rise by no more than 0.18 V between two refreshes of a row. A
       timing cell written with its row is not built.
     - crossings/supply_rise.sp (design notes); ``signoff/pending``
   * - 52
     - Read devices were nfet_01v8_lvt, not the specified nfet_01v8.
     - serious
     - nfet_01v8 read and timing devices. The follower's n-well on RWLB lowers the level
       0.08 to 0.21 V, so a 1 conducts at ss.
     - row ``read_device``; sense_mc and macro at every corner
   * - 53
     - Every periphery pfet that is off in idle is a plain pfet_01v8, 15 to 48 nA a micron
       at ff 1.98 V 70 C, so the idle macro draws 13.9 uW at ff against 6.
     - serious
     - Not built. The plan's cut to pfet_01v8_hvt where a device is off with voltage
       across it, with the detector and the DAC switches kept as they are, is not in the
       circuits yet.
     - rows ``idle_power_typical`` and ``idle_power``; ``idle_hvt`` in
       ``signoff/pending``
   * - 54
     - The idle bench's 10 ns maximum step overstated the idle power at tt 27 C (0.226
       against 0.127 uW at 0.5 ns).
     - moderate
     - The idle deck runs at a 0.5 ns step. Halving it to 0.25 ns moves the figure by 4.1 %.
     - ``signoff sim`` idle tt at 0.5 and 0.25 ns (design notes, Standby)
   * - 55
     - A refresh request raised after a falling edge and lowered at the next rising edge
       with busy high, as the datasheet says, is never taken under line-buffer traffic
       (0 of 3 on the model).
     - serious
     - Not built. Four-phase acknowledges, rfsh_ack and cal_ack, are planned.
     - ``handshake_ack`` in ``signoff/pending``
   * - 56
     - The retention bench holds lone schematic cells, and the model takes its leakage from
       the same cells, so their agreement tests the integrator. A hold of the whole
       extracted array at fs 70 C crossed at 44.8 ms against the bench's 41.1 ms, in runs
       made for the review with the lvt read devices.
     - moderate
     - Not built. A hold of the extracted array's own storage nodes, with the model
       compared against it, is not written.
     - ``retention_array_hold`` in ``signoff/pending``
   * - 57
     - The detector trips only 77 mV above a row of ones' RWLB at sf 1.62 V 0 C, a crossing
       that no run covers.
     - moderate
     - The follower's level is now 0.08 to 0.21 V lower. At that crossing array_window
       gives 305.3 and 295.8 mV, so SAE fires. The trip margin was not measured, and the
       crossing is not in ``make crossings``.
     - ``detector_margin`` in ``signoff/pending``
   * - 58
     - The model places the replica 1 at 2.25 LSB against 4.03 LSB on transistors at tt
       (with the lvt read devices), and the logic bench calibrates on the model.
     - moderate
     - Not fixed. The difference is in the design notes (Model) only.
     - ``model_replica`` in ``signoff/pending``
   * - 59
     - The documents say more than the runs, and a user misses the port's timing window,
       the energy per read and write, a timing diagram and the connections of gc_ctrl to
       gc_macro.
     - moderate
     - The datasheet's Timing table gives the window that the flow times, and both
       documents name the run that made their figures and its verdict. The energy per
       access, the timing diagram and the connections are not written.
     - ``datasheet_tables`` in ``signoff/pending``
   * - 60
     - retention.py and model_params.py import each other, deck builders are spread over
       five modules, tb/ holds two controller testbenches, and the design notes mix the
       design with its history.
     - low
     - Not done. Each is to be taken up when its files are next changed.
     - ``structure`` in ``signoff/pending``
   * - 61
     - CI's target of 220 CPU minutes cannot be met with the benches that the
       specification requires (478 in the last clean clone).
     - moderate
     - The target is retired. CI may not grow past 530 CPU minutes, and a 2-core machine
       would not land it.
     - ``ci_cost`` in ``signoff/pending``; CPU time in the design notes
   * - 62
     - An hvt detector trips at or below the planned lower RWLB floor (0.568 V against
       0.579 V at sf 1.62 V 0 C), so SAE would never fire.
     - serious
     - The plan keeps the detector lvt behind an hvt header. Not built with the hvt cut.
     - ``idle_hvt`` in ``signoff/pending``
   * - 63
     - A replica pfet left passing a 0 has no DC level, so a level set from it drifts down
       by 70 to 95 mV a decade.
     - serious
     - Applies to the planned replica loop for RWLB, which is not built. The RWLB level is
       set by each row's follower.
     - ``raised_level`` in ``signoff/pending``
   * - 64
     - The planned RWLB loop must hold 97 ohm or less at ff within about 1 ns, against a
       row current of 287 to 806 uA.
     - moderate
     - Applies to the planned loop, which is not built.
     - ``raised_level`` in ``signoff/pending``
   * - 65
     - Acknowledges that fall when the work is done are pulses that a slow requester
       misses.
     - moderate
     - Applies to the planned acknowledges, which are not built.
     - ``handshake_ack`` in ``signoff/pending``
   * - 66
     - Made hvt, the DAC's tap switches would slow its settling by about 13 % for no
       leakage saved.
     - moderate
     - The plan keeps the tap switches and the half-shift pair as they are.
     - ``idle_hvt`` in ``signoff/pending``

Budgets beside the rows
-----------------------

A row that passes is not yet a margin. The plan's budget lines are printed here beside
what the benches measure, from the runs named in each line.

.. list-table::
   :header-rows: 1
   :widths: 24 24 30 22

   * - Budget line
     - Plan
     - Measured
     - Run
   * - Window at the bitlines, fresh data, worst background
     - at least 250 mV at SAE, every corner
     - 271.4 mV at the bitlines and 266.8 mV at the latch inputs (both ss), the smallest
       of the corners that the rows run (extracted array), 16 mV over the plan
     - clean-clone ``signoff run signoff/gc_array.toml`` on e436e1f (rows
       ``array_window`` and ``array_window_held``, run at ss and sf)
   * - Raised RWLB level, row of ones against row of zeros
     - within 50 mV, every corner
     - 89 (ss) to 235 mV (ff) apart as the wordline ends
     - clean-clone ``signoff run`` on e436e1f, sense_mc, sense path (row ``raised_level``, in
       ``signoff/pending``)
   * - Idle leakage, tt 27 C
     - at most 0.1 uW
     - 0.131 uW
     - clean-clone ``signoff run`` on e436e1f, idle tt, gear at a 5 ns step (extracted
       array)
   * - Refresh energy, all rows ones
     - at most 7 pJ a row
     - 8.15 pJ in the refresh bench, over the plan since the gates took fixed sizes
       (7.30 pJ before), and 7.33 pJ in the standby bench's own refresh deck
     - clean-clone ``signoff run`` on e436e1f, refresh tt and standby tt (extracted
       array)
   * - gc_ctrl's energy per refresh burst, with clock gating
     - about 30 pJ
     - 72.9 pJ over 17 cycles (3.0 pJ a cycle in the clock network and register clock
       pins)
     - ``python3 -m meetmargin.burst`` on ``make flow`` (routed netlist, tt Liberty)
   * - Standby at tt 27 C, every row each 50 us
     - about 2.9 uW (refresh 2.2, clock 0.6, idle 0.1)
     - 3.94 uW (refresh 2.35, burst 1.46, idle 0.13), inside the 6 uW limit
     - clean-clone ``signoff run`` on e436e1f, standby tt (model on block simulations of
       the extracted array)
   * - CPU per run
     - macro 10 min, sense_mc 1.5 min, retention 4 min, dac and refresh 2 min; the whole
       of CI under 220 CPU minutes, later at most 530 (row 61)
     - macro 61.1 to 67.9 min, sense_mc 3.3 to 5.1 min, retention 4.7 to 6.5 min, idle
       1.7 to 1.9 min, refresh 2.2 min; 616.8 CPU minutes and 89.3 minutes in all on an
       8-core Xeon at 2.0 GHz, where the run on 07b9884 took 863.7 and 140.2
     - clean-clone ``.ci/run`` on e436e1f (``/usr/bin/time``; each run's wall time from
       its folder's file times, one thread a run)
