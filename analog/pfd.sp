* Tristate phase-frequency detector with delayed reset
.subckt pfd vdd vss ref fb hold_up hold_dn up upb dn dnb

* input holds for the pump trim
* hold_up alone stops fb, so up stays set; hold_dn alone stops ref, so dn stays set. Both together drive
* both inputs high, which sets both flops once and lets the reset clear them. Both must be entered from one
* held side, so that each input still sees a rising edge.
Nhub_p hold_upb hold_up vdd vdd pmos_lvt nfin=1 l=20n $ static control, minimum
Nhub_n hold_upb hold_up vss vss nmos_lvt nfin=1 l=20n $ static control, minimum
Nhdb_p hold_dnb hold_dn vdd vdd pmos_lvt nfin=1 l=20n $ static control, minimum
Nhdb_n hold_dnb hold_dn vss vss nmos_lvt nfin=1 l=20n $ static control, minimum
Ngr1 refgb ref gr1 vss nmos_lvt nfin=2 l=20n $ input pair of the ref gate, sized as the fb gate
Ngr2 gr1 hold_dnb vss vss nmos_lvt nfin=2 l=20n $ series with ref
Ngr3 refgb hold_up gr2 vss nmos_lvt nfin=1 l=20n $ static branch
Ngr4 gr2 hold_dn vss vss nmos_lvt nfin=1 l=20n $ static branch
Ngr5 refgb ref gr3 vdd pmos_lvt nfin=3 l=20n $ next to the output, for the edge
Ngr6 refgb hold_dnb gr3 vdd pmos_lvt nfin=1 l=20n $ static
Ngr7 gr3 hold_up vdd vdd pmos_lvt nfin=3 l=20n $ on in normal running
Ngr8 gr3 hold_dn vdd vdd pmos_lvt nfin=3 l=20n $ on in normal running
Ngr9 refg refgb vdd vdd pmos_lvt nfin=3 l=20n $ drives the flop's two clock gates
Ngr10 refg refgb vss vss nmos_lvt nfin=2 l=20n $ drives the flop's two clock gates
Ngf1 fbgb fb gf1 vss nmos_lvt nfin=2 l=20n $ same as the ref gate
Ngf2 gf1 hold_upb vss vss nmos_lvt nfin=2 l=20n $ same as the ref gate
Ngf3 fbgb hold_dn gf2 vss nmos_lvt nfin=1 l=20n $ same as the ref gate
Ngf4 gf2 hold_up vss vss nmos_lvt nfin=1 l=20n $ same as the ref gate
Ngf5 fbgb fb gf3 vdd pmos_lvt nfin=3 l=20n $ same as the ref gate
Ngf6 fbgb hold_upb gf3 vdd pmos_lvt nfin=1 l=20n $ same as the ref gate
Ngf7 gf3 hold_dn vdd vdd pmos_lvt nfin=3 l=20n $ same as the ref gate
Ngf8 gf3 hold_up vdd vdd pmos_lvt nfin=3 l=20n $ same as the ref gate
Ngf9 fbg fbgb vdd vdd pmos_lvt nfin=3 l=20n $ same as the ref gate
Ngf10 fbg fbgb vss vss nmos_lvt nfin=2 l=20n $ same as the ref gate
Cw_hold_upb hold_upb vss {cwire}
Cw_hold_dnb hold_dnb vss {cwire}
Cw_gr1 gr1 vss {cwire}
Cw_gr2 gr2 vss {cwire}
Cw_gr3 gr3 vss {cwire}
Cw_refgb refgb vss {cwire}
Cw_refg refg vss {cwire}
Cw_gf1 gf1 vss {cwire}
Cw_gf2 gf2 vss {cwire}
Cw_gf3 gf3 vss {cwire}
Cw_fbgb fbgb vss {cwire}
Cw_fbg fbg vss {cwire}

* ref flop, true single-phase with reset
Nr1 ra refg vdd vdd pmos_lvt nfin=2 l=20n $ precharge stack
Nr2 rx rst ra vdd pmos_lvt nfin=2 l=20n $ blocks precharge during reset
Nr3 rx rst vss vss nmos_lvt nfin=2 l=20n $ reset pull-down
Nr4 ry rx vdd vdd pmos_lvt nfin=2 l=20n $ restores ry after reset
Nr5 ry refg rb vss nmos_lvt nfin=2 l=20n $ evaluate on the rising edge
Nr6 rb rx vss vss nmos_lvt nfin=2 l=20n $ evaluate stack
Nr7 ry ra2 vdd vdd pmos_lvt nfin=1 l=60n $ weak keeper, gives the idle state a unique operating point
Cw_ra ra vss {cwire}
Cw_rx rx vss {cwire}
Cw_ry ry vss {cwire}
Cw_rb rb vss {cwire}

* up outputs, the pass gate matches the second inverter
Nra1 ra2 ry vdd vdd pmos_lvt nfin=4 l=20n $ isolates ry from the switch load
Nra2 ra2 ry vss vss nmos_lvt nfin=4 l=20n $ isolates ry from the switch load
Nupbp upb ra2 vdd vdd pmos_lvt nfin=4 l=20n $ drives an 8-fin switch gate
Nupbn upb ra2 vss vss nmos_lvt nfin=4 l=20n $ drives an 8-fin switch gate
Nupp up vss ra2 vdd pmos_lvt nfin=4 l=20n $ delay match for up
Nupn up vdd ra2 vss nmos_lvt nfin=4 l=20n $ delay match for up
Cw_ra2 ra2 vss {cwire}

* fb flop, same as ref
Nf1 fa fbg vdd vdd pmos_lvt nfin=2 l=20n $ precharge stack
Nf2 fx rst fa vdd pmos_lvt nfin=2 l=20n $ blocks precharge during reset
Nf3 fx rst vss vss nmos_lvt nfin=2 l=20n $ reset pull-down
Nf4 fy fx vdd vdd pmos_lvt nfin=2 l=20n $ restores fy after reset
Nf5 fy fbg fbot vss nmos_lvt nfin=2 l=20n $ evaluate on the rising edge
Nf6 fbot fx vss vss nmos_lvt nfin=2 l=20n $ evaluate stack
Nf7 fy fa2 vdd vdd pmos_lvt nfin=1 l=60n $ weak keeper, as for ry
Cw_fa fa vss {cwire}
Cw_fx fx vss {cwire}
Cw_fy fy vss {cwire}
Cw_fbot fbot vss {cwire}

* dn outputs
Nfa1 fa2 fy vdd vdd pmos_lvt nfin=6 l=20n $ isolates fy from the switch load
Nfa2 fa2 fy vss vss nmos_lvt nfin=6 l=20n $ isolates fy from the switch load
Ndnbp dnb fa2 vdd vdd pmos_lvt nfin=4 l=20n $ drives an 8-fin switch gate
Ndnbn dnb fa2 vss vss nmos_lvt nfin=4 l=20n $ drives an 8-fin switch gate
Ndnp dn vss fa2 vdd pmos_lvt nfin=8 l=20n $ delay match for dn
Ndnn dn vdd fa2 vss nmos_lvt nfin=8 l=20n $ delay match for dn
Cw_fa2 fa2 vss {cwire}

* reset when both are high, full-swing NOR of the low-true states
Nrst1 rn1 ry vdd vdd pmos_lvt nfin=2 l=20n $ 2 fins each to make up for the series stack
Nrst2 rsn fy rn1 vdd pmos_lvt nfin=2 l=20n $ 2 fins each to make up for the series stack
Nrst3 rsn ry vss vss nmos_lvt nfin=1 l=20n $ 1 fin keeps the load on ry and fy light
Nrst4 rsn fy vss vss nmos_lvt nfin=1 l=20n $ 1 fin keeps the load on ry and fy light
Cw_rn1 rn1 vss {cwire}
Cw_rsn rsn vss {cwire}

* reset delay, holds rst until the slower flop has cleared
Nrd1p rd1 rsn vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin, first stage of the reset delay
Nrd1n rd1 rsn vss vss nmos_lvt nfin=1 l=20n $ 1 fin, first stage of the reset delay
Nrd2p rst rd1 vdd vdd pmos_lvt nfin=2 l=20n $ drives the four 2-fin reset gates
Nrd2n rst rd1 vss vss nmos_lvt nfin=2 l=20n $ drives the four 2-fin reset gates
Cw_rd1 rd1 vss {cwire}
Cw_rst rst vss {cwire}
.ends
