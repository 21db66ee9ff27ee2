* Loop filter, passive second order
.subckt loop_filter vctrl vc1 vss
R1 vctrl vc1 {3.3k*rspread} $ zero near 1 MHz with C1
C1 vc1 vss {50p*cspread}  $ cut from 60 pF so the slow pole settles relock in time
C2 vctrl vss {2p*cspread}  $ ripple pole above the bandwidth
Cw1 vc1 vss {cwire}
.ends
