* Static 2/3 cell that can be held out of the chain
.subckt div_cell_run vdd vss clk p ext run modin modout out

* clock, extension and run phases
Nc1 clkb clk vss vss nmos_lvt nfin=2 l=20n  $ drives two feet
Nc2 clkb clk vdd vdd pmos_lvt nfin=2 l=20n  $ drives two feet
Ne1 extb ext vss vss nmos_rvt nfin=1 l=20n  $ static input
Ne2 extb ext vdd vdd pmos_rvt nfin=1 l=20n  $ static input
Nr1 runb run vss vss nmos_rvt nfin=1 l=20n  $ changes once a cycle at most
Nr2 runb run vdd vdd pmos_rvt nfin=1 l=20n  $ changes once a cycle at most
Np1 pb p vss vss nmos_rvt nfin=1 l=20n  $ static input
Np2 pb p vdd vdd pmos_rvt nfin=1 l=20n  $ static input

* L1, open while clk is high: x = not(q or s or not run)
Na1 x xb vss vss nmos_lvt nfin=1 l=20n  $ keeper
Na2 x xb vdd vdd pmos_lvt nfin=1 l=40n  $ weak so the write wins
Na3 xb x vss vss nmos_lvt nfin=1 l=20n  $ keeper
Na4 xb x vdd vdd pmos_lvt nfin=1 l=40n  $ weak so the write wins
Na5 fa clk vss vss nmos_lvt nfin=4 l=20n  $ write foot, carries the stack of four
Na6 x q fa vss nmos_lvt nfin=2 l=20n  $ write
Na7 x s fa vss nmos_lvt nfin=2 l=20n  $ write
Na10 x runb fa vss nmos_lvt nfin=1 l=20n  $ hold, no timing on it
Na8 xb out xm vss nmos_lvt nfin=4 l=20n  $ stack of four
Na9 xm sb xr vss nmos_lvt nfin=4 l=20n  $ stack of four
Na11 xr run fa vss nmos_lvt nfin=4 l=20n  $ stack of four

* L2, open while clk is low: q = x
Nb1 q out vss vss nmos_lvt nfin=1 l=20n  $ keeper
Nb2 q out vdd vdd pmos_lvt nfin=1 l=40n  $ weak so the write wins
Nb3 out q vss vss nmos_lvt nfin=1 l=20n  $ keeper
Nb4 out q vdd vdd pmos_lvt nfin=1 l=40n  $ weak so the write wins
Nb5 fb clkb vss vss nmos_lvt nfin=3 l=20n  $ write foot
Nb6 out x fb vss nmos_lvt nfin=2 l=20n  $ write
Nb7 q xb fb vss nmos_lvt nfin=2 l=20n  $ write

* L3, open while clk is high: m = q and (modin or not ext)
Ng1 modout mb vss vss nmos_lvt nfin=1 l=20n  $ keeper
Ng2 modout mb vdd vdd pmos_lvt nfin=1 l=40n  $ weak so the write wins
Ng3 mb modout vss vss nmos_lvt nfin=1 l=20n  $ keeper
Ng4 mb modout vdd vdd pmos_lvt nfin=1 l=40n  $ weak so the write wins
Ng5 fg clk vss vss nmos_lvt nfin=3 l=20n  $ write foot
Ng6 modout out fg vss nmos_lvt nfin=2 l=20n  $ clear, every cycle has q low
Ng7 gm q fg vss nmos_lvt nfin=3 l=20n  $ stack of three
Ng8 mb modin gm vss nmos_lvt nfin=3 l=20n  $ stack of three
Ng9 mb extb gm vss nmos_lvt nfin=3 l=20n  $ stack of three

* L4, open while clk is low and run is high: s = m and p
* While the cell is held, s follows p without a clock, so the first cycle after the release swallows if p asks.
Nk1 s sb vss vss nmos_lvt nfin=1 l=20n  $ keeper
Nk2 s sb vdd vdd pmos_lvt nfin=1 l=40n  $ weak so the write wins
Nk3 sb s vss vss nmos_lvt nfin=1 l=20n  $ keeper
Nk4 sb s vdd vdd pmos_lvt nfin=1 l=40n  $ weak so the write wins
Nk5 fk clkb kr vss nmos_lvt nfin=4 l=20n  $ write foot, stack of two
Nk13 kr run vss vss nmos_lvt nfin=4 l=20n  $ write foot, stack of two
Nk6 s mb fk vss nmos_lvt nfin=2 l=20n  $ clear, every cycle has m low
Nk7 sk modout fk vss nmos_lvt nfin=3 l=20n  $ stack of four
Nk8 sb p sk vss nmos_lvt nfin=3 l=20n  $ stack of four
Nk9 sb p kp vss nmos_lvt nfin=1 l=20n  $ follows p while held, no timing on it
Nk10 kp runb vss vss nmos_lvt nfin=1 l=20n  $ follows p while held, no timing on it
Nk11 s pb kn vss nmos_lvt nfin=1 l=20n  $ follows p while held, no timing on it
Nk12 kn runb vss vss nmos_lvt nfin=1 l=20n  $ follows p while held, no timing on it

Cw_clkb clkb vss {cwire}
Cw_extb extb vss {cwire}
Cw_runb runb vss {cwire}
Cw_pb pb vss {cwire}
Cw_x x vss {cwire}
Cw_xb xb vss {cwire}
Cw_xm xm vss {cwire}
Cw_xr xr vss {cwire}
Cw_fa fa vss {cwire}
Cw_q q vss {cwire}
Cw_fb fb vss {cwire}
Cw_mb mb vss {cwire}
Cw_fg fg vss {cwire}
Cw_gm gm vss {cwire}
Cw_s s vss {cwire}
Cw_sb sb vss {cwire}
Cw_fk fk vss {cwire}
Cw_kr kr vss {cwire}
Cw_sk sk vss {cwire}
Cw_kp kp vss {cwire}
Cw_kn kn vss {cwire}
.ends
