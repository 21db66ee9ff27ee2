divider and retimer, static ratios 8 to 31 and word changes after each q edge
.include netlist/divider.sp

.param tv=266.67p
.param tword=1n
.param tstop=370n
.csparam tperiod={tv}

* supply ramp, the dynamic nodes leave no clean operating point
Vdd vdd 0 PWL(0 0 200p {vdd})

* oscillator clock through a buffer like vco_buffer
Vosc osc 0 PULSE(0 {vdd} 0 15p 15p {tv/2-15p} {tv})
Nb1 osc1 osc 0 0 nmos_lvt nfin=3 l=20n
Nb2 osc1 osc vdd vdd pmos_lvt nfin=3 l=20n
Nb3 clk osc1 0 0 nmos_lvt nfin=6 l=20n
Nb4 clk osc1 vdd vdd pmos_lvt nfin=6 l=20n

Xdiv vdd 0 clk p4 p3 p2 p1 p0 dout divider
Xret vdd 0 clk dout q retimer

* detector input load
Nl1 l1 q 0 0 nmos_lvt nfin=2 l=20n
Nl2 l1 q vdd vdd pmos_lvt nfin=2 l=20n
Nl3 l2 q 0 0 nmos_lvt nfin=2 l=20n
Nl4 l2 q vdd vdd pmos_lvt nfin=2 l=20n

* word sequencer, clocked by q, new word tword after each rising edge
Vstart start 0 PWL(0 0.7 100p 0.7 120p 0)
aq [q start] [qd startd] qbridge
.model qbridge adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)
alow low dlow
.model dlow d_pulldown(load=1f)
aseq [low] qd startd [w4 w3 w2 w1 w0] sequencer
.model sequencer d_state(clk_delay={tword} reset_delay=1p state_file="words.txt" reset_state=0)
aword [w4 w3 w2 w1 w0] [b4 b3 b2 b1 b0] wbridge
.model wbridge dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* word inputs through INVx1-sized inverters
Np4n p4 b4 0 0 nmos_lvt nfin=3 l=20n
Np4p p4 b4 vdd vdd pmos_lvt nfin=3 l=20n
Np3n p3 b3 0 0 nmos_lvt nfin=3 l=20n
Np3p p3 b3 vdd vdd pmos_lvt nfin=3 l=20n
Np2n p2 b2 0 0 nmos_lvt nfin=3 l=20n
Np2p p2 b2 vdd vdd pmos_lvt nfin=3 l=20n
Np1n p1 b1 0 0 nmos_lvt nfin=3 l=20n
Np1p p1 b1 vdd vdd pmos_lvt nfin=3 l=20n
Np0n p0 b0 0 0 nmos_lvt nfin=3 l=20n
Np0p p0 b0 vdd vdd pmos_lvt nfin=3 l=20n

* 2 ps steps, the run stops with a timestep error at 3 to 5 ps once the first cell swallows
.tran 2p {tstop} uic

.control
* two cycles of every ratio from 8 to 31, then words that change every cycle
compose words values 12 12 8 8 9 9 10 10 11 11 12 12 13 13 14 14 15 15 16 16 17 17 18 18 19 19 20 20 21 21 22 22 23 23 24 24 25 25 26 26 27 27 28 28 29 29 30 30 31 31 9 16 9 16 9 16 9 16 8 15 8 15 8 15 8 15 16 8 16 8 12 16 11 16 10 16 13 12
let n = length(words)

* state table of the sequencer, outputs inverted for the word inverters
let k = 0
echo "* word sequence" > words.txt
while k lt n
  let w = words[k]
  let next = (k + 1) % n
  set line = "$&k"
  let b = 16
  while b ge 1
    if floor(w / b) % 2 = 1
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

run

* a word loaded after the j-th rising edge of q sets the period between edges j+1 and j+2
let static_errors = 0
let dynamic_errors = 0
let j = 2
meas tran tlast when v(q)=0.35 rise=2
while j lt n - 1
  let jn = j + 1
  meas tran tnow when v(q)=0.35 rise=$&jn
  let ratio = (tnow - tlast) / tperiod
  let want = words[j - 1]
  let wrong = 0
  if abs(ratio - want) gt 0.25
    let wrong = 1
  end
  if j gt 3 & j lt 51 & j % 2 = 0
    echo "ratio_$&want = $&ratio"
    let static_errors = static_errors + wrong
  end
  if j ge 51
    echo "cycle_$&j = $&ratio word $&want"
    let dynamic_errors = dynamic_errors + wrong
  end
  let tlast = tnow
  let j = j + 1
end
echo "static_errors = $&static_errors"
echo "dynamic_errors = $&dynamic_errors"
.endc
.end
