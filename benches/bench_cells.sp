* Bench drivers

* input buffer, a real edge into the macro
.subckt input_buffer in out vdd vss
x1 in mid vdd vss logic_inv wn=0.42 wp=0.84
x2 mid out vdd vss logic_inv wn=0.84 wp=1.68
cwire out vss 5f
.ends input_buffer

* clock buffer, through 1 kohm from the source
.subckt clock_buffer in out vdd vss
x1 in mid vdd vss logic_inv wn=0.84 wp=1.68
x2 mid out vdd vss logic_inv wn=2 wp=4
cwire out vss 20f
.ends clock_buffer
