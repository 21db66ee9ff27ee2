# A stale pulse at the start of the transistor runs

## What failed

The `loop` bench at tt under `signoff sim` (schematic, band 7, code 28, after the divider's new cells came in)
finished its settling run and then failed its transistor runs with "a feedback edge lies -1913 ps from its
reference edge". The same bench had passed by hand before the divider changed.

## Waveform reading

Edges in ns from the three runs' records, threshold VDD/2:

| Run | Reference edges | div_clk rising edges | up | vctrl at the reference edges (V) |
|---|---|---|---|---|
| no step | 0.86, 4.06, 7.26, 10.46 | 1.66, 4.057, 6.957, 10.139 | high from 0.883 to 4.144 | 0.3049, 0.3210, 0.3153, 0.3084 |
| +100 ps | 0.76, 3.96, 7.16, 10.36 | 1.66, 4.056, 6.957, 10.137 | high from 0.783 to 4.144 | 0.3049, 0.3207, 0.3159, 0.3099 |
| -100 ps | 0.96, 4.16, 7.36, 10.56 | 1.66, 4.057, 6.937, 10.035 | high from 0.983 to 4.140, again from 4.183 to 7.021 | 0.3049, 0.3215, 0.3454, 0.3572 |

The "edge" at 1.66 ns is a runt: div_clk, which the retimer starts high, dips to 0.24 V for about 7 ps on the
ring's first edge after the wake. The bench took it as the first feedback edge, but the detector did not see it,
so the up pulse of the reference edge at 0.86 ns stayed high until the real feedback edge at 4.057 ns. The pump
turned on at 2.26 ns (a quarter of the way from that runt to the compared edge) into that stale up pulse, which
raised vctrl by 16 mV in every run. In the -100 ps run the compared reference edge at 4.16 ns then came after the
detector's reset at 4.14 ns, so it paired with the next feedback edge, 2.8 ns later, and up stayed high each
cycle: vctrl climbed to 0.368 V and the ring ran 4.6% fast. Oscillator edges per divider cycle followed the
moduli in every run (9 and 11 for the two cycles around the wake, then the modulator's sequence).

## Cause

The bench, not the core: the reference ran from before the wake, so its earlier edges left the detector holding
up, and only a feedback edge that the detector sees clears it. The earlier divider's first output was a full edge,
which hid this.

## The same at ff, the other way round

With that fix the bench at ff met every row but `model_agreement`, which read 168%: the +100 ps run took 125 ps
of phase the wrong way and moved vctrl by +5547 uV against -1884 uV for -100 ps, where the model gave about 55 ps
either way. At ff the divider's first edge after the wake (1.642 ns) is a whole edge, and the detector saw it:
dn rose at 1.660 ns and, with no reference edge to pair it, stayed high until the compared reference edge. The
pump turned on at 2.245 ns into that dn, so vctrl fell from 0.328 to 0.301 V in every run before the first
comparison. In the +100 ps run the reference edge at 3.946 ns reset the stale dn, the feedback edge at 4.054 ns
then raised dn again with no reference edge to clear it until 7.146 ns, and vctrl fell to 0.262 V: a cycle slip.
The probe runs (pump off, reference from 0.5 ns) show which it is at each corner: at tt dn did not rise after the
first edge (a runt), at ss and ff it rose 27 and 19 ps after it (1.710 and 1.661 ns).

## Fix

The reference source holds low until the compared edge, which starts its train (`first_reference_delay` in
`pllbench/loop.py`), and where the probe run shows that the detector sees the divider's first edge, a series
source adds one reference pulse at that edge, so that the two clear each other while the pump is still off
(`paired_edge`). Both apply to the transistor runs and to the whole run from the preset.
