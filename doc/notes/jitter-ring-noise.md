# Ring and control path noise over the jitter limit

## What failed

The jitter estimate at ss (`python3 -m pllbench.jitter --corner ss` on the parameter file of the last CI run,
schematic) gives 35.6 ps rms from 10 kHz to 156 MHz, against the specification's 15 ps. The ring's own switches
and tails give 25.7 ps, the control path (V/I converters, reference diode, legs and tail mirrors) 21.7 ps, the
bias block 9.6 ps and the vdd/2 divider 6.3 ps. The pump, R1 and the modulator together give 2.0 ps. The plan
gave the whole oscillator 1.5 ps.

## Reading

The kicks give a peak sensitivity of about 2.5e15 rad/C on every ring node, so 5 aC moves an edge by 0.53 ps.
That is the charge over the current that slews the node (Δt = Δq/I with I near 9 µA), and the tails carry 7.5 µA
(pull-up) and 8.2 µA (pull-down) at the cycle's mean bias. The oscillator deck with the bias block draws 0.35 mA at
the lock voltage. The ring's free-running phase noise is −65 dBc/Hz at 1 MHz, and the tails (about 2e-24 A²/Hz of
white noise each) give 87% of it, the pull-down tails 55%. Worked from the same sensitivity and density, one
tail alone adds about 0.8 ps rms to every period. The control path is −66.5 dBc/Hz at 1 MHz. Its largest sources
are the flicker and white noise of Nref, Npd, Nleg, Nnd, Npc and Nm3f, which move every tail together.

The bias block reaches the ring through Nptat. The same control path run by hand with Nptat left out (band 9
then holds 3.75 GHz) gave 0.95 ps from the bias in place of 9.6 ps, while the control path stayed at 22 ps.

## Cause

The ring was sized for its range and gain at about 8 µA a tail, and no noise figure was measured until now. At
that current each ring node swings less than a femtocoulomb, so a small noise charge moves an edge a long way.
Nptat copies the beta multiplier's output, which runs at 1.25 µA a branch, so its 6% share of the reference
current carries the bias block's relative noise straight into the ring.

## Attempts

Each attempt is a copy of `analog/vco.sp` under `build/jitter/attempts/`, estimated at ss with the same
parameter file. The band and lock voltage are read again from a seven-point tuning run of the copy in
`oscillator_core`, and the pump current is scaled so that Icp·Kvco stays as the trim sets it.

| Attempt | Change to the vco | Band, vctrl | Jitter (ps) | Ring | Control | Bias | vdd/2 divider | Supply (mA) |
|---|---|---|---|---|---|---|---|---|
| As drawn | | 8, 0.3525 V | 35.6 | 25.7 | 21.7 | 9.6 | 6.3 | 0.35 |
| 1 | every fin count ×4 except Nrx, resistors ÷4, Cb, Coc and Cof ×4, wire loads kept | 7, 0.2548 V | 19.0 | 10.7 | 11.3 | 10.2 | 3.3 | 1.01 |
| 2 | the same ×8, with Nptat ×4 (half its share of the reference) | 7, 0.2831 V | 12.9 | 7.6 | 8.1 | 5.7 | 2.4 | 1.92 |
| 2, cwire 0.3 fF | as attempt 2, every local net at 0.3 fF | 7, 0.3028 V | 12.8 | 7.6 | 8.0 | 5.7 | 2.4 | |

The supply current is the mean over five periods at the lock voltage of the oscillator deck (bias block and
`oscillator_core`), ss. The pump, R1 and the modulator gave 1.5, 0.8 and 1.15 ps in every attempt.

Attempt 1 halves the ring and the control path as expected (noise power goes as one over the scale) but leaves
the bias, because Nptat scales with the reference it feeds. Attempt 2 meets the limit with 2.1 ps to spare. Its
band 7 spans 3.53 to 4.26 GHz over the window at ss, a fine range of 20.6%, with every segment's slope within 0.5%
of the others. At the lock voltage it drifts by −3.69% from 0 to 110 °C, against −4.36% for the ring as drawn (the
same oscillator deck at both temperatures, by hand), so halving Nptat does not cost drift here.

## Fix

Attempt 2 is now the design: every fin count in the vco subcircuit times 8 except the receiver Nrx (8 fins) and
Nptat (8 fins in place of 2, which is half of a full scaling), Rb_top, Rb_bot, Rc, Rtap_a, Rtap_b and Rf divided by
8, and Cb, Coc and Cof times 8. The bands moved up by about one step. The oscillator's supply rises by about 1.6 mA
(1.0 mW) at ss, well inside the specification's 28 mW of analog power, and the vdd/2 divider, which stays on in
standby, now draws about 20 uW there. With a ring this size the kicks of 5 aC move an edge by only 70 fs, against a
fit residual of about 1 fs, which still resolves the sensitivity to about 1.5%.

## Results

The blocks bench at ss with the scaled vco (`signoff sim signoff/fabric_pll.toml blocks --corner ss`, schematic,
estimate) gives 12.36 ps: ring 7.51, control path 7.76, bias 5.24, vdd/2 divider 2.21, pump 1.38, R1 0.75 and
modulator 1.15 ps. The figures of the CI run are in the README.
