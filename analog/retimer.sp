* Retiming flop for the divider output
.subckt retimer vdd vss clk en d q
Nr1 ra clk vdd vdd pmos_lvt nfin=2 l=20n  $ series pair
Nr2 rx d ra vdd pmos_lvt nfin=2 l=20n  $ series pair
Nr3 rx d vss vss nmos_lvt nfin=2 l=20n  $ slow input
Nr4 ry clk vdd vdd pmos_lvt nfin=2 l=20n  $ precharge
Nr5 ry rx rb vss nmos_lvt nfin=4 l=20n  $ evaluate, must beat the output stack
Nr6 rb clk vss vss nmos_lvt nfin=4 l=20n  $ evaluate, must beat the output stack
Nr7 rn ry vdd vdd pmos_lvt nfin=3 l=20n  $ sharp edge on the clock
Nr8 rn ry rc vss nmos_lvt nfin=2 l=20n  $ weaker than evaluate, limits the clock-edge dip
Nr9 rc clk vss vss nmos_lvt nfin=2 l=20n  $ weaker than evaluate, limits the clock-edge dip

* standby clamp
* With the ring held, rn would float and div_clk could cross slowly, which clocks the logic. Holding rn low keeps
* div_clk low; holding it high would leave the detector's feedback flop floating instead.
Nen_p en_b en vdd vdd pmos_lvt nfin=1 l=20n  $ one small gate
Nen_n en_b en vss vss nmos_lvt nfin=1 l=20n  $ one small gate
Nclamp rn en_b vss vss nmos_rvt nfin=1 l=20n  $ holds rn low while en is low

* output buffer
Nr10 rm rn vss vss nmos_lvt nfin=2 l=20n  $ isolates the dynamic node
Nr11 rm rn vdd vdd pmos_lvt nfin=2 l=20n  $ isolates the dynamic node
Nr12 q rm vss vss nmos_lvt nfin=4 l=20n  $ drives the detector and sampler
Nr13 q rm vdd vdd pmos_lvt nfin=4 l=20n  $ drives the detector and sampler

Cw_ra ra vss {cwire}
Cw_rx rx vss {cwire}
Cw_ry ry vss {cwire}
Cw_rb rb vss {cwire}
Cw_rn rn vss {cwire}
Cw_rc rc vss {cwire}
Cw_rm rm vss {cwire}
Cw_en_b en_b vss {cwire}
.ends
