* Extension bits of the divider word, latched once a cycle while clk and mod are both high
.subckt div_extend vdd vss clk mod p4 p3 run2 run3

* write window, the end of every cycle
Nw1 enb mod wm vss nmos_lvt nfin=2 l=20n  $ NAND, series pair
Nw2 wm clk vss vss nmos_lvt nfin=2 l=20n  $ NAND, series pair
Nw3 enb mod vdd vdd pmos_lvt nfin=1 l=20n  $ NAND
Nw4 enb clk vdd vdd pmos_lvt nfin=1 l=20n  $ NAND
Nw5 en enb vss vss nmos_lvt nfin=2 l=20n  $ drives four gates
Nw6 en enb vdd vdd pmos_lvt nfin=2 l=20n  $ drives four gates

* none = not(p3 or p4)
Nd1 none p3 vss vss nmos_rvt nfin=1 l=20n  $ static input
Nd2 none p4 vss vss nmos_rvt nfin=1 l=20n  $ static input
Nd3 nm p3 vdd vdd pmos_rvt nfin=2 l=20n  $ series pair, static
Nd4 none p4 nm vdd pmos_rvt nfin=2 l=20n  $ series pair, static

* run2 = p3 or p4, transmission-gate latch so that the word can move while it is closed
Na1 a en none vss nmos_lvt nfin=1 l=20n  $ input gate
Na2 a enb none vdd pmos_lvt nfin=1 l=20n  $ input gate
Na3 run2 a vss vss nmos_lvt nfin=2 l=20n  $ drives about ten fins of gate
Na4 run2 a vdd vdd pmos_lvt nfin=2 l=20n  $ drives about ten fins of gate
Na5 af run2 vss vss nmos_lvt nfin=1 l=20n  $ feedback
Na6 af run2 vdd vdd pmos_lvt nfin=1 l=20n  $ feedback
Na7 a enb af vss nmos_lvt nfin=1 l=20n  $ feedback gate
Na8 a en af vdd pmos_lvt nfin=1 l=20n  $ feedback gate

* run3 = p4
Nb1 b en p4 vss nmos_lvt nfin=1 l=20n  $ input gate
Nb2 b enb p4 vdd pmos_lvt nfin=1 l=20n  $ input gate
Nb3 bb b vss vss nmos_lvt nfin=1 l=20n  $ light, feeds the output and the feedback
Nb4 bb b vdd vdd pmos_lvt nfin=1 l=20n  $ light, feeds the output and the feedback
Nb5 run3 bb vss vss nmos_lvt nfin=2 l=20n  $ drives about ten fins of gate
Nb6 run3 bb vdd vdd pmos_lvt nfin=2 l=20n  $ drives about ten fins of gate
Nb7 b enb run3 vss nmos_lvt nfin=1 l=20n  $ feedback gate
Nb8 b en run3 vdd pmos_lvt nfin=1 l=20n  $ feedback gate

Cw_enb enb vss {cwire}
Cw_wm wm vss {cwire}
Cw_en en vss {cwire}
Cw_none none vss {cwire}
Cw_nm nm vss {cwire}
Cw_a a vss {cwire}
Cw_af af vss {cwire}
Cw_b b vss {cwire}
Cw_bb bb vss {cwire}
.ends
