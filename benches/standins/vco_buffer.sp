* Stand-in: ideal restoring buffer
.subckt vco_buffer vdd vss in out div
Bout out vss V = 0.35 * (1 + tanh(30 * (v(in) - 0.35)))
Bdiv div vss V = 0.35 * (1 + tanh(30 * (v(in) - 0.35)))
.ends
