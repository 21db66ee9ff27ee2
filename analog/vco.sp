* Three-stage current-starved ring oscillator with 4-bit band bank
.subckt vco vdd vss en vctrl ibias band3 band2 band1 band0 ring

* bias and control current
* Nc sinks its vctrl current from the ibias receiver, so every mirror below carries ibias plus the
* control current. The fine range is then the same fraction of the tail current in every band.
Npd ibias ibias vdd vdd pmos_lvt nfin=10 l=40n $ 2L receiver, 1 uA a fin
Nc ibias vctrl foot vss nmos_lvt nfin=1 l=120n $ long, weak, about 0.25 of ibias at the window top
Npm nbias ibias vdd vdd pmos_lvt nfin=30 l=40n $ base tail share, 3:1
Nnd nbias nbias foot vss nmos_lvt nfin=9 l=40n $ sets tail current with Nb

* band current legs
Npl0 l0 ibias vdd vdd pmos_lvt nfin=1 l=40n $ weight 1
Npl1 l1 ibias vdd vdd pmos_lvt nfin=2 l=40n $ weight 2
Npl2 l2 ibias vdd vdd pmos_lvt nfin=4 l=40n $ weight 4
Npl3 l3 ibias vdd vdd pmos_lvt nfin=10 l=40n $ weight 8, trimmed up for an even MSB step
Nsl0 l0 band0 nbias vss nmos_slvt nfin=2 l=20n $ slvt switch, source near 0.4 V
Nsl1 l1 band1 nbias vss nmos_slvt nfin=4 l=20n $ slvt switch, source near 0.4 V
Nsl2 l2 band2 nbias vss nmos_slvt nfin=8 l=20n $ slvt switch, source near 0.4 V
Nsl3 l3 band3 nbias vss nmos_slvt nfin=16 l=20n $ slvt switch, source near 0.4 V

* ring
Np1 n1 ring vdd vdd pmos_lvt nfin=16 l=40n $ 2L, strong so the rise stays short
Nn1 n1 ring t1 vss nmos_lvt nfin=10 l=80n $ 4L, part of the node load
Np2 n2 n1 vdd vdd pmos_lvt nfin=16 l=40n $ 2L, strong so the rise stays short
Nn2 n2 n1 t2 vss nmos_lvt nfin=10 l=80n $ 4L, part of the node load
Np3 ring n2 vdd vdd pmos_lvt nfin=16 l=40n $ 2L, strong so the rise stays short
Nn3 ring n2 t3 vss nmos_lvt nfin=10 l=80n $ 4L, part of the node load

* tails
Nb1 t1 nbias foot vss nmos_lvt nfin=4 l=40n $ 2L starving device
Nb2 t2 nbias foot vss nmos_lvt nfin=4 l=40n $ 2L starving device
Nb3 t3 nbias foot vss nmos_lvt nfin=4 l=40n $ 2L starving device

* band capacitors
* Each is an NMOS gate on a ring node with source and drain on its band bit. A high bit keeps the
* channel from forming, so a higher code takes load off the ring while its leg adds current.
Nk0 band0 n1 band0 vss nmos_lvt nfin=4 l=80n $ weight 1
Nk1 band1 n2 band1 vss nmos_lvt nfin=5 l=80n $ weight 2, trimmed for even steps
Nk2 band2 ring band2 vss nmos_lvt nfin=12 l=80n $ weight 4
Nk3 band3 n1 band3 vss nmos_lvt nfin=27 l=80n $ weight 8, trimmed for even steps

* enable
* With en low the footer cuts every tail and Nc, ring is held high and n1 is pulled low, so the ring
* stops in one state with no path from vdd to vss and restarts from it.
Nen foot en vss vss nmos_lvt nfin=16 l=20n $ footer, small drop
Nsa ring en vdd vdd pmos_lvt nfin=1 l=20n $ hold ring high
Nsb vss en n1 vdd pmos_lvt nfin=1 l=20n $ hold n1 low

* wire load
Cw1 ring vss {cwire}
Cw2 n1 vss {cwire}
Cw3 n2 vss {cwire}
Cw4 t1 vss {cwire}
Cw5 t2 vss {cwire}
Cw6 t3 vss {cwire}
Cw7 nbias vss {cwire}
Cw8 foot vss {cwire}
Cw9 l0 vss {cwire}
Cw10 l1 vss {cwire}
Cw11 l2 vss {cwire}
Cw12 l3 vss {cwire}
.ends
