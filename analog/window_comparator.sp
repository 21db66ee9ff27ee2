* Window comparator, three clocked latches on vctrl
.subckt window_comparator vdd vss clk en vctrl vlo vhi vref near_low near_high above

* shared tail
Ntail tail clk vss vss nmos_lvt nfin=6 l=20n $ serves all three input pairs
Cw_tail tail vss {cwire}

* reference filters
* The DAC taps have up to a few kohm of source impedance, and without these the kickback
* of the input pair pulls vhi down by several mV just as the latch decides.
Cfilter_vlo vlo vss {200f*cspread} $ holds the tap during the decision
Cfilter_vhi vhi vss {200f*cspread} $ holds the tap during the decision
Cfilter_vref vref vss {200f*cspread} $ holds the tap during the decision

* The output pull-ups take their source from en, so a low en clears the three outputs
* and keeps them low while the sense latches go on clocking.

* near_high, vctrl above vhi
Ninput_high_set high_set_input vctrl tail vss nmos_slvt nfin=4 l=40n $ slvt conducts at 0.2 V, 2L for matching
Ninput_high_clear high_clear_input vhi tail vss nmos_slvt nfin=4 l=40n $ matches its partner
Ncross_high_set_n high_set high_clear high_set_input vss nmos_lvt nfin=2 l=20n $ fast regeneration
Ncross_high_clear_n high_clear high_set high_clear_input vss nmos_lvt nfin=2 l=20n $ matches its partner
Ncross_high_set_p high_set high_clear vdd vdd pmos_lvt nfin=2 l=20n $ restores the losing side
Ncross_high_clear_p high_clear high_set vdd vdd pmos_lvt nfin=2 l=20n $ matches its partner
Nequal_high high_set clk high_clear vdd pmos_lvt nfin=2 l=20n $ one equalizer resets both sides
Nset_high near_high high_set en vdd pmos_lvt nfin=3 l=20n $ overpowers the keeper, off during the dip
Nclear_high high_hold high_clear vdd vdd pmos_lvt nfin=3 l=20n $ as the set device
Nout_high_p near_high high_hold en vdd pmos_rvt nfin=1 l=40n $ weak keeper
Nout_high_n near_high high_hold vss vss nmos_rvt nfin=1 l=40n $ weak keeper
Nhold_high_p high_hold near_high vdd vdd pmos_rvt nfin=1 l=40n $ weak keeper
Nhold_high_n high_hold near_high vss vss nmos_rvt nfin=1 l=40n $ weak keeper
Cw_high_set high_set vss {cwire}
Cw_high_clear high_clear vss {cwire}
Cw_high_set_input high_set_input vss {cwire}
Cw_high_clear_input high_clear_input vss {cwire}
Cw_high_hold high_hold vss {cwire}

* above, vctrl above vref
Ninput_mid_set mid_set_input vctrl tail vss nmos_slvt nfin=4 l=40n $ slvt conducts at 0.2 V, 2L for matching
Ninput_mid_clear mid_clear_input vref tail vss nmos_slvt nfin=4 l=40n $ matches its partner
Ncross_mid_set_n mid_set mid_clear mid_set_input vss nmos_lvt nfin=2 l=20n $ fast regeneration
Ncross_mid_clear_n mid_clear mid_set mid_clear_input vss nmos_lvt nfin=2 l=20n $ matches its partner
Ncross_mid_set_p mid_set mid_clear vdd vdd pmos_lvt nfin=2 l=20n $ restores the losing side
Ncross_mid_clear_p mid_clear mid_set vdd vdd pmos_lvt nfin=2 l=20n $ matches its partner
Nequal_mid mid_set clk mid_clear vdd pmos_lvt nfin=2 l=20n $ one equalizer resets both sides
Nset_mid above mid_set en vdd pmos_lvt nfin=3 l=20n $ overpowers the keeper, off during the dip
Nclear_mid mid_hold mid_clear vdd vdd pmos_lvt nfin=3 l=20n $ as the set device
Nout_mid_p above mid_hold en vdd pmos_rvt nfin=1 l=40n $ weak keeper
Nout_mid_n above mid_hold vss vss nmos_rvt nfin=1 l=40n $ weak keeper
Nhold_mid_p mid_hold above vdd vdd pmos_rvt nfin=1 l=40n $ weak keeper
Nhold_mid_n mid_hold above vss vss nmos_rvt nfin=1 l=40n $ weak keeper
Cw_mid_set mid_set vss {cwire}
Cw_mid_clear mid_clear vss {cwire}
Cw_mid_set_input mid_set_input vss {cwire}
Cw_mid_clear_input mid_clear_input vss {cwire}
Cw_mid_hold mid_hold vss {cwire}

* near_low, vctrl below vlo
Ninput_low_set low_set_input vlo tail vss nmos_slvt nfin=4 l=40n $ slvt conducts at 0.2 V, 2L for matching
Ninput_low_clear low_clear_input vctrl tail vss nmos_slvt nfin=4 l=40n $ matches its partner
Ncross_low_set_n low_set low_clear low_set_input vss nmos_lvt nfin=2 l=20n $ fast regeneration
Ncross_low_clear_n low_clear low_set low_clear_input vss nmos_lvt nfin=2 l=20n $ matches its partner
Ncross_low_set_p low_set low_clear vdd vdd pmos_lvt nfin=2 l=20n $ restores the losing side
Ncross_low_clear_p low_clear low_set vdd vdd pmos_lvt nfin=2 l=20n $ matches its partner
Nequal_low low_set clk low_clear vdd pmos_lvt nfin=2 l=20n $ one equalizer resets both sides
Nset_low near_low low_set en vdd pmos_lvt nfin=3 l=20n $ overpowers the keeper, off during the dip
Nclear_low low_hold low_clear vdd vdd pmos_lvt nfin=3 l=20n $ as the set device
Nout_low_p near_low low_hold en vdd pmos_rvt nfin=1 l=40n $ weak keeper
Nout_low_n near_low low_hold vss vss nmos_rvt nfin=1 l=40n $ weak keeper
Nhold_low_p low_hold near_low vdd vdd pmos_rvt nfin=1 l=40n $ weak keeper
Nhold_low_n low_hold near_low vss vss nmos_rvt nfin=1 l=40n $ weak keeper
Cw_low_set low_set vss {cwire}
Cw_low_clear low_clear vss {cwire}
Cw_low_set_input low_set_input vss {cwire}
Cw_low_clear_input low_clear_input vss {cwire}
Cw_low_hold low_hold vss {cwire}
.ends
