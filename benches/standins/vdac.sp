* Stand-in: ideal ratiometric DAC with preset switches of 300 ohm
.subckt vdac vdd vss en code5 code4 code3 code2 code1 code0 preset vctrl vc1 vref vlo vhi
Bref vref vss V = v(vdd) / 64 * ((v(code5) > 0.35) * 32 + (v(code4) > 0.35) * 16 + (v(code3) > 0.35) * 8 + (v(code2) > 0.35) * 4 + (v(code1) > 0.35) * 2 + (v(code0) > 0.35))
Blo vlo vss V = v(vdd) * 20 / 64
Bhi vhi vss V = v(vdd) * 44 / 64
Sctrl vref vctrl preset vss dac_switch
Sc1 vref vc1 preset vss dac_switch
.model dac_switch sw vt=0.35 vh=0.01 ron=300 roff=1e12
.ends
