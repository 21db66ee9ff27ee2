# Random jitter estimate

ngspice has no periodic noise analysis and its devices are silent in a transient, so the random jitter is an
estimate from the schematic. `pllbench/jitter.py` measures how the ring turns charge into phase, reads each
device's noise from `.noise` at frozen bias points, and passes every source through the linear loop model.
The blocks bench calls `estimate(corner, setting, folder)` at ss, and `python3 -m pllbench.jitter --corner ss
--parameters FILE` runs it by hand from a model parameter file.

## How the estimate is made

The ring's impulse sensitivity comes from one transient of `oscillator_core` at the kept band, with vctrl from a
source at the lock voltage and the bias block's operating point as the oscillator bench has them. Fifty kicks of
5 aC (trapezoids 3 ps long) go into n1, n2, ring, hp1 and hn1, ten each, 2.5 periods apart, at phases that step
through the cycle by the golden ratio. One least-squares fit of every crossing of the three ring nodes (an offset
for each node and direction, a common period, and a step at each kick) gives each kick's edge shift. Edges within
one period after a kick are left out while its shift settles. The run is its own reference in place of a second
run without kicks: before, between and after the kicks the edges lie on one line whose period is read from the
ring's own edges before the first kick, and the fit's residual shows how well they do. The kicks are current
sources of the testbench, not part of the design. Each shift gives the
phase per unit charge of that node at the kick's phase, measured from the node's own rising crossing. The tail
nodes of stages 2 and 3 take the curves of stage 1.

The ring's twelve switches and tails are then frozen at 16 phases of one quiet cycle before the kicks. Each is
copied into a fixture with its terminals held at the sampled voltages, and one `.noise` run reads every
fixture's drain current noise. A fit of white plus 1/f noise to each density gives the device's white level and
flicker coefficient at that phase. A device's current flows from its source node to its drain node, so its
sensitivity is the drain node's curve less the source node's. White noise enters as the mean of the sensitivity
squared times the white level. Flicker enters through the square of the cycle's mean of the sensitivity times the
root of the flicker coefficient, because the flicker of one device is one slow process whose strength the cycle
modulates. This is the cyclostationary treatment of A General Theory of Phase Noise in Electrical Oscillators
(Hajimiri and Lee).

The control path, the vdd/2 divider and the bias reach the ring through pb and nb. A `.noise` run of the
oscillator at the lock voltage, started from the oscillator's own operating point with ring and n2 held low and n1
held high (held at vdd/2, the ring's loads found no operating point at tt), reads the relative change of the tail
currents through noiseless controlled sources on pb and nb, each weighted by its tail's gm/I from a small
operating-point run. Dividing by this output's gain from vctrl at 1 kHz and multiplying by the measured Kvco
turns every device's contribution into frequency noise. The devices are grouped by name: `xvco.rb_` is the
vdd/2 divider, `xbias.` the bias block, and the rest of `xvco.` the control path.

The pump, filter and bias are read at the filter node in lock, with vctrl held at the lock voltage through 1 MH
for the operating point, and the noise referred to a current into vctrl (the hold does not change that). The run
is made twice: with up and dn both low, and with both high as in the reset overlap. The pump's current sources
reach vctrl only while the switches conduct, the reset overlap of each cycle (99.4 ps of 3.2 ns at ss, a duty of
3.1%). The part that conduction adds is therefore split into white and flicker noise, the white part is scaled by
the duty, and the flicker part, slow against the cycle, by the duty squared. R1 is counted in every state.

The modulator's noise comes from its own sequence with the bench seeds (131,072 moduli from the same equations as
`rtl/sigma_delta.sv`). The feedback edge's displacement, the running sum of (modulus − 12) oscillator periods,
is taken as reference phase once a cycle and its density is read by Welch's method. It reaches the output as N
times the jitter transfer. The pump's noise current does the same after division by Icp/2π. The ring and the
control path pass through the error transfer 1 − H. Each source is integrated from 10 kHz to 156 MHz and the
sources add in power. The divider's and retimer's own device noise is not in the estimate, and neither is the
reference clock's own jitter.

## Results at ss

The run by hand at ss (`python3 -m pllbench.jitter --corner ss` with the parameter file of the last CI run):
band 8, vctrl 0.3525 V, Kvco 2.708 GHz/V, Icp 21.7 µA, a loop bandwidth of 4.26 MHz. The fit of the kicked edges
left a residual of 2.8 fs rms, against shifts of up to 0.66 ps. The estimate took 126 to 151 s of CPU time,
most of it in the kicked transient. The same run at tt (parameter file of the same CI run, band 7, vctrl 0.3056 V, Kvco
2.883 GHz/V, Icp 23.2 µA, 4.14 MHz) took 127 to 165 s.

| Source | Figure | Free-running L(1 MHz) at ss (dBc/Hz) | ss (ps rms) | tt (ps rms) |
|---|---|---|---|---|
| Ring switches and tails | `jitter_oscillator_ps` | −65.3 | 25.7 | 20.5 |
| Control path (V/I converters and mirrors) | `jitter_control_ps` | −66.5 | 21.7 | 20.2 |
| Bias block, through the ring's reference | `jitter_bias_ps` | −69.3 | 9.6 | 9.5 |
| vdd/2 divider | `jitter_reference_ps` | −73.8 | 6.3 | 6.2 |
| Pump and bias at the filter | `jitter_pump_ps` | | 1.4 | 1.1 |
| R1 | `jitter_filter_ps` | | 0.75 | 0.66 |
| Modulator, bench seeds | `jitter_modulator_ps` | | 1.15 | 1.47 |
| All | `jitter_ps` | | 35.6 | 31.0 |

![Phase noise by source at ss](../plots/phase_noise_ss.png)

The specification's limit is 15 ps, so the design misses it (the note on the ring and control path noise has the
reading and the attempts). With every local net at 0.3 fF and the same lock setting, which leaves the ring at
3.47 GHz, the estimate at ss gives 37.4 ps (ring 28.1 ps, the other sources unchanged). The blocks bench's run
at 0.3 fF takes its own lock setting from its own tuning grid.

The sensitivity curves, in 1e15 rad/C (mean, rms, peak), with the charge swing C·ΔV of each node:

| Node | Mean | Rms | Peak | qmax (fC) |
|---|---|---|---|---|
| n1 | −0.22 | 1.62 | 2.89 | 0.61 |
| n2 | −0.19 | 1.51 | 2.82 | 0.73 |
| ring | −0.34 | 1.57 | 2.43 | 0.81 |
| hp1 | −0.10 | 1.26 | 2.26 | 0.23 |
| hn1 | −0.23 | 1.39 | 3.12 | 0.21 |

The peak of about 2.5e15 rad/C means that 5 aC moves an edge by 0.53 ps, which is what a charging current of
about 9 µA gives (Δt = Δq/I), and the tails carry 7.5 and 8.2 µA at the cycle's mean bias. qmax uses the node
capacitance read from the step that each kick leaves against the same instant one period earlier, so it is only a
guide.
The estimate itself uses the phase per unit charge and does not depend on it.

## Checks

Linearity was checked once at ss by hand (`python3 -m pllbench.jitter --corner ss --parameters FILE
--linearity`), with the same fifty kicks at 2.5 aC and at 10 aC. The rms of every
node's curve stayed within 1.3% of the 5 aC run, and its mean within 0.03e15 rad/C (0.07e15 at 10 aC). Single
kicks on the steep parts of a curve moved by up to 8% of the peak at 2.5 aC and 17% at 10 aC, because the
earlier kicks shift the phase at which each later kick lands by up to a few picoseconds.

Every noise run must use the sparse solver (KLU gives wrong `.noise` results), and the estimate fails if a log
shows otherwise. A fully-on switch can read a negative thermal noise. No fixture did at ss, and a negative or
missing density fails the estimate rather than being clipped.
