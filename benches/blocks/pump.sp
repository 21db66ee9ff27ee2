* pfd and charge_pump block bench
.param tref=3.2n

* supplies and bias stand-ins
vdd_static vdd_s 0 {vdd}
vdd_loop vdd_l 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
iref_up iref_u 0 5u
iref_dn iref_d 0 5u
iref_loop iref_l 0 5u

* trim code, 8 unless altered
vt3 trim3 0 {vdd}
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* static up and down pumps on one swept vctrl
vctrl vctrl 0 0.35
vmeas_up vctrl vc_up 0
vmeas_dn vctrl vc_dn 0
xup vdd_s vss en vdd_s vdd_s vss vss vdd_s trim3 trim2 trim1 trim0 iref_u 0 vc_up charge_pump
xdn vdd_s vss en vdd_s vss vdd_s vdd_s vss trim3 trim2 trim1 trim0 iref_d 0 vc_dn charge_pump

* detector and pump on a held vctrl
vref_src ref_in 0 pulse({vdd} 0 1n 18p 18p {tref/2-18p} {tref})
vfb_src fb_in 0 pulse({vdd} 0 1n 18p 18p {tref/2-18p} {tref})
Nrefp ref ref_in vdd_l vdd_l pmos_lvt nfin=3 l=20n
Nrefn ref ref_in vss vss nmos_lvt nfin=3 l=20n
Nfbp fb fb_in vdd_l vdd_l pmos_lvt nfin=3 l=20n
Nfbn fb fb_in vss vss nmos_lvt nfin=3 l=20n
xpfd vdd_l vss ref fb vss vss up upb dn dnb pfd
xcp vdd_l vss vdd_l vdd_l up upb dn dnb trim3 trim2 trim1 trim0 iref_l 0 vc_loop charge_pump
vhold vc_hold 0 0.35
Rhold vc_hold vc_loop 100
Chold vc_loop 0 2p

.options method=trap rshunt=1e12

.control
let vdd_now = @vdd_static[dc]
let window_low = vdd_now*20/64
let window_high = vdd_now*44/64
let window_step = (window_high-window_low)/40

* The detector and its pump sit unpowered during the sweeps, because
* its dynamic nodes make the operating point hard to find.
alter vdd_loop dc=0
alter iref_loop dc=0

* Up and down current against vctrl at codes 0, 8 and 15
foreach code 0 8 15
  if $code = 0
    alter vt3 dc=0
  end
  if $code = 8
    alter vt3 dc=vdd_now
  end
  if $code = 15
    alter vt2 dc=vdd_now
    alter vt1 dc=vdd_now
    alter vt0 dc=vdd_now
  end
  dc vctrl $&window_low $&window_high $&window_step
  let iup = -i(vmeas_up)
  let idn = i(vmeas_dn)
  let mismatch = 200*abs(iup-idn)/(iup+idn)
  let iup_mid = 1e6*iup[20]
  let idn_mid = 1e6*idn[20]
  let worst = vecmax(mismatch)
  echo "icp_up_uA_code$code = $&iup_mid"
  echo "icp_dn_uA_code$code = $&idn_mid"
  echo "mismatch_pct_code$code = $&worst"
end

* Every code at mid window, error against 12 uA x 1.1^code
alter vctrl dc=vdd_now/2
setplot const
let code = 0
let worst_code_pct = 0
let worst_step_pct = 0
let previous = 0
while code < 16
  alter vt0 dc=vdd_now*(code - 2*floor(code/2))
  alter vt1 dc=vdd_now*(floor(code/2) - 2*floor(code/4))
  alter vt2 dc=vdd_now*(floor(code/4) - 2*floor(code/8))
  alter vt3 dc=vdd_now*floor(code/8)
  op
  let current = -i(vmeas_up)
  let code_error = 100*abs(current/(12u*1.1^code) - 1)
  if code_error > worst_code_pct
    let worst_code_pct = code_error
  end
  if code > 0
    let step_error = 100*abs(current/previous/1.1 - 1)
    if step_error > worst_step_pct
      let worst_step_pct = step_error
    end
  end
  let previous = current
  let code = code + 1
end
echo "trim_code_error_worst_pct = $&worst_code_pct"
echo "trim_step_error_worst_pct = $&worst_step_pct"

* Disabled pump, with the bias on and then off
alter ven dc=0
foreach bias 5u 0
  alter iref_up dc=$bias
  alter iref_dn dc=$bias
  dc vctrl $&window_low $&window_high $&window_step
  let leak = 1e9*vecmax(abs(i(vmeas_up)) + abs(i(vmeas_dn)))
  let supply = -1e6*i(vdd_static)[20]
  echo "disabled_leak_nA_bias$bias = $&leak"
  echo "disabled_supply_uA_bias$bias = $&supply"
end

* Swap over to the detector and pump, code 8
alter vdd_static dc=0
alter iref_up dc=0
alter iref_dn dc=0
alter vdd_loop dc=vdd_now
alter iref_loop dc=5u
alter vt3 dc=vdd_now
alter vt2 dc=0
alter vt1 dc=0
alter vt0 dc=0

* Charge per reference cycle against the delay of fb, over four cycles
* after 11 ns. A 5 ps step limit failed to converge at ff, so 2 ps is used.
foreach skew -100 -20 0 20 100
  let fb_delay = 1n + $skew*1p
  alter @vfb_src[pulse] = [ $&vdd_now 0 $&fb_delay 18p 18p 1.582n 3.2n ]
  tran 1p 24n 0 2p
  meas tran charge integ i(vhold) from=11.2n to=23.999n
  let charge_fc = 1e15*charge/4
  echo
  echo "charge_fC_skew$skew = $&charge_fc"
  if $skew = -100
    set charge_early = $&charge_fc
  end
  if $skew = 0
    set charge_zero = $&charge_fc
  end
  if $skew = 100
    set charge_late = $&charge_fc
  end
end
let icp_eff = 1e3*($charge_late - $charge_early)/200
let offset_ps = -1e3*$charge_zero/icp_eff
echo "icp_effective_uA = $&icp_eff"
echo "zero_charge_skew_ps = $&offset_ps"
.endc
.end
