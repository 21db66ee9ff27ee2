* Programmable divider after the first cell: 2/3 chain with range extension
.subckt divider vdd vss fin1 p4 p3 p2 p1 out
X1 vdd vss fin1 p1 run2 mod2 out fin2 div23_cell
X2 vdd vss fin2 p2 run3 run2 mod3 mod2 fin3 div_cell_run
X3 vdd vss fin3 p3 vdd run3 vdd mod3 fin4 div_cell_run

* extension bits, latched at the end of each cycle
Xextend vdd vss fin2 out p4 p3 run2 run3 div_extend

Cw_fin2 fin2 vss {cwire}
Cw_fin3 fin3 vss {cwire}
Cw_fin4 fin4 vss {cwire}
Cw_mod2 mod2 vss {cwire}
Cw_mod3 mod3 vss {cwire}
Cw_run2 run2 vss {cwire}
Cw_run3 run3 vss {cwire}
.ends
