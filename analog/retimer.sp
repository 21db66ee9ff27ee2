* Retiming flop for the divider output
.subckt retimer vdd vss clk d q
Nr1 ra clk vdd vdd pmos_lvt nfin=2 l=20n  $ series pair
Nr2 rx d ra vdd pmos_lvt nfin=2 l=20n  $ series pair
Nr3 rx d vss vss nmos_lvt nfin=2 l=20n  $ slow input
Nr4 ry clk vdd vdd pmos_lvt nfin=2 l=20n  $ precharge
Nr5 ry rx rb vss nmos_lvt nfin=4 l=20n  $ evaluate, must beat the output stack
Nr6 rb clk vss vss nmos_lvt nfin=4 l=20n  $ evaluate, must beat the output stack
Nr7 rn ry vdd vdd pmos_lvt nfin=3 l=20n  $ sharp edge on the clock
Nr8 rn ry rc vss nmos_lvt nfin=2 l=20n  $ weaker than evaluate, limits the clock-edge dip
Nr9 rc clk vss vss nmos_lvt nfin=2 l=20n  $ weaker than evaluate, limits the clock-edge dip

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
.ends
