* vco and vco_buffer tuning over bands and control window
.param frac=0.5 b0=0 b1=0 b2=0 b3=0

vsup vdd 0 {vdd}
vctl vctrl 0 {frac*vdd}
iref ibias 0 10u

* enable and band bits through 1 kohm
ven enin 0 pwl(0 0 100p 0 120p {vdd})
Ren enin en 1k
vb0 bin0 0 {b0*vdd}
vb1 bin1 0 {b1*vdd}
vb2 bin2 0 {b2*vdd}
vb3 bin3 0 {b3*vdd}
Rb0 bin0 band0 1k
Rb1 bin1 band1 1k
Rb2 bin2 band2 1k
Rb3 bin3 band3 1k

Xvco vdd 0 en vctrl ibias band3 band2 band1 band0 ring vco
Xbuf vdd 0 ring out div vco_buffer

* clk_out pin and two divider-sized inverters
* The inverters drive 0.5 fF each for the gates behind them. Left bare, their outputs are stiff enough to
* stop the transient with a time step too small.
Cout out 0 20f
Np1 d1 div vdd vdd pmos_lvt nfin=4 l=20n
Nn1 d1 div 0 0 nmos_lvt nfin=4 l=20n
Np2 d2 div vdd vdd pmos_lvt nfin=4 l=20n
Nn2 d2 div 0 0 nmos_lvt nfin=4 l=20n
Cd1 d1 0 0.5f
Cd2 d2 0 0.5f

.control
set width=200
op
let vsupply = v(vdd)
let half = vsupply/2
set vh = $&half
setplot new
set store = $curplot
let vsupply = op1.v(vdd)
let fr = vector(3)
let fr[0] = 20/64
let fr[1] = 32/64
let fr[2] = 44/64
let f = vector(48)
let p = vector(48)

* 16 bands at three control voltages
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit0 = $k - 2*floor($k/2)
  let bit1 = floor($k/2) - 2*floor($k/4)
  let bit2 = floor($k/4) - 2*floor($k/8)
  let bit3 = floor($k/8)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  foreach j 0 1 2
    let fv = fr[$j]
    alterparam frac = $&fv
    reset
    tran 2p 8n
    meas tran ta when v(out)=$vh rise=5
    meas tran tb when v(out)=$vh rise=13
    meas tran isup avg i(vsup) from=2n to=8n
    let {$store}.f[3*$k+$j] = 8/(tb-ta)/1e9
    let {$store}.p[3*$k+$j] = -isup*{$store}.vsupply*1e3
    set done = $curplot
    setplot $store
    destroy $done
  end
  let lo = f[3*$k]
  let mid = f[3*$k+1]
  let hi = f[3*$k+2]
  echo band $k f_lo $&lo f_mid $&mid f_hi $&hi GHz
end

* summary
let flo = vector(16)
let fmid = vector(16)
let fhi = vector(16)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let flo[$k] = f[3*$k]
  let fmid[$k] = f[3*$k+1]
  let fhi[$k] = f[3*$k+2]
end
let ov = vector(15)
let st = vector(15)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let ov[$k] = 100*(fhi[$k]/flo[$k+1] - 1)
  let st[$k] = 100*(fmid[$k+1]/fmid[$k] - 1)
end
let fine = 100*(fhi/flo - 1)
let f_min_ghz = flo[0]
let f_max_ghz = fhi[15]
let span = fhi[15]/flo[0]
let overlap_min_pct = vecmin(ov)
let step_max_pct = vecmax(st)
let fine_min_pct = vecmin(fine)
echo f_min_ghz = $&f_min_ghz
echo f_max_ghz = $&f_max_ghz
echo span = $&span
echo overlap_min_pct = $&overlap_min_pct
echo step_max_pct = $&step_max_pct
echo fine_min_pct = $&fine_min_pct

* Kvco and power in the band nearest 3.75 GHz at mid window
let err = abs(fmid - 3.75)
let best = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if err[$k] < err[best]
    let best = $k
  end
end
let kvco_ghz_per_v = (fhi[best] - flo[best])/(fr[2] - fr[0])/vsupply
let power_mw = p[3*best+1]
echo band_at_3g75 = $&best
echo kvco_ghz_per_v = $&kvco_ghz_per_v
echo power_mw = $&power_mw
.endc
.end
