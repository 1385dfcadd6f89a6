# meetmargin

meetmargin is a 256-bit gain-cell eDRAM macro for SKY130, 16 rows by 16 columns, for 1.62 to 1.98 V and 0 to 70 C. Each bit is a hybrid 2T cell: a pfet_01v8 write device charges the storage node, which is the gate of an nfet_01v8 read device, with a MOS capacitor of its own. A written 0 sits near the write pfet's threshold rather than at ground, and the read-bitline levels of a 0 and a 1 move with corner, temperature and time since refresh. The macro therefore finds its own sense reference at power-up: a replica column holds a 1 and a 0, and the controller binary-searches the code of a 4-bit resistor-string DAC at which the replica latch trips on each, then keeps the midpoint.

```
   clk rst_n req we addr wdata rfsh_req cal_req     ready busy rdata cal_done
    |    |    |   |   |    |      |       |           ^     ^    ^      ^
  +-v----v----v---v---v----v------v-------v-----------+-----+----+------+--+
  | gc_ctrl (SystemVerilog): calibration, refresh bursts, port mux         |
  |   outputs change on falling clock edges only                           |
  +--+----+----+----+-----+-----+-----+-----+-----+-----------^-------^----+
     ce   we   rfsh rwe   addr  din   rdin  code  half        dout    rdout
  +--v----v----v----v-----v-----v-----v-----v-----v-----------+-------+----+
  | gc_macro (transistors)                                                 |
  |   timing_ctrl   one-shots from the rising clk edge, SAE from a         |
  |                 timing bitline                                         |
  |   row_decoder   RWLB[15:0] with a raised low level, WWLB[15:0]         |
  |   ref_dac       res_high_po string, tap 15 at vdd, half-LSB shift      |
  |   gc_array      16 x (16 + replica) cells, timing column, dummy ring   |
  |   column_io x17 precharge, StrongARM latch, SR latch, WBL driver       |
  +------------------------------------------------------------------------+
```

## Results

The table below is the last `signoff run signoff/meetmargin.toml` on this tree, copied by `scripts/readme_table.py` from the run's `spec/table.md`. Each status says whether the figure comes from the schematic or an extracted layout. Rows that are not met yet, and parts of the specification that are not built yet, are listed with their best figure and reason in `signoff/pending`.

<!-- results: begin -->
No run has been copied into this table yet. Run `make readme` after `signoff run signoff/meetmargin.toml`.
<!-- results: end -->

The first cut meets the pattern row at the typical corner. At ss and sf the replica latch decides erratically, so the calibrated code and the reads at it fail there, and the retention bench finds no trip level yet. `signoff/pending` says where each row stands.

## Tools

You need:

- `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.
- ngspice 45 with KLU and XSPICE `d_cosim`, and Icarus Verilog 12 or later (`iverilog`, `vvp`, and the `ivlng` shim that ngspice loads).
- The SKY130 kit under `$PDK_ROOT` (`sky130A`).
- Python 3 with numpy, scipy, pytest and matplotlib (`requirements.txt`; the Makefile installs them).

## Running

Run the whole macro at the typical corner (reset, calibration, a checkerboard and its inverse at 20 MHz, every row refreshed before it is read) and print its figures:

    make macro

Run the measurement tests and every sign-off configuration (this is what CI runs):

    make test

A single bench at one corner runs with `signoff sim signoff/meetmargin.toml BENCH --corner CORNER`. Benches that simulate gc_ctrl need `make rtl` first, because signoff builds nothing.

## Files

| Path | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block |
| `rtl/gc_ctrl.sv` | the controller |
| `benches/` | ngspice decks, bench drivers and the co-simulation wrapper `macro_ctrl.sv` |
| `meetmargin/` | measurement code of the benches |
| `tb/` | Icarus testbench of gc_ctrl |
| `tests/` | pytest tests, with inputs written here in `tests/cases/` |
| `signoff/` | sign-off configuration, the specification table and the open items |
| `doc/` | design review table and design notes |
