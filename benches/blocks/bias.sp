* bias block bench

* supply ramp from 20 to 30 ns with en high, standby from 0.6 us, wake at 1.5 us
vsupply vdd 0 pwl(0 0 20n 0 30n {vdd})
vss vss 0 0
ven en_in 0 pwl(0 0 0.6u 0 0.60002u {vdd} 1.5u {vdd} 1.50002u 0)
Nen_p en en_in vdd vdd pmos_rvt nfin=3 l=20n
Nen_n en en_in vss vss nmos_rvt nfin=3 l=20n
Cw_en en vss {cwire}

* pump reference diode with trim3 low, and the trim ladder on its gate
vm_pump vdd pump_s 0
Npump_ref iref_pump iref_pump pump_s pump_s pmos_lvt nfin=25 l=40n
Npump_ladder ladder iref_pump vdd vdd pmos_lvt nfin=36 l=40n
Npump_sink ladder ladder vss vss nmos_lvt nfin=59 l=40n
Cw_ladder ladder vss {cwire}

* oscillator's receiver and the copies on its gate
vm_vco vdd vco_s 0
Nvco_rx ibias_vco ibias_vco vco_s vco_s pmos_lvt nfin=8 l=40n
Nvco_copy tail ibias_vco vdd vdd pmos_lvt nfin=10 l=40n
Nvco_tail tail tail vss vss nmos_lvt nfin=10 l=40n
Cw_tail tail vss {cwire}

* wire loads from pll_core
* ibias_amp only reaches the pump's iamp pin, which nothing inside the pump uses, so it has no other load.
Cw_iref iref_pump vss {cwire}
Cw_ivco ibias_vco vss {cwire}
Cw_iamp ibias_amp vss {cwire}

vm_bias vdd bias_s 0
xbias bias_s vss en iref_pump ibias_vco ibias_amp bias

.tran 0.1n 2u 0 0.2n uic
.control
run
let t_end = time[length(time)-1]*1e9
print t_end
linearize i(vm_pump) i(vm_vco) i(vm_bias)
let i_pump = i(vm_pump)
let i_vco = i(vm_vco)
let i_bias = i(vm_bias)

* currents before standby, and again after the wake
meas tran pump_first avg i_pump from=0.5u to=0.6u
meas tran vco_first avg i_vco from=0.5u to=0.6u
meas tran pump_final avg i_pump from=1.9u to=2u
meas tran vco_final avg i_vco from=1.9u to=2u
meas tran i_active avg i_bias from=1.9u to=2u
let pump_ua = pump_final*1e6
let vco_ua = vco_final*1e6
let bias_own_ua = i_active*1e6
let pump_repeat_pct = 100*(pump_first/pump_final-1)
let vco_repeat_pct = 100*(vco_first/vco_final-1)

* standby
meas tran i_standby avg i_bias from=1.4u to=1.5u
meas tran off_pump max i_pump from=0.7u to=1.5u
meas tran off_vco max i_vco from=0.7u to=1.5u
let standby_ua = i_standby*1e6
let off_pump_na = off_pump*1e9
let off_vco_na = off_vco*1e9

* running mean over 2 ns
* Trap makes a meter current on a capacitive node alternate from one point to the next, by up to 2% at ss and
* 0 C, so the ready times are read from the mean. Its time is the end of each 2 ns span.
let span = length(time) - 20
let pump_mean = i_pump[0, span-1]*0
let vco_mean = pump_mean
let k = 0
while k < 20
  let pump_mean = pump_mean + i_pump[k, k+span-1]
  let vco_mean = vco_mean + i_vco[k, k+span-1]
  let k = k + 1
end
let pump_mean = pump_mean/20
let vco_mean = vco_mean/20
let mean_time = time[19, span+18]

* power-up, from the end of the ramp until each output stays within 2% of its current before standby
* A figure of 570 ns means that the output had not settled when standby began.
let after_ramp = (mean_time gt 30n) and (mean_time lt 0.6u)
let pump_out = after_ramp and (abs(pump_mean/pump_first-1) gt 0.02)
let vco_out = after_ramp and (abs(vco_mean/vco_first-1) gt 0.02)
let power_up_pump_ns = max((vecmax(mean_time*pump_out)-30n)*1e9, 0)
let power_up_vco_ns = max((vecmax(mean_time*vco_out)-30n)*1e9, 0)
let power_up_ns = max(power_up_pump_ns, power_up_vco_ns)

* wake, from the rise of en until each output stays within 2% of its final current
let after_wake = mean_time gt 1.5u
let pump_late = after_wake and (abs(pump_mean/pump_final-1) gt 0.02)
let vco_late = after_wake and (abs(vco_mean/vco_final-1) gt 0.02)
let wake_pump_ns = max((vecmax(mean_time*pump_late)-1.5u)*1e9, 0)
let wake_vco_ns = max((vecmax(mean_time*vco_late)-1.5u)*1e9, 0)
let wake_ns = max(wake_pump_ns, wake_vco_ns)

print pump_ua vco_ua bias_own_ua pump_repeat_pct vco_repeat_pct
print standby_ua off_pump_na off_vco_na
print power_up_pump_ns power_up_vco_ns power_up_ns
print wake_pump_ns wake_vco_ns wake_ns
.endc
.end
