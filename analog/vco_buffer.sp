* Oscillator output buffer
.subckt vco_buffer vdd vss in out div
Np1 x1 in vdd vdd pmos_lvt nfin=2 l=20n $ small load on the ring
Nn1 x1 in vss vss nmos_lvt nfin=2 l=20n $ small load on the ring
Np2 x2 x1 vdd vdd pmos_lvt nfin=5 l=20n $ fan-out about 3
Nn2 x2 x1 vss vss nmos_lvt nfin=5 l=20n $ fan-out about 3
Np3 out x2 vdd vdd pmos_lvt nfin=12 l=20n $ 20 fF pin load
Nn3 out x2 vss vss nmos_lvt nfin=12 l=20n $ 20 fF pin load
Np4 div x2 vdd vdd pmos_lvt nfin=6 l=20n $ divider and retimer clocks
Nn4 div x2 vss vss nmos_lvt nfin=6 l=20n $ divider and retimer clocks
Cw1 x1 vss {cwire}
Cw2 x2 vss {cwire}
.ends
