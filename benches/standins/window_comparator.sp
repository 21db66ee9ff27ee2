* Stand-in: comparator outputs held low
.subckt window_comparator vdd vss clk en vctrl vlo vhi vref near_low near_high above
Rlow near_low vss 1k
Rhigh near_high vss 1k
Rabove above vss 1k
.ends
