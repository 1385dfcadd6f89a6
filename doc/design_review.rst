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
       vdd/56.
     - macro bench prints ``replica_one_lsb`` and ``replica_zero_lsb`` at each corner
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
     - The clock runs only for accesses and refresh bursts. Clock energy per burst is a
       model figure.
     - not built yet: standby bench and model (``signoff/pending``)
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
     - Icarus bench of gc_ctrl (reset 10 ns into a high phase)
   * - 14
     - A refresh overwrote the user's read data.
     - moderate
     - rdata is loaded by user reads only.
     - Icarus bench of gc_ctrl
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
