* window_comparator block bench

.param period=3.2n first=1.6n
.param lo={20/64*vdd} mid={32/64*vdd} hi={44/64*vdd}
.param small=5m large=50m

* supplies
Vblock vdd_block 0 {vdd}
Vdrive vdd_drive 0 {vdd}

* clock and enable through INVx1-sized inverters
Vclk_source clk_source 0 PULSE({vdd} 0 {first-10p} 18p 18p {period/2-18p} {period})
Nclk_p clk clk_source vdd_drive vdd_drive pmos_rvt nfin=3 l=20n
Nclk_n clk clk_source 0 0 nmos_rvt nfin=3 l=20n
Ven_source en_source 0 PWL(0 {vdd} 7n {vdd} 7.018n 0 90n 0 90.018n {vdd})
Nen_p en en_source vdd_drive vdd_drive pmos_rvt nfin=3 l=20n
Nen_n en en_source 0 0 nmos_rvt nfin=3 l=20n

* DAC taps from 2 kohm
Vlo_tap lo_tap 0 {lo}
Vmid_tap mid_tap 0 {mid}
Vhi_tap hi_tap 0 {hi}
Rlo lo_tap vlo {2k*rspread}
Rmid mid_tap vref {2k*rspread}
Rhi hi_tap vhi {2k*rspread}

* vctrl held by a source, one level for two cycles, changed in the reset phase
Vctl vctrl 0 PWL(0 {mid}
+ 9.95n {mid} 10.0n {lo-large} 16.35n {lo-large} 16.4n {lo-small} 22.75n {lo-small} 22.8n {lo+small}
+ 29.15n {lo+small} 29.2n {lo+large} 35.55n {lo+large} 35.6n {mid-large} 41.95n {mid-large} 42.0n {mid-small}
+ 48.35n {mid-small} 48.4n {mid+small} 54.75n {mid+small} 54.8n {mid+large} 61.15n {mid+large} 61.2n {hi-large}
+ 67.55n {hi-large} 67.6n {hi-small} 73.95n {hi-small} 74.0n {hi+small} 80.35n {hi+small} 80.4n {hi+large})

Xdut vdd_block 0 clk en vctrl vlo vhi vref near_low near_high above window_comparator

* next stage, one INVx1 input on every output
Nlo_p lo_load near_low vdd_drive vdd_drive pmos_rvt nfin=3 l=20n
Nlo_n lo_load near_low 0 0 nmos_rvt nfin=3 l=20n
Nhi_p hi_load near_high vdd_drive vdd_drive pmos_rvt nfin=3 l=20n
Nhi_n hi_load near_high 0 0 nmos_rvt nfin=3 l=20n
Nab_p ab_load above vdd_drive vdd_drive pmos_rvt nfin=3 l=20n
Nab_n ab_load above 0 0 nmos_rvt nfin=3 l=20n

.tran 2p 100n

.control
run
let tstop = time[length(time)-1]
let finished = tstop ge 99.9e-9
let charge = integ(i(vctl))
let period = 3.2e-9
let first = 1.6e-9
let vdd_run = v(vdd_block)[0]
let wrong = 0
let unsteady = 0
let worst_kick = 0
let worst_net = 0

* expected decisions for the twelve levels, edges 3, 5, ... 25
compose want_low values 1 1 0 0 0 0 0 0 0 0 0 0
compose want_high values 0 0 0 0 0 0 0 0 0 0 1 1
compose want_above values 0 0 0 0 0 0 1 1 1 1 1 1
let test = 0
while test lt 12
  let edge = first + period*(3 + 2*test)
  let read = edge + 2*period - 50p
  let settle = edge + 400p
  meas tran low_min min v(near_low) from=$&settle to=$&read
  meas tran low_max max v(near_low) from=$&settle to=$&read
  meas tran high_min min v(near_high) from=$&settle to=$&read
  meas tran high_max max v(near_high) from=$&settle to=$&read
  meas tran above_min min v(above) from=$&settle to=$&read
  meas tran above_max max v(above) from=$&settle to=$&read
  let got_low = low_max gt vdd_run/2
  let got_high = high_max gt vdd_run/2
  let got_above = above_max gt vdd_run/2
  let right = (got_low eq want_low[test]) and (got_high eq want_high[test]) and (got_above eq want_above[test])
  let steady = ((low_min gt 0.9*vdd_run) or (low_max lt 0.1*vdd_run)) and ((high_min gt 0.9*vdd_run) or (high_max lt 0.1*vdd_run)) and ((above_min gt 0.9*vdd_run) or (above_max lt 0.1*vdd_run))
  let wrong = wrong + (1 - right)
  let unsteady = unsteady + (1 - steady)

  let from = edge - 400p
  let to = from + period
  meas tran q_start find charge at=$&from
  meas tran q_end find charge at=$&to
  meas tran q_max max charge from=$&from to=$&to
  meas tran q_min min charge from=$&from to=$&to
  let kick = q_max - q_min
  let net = q_end - q_start
  if kick gt worst_kick
    let worst_kick = kick
  end
  if abs(net) gt worst_net
    let worst_net = abs(net)
  end
  meas tran vctrl_level find v(vctrl) at=$&edge
  let kick_test = kick*1e15
  let net_test = net*1e15
  echo "test $&test vctrl $&vctrl_level near_low $&got_low near_high $&got_high above $&got_above right $&right steady $&steady kick_fc $&kick_test net_fc $&net_test"
  let test = test + 1
end

meas tran supply_active avg i(vblock) from=11n to=88n
meas tran supply_disabled avg i(vblock) from=95n to=100n
meas tran low_disabled max v(near_low) from=95n to=100n
meas tran high_disabled max v(near_high) from=95n to=100n
meas tran above_disabled max v(above) from=95n to=100n
let supply_active_ua = -supply_active*1e6
let supply_disabled_ua = -supply_disabled*1e6
let leakage_disabled_na = -i(vblock)[0]*1e9
let kick_fc = worst_kick*1e15
let net_fc = worst_net*1e15
print finished wrong unsteady kick_fc net_fc supply_active_ua supply_disabled_ua leakage_disabled_na low_disabled high_disabled above_disabled
.endc
.end
