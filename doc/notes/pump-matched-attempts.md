# Matched pump: attempts not kept

## What the pump must do

Under the specification's mismatch the present pump's up and down currents spread by 41 to 54% at one sigma,
because four copies in a chain run near weak inversion and its matching loop corrects only a quarter-size replica.
The trim now reads (Iup + Idn) Rs Kvco from the pump's two holds, but the loop's gain at lock is the weaker side's
current, so a pump whose sides do not match still takes the bandwidth out of its rows. The pump that the plan asks
for has one mirror a side of unit devices, and an amplifier that holds the dump node at vctrl by driving the
sink's gate, so that it matches the real output devices. Its gate is held on a capacitor (`track` low) through the
trim's holds. The detector's holds, the `track` pin, the split preset and the logic are in the tree. The pump
itself is still the replica-matched one, because none of the three attempts below is finished at every corner.

## Attempt 1: unit mirrors, amplifier on the dump node, bootstrap to vctrl

The up source was one mirror of 1-fin, 40 nm units: 13 diode units, and 31 output units with 4, 8 and 17 more
switched at their gates by trim0 to trim2, while trim3 took 7 units out of the diode. The sink had the same 60
units on a gate driven through a T switch by a symmetric amplifier (24 input units a side, tail three times
`iamp`), with 18 kohm and 1 pF from the gate to ground as the hold capacitor and the loop's zero, and 6 pF from
dump to vctrl. With `track` low the idle side was cut off from dump and dump was tied to vctrl.

At tt (pump deck by hand, schematic, on the attempt's own branch) it gave 12.20, 26.13 and 50.10 uA at codes 0, 8
and 15, a worst trim step 2.8% off 1.1, up and down held within 0.17% nominally and 0.9% at two sigma of the
amplifier's offset (7.2 mV over 20 seeds), a dump node within 5.5 mV of vctrl during a 1.5 ns pulse at code 8, a
matching loop that settled 99 to 108 ns after enable with no overshoot on a 5% step, and a held gate that moved
0.47 mV over a whole trim. The mismatch bench's static phase error at tt fell to 17.1 ps over 10 seeds.

It was not kept, for two reasons.

- The matching loop balanced the charge into dump, not the current. Under a lasting phase error of width t a cycle
  of T it raised the down current by T / (T - t), so the characteristic bent: 18.4% at tt and 25.5% at ss against
  10% over 1.5 ns either side. The blocks bench fitted a detector gain of 1.61 and put the bandwidth rows at 6.24
  to 7.28 MHz at tt against at most 5 MHz, and the spur deck refused its window because the ripple's fundamental
  changed 6.8% between its halves (`signoff sim signoff/fabric_pll.toml blocks --corner tt` on the branch). The
  bootstrap capacitor needs the fast loop, because it lends the sink's charge to vctrl until the loop returns it.
- Its 250 devices and the settling of the loop in every deck cost 1032 CPU seconds in the blocks bench's detector
  and pump part at tt, and 70 to 125 CPU seconds a trim deck, which the two-core CI budget cannot carry over three
  corners and 20 seeds.

## Attempt 2: dump to ground, a slow loop with a boost after enable

The second attempt kept the mirrors, grouped the units two fins to an instance (199 devices in place of 274), put
dump's 4 pF to ground, and made the matching loop slow: a tail of about 10 nA charging 3 pF on the gate through
5 kohm, a time constant near a microsecond. A boosted tail (about 30 uA) ran for about 170 ns whenever `en` and
`track` were both high after either had been low, timed by 250 kohm and 1 pF inside the pump, and the hold
capacitor and dump waited at vctrl while the pump was off.

At tt (schematic, on the attempt's own branch) the blocks bench met its rows with it: bandwidth 3.99 to 4.55 MHz,
phase margin 64.8 degrees, reference spur -71.7 dBc, detector gain 0.993, and 231 CPU seconds for the detector and
pump part. The characteristic's linearity was 0.37%, and a whole trim of 32 + 256 cycles a hold moved the held
gate by 0.06 mV and the down current by 0.09% at each of 20/64, 32/64 and 44/64 VDD. It was not kept, because it is
not finished:

- After the boost, dump crept 2.3 to 2.5 mV off vctrl within 300 ns and the slow loop took microseconds to pull it
  back, so the pump deck's check of the matching loop after enable failed.
- The held up and down currents differed by up to 1.23%, at the first code after trim3's step, where the static
  run's idle ends before the boosted loop has settled.
- A lasting phase error moves dump instead of the down current: 150 mV off vctrl at 1.5 ns, at a rail at 3 ns,
  where a pulse carries 10.6 uA (the sign stays right).
- Neither ss nor ff was run, nor the mismatch bench.

Note also that the mismatch bench gives each instance one 10 mV draw whatever its fins, so 2-fin units overstate
that pump's mismatch by about the square root of two against 1-fin units of the same area.

## Attempt 3: unit mirrors with no matching loop

The third attempt dropped the matching loop and matched the sides by units alone. The up source was one mirror
of 1-fin, 40 nm lvt units from the reference diode (13 diode units, 6 with trim3 high, and 31 output units with
4, 8 and 17 more switched at their gates by trim0 to trim2). The down side copied the reference through 23 pmos
units into 24 nmos diode units (one fewer in the feed, for its higher drain voltage) and had the same 60 output
units and trim groups as the up source. The dump buffer was kept, with its tail three times as large, 1 pF in
place of 4 pF and 300 ohm in series with it. With 4 pF the buffer settled too slowly for a static segment at ss,
and without the resistor the static deck's 10 ohm vctrl source and 100 ps steps rang at every step under the
trapezoidal rule. A pull-up held the switched diode units' drain at the rail while trim3 was high, because the
floating node stopped the operating point at ff.

Figures (schematic, by hand and under `signoff sim` on the attempt's own branch):

- Pump deck by hand: at tt 12.17, 25.85 and 49.56 uA up at codes 0, 8 and 15 with the down side within 2%, a
  linearity of 0.13%, a reset overlap of 27 ps and a worst up/down mismatch of 8.5% nominal over the window,
  from the sides' different output resistance. ss gave a linearity of 0.43% and a worst mismatch of 9.6%, ff
  0.30% and 10.0%, and at ss the dump check at code 15 and 44/64 VDD stopped with a time step too small.
- Mismatch bench: the static phase error fell to 10.97 ps at tt (mismatch bench by hand) and 11.70 ps at ss
  (`signoff sim` at ss) over all 20 seeds, against 52.9 ps on the present pump. The seeds that trimmed gave 3.66
  to 4.22 MHz and at least 63.7 degrees at tt, and 3.53 to 4.09 MHz and at least 66.8 degrees at ss. But 4
  seeds at tt and 3 at ss gave no trim: the down current at codes 7 and 8 still drifted by more than 0.1% at the
  end of its static segment at the low threshold, and in two seeds the current did not rise from code 7 to code 8,
  because trim3's step of 1.12 rests on only 7 switched diode units.
- Blocks bench at tt (`signoff sim`): the ten rows that it judged there were met, reference spur -71.95 dBc; the
  two jitter rows printed no value at tt.
- Loop bench: met at tt (analog power 3.30 mW, model agreement 2.67%), but the run at ss failed with a feedback
  edge 1388 ps from its reference edge. That run was not read cycle by cycle, and ff was not run.

It was not kept, because the loop fails at ss and some seeds leave no trim. The mismatch bench at ff was not run
on it.

## Where the attempts' netlists are

The three attempts were made on side branches of a working checkout (the first two on one branch, the third on
another), and none of those branches reached the project's history. The checkout was not kept, so their netlists
are lost: this note holds only their description and the figures that their runs printed, and none of them can be
rerun. From now on every attempt at a block is committed to the main history, and reverted there if it is not
kept, so that its note can cite a commit that exists.

## Status

The mismatch rows, the trim's case in the design review and the static phase error stay in `signoff/pending`
with the present pump's figures.
