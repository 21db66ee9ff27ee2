# Pump trim from two holds

## Why the trim changed

The first trim counted the ring at DAC codes 24 and 40, so it read the oscillator's gain and nothing of the pump.
Under the specification's mismatch the pump's currents spread by 41 to 54% at one sigma, and that spread went
straight into the bandwidth (1.55 to 8.9 MHz over 20 seeds against the rows' 3 to 5 MHz). The trim now reads the
product that sets the bandwidth, (Iup + Idn) Rs Kvco, with the pump, the resistor spread and the ring's gain in it.

## The holds

After the band search the loop stays open and the divider counts at a ratio of 8. The DAC holds vc1 at the
search's preset code P (`preset_vc1` on, `preset_vctrl` off), and vctrl is free. The pump's up side is held on
at trim code 8 for 32 settling and 256 counted reference cycles, then its down side. vctrl then sits at
vP + Iup Rs and at vP - Idn Rs, where Rs is R1 plus the DAC's output resistance at vc1 (the ladder's 220 ohm
times rspread, its drivers and the preset switch). Each count is floor(256 f / (8 x 312.5 MHz)), so one count is
9.766 MHz of the ring.

The holds always run at code 8, whatever code was in use before, so a rerun reads the same counts as the first
calibration.

## The arithmetic

The logic works in integers, and the RTL does exactly the same.

| Quantity | Rule |
|---|---|
| delta | count_up - count_dn, and a delta of zero or less fails the calibration |
| F(s) | round(65536 x 1.1^(s - 7.5)) for s = -1 to 15 (29150 at s = -1, 62486 at 7, 68735 at 8, 133945 at 15) |
| trim | the number of s from 0 to 14 with 65536 T >= delta F(s) |
| trim_clamped | 65536 T < delta F(-1), or 65536 T >= delta F(15) |
| sum | count_up + count_dn |
| offset | floor((2 K (768 - sum) + 8 delta) / (16 delta)) |
| code | P + offset, held to 20 to 44 |
| preset_clamped | set when the code had to be held |

The trim is the code that brings delta times 1.1^(trim - 8) nearest to T, rounded in the logarithm. For example a
band that reads 407 and 360 has delta 47, and 65536 x 46 lies between 47 F(7) and 47 F(8), so the trim is 8. The
offset is round(K (384 - mean count) / (4 delta)) with K the nominal (Iup + Idn) Rs at code 8 in quarter DAC codes,
because the two holds sit K/8 codes either side of P. It moves the close's preset to where the ring runs at
3.75 GHz (384 counts).

| Constant | Value | Where it comes from |
|---|---|---|
| T (`TRIM_TARGET`) | 46 | the middle of the window below |
| K (`TRIM_K`) | 66 | (25.12 + 25.98) uA x 3533 ohm over VDD/256 at tt |
| Rs/R1 (`LADDER_RATIO`) | 1.071 | 3533 ohm against 3300 ohm at tt |

## The target

The bandwidth follows Icp R1 Kvco, and the trim holds that product whatever the resistors do, so the target is
found on the linear model (`linear.trim_target`). The plan's loop (25 uA, 2.6 GHz/V, N 12, 3.3 kohm, 50 pF, 2 pF)
is scaled in Icp R1 Kvco and judged at the three corners' passives (1.0, 1.2 and 0.8, with Icp R1 held). The rows
allow 0.749 to 1.186 times the plan's product. The low end is ss with the passives at 1.2, where the bandwidth
reaches 3 MHz, and the high end is ff at 0.8, where it reaches 5 MHz. The phase margin never binds, being 54.4
degrees at the low end at ff.

The holds read 2 (Rs/R1) Icp R1 Kvco of the static currents, which at 9.766 MHz a count puts the window at 35.2 to
55.8 counts. Its middle is 45.5, so T is 46, and 46 with 18% either way (37.7 to 54.3) lies inside. The detector's
gain (the characteristic's current over the static one) is taken as 1, and the blocks bench measured 0.999 at tt.
The figure of about 41 counts in "Fabric clock generator: architecture" (section "Revision after the corners",
paragraph "Trim") leaves the window at the bottom, because 41 less 18% is 33.6 counts, below 35.2.

## Error budget

| Item | Share |
|---|---|
| counts, each within one, so delta within two at 46 | 4.3% |
| trim step, half of 1.1 | 4.9% |
| Kvco at the thresholds against the secant between the holds | 6% |
| the preset switch | 1% |
| the pump's amplifier and matching | 1% |
| all | 17.3%, within 18% |

The window leaves 23.5% below 46 and 21.3% above, so the budget closes with a little room at the top.

The matching share of 1% is the matched pump's. The present pump matches only its replica, so its weaker side,
which sets the loop's gain at lock, can lie tens of percent below the mean that the holds read, and the budget does
not close for it (design note on the matched pump's attempts).

## Run at tt

The blocks bench at tt (`signoff sim signoff/fabric_pll.toml blocks --corner tt`, schematic blocks with the linear
model) measured the DAC's output resistance at vc1 by sweeping 10 uA into it at code 29 with `preset_vc1` on.

| Figure | Value |
|---|---|
| Rs - R1 (`dac_resistance_ohm`) | 233.0 ohm |
| Rs/R1 | 1.0706 |
| up hold | 25.12 uA, vctrl 0.4060 V (code 37.1) |
| down hold | 25.98 uA, vctrl 0.2255 V (code 20.6) |
| K | 66 |

Note that the down hold at tt sits less than a code above the window's bottom. A seed whose down current is 40% high
would put vctrl near code 17, so the mismatch bench measures the kept band from code 16 to 48.

With T at 46 the same run gave every band in the output range a trim of 4 to 8 and put the linear model's
bandwidth at 3.72 to 4.27 MHz and its least phase margin at 63.9 degrees, over the bands at both thresholds and
the centre (`bw_min_mhz`, `bw_max_mhz`, `pm_min_deg`). The kept band at the preset is band 5, which reads 418 and
363 counts and takes trim 6. Bands 0, 1 and 7 to 10 clamp their preset code, as bands far from 3.75 GHz at the
preset should. With twice the wire load the run gave 3.67 to 4.23 MHz and 63.7 degrees.

## Mismatch bench

For every seed the bench takes the two holds at code 8 from the seeded pump's static currents into a vctrl held
where the nominal pump's holds put it (the present pump's matching loop acts on its replica, which the holds do not
disturb), reads the kept band's curve at the two vctrl values, applies the arithmetic above, measures that seed's
static currents at its code and the codes beside it at both thresholds, and judges the linear model with the weaker
side's current at its code. The curve is measured once a corner from code 16 to 48.

In the mismatch bench under `signoff sim` at tt, ss and ff on commit b4d1942 (schematic) the present pump left 10 of 20 seeds at tt, 8 at ss and 11 at ff
without a trim: their holds left the kept band's curve, their current did not rise with the code, or a static
current did not settle. The seeds that trimmed gave 2.89 to 5.62 MHz at tt, 2.60 to 5.06 MHz at ss and 3.08 to
5.45 MHz at ff, and the bench ended with an error at every corner, so it printed no bandwidth figure (design note on
the matched pump's attempts).
