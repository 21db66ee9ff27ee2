* Stand-in: ideal steering pump of 25 uA
.subckt charge_pump vdd vss en up upb dn dnb trim3 trim2 trim1 trim0 iref iamp vctrl
Bpump vss vctrl I = (v(en) > 0.35) * 25u * (tanh(40*(v(up) - 0.35)) - tanh(40*(v(dn) - 0.35))) / 2
Rref iref vdd 10k
Ramp iamp vdd 10k
.ends
