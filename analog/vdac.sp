* Ratiometric 6-bit R-2R DAC with control-voltage preset
.subckt vdac vdd vss en code5 code4 code3 code2 code1 code0 preset_vc1 preset_vctrl vctrl vc1 vref vlo vhi

* input inverters
* They run from en, so standby pulls every gate low and parks the ladder at vdd with no path
* to vss. Neither preset may be asserted in standby, because vctrl and vc1 would follow to vdd.
Ni5_p gate5 code5 en vdd pmos_lvt nfin=4 l=20n $ drives the largest ladder driver
Ni5_n gate5 code5 vss vss nmos_lvt nfin=4 l=20n $ same as its PMOS
Ni4_p gate4 code4 en vdd pmos_lvt nfin=4 l=20n $ drives a 544-fin driver
Ni4_n gate4 code4 vss vss nmos_lvt nfin=4 l=20n $ same as its PMOS
Ni3_p gate3 code3 en vdd pmos_lvt nfin=2 l=20n $ drives a 306-fin driver
Ni3_n gate3 code3 vss vss nmos_lvt nfin=2 l=20n $ same as its PMOS
Ni2_p gate2 code2 en vdd pmos_lvt nfin=2 l=20n $ drives a 306-fin driver
Ni2_n gate2 code2 vss vss nmos_lvt nfin=2 l=20n $ same as its PMOS
Ni1_p gate1 code1 en vdd pmos_lvt nfin=2 l=20n $ drives a 306-fin driver
Ni1_n gate1 code1 vss vss nmos_lvt nfin=2 l=20n $ same as its PMOS
Ni0_p gate0 code0 en vdd pmos_lvt nfin=2 l=20n $ drives a 306-fin driver
Ni0_n gate0 code0 vss vss nmos_lvt nfin=2 l=20n $ same as its PMOS
Rdown5 gate5 vss {4meg*rspread}
Rdown4 gate4 vss {4meg*rspread}
Rdown3 gate3 vss {4meg*rspread}
Rdown2 gate2 vss {4meg*rspread}
Rdown1 gate1 vss {4meg*rspread}
Rdown0 gate0 vss {4meg*rspread}
Cw_gate5 gate5 vss {cwire}
Cw_gate4 gate4 vss {cwire}
Cw_gate3 gate3 vss {cwire}
Cw_gate2 gate2 vss {cwire}
Cw_gate1 gate1 vss {cwire}
Cw_gate0 gate0 vss {cwire}

* ladder drivers
* slvt PMOS and rvt NMOS drift alike over the corners, so the two on-resistances stay matched.
Nd5_p drive5 gate5 vdd vdd pmos_slvt nfin=432 l=20n $ 15 ohm, MSB error budget at mid code
Nd5_n drive5 gate5 vss vss nmos_rvt nfin=384 l=20n $ 15 ohm, matches the PMOS
Nd4_p drive4 gate4 vdd vdd pmos_slvt nfin=288 l=20n $ 23 ohm, small against its leg
Nd4_n drive4 gate4 vss vss nmos_rvt nfin=256 l=20n $ 23 ohm, matches the PMOS
Nd3_p drive3 gate3 vdd vdd pmos_slvt nfin=162 l=20n $ 40 ohm, small against its leg
Nd3_n drive3 gate3 vss vss nmos_rvt nfin=144 l=20n $ 40 ohm, matches the PMOS
Nd2_p drive2 gate2 vdd vdd pmos_slvt nfin=162 l=20n $ 40 ohm, small against its leg
Nd2_n drive2 gate2 vss vss nmos_rvt nfin=144 l=20n $ 40 ohm, matches the PMOS
Nd1_p drive1 gate1 vdd vdd pmos_slvt nfin=162 l=20n $ 40 ohm, small against its leg
Nd1_n drive1 gate1 vss vss nmos_rvt nfin=144 l=20n $ 40 ohm, matches the PMOS
Nd0_p drive0 gate0 vdd vdd pmos_slvt nfin=162 l=20n $ 40 ohm, small against its leg
Nd0_n drive0 gate0 vss vss nmos_rvt nfin=144 l=20n $ 40 ohm, matches the PMOS
Nterm term en vss vss nmos_rvt nfin=144 l=20n $ copy of a low driver, so the end leg tracks
Cw_drive5 drive5 vss {cwire}
Cw_drive4 drive4 vss {cwire}
Cw_drive3 drive3 vss {cwire}
Cw_drive2 drive2 vss {cwire}
Cw_drive1 drive1 vss {cwire}
Cw_drive0 drive0 vss {cwire}
Cw_term term vss {cwire}

* R-2R ladder, R = 220 ohm, each 2R leg less its driver
Rleg5 drive5 vref {424.8*rspread}
Rleg4 drive4 tap4 {417.2*rspread}
Rleg3 drive3 tap3 {399.5*rspread}
Rleg2 drive2 tap2 {399.5*rspread}
Rleg1 drive1 tap1 {399.5*rspread}
Rleg0 drive0 tap0 {399.5*rspread}
Rend tap0 term {399.5*rspread}
Rseries4 vref tap4 {220*rspread}
Rseries3 tap4 tap3 {220*rspread}
Rseries2 tap3 tap2 {220*rspread}
Rseries1 tap2 tap1 {220*rspread}
Rseries0 tap1 tap0 {220*rspread}
Cw_tap4 tap4 vss {cwire}
Cw_tap3 tap3 vss {cwire}
Cw_tap2 tap2 vss {cwire}
Cw_tap1 tap1 vss {cwire}
Cw_tap0 tap0 vss {cwire}

* window references, 20/64 and 44/64
Rstring_top vdd vhi {40k*rspread}
Rstring_mid vhi vlo {48k*rspread}
Rstring_bot vlo string_foot {39.67k*rspread}
Nstring string_foot en vss vss nmos_lvt nfin=16 l=20n $ 330 ohm, taken out of Rstring_bot
Cvhi vhi vss {0.5p*cspread}
Cvlo vlo vss {0.5p*cspread}
Cw_string_foot string_foot vss {cwire}

* preset switches
* lvt, because at the top of the window an rvt switch has about 0.2 V of gate drive, and its preset to
* code 40 took over 150 ns at ss and 0 C (blocks bench decks, schematic). Off with vref near vctrl, lvt
* leaks about as little as rvt, but with vref near vss it leaks far more, so vref must stay near vctrl
* while the loop runs.
Nset_vc1 vc1 preset_vc1 vref vss nmos_lvt nfin=800 l=20n $ sets the preset time
Nset_vctrl vctrl preset_vctrl vref vss nmos_lvt nfin=64 l=20n $ charges C2 only
.ends
