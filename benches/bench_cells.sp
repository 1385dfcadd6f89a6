* Bench drivers

* input buffer, a real edge into the macro
.subckt input_buffer in out vdd vss
x1 in mid vdd vss logic_inv
x2 mid out vdd vss logic_inv_0p84
cwire out vss 5f
.ends input_buffer

* clock buffer, through 1 kohm from the source
.subckt clock_buffer in out vdd vss
x1 in mid vdd vss logic_inv_0p84
x2 mid out vdd vss logic_inv_2
cwire out vss 20f
.ends clock_buffer

* level of the rows that start out holding ones
* A higher background is the harder one for a read 1, so it must not sit below a written 1.
* The row written_level holds a written 1 at or below this level at every corner, and the
* retention bench's BACKGROUND is the same level.
.param background={vdd+0.1}
