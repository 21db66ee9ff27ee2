* Current-steering charge pump with replica matching loop
.subckt charge_pump vdd vss en track up upb dn dnb trim3 trim2 trim1 trim0 iref iamp vctrl

* reference diode, trim3 takes part of it away
Nref iref iref vdd vdd pmos_lvt nfin=11 l=40n $ 25/11 of the diode gives the x2.14 step
Nref3 ref3 iref vdd vdd pmos_lvt nfin=14 l=40n $ switched part of the diode
Nsw3 iref trim3 ref3 vdd pmos_lvt nfin=2 l=20n $ on while trim3 low, small drop at 3 uA
Cw_ref3 ref3 vss {cwire}

* trim0 and trim1 ladder
Na0 nb iref vdd vdd pmos_lvt nfin=27 l=40n $ base of the 27/30/33/36 ladder
Na1 a1 iref vdd vdd pmos_lvt nfin=3 l=40n $ +11%
Nsw0 a1 trim0 nb vss nmos_lvt nfin=1 l=20n $ carries 0.7 uA at most
Na2 a2 iref vdd vdd pmos_lvt nfin=6 l=40n $ +22%
Nsw1 a2 trim1 nb vss nmos_lvt nfin=1 l=20n $ carries 1.4 uA at most
Cw_a1 a1 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_nb nb vss {cwire}

* trim2 step
Nb nb nb vss vss nmos_lvt nfin=59 l=40n $ sets 12 uA at code 0
Nb0 pu nb vss vss nmos_lvt nfin=28 l=40n $ base of the trim2 step
Nb2 b2 nb vss vss nmos_lvt nfin=14 l=40n $ 42/28, a little over 1.4641 to cover the drop of pu
Nsw2 pu trim2 b2 vss nmos_lvt nfin=1 l=20n $ carries 4 uA at most
Cw_b2 b2 vss {cwire}

* up reference
Npu pu pu vdd vdd pmos_rvt nfin=10 l=40n $ quarter of the up source
Cw_pu pu vss {cwire}

* steered up source and down sink
Nup src pu vdd vdd pmos_rvt nfin=40 l=40n $ rvt for low leakage when disabled, 2L, wide for headroom at ss
Nupon vctrl upb src vdd pmos_lvt nfin=12 l=20n $ small drop at 50 uA
Nupoff dump up src vdd pmos_lvt nfin=12 l=20n $ same as the vctrl side
Ndnon vctrl dn snk vss nmos_lvt nfin=12 l=20n $ small drop at 50 uA
Ndnoff dump dnb snk vss nmos_lvt nfin=12 l=20n $ same as the vctrl side
Ndn snk nsink vss vss nmos_rvt nfin=20 l=40n $ rvt lifts nsink into the amplifier's output range
Cw_src src vss {cwire}
Cw_snk snk vss {cwire}

* replica branch at a quarter of the pump current
Nrp rs pu vdd vdd pmos_rvt nfin=10 l=40n $ quarter of Nup
Nrpsw x vss rs vdd pmos_lvt nfin=3 l=20n $ quarter of the up switch, always on
Nrnsw x vdd rn vss nmos_lvt nfin=3 l=20n $ quarter of the down switch, always on
Nrn rn nsink vss vss nmos_rvt nfin=5 l=40n $ quarter of Ndn
Cw_rs rs vss {cwire}
Cw_rn rn vss {cwire}
Cw_x x vss {cwire}

* matching amplifier, drives nsink until x sits at vctrl
Nmt mtail nb vss vss nmos_lvt nfin=8 l=40n $ 1 to 2 uA tail, follows the trim
Nm1 mm x mtail vss nmos_slvt nfin=2 l=20n $ slvt for a low input common mode
Nm2 nsink vctrl mtail vss nmos_slvt nfin=2 l=20n $ matches Nm1
Nmm mm mm vdd vdd pmos_lvt nfin=2 l=40n $ mirror load
Nmo nsink mm vdd vdd pmos_lvt nfin=2 l=40n $ mirror load
Cc x nsink {100f*cspread} $ Miller compensation of the matching loop
Cw_mtail mtail vss {cwire}
Cw_mm mm vss {cwire}
Cw_nsink nsink vss {cwire}

* dump buffer, holds dump at vctrl while either side is steered
* Its tail follows the trim ladder, so iamp is left unconnected.
Nqt qtail nb vss vss nmos_lvt nfin=57 l=40n $ about the ladder current, so the loop speeds up with the trim
Nq1 qd dump qtail vss nmos_slvt nfin=8 l=20n $ slvt for the low end of the window
Nq2 qo vctrl qtail vss nmos_slvt nfin=8 l=20n $ matches Nq1
Nqd qd qd vdd vdd pmos_lvt nfin=8 l=40n $ mirror load
Nqo qo qd vdd vdd pmos_lvt nfin=8 l=40n $ mirror load
Nqs dump qo vdd vdd pmos_lvt nfin=40 l=20n $ 1.5 Icp idle, 2.5 Icp in an up pulse, saturated at 44/64 VDD at ss
Nqk dump nsink vss vss nmos_rvt nfin=30 l=40n $ sinks 1.5 Icp, a copy of the down sink
Cdump dump vctrl {4p*cspread} $ dominant pole of the buffer loop, bootstrapped so that dump follows vctrl ripple
Cw_dump dump vss {cwire}
Cw_qtail qtail vss {cwire}
Cw_qd qd vss {cwire}
Cw_qo qo vss {cwire}

* disable
Nen1 iref en vdd vdd pmos_lvt nfin=1 l=20n $ pulls the reference off
Nen2 pu en vdd vdd pmos_lvt nfin=1 l=20n $ pulls the up source off
Nenp enb en vdd vdd pmos_lvt nfin=1 l=20n $ minimum inverter
Nenn enb en vss vss nmos_lvt nfin=1 l=20n $ minimum inverter
Nen3 nsink enb vss vss nmos_lvt nfin=1 l=20n $ pulls the down sink off
Nen4 x enb vss vss nmos_lvt nfin=1 l=20n $ holds the amplifier pair off so it cannot fight Nen3
Nen5 qo en vdd vdd pmos_lvt nfin=1 l=20n $ holds the dump source off
Nen6 dump enb vctrl vss nmos_lvt nfin=1 l=20n $ keeps dump at vctrl while disabled
Nen7 dump en vctrl vdd pmos_lvt nfin=1 l=20n $ keeps dump at vctrl while disabled
Cw_enb enb vss {cwire}
.ends
