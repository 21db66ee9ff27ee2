* bias block bench
.param wake=1.5u

vsupply vdd 0 pwl(0 0 100n {vdd})
ven en_in 0 pwl(0 0 {wake} 0 {wake+20p} {vdd})
Ren en_in en 1k
vss vss 0 0

* consumer diodes
vm_pump vdd load_pump 0
vm_vco vdd load_vco 0
vm_amp vdd load_amp 0
Nload_pump iref_pump iref_pump load_pump load_pump pmos_lvt nfin=4 l=40n
Nload_vco ibias_vco ibias_vco load_vco load_vco pmos_lvt nfin=4 l=40n
Nload_amp ibias_amp ibias_amp load_amp load_amp pmos_lvt nfin=4 l=40n

xbias vdd vss en iref_pump ibias_vco ibias_amp bias

.tran 0.1n 2.5u
.control
run
let i_supply = -i(vsupply)
let t_end = time[length(time)-1]*1e9

* standby after the supply ramp
meas tran i_standby avg i_supply from=1.2u to=1.45u
meas tran off_pump max i(vm_pump) from=1.2u to=1.45u
meas tran off_vco max i(vm_vco) from=1.2u to=1.45u
meas tran off_amp max i(vm_amp) from=1.2u to=1.45u
let standby_ua = i_standby*1e6
let off_pump_na = off_pump*1e9
let off_vco_na = off_vco*1e9
let off_amp_na = off_amp*1e9

* settled outputs
meas tran i_active avg i_supply from=2.4u to=2.5u
meas tran i_pump avg i(vm_pump) from=2.4u to=2.5u
meas tran i_vco avg i(vm_vco) from=2.4u to=2.5u
meas tran i_amp avg i(vm_amp) from=2.4u to=2.5u
let pump_ua = i_pump*1e6
let vco_ua = i_vco*1e6
let amp_ua = i_amp*1e6
let bias_own_ua = (i_active-i_pump-i_vco-i_amp)*1e6

* worst error from 100 ns after the wake onwards
meas tran pump_hi max i(vm_pump) from=1.6u to=2.5u
meas tran pump_lo min i(vm_pump) from=1.6u to=2.5u
meas tran vco_hi max i(vm_vco) from=1.6u to=2.5u
meas tran vco_lo min i(vm_vco) from=1.6u to=2.5u
meas tran amp_hi max i(vm_amp) from=1.6u to=2.5u
meas tran amp_lo min i(vm_amp) from=1.6u to=2.5u
let pump_wake_err_pct = 100*max(pump_hi/i_pump-1, 1-pump_lo/i_pump)
let vco_wake_err_pct = 100*max(vco_hi/i_vco-1, 1-vco_lo/i_vco)
let amp_wake_err_pct = 100*max(amp_hi/i_amp-1, 1-amp_lo/i_amp)

print t_end standby_ua off_pump_na off_vco_na off_amp_na
print pump_ua vco_ua amp_ua bias_own_ua
print pump_wake_err_pct vco_wake_err_pct amp_wake_err_pct
.endc
.end
