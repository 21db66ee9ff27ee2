* Current-steering charge pump with replica matching loop
.subckt charge_pump vdd vss en up upb dn dnb trim3 trim2 trim1 trim0 iref iamp vctrl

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
Nb nb nb vss vss nmos_lvt nfin=57 l=40n $ sets 12 uA at code 0
Nb0 pu nb vss vss nmos_lvt nfin=28 l=40n $ base of the trim2 step
Nb2 b2 nb vss vss nmos_lvt nfin=14 l=40n $ 42/28, a little over 1.4641 to cover the drop of pu
Nsw2 pu trim2 b2 vss nmos_lvt nfin=1 l=20n $ carries 4 uA at most
Cw_b2 b2 vss {cwire}

* up reference
Npu pu pu vdd vdd pmos_rvt nfin=5 l=40n $ quarter of the up source
Cw_pu pu vss {cwire}

* steered up source and down sink
Nup src pu vdd vdd pmos_rvt nfin=20 l=40n $ rvt for low leakage when disabled, 2L
Nupon vctrl upb src vdd pmos_lvt nfin=8 l=20n $ small drop at 50 uA
Nupoff dump up src vdd pmos_lvt nfin=8 l=20n $ same as the vctrl side
Ndnon vctrl dn snk vss nmos_lvt nfin=8 l=20n $ small drop at 50 uA
Ndnoff dump dnb snk vss nmos_lvt nfin=8 l=20n $ same as the vctrl side
Ndn snk nsink vss vss nmos_rvt nfin=20 l=40n $ rvt lifts nsink into the amplifier's output range
Cw_src src vss {cwire}
Cw_snk snk vss {cwire}

* replica branch at a quarter of the pump current
Nrp rs pu vdd vdd pmos_rvt nfin=5 l=40n $ quarter of Nup
Nrpsw x vss rs vdd pmos_lvt nfin=2 l=20n $ quarter of the up switch, always on
Nrnsw x vdd rn vss nmos_lvt nfin=2 l=20n $ quarter of the down switch, always on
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

* dump buffer, holds dump at vctrl
Nia iamp iamp vdd vdd pmos_lvt nfin=2 l=40n $ receives the 5 uA from iamp
Ndt dtail iamp vdd vdd pmos_lvt nfin=2 l=40n $ 5 uA tail
Nd1 dm vctrl dtail vdd pmos_slvt nfin=2 l=20n $ slvt for a high input common mode
Nd2 dump dump dtail vdd pmos_slvt nfin=2 l=20n $ matches Nd1
Ndm dm dm vss vss nmos_lvt nfin=2 l=40n $ mirror load
Ndo dump dm vss vss nmos_lvt nfin=2 l=40n $ mirror load
Cdump dump vss {500f*cspread} $ holds dump while a long pulse unbalances it
Cw_dump dump vss {cwire}
Cw_dtail dtail vss {cwire}
Cw_dm dm vss {cwire}

* disable
Nen1 iref en vdd vdd pmos_lvt nfin=1 l=20n $ pulls the reference off
Nen2 pu en vdd vdd pmos_lvt nfin=1 l=20n $ pulls the up source off
Nenp enb en vdd vdd pmos_lvt nfin=1 l=20n $ minimum inverter
Nenn enb en vss vss nmos_lvt nfin=1 l=20n $ minimum inverter
Nen3 nsink enb vss vss nmos_lvt nfin=1 l=20n $ pulls the down sink off
Nen4 x enb vss vss nmos_lvt nfin=1 l=20n $ holds the amplifier pair off so it cannot fight Nen3
Cw_enb enb vss {cwire}
.ends
