divider chain and retimer counting word sequences from 3.2 to 10 GHz
.include netlist/divider.sp

.param fclk=10e9
.param tword=0.1n
.param edge={0.25/fclk}
.csparam vsupply={vdd}

* supply ramp, the dynamic nodes leave no clean operating point
Vdd vdd 0 PWL(0 0 200p {vdd})

* oscillator stand-in with the ring's slow edges, into the oscillator's own buffer
Vring ring 0 PULSE(0 {vdd} 0 {edge} {edge} {0.5/fclk-edge} {1/fclk})
Xbuffer vdd 0 ring clk_out vco_clk vco_buffer
Cpin clk_out 0 20f

* divider as in pll_core
Xprescaler vdd 0 vco_clk vdd p0 divided swallow fin1 div23_tspc
Xdivider vdd 0 fin1 p4 p3 p2 p1 divided divider
Xretimer vdd 0 vco_clk vdd divided div_clk retimer

* detector input, the gates of its feedback flop
Nl1 load div_clk 0 0 nmos_lvt nfin=2 l=20n
Nl2 load div_clk vdd vdd pmos_lvt nfin=2 l=20n

Cw_ring ring 0 {cwire}
Cw_vcoclk vco_clk 0 {cwire}
Cw_swallow swallow 0 {cwire}
Cw_fin1 fin1 0 {cwire}
Cw_divided divided 0 {cwire}
Cw_divclk div_clk 0 {cwire}
Cw_load load 0 {cwire}

* word sequencer on div_clk, each new word tword after the rising edge
* The reset holds the first word through the supply ramp and the first divider edges.
Vreset reset 0 PWL(0 0.7 3n 0.7 3.02n 0)
abridges [div_clk reset] [clock resetd] clock_bridge
.model clock_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
alow low tie_low
.model tie_low d_pulldown(load=1f)
asequencer [low] clock resetd [w4 w3 w2 w1 w0] sequencer
.model sequencer d_state(clk_delay={tword} reset_delay=1p state_file="words.txt" reset_state=0)
aword [w4 w3 w2 w1 w0] [b4 b3 b2 b1 b0] word_bridge
.model word_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)

* word inverters as the loop's, INVx1 sized
Np4n p4 b4 0 0 nmos_rvt nfin=3 l=20n
Np4p p4 b4 vdd vdd pmos_rvt nfin=3 l=20n
Np3n p3 b3 0 0 nmos_rvt nfin=3 l=20n
Np3p p3 b3 vdd vdd pmos_rvt nfin=3 l=20n
Np2n p2 b2 0 0 nmos_rvt nfin=3 l=20n
Np2p p2 b2 vdd vdd pmos_rvt nfin=3 l=20n
Np1n p1 b1 0 0 nmos_rvt nfin=3 l=20n
Np1p p1 b1 vdd vdd pmos_rvt nfin=3 l=20n
Np0n p0 b0 0 0 nmos_rvt nfin=3 l=20n
Np0p p0 b0 vdd vdd pmos_rvt nfin=3 l=20n
Cw_p4 p4 0 {cwire}
Cw_p3 p3 0 {cwire}
Cw_p2 p2 0 {cwire}
Cw_p1 p1 0 {cwire}
Cw_p0 p0 0 {cwire}

.save v(div_clk) v(vco_clk) v(clk_out) v(p4) v(p3) v(p2) v(p1) v(p0)

.control
set width=200

* warm-up, then two cycles of every ratio
compose warmup values 12 12 12 12
let statics = vector(52)
let k = 0
while k lt 52
  let statics[k] = 6 + floor(k / 2)
  let k = k + 1
end

* every change among 6 to 16, among the modulator's 8 to 16, and between 6, 7 and the four-cell chain, each as a
* de Bruijn sequence of order 2 (largest symbol first)
let pass = 0
while pass lt 3
  if pass eq 0
    compose symbols values 6 7 8 9 10 11 12 13 14 15 16
  end
  if pass eq 1
    compose symbols values 8 9 10 11 12 13 14 15 16
  end
  if pass eq 2
    compose symbols values 6 7 16 24 31
  end
  let m = length(symbols)
  let used = vector(m * m) * 0
  let chain = vector(m * m + 1) * 0
  let n = 1
  let more = 1
  while more gt 0
    let last = chain[n - 1]
    let more = 0
    let c = m - 1
    while c ge 0
      let slot = last * m + c
      if used[slot] eq 0
        let used[slot] = 1
        let chain[n] = c
        let n = n + 1
        let more = 1
        break
      end
      let c = c - 1
    end
  end
  let sequence = vector(n)
  let k = 0
  while k lt n
    let sequence[k] = symbols[chain[k]]
    let k = k + 1
  end
  if pass eq 0
    let changes = sequence
  end
  if pass eq 1
    let loop_changes = sequence
  end
  if pass eq 2
    let extension = sequence
  end
  let pass = pass + 1
end

* runs: frequency, word delay, and word set (0 changes, 1 static ratios and changes, 2 the modulator's range)
* 10 GHz lies above the oscillator's highest frequency at every corner, and 4.4 GHz is the top of the output range.
let run_count = 4
let run_fclk = vector(run_count)
let run_tword = vector(run_count)
let run_set = vector(run_count)
let run_fclk[0] = 10e9
let run_tword[0] = 0.1e-9
let run_set[0] = 1
let run_fclk[1] = 4.4e9
let run_tword[1] = 1.0e-9
let run_set[1] = 2
let run_fclk[2] = 3.2e9
let run_tword[2] = 0.1e-9
let run_set[2] = 0
let run_fclk[3] = 3.2e9
let run_tword[3] = 1.0e-9
let run_set[3] = 0

let vh = vsupply / 2
let miscounted_cycles = 0
let cycles_checked = 0
let ratio_min = 99
let ratio_max = 0
let failed_runs = 0
let delay_sum_clock = 0
let delay_sum_pin = 0
* runs to make, every one unless the runner names some (tools/run_deck.py --set runs=2)
if $?runs
  echo "runs $runs only"
else
  set runs = ( 0 1 2 3 )
end
let runs_made = 0
foreach run $runs
  let r = -1
  let r = $run
  if r lt 0 | r ge run_count | r ne floor(r)
    echo "no run $run"
    let failed_runs = failed_runs + 1
    continue
  end
  let runs_made = runs_made + 1
  let f = run_fclk[r]
  let tw = run_tword[r]
  let period = 1 / f

  * word list of this run
  if run_set[r] eq 2
    let total = length(warmup) + length(loop_changes)
  else
    let total = length(warmup) + length(changes) + length(extension) + run_set[r] * length(statics)
  end
  let words = vector(total)
  let k = 0
  let j = 0
  while j lt length(warmup)
    let words[k] = warmup[j]
    let k = k + 1
    let j = j + 1
  end
  if run_set[r] eq 1
    let j = 0
    while j lt length(statics)
      let words[k] = statics[j]
      let k = k + 1
      let j = j + 1
    end
  end
  if run_set[r] eq 2
    let j = 0
    while j lt length(loop_changes)
      let words[k] = loop_changes[j]
      let k = k + 1
      let j = j + 1
    end
  else
    let j = 0
    while j lt length(changes)
      let words[k] = changes[j]
      let k = k + 1
      let j = j + 1
    end
    let j = 0
    while j lt length(extension)
      let words[k] = extension[j]
      let k = k + 1
      let j = j + 1
    end
  end
  let length_sum = 0
  let k = 0
  while k lt total
    let length_sum = length_sum + words[k]
    let k = k + 1
  end

  * state table, outputs inverted for the word inverters; the last word holds
  echo "* word sequence" > words.txt
  let k = 0
  while k lt total
    let w = words[k]
    let next = k + 1
    if next ge total
      let next = k
    end
    set line = "$&k"
    let b = 16
    while b ge 1
      if floor(w / b) % 2 eq 1
        set line = "$line 0s"
      else
        set line = "$line 1s"
      end
      let b = b / 2
    end
    echo "$line 0 -> $&next" >> words.txt
    echo "  1 -> $&next" >> words.txt
    let k = k + 1
  end

  let stop = 3.2e-9 + (length_sum + 80) * period
  alterparam fclk = $&f
  alterparam tword = $&tw
  reset

  * The 2 ps cap is needed at ff. Without it the step grew to 10 ps in a quiet part of the cycle and then collapsed
  * (time step too small, no node named).
  tran 20p $&stop 0 2p uic
  rusage traniter tranpoints accept rejected trantime

  * Every let below lands in the run's own plot, until the totals are taken back to const.
  set run_plot = $curplot
  strcmp no_plot "$run_plot" "const"
  if $no_plot eq 0
    echo "run $&r made no plot"
    let failed_runs = failed_runs + 1
    continue
  end
  let stopped = 0
  let reached = time[length(time) - 1]
  if reached lt stop - 1e-12
    echo "run $&r stopped at $&reached of $&stop"
    let stopped = 1
  end

  * Each cycle is held to the word on the pins at its starting edge, which is the word the sequencer set one
  * cycle before.
  let edges = total + 4
  let times = vector(edges) * 0
  let bits = vector(edges) * 0
  let found = 0
  let k = 1
  while k le edges
    let tnow = -1
    meas tran tnow when v(div_clk)=$&vh rise=$&k
    if tnow lt 0
      break
    end
    let times[k - 1] = tnow
    let word = 0
    let b4 = 0
    let b3 = 0
    let b2 = 0
    let b1 = 0
    let b0 = 0
    meas tran b4 find v(p4) at=$&tnow
    meas tran b3 find v(p3) at=$&tnow
    meas tran b2 find v(p2) at=$&tnow
    meas tran b1 find v(p1) at=$&tnow
    meas tran b0 find v(p0) at=$&tnow
    let bits[k - 1] = 16 * (b4 gt vh) + 8 * (b3 gt vh) + 4 * (b2 gt vh) + 2 * (b1 gt vh) + (b0 gt vh)
    let found = k
    let k = k + 1
  end
  if found lt total - 2
    echo "run $&r found $&found divider edges, expected $&total"
    let stopped = 1
  end

  * skip the edges of the reset and the warm-up
  let first = length(warmup) + 1
  let misses = 0
  let checked = 0
  let ratio_low = 99
  let ratio_high = 0
  let k = first
  while k lt found - 1
    let counted = floor((times[k + 1] - times[k]) / period + 0.5)
    let error = abs((times[k + 1] - times[k]) / period - bits[k])
    let checked = checked + 1
    if error gt 0.25
      let misses = misses + 1
      let before = bits[k - 1]
      let wanted = bits[k]
      echo "run $&r miss at cycle $&k: word $&wanted after $&before counted $&counted"
    else
      if bits[k] lt ratio_low
        let ratio_low = bits[k]
      end
      if bits[k] gt ratio_high
        let ratio_high = bits[k]
      end
    end
    let k = k + 1
  end

  * delay of div_clk after the vco_clk edge that clocks the retimer, and after the nearest clk_out edge
  meas tran tclock when v(vco_clk)=$&vh rise=1 td=3n
  meas tran tpin when v(clk_out)=$&vh rise=1 td=3n
  let after_clock = vector(8)
  let after_pin = vector(8)
  let k = 0
  while k lt 8
    let lag = times[first + k] - tclock
    let after_clock[k] = lag - floor(lag / period) * period
    let lag = times[first + k] - tpin
    let after_pin[k] = lag - floor(lag / period + 0.5) * period
    let k = k + 1
  end
  let delay_clock = mean(after_clock) * 1e12
  let delay_pin = mean(after_pin) * 1e12
  let fghz = f / 1e9
  let twns = tw * 1e9
  echo "run $&r at $&fghz GHz, words $&twns ns after the edge: $&checked cycles, $&misses miscounted"
  echo "run $&r div_clk $&delay_clock ps after vco_clk, $&delay_pin ps after clk_out"

  setplot const
  let miscounted_cycles = miscounted_cycles + {$run_plot}.misses
  let cycles_checked = cycles_checked + {$run_plot}.checked
  let failed_runs = failed_runs + {$run_plot}.stopped
  let delay_sum_clock = delay_sum_clock + {$run_plot}.delay_clock
  let delay_sum_pin = delay_sum_pin + {$run_plot}.delay_pin
  let run_low = {$run_plot}.ratio_low
  let run_high = {$run_plot}.ratio_high
  if run_low lt ratio_min
    let ratio_min = run_low
  end
  if run_high gt ratio_max
    let ratio_max = run_high
  end
  destroy $run_plot
end

echo "miscounted_cycles = $&miscounted_cycles"
echo "cycles_checked = $&cycles_checked"
echo "ratio_min = $&ratio_min"
echo "ratio_max = $&ratio_max"
echo "failed_runs = $&failed_runs"
if runs_made eq 0
  echo "no run was made"
  quit 1
end
let delay_vco_clk_ps = delay_sum_clock / runs_made
let delay_clk_out_ps = delay_sum_pin / runs_made
echo "delay_vco_clk_ps = $&delay_vco_clk_ps"
echo "delay_clk_out_ps = $&delay_clk_out_ps"
if failed_runs gt 0
  quit 1
end
.endc
.end
