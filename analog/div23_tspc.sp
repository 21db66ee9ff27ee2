* First 2/3 cell, true single-phase clock
.subckt div23_tspc vdd vss clk en p modin modout out

* swallow request, registered: modout = not(modin and p and q)
* The request needs q high as well, so a start with modin stuck high cannot hold the cell forever.
Nh1 ha modin vss vss nmos_lvt nfin=2 l=20n  $ stack of three, modest
Nh2 hm p ha vss nmos_lvt nfin=2 l=20n  $ stack of three, modest
Nh10 hx q hm vss nmos_lvt nfin=2 l=20n  $ stack of three, modest
Nh3 hc clk vdd vdd pmos_lvt nfin=2 l=20n  $ slow input, dynamic hold when p low
Nh4 hx modin hc vdd pmos_lvt nfin=2 l=20n  $ slow input, dynamic hold when p low
Nh11 hx q hc vdd pmos_lvt nfin=2 l=20n  $ releases the request while q is low
Nh5 hy clk vdd vdd pmos_lvt nfin=2 l=20n  $ precharge
Nh6 hy hx foot vss nmos_lvt nfin=3 l=20n  $ evaluate, must beat the output stack
Nh7 modout hy vdd vdd pmos_lvt nfin=2 l=20n  $ drives one gate pair
Nh8 modout hy hf vss nmos_lvt nfin=1 l=20n  $ weaker than evaluate
Nh9 hf clk vss vss nmos_lvt nfin=1 l=20n  $ weaker than evaluate

* divide-by-2 flop, held one extra period while modout is low
Nd1 db modout vss vss nmos_lvt nfin=2 l=20n  $ series pair discharges x in time
Nd2 dx out db vss nmos_lvt nfin=2 l=20n  $ series pair discharges x in time
Nd3 dc clk vdd vdd pmos_lvt nfin=3 l=20n  $ series pair, sized for 6.5 GHz
Nd4 dx out dc vdd pmos_lvt nfin=3 l=20n  $ series pair, sized for 6.5 GHz
Nd5 dy clk vdd vdd pmos_lvt nfin=2 l=20n  $ precharge
Nd6 dy dx foot vss nmos_lvt nfin=4 l=20n  $ evaluate, must beat the output stack
Nd7 out dy vdd vdd pmos_lvt nfin=3 l=20n  $ drives the next cell clock
Nd8 out dy df vss nmos_lvt nfin=2 l=20n  $ weaker than evaluate, limits the clock-edge dip
Nd9 df clk vss vss nmos_lvt nfin=2 l=20n  $ weaker than evaluate, limits the clock-edge dip
Nf foot clk vss vss nmos_lvt nfin=6 l=20n  $ shared by both evaluate stages

* standby clamp
* With the ring held, clk stops and out would float between the rails, drawing current in the next cell.
Nclamp out en vdd vdd pmos_rvt nfin=1 l=20n  $ holds out high while en is low, small load on out

* true output for the request
Nq1 q out vss vss nmos_lvt nfin=1 l=20n  $ light, one gate pair
Nq2 q out vdd vdd pmos_lvt nfin=1 l=20n  $ light, one gate pair

Cw_ha ha vss {cwire}
Cw_hm hm vss {cwire}
Cw_q q vss {cwire}
Cw_hx hx vss {cwire}
Cw_hc hc vss {cwire}
Cw_hy hy vss {cwire}
Cw_hf hf vss {cwire}
Cw_db db vss {cwire}
Cw_dx dx vss {cwire}
Cw_dc dc vss {cwire}
Cw_dy dy vss {cwire}
Cw_df df vss {cwire}
Cw_foot foot vss {cwire}
.ends
