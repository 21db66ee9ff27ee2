* vdac block bench
.param preset_fall=5n

vsupply vdd 0 {vdd}
vss vss 0 0
ven en_in 0 0
Nen_p en en_in vdd vdd pmos_lvt nfin=3 l=20n
Nen_n en en_in vss vss nmos_lvt nfin=3 l=20n

* code 32 for the preset run, changed for the static sweep
vcode5 c5_in 0 {vdd}
vcode4 c4_in 0 0
vcode3 c3_in 0 0
vcode2 c2_in 0 0
vcode1 c1_in 0 0
vcode0 c0_in 0 0
Rc5 c5_in code5 1k
Rc4 c4_in code4 1k
Rc3 c3_in code3 1k
Rc2 c2_in code2 1k
Rc1 c1_in code1 1k
Rc0 c0_in code0 1k

* preset through a kit-sized inverter
vpre pre_in 0 pwl(0 {vdd} {preset_fall} {vdd} {preset_fall+20p} 0)
Npre_p preset pre_in vdd vdd pmos_lvt nfin=3 l=20n
Npre_n preset pre_in vss vss nmos_lvt nfin=3 l=20n

* references loaded by the clocked window comparator
vclk clk_in 0 pulse({vdd} 0 1n 18p 18p 1.582n 3.2n)
Nclk_p clk clk_in vdd vdd pmos_rvt nfin=3 l=20n
Nclk_n clk clk_in vss vss nmos_rvt nfin=3 l=20n
xcmp vdd vss clk en vctrl vlo vhi vref near_low near_high above window_comparator
vm_dac vdd vdd_dac 0
xdac vdd_dac vss en code5 code4 code3 code2 code1 code0 preset preset vctrl vc1 vref vlo vhi vdac
xfilter vctrl vc1 vss loop_filter

* leakage copy, both capacitor nodes held by one source
vhold hold 0 0.35
xleak vdd vss en code5 code4 code3 code2 code1 code0 vss vss hold hold ref_leak lo_leak hi_leak vdac

.ic v(vctrl)=0 v(vc1)=0
.options method=trap
.tran 1p 150n 0 5p
.control
run
let lsb_half = @vsupply[dc]/128
let target = @vsupply[dc]*32/64
meas tran t_vc1 when v(vc1)=target-lsb_half rise=1
meas tran t_vctrl when v(vctrl)=target-lsb_half rise=1
meas tran vc1_end find v(vc1) at=150n
meas tran vctrl_end find v(vctrl) at=150n
let preset_ns = max(t_vc1, t_vctrl)*1e9 - 5
let vc1_err_mv = (vc1_end-target)*1e3
let vctrl_err_mv = (vctrl_end-target)*1e3
let t_end = time[length(time)-1]*1e9
meas tran vlo_clocked avg v(vlo) from=100n to=150n
meas tran vhi_clocked avg v(vhi) from=100n to=150n
let vlo_clocked_err_mv = (vlo_clocked-@vsupply[dc]*20/64)*1e3
let vhi_clocked_err_mv = (vhi_clocked-@vsupply[dc]*44/64)*1e3
print preset_ns vc1_err_mv vctrl_err_mv t_end
print vlo_clocked_err_mv vhi_clocked_err_mv

* static codes
op
let vdd_now = v(vdd)
set vdd_text = "$&vdd_now"
let vlo_err_mv = (v(vlo)-vdd_now*20/64)*1e3
let vhi_err_mv = (v(vhi)-vdd_now*44/64)*1e3
let ref_err_mv_32 = (v(vref)-vdd_now*32/64)*1e3
let dac_active_uw = i(vm_dac)*vdd_now*1e6
print vlo_err_mv vhi_err_mv ref_err_mv_32 dac_active_uw

alter vcode5 dc=0
op
let ref_err_mv_0 = v(vref)*1e3
print ref_err_mv_0

alter vcode4 dc=$vdd_text
alter vcode2 dc=$vdd_text
op
let ref_err_mv_20 = (v(vref)-v(vdd)*20/64)*1e3
print ref_err_mv_20

alter vcode5 dc=$vdd_text
alter vcode4 dc=0
alter vcode3 dc=$vdd_text
op
let ref_err_mv_44 = (v(vref)-v(vdd)*44/64)*1e3
print ref_err_mv_44

alter vcode4 dc=$vdd_text
alter vcode1 dc=$vdd_text
alter vcode0 dc=$vdd_text
op
let ref_err_mv_63 = (v(vref)-v(vdd)*63/64)*1e3
print ref_err_mv_63

* switch leakage over the window at code 32
alter vcode4 dc=0
alter vcode3 dc=0
alter vcode2 dc=0
alter vcode1 dc=0
alter vcode0 dc=0
dc vhold 0.219 0.481 0.0131
let leak = abs(i(vhold))*1e9
let leak_max_na = vecmax(leak)
print leak_max_na

* code 0, where the switches lose their negative gate drive
alter vcode5 dc=0
dc vhold 0.219 0.481 0.0131
let leak = abs(i(vhold))*1e9
let leak_max_na_code0 = vecmax(leak)
print leak_max_na_code0

* standby
alter ven dc=$vdd_text
op
let dac_standby_nw = i(vm_dac)*v(vdd)*1e9
print dac_standby_nw
.endc
.end
