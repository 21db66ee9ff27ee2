* Programmable divider after the first cell: 2/3 chain with range extension
.subckt divider vdd vss fin1 p4 p3 p2 p1 out
X1 vdd vss fin1 p1 vdd mod2 out fin2 div23_cell
X2 vdd vss fin2 p2 p4 mod3 mod2 fin3 div23_cell
X3 vdd vss fin3 p3 vdd vdd mod3 fin4 div23_cell

Cw_fin2 fin2 vss {cwire}
Cw_fin3 fin3 vss {cwire}
Cw_fin4 fin4 vss {cwire}
Cw_mod2 mod2 vss {cwire}
Cw_mod3 mod3 vss {cwire}
.ends
