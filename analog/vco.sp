* Three-stage current-starved ring oscillator with a linear control path and a 4-bit band bank
.subckt vco vdd vss en vctrl ibias band3 band2 band1 band0 ring

* The ring's reference current is mostly the sum of two copies, one of vctrl across Rc and one of vdd/2 across Rf,
* both resistors of one kind, so the fine range is a ratio of resistors and supplies and the gain is linear in
* vctrl. Every band leg mirrors that sum, so the fine range is the same fraction in every band.
* The whole block is sized for its noise: the ring's tails and the control path run at eight times the current
* that the frequency alone needs, which takes the jitter estimate at ss from 35.6 to 12.9 ps.

* amplifier bias
Nrx ibias ibias vdd vdd pmos_lvt nfin=8 l=40n $ receiver for the 10 uA of ibias_vco
Nrx_t tdiode ibias vdd vdd pmos_lvt nfin=64 l=40n $ 8:1 into the tail diode, 80 uA
Ntd tdiode tdiode vss vss nmos_lvt nfin=64 l=40n $ tail diode, 1.25 uA a fin
Nkb1 vcas vcas vdd vdd pmos_slvt nfin=8 l=40n $ denser than the cascodes, so cc sits 0.07 to 0.17 V below vdd
Nkb2 vcas tdiode vss vss nmos_lvt nfin=8 l=40n $ 10 uA into the cascode bias

* vdd/2 for the fixed current, always on so that a wake does not wait for Cb
Rb_top vdd vb {12.5k*rspread}
Rb_bot vb vss {12.5k*rspread}
Cb vb vss {8p*cspread}

* control amplifier: holds the tap xt at vctrl
* The tap sits 11% of the way from x to vdd, so x runs below vctrl and the cascode keeps about 30 mV more at
* the top of the window. The current through Nm2c is then x/Rc less (vdd - x)/(Rtap_a + Rtap_b), still linear.
Ntc tc tdiode vss vss nmos_lvt nfin=64 l=40n $ 80 uA tail
Nic1 oc vctrl tc vss nmos_slvt nfin=320 l=20n $ slvt and wide, so the tail keeps 67 mV at 20/64 VDD, ss, 0 C
Nic2 mc xt tc vss nmos_slvt nfin=320 l=20n $ matches Nic1
Nlc1 oc mc vdd vdd pmos_slvt nfin=80 l=40n $ mirror load, 0.5 uA a fin
Nlc2 mc mc vdd vdd pmos_slvt nfin=80 l=40n $ matches Nlc1
Coc oc vdd {4p*cspread}
Nm2c cc oc vdd vdd pmos_lvt nfin=512 l=40n $ lvt keeps oc 0.15 V below vdd at 110 C and 0.09 V above tc at 0 C
Ncas x vcas cc vdd pmos_slvt nfin=768 l=40n $ cascode, so Nm2c and Nm3c see the same drain voltage
Nm3c cc2 oc vdd vdd pmos_lvt nfin=256 l=40n $ half of Nm2c into the reference diode
Ncas2 nref vcas cc2 vdd pmos_slvt nfin=384 l=40n $ half of Ncas
Rc x vss {2.5k*rspread}
Rtap_a x xt {5.5k*rspread}
Rtap_b xt vdd {44.5k*rspread}

* fixed amplifier: holds xf at vdd/2
Ntf tf tdiode vss vss nmos_lvt nfin=64 l=40n $ 80 uA tail
Nif1 of vb tf vss nmos_slvt nfin=320 l=20n $ same pair as the control amplifier
Nif2 mf xf tf vss nmos_slvt nfin=320 l=20n $ matches Nif1
Nlf1 of mf vdd vdd pmos_slvt nfin=80 l=40n $ mirror load
Nlf2 mf mf vdd vdd pmos_slvt nfin=80 l=40n $ matches Nlf1
Cof of vdd {4p*cspread}
Nm2f xf of vdd vdd pmos_slvt nfin=512 l=40n $ 0.49 mA at tt
Nm3f nref of vdd vdd pmos_slvt nfin=256 l=40n $ half of Nm2f into the reference diode
Rf xf vss {712.5*rspread}

* a quarter of ibias, which rises with temperature, takes out part of the ring's own slowing when hot
Nptat nref ibias vdd vdd pmos_lvt nfin=8 l=40n $ 10 uA at tt, 3% of the reference; more adds the bias block's noise

* reference diode and band legs
* Each leg adds the whole reference current in proportion, so a band step is a current ratio, and the band
* capacitors below even out the steps at the top of the bank.
Nref nref nref vss vss nmos_lvt nfin=208 l=40n $ reference diode
Nleg pb nref vss vss nmos_lvt nfin=240 l=40n $ base leg, always on
Nleg0 leg0 nref vss vss nmos_lvt nfin=8 l=40n $ weight 1
Nleg1 leg1 nref vss vss nmos_lvt nfin=16 l=40n $ weight 2
Nleg2 leg2 nref vss vss nmos_lvt nfin=32 l=40n $ weight 4
Nleg3 leg3 nref vss vss nmos_lvt nfin=64 l=40n $ weight 8
Nsw0 pb band0 leg0 vss nmos_slvt nfin=16 l=20n $ switch, source near pb (0.26 to 0.36 V)
Nsw1 pb band1 leg1 vss nmos_slvt nfin=16 l=20n $ switch
Nsw2 pb band2 leg2 vss nmos_slvt nfin=32 l=20n $ switch
Nsw3 pb band3 leg3 vss nmos_slvt nfin=64 l=20n $ switch

* tail bias
Npd pb pb vdd vdd pmos_lvt nfin=136 l=40n $ sets the pull-up tails
Npc nb pb vdd vdd pmos_lvt nfin=136 l=40n $ 1:1 into the pull-down diode
Nnd nb nb vss vss nmos_lvt nfin=136 l=40n $ sets the pull-down tails

* ring
* Both edges are starved, so the frequency follows the tail current closely (its exponent stays near 1). slvt
* switches at minimum length keep the switch resistance small against the starved slope, which the gain's
* linearity needs more than the lower flicker noise of longer switches.
Np1 n1 ring hp1 vdd pmos_slvt nfin=64 l=20n $ switch
Nn1 n1 ring hn1 vss nmos_slvt nfin=48 l=20n $ switch
Np2 n2 n1 hp2 vdd pmos_slvt nfin=64 l=20n $ switch
Nn2 n2 n1 hn2 vss nmos_slvt nfin=48 l=20n $ switch
Np3 ring n2 hp3 vdd pmos_slvt nfin=64 l=20n $ switch
Nn3 ring n2 hn3 vss nmos_slvt nfin=48 l=20n $ switch
Ntp1 hp1 pb vdd vdd pmos_lvt nfin=32 l=40n $ 2L tail, 4/17 of the bias
Ntp2 hp2 pb vdd vdd pmos_lvt nfin=32 l=40n $ 2L tail
Ntp3 hp3 pb vdd vdd pmos_lvt nfin=32 l=40n $ 2L tail
Ntn1 hn1 nb vss vss nmos_lvt nfin=32 l=40n $ 2L tail, 4/17 of the bias
Ntn2 hn2 nb vss vss nmos_lvt nfin=32 l=40n $ 2L tail
Ntn3 hn3 nb vss vss nmos_lvt nfin=32 l=40n $ 2L tail

* band capacitors
* An NMOS gate on a ring node with source and drain on its band bit. A high bit keeps the channel from forming,
* so a higher code takes load off the ring while its leg adds current.
Nk0 band0 n1 band0 vss nmos_lvt nfin=8 l=40n $ weight 1
Nk1 band1 n2 band1 vss nmos_lvt nfin=16 l=40n $ weight 2
Nk2 band2 ring band2 vss nmos_lvt nfin=32 l=40n $ weight 4
Nk3a band3 n1 band3 vss nmos_lvt nfin=24 l=40n $ weight 8, spread over the three nodes
Nk3b band3 n2 band3 vss nmos_lvt nfin=24 l=40n $ weight 8
Nk3c band3 ring band3 vss nmos_lvt nfin=16 l=40n $ weight 8

* enable
* With en low the reference diode is pulled down, which turns off every tail, and the ring is held in one state
* from which it restarts. The control path stays on, so a wake does not wait for it.
Nen_p en_b en vdd vdd pmos_lvt nfin=8 l=20n $ drives Noff and Nhold_n1
Nen_n en_b en vss vss nmos_lvt nfin=8 l=20n $ drives Noff and Nhold_n1
Noff nref en_b vss vss nmos_lvt nfin=64 l=20n $ sinks the 0.33 mA of the reference copies
Nhold_ring ring en vdd vdd pmos_lvt nfin=8 l=20n $ holds ring high
Nhold_n1 n1 en_b vss vss nmos_lvt nfin=8 l=20n $ holds n1 low
Nhold_n2 n2 en vdd vdd pmos_lvt nfin=8 l=20n $ holds n2 high

* wire load
Cw_ring ring vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_hp1 hp1 vss {cwire}
Cw_hp2 hp2 vss {cwire}
Cw_hp3 hp3 vss {cwire}
Cw_hn1 hn1 vss {cwire}
Cw_hn2 hn2 vss {cwire}
Cw_hn3 hn3 vss {cwire}
Cw_nb nb vss {cwire}
Cw_pb pb vss {cwire}
Cw_nref nref vss {cwire}
Cw_leg0 leg0 vss {cwire}
Cw_leg1 leg1 vss {cwire}
Cw_leg2 leg2 vss {cwire}
Cw_leg3 leg3 vss {cwire}
Cw_tdiode tdiode vss {cwire}
Cw_vcas vcas vss {cwire}
Cw_vb vb vss {cwire}
Cw_tc tc vss {cwire}
Cw_mc mc vss {cwire}
Cw_oc oc vss {cwire}
Cw_cc cc vss {cwire}
Cw_cc2 cc2 vss {cwire}
Cw_x x vss {cwire}
Cw_xt xt vss {cwire}
Cw_tf tf vss {cwire}
Cw_mf mf vss {cwire}
Cw_of of vss {cwire}
Cw_xf xf vss {cwire}
Cw_en_b en_b vss {cwire}
.ends
