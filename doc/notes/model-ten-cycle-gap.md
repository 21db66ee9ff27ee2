# Ten-cycle gap between the model and the transistor runs

## What was seen

In the ten cycles after a 100 ps step the model took off more phase than the transistor runs at every corner, and
most at ff. The CI run of commit b2426e0 (trim 8) gave 60.3 against 53.6 ps at ff. The `loop` bench at ff at the
logic's trim 7 gave 56.5 against 49.5 ps (`model_error_pct` 14.3). That run was `signoff sim
signoff/fabric_pll.toml loop --corner ff` on the circuits of commit f99896c, with the bench of the working tree
that became commit 7337e1c before the scaled table was added.

Taking the ten-cycle correction as 1 - (1 - g)^10, the model's gain a cycle g was 19% above the transistors' at ff
(0.088 against 0.074), 4% at tt and 13% at ss in the CI run.

## Reading

We read the three transistor runs of that bench folder by hand against the model's runs in its `model` folder,
stepped minus unstepped, on each falling reference edge. The charge is C1 vc1 + C2 vctrl with the corner's spread,
and the ring's frequency is the mean over the reference cycle from the `clk_out` crossings, set beside the table's
frequency at the transistors' own vctrl over the same cycle.

| Cycle after +100 ps | Phase error, transistors (ps) | Phase error, model (ps) | Charge, transistors (fC) | Charge, model (fC) | Ring change, transistors (MHz) | Table at the same vctrl (MHz) |
|---|---|---|---|---|---|---|
| 0 | 100.06 | 100.00 | 3.19 | 3.16 | 1.57 | 2.15 |
| 1 | 97.24 | 96.37 | 6.51 | 6.21 | 5.13 | 6.08 |
| 2 | 92.58 | 91.47 | 9.39 | 9.11 | 6.00 | 7.01 |
| 4 | 81.53 | 78.82 | 14.59 | 14.31 | 6.49 | 7.56 |
| 7 | 65.21 | 60.21 | 21.10 | 20.60 | 6.05 | 6.96 |
| 10 | 50.55 | 43.49 | 26.24 | 25.26 | 5.40 | 6.21 |

The -100 ps run reads the same with the signs turned. The charge agrees within 4%, and the transistors put in
slightly more, so the detector gain, the pump current at the lock voltage, the reset overlap and the filter are
not the term. From the third cycle on, the ring moved 0.86 to 0.89 times what the table gives for the same vctrl.
The first two cycles lag further (0.73 and 0.84), which is the ring's control amplifier following the ripple of
vctrl.

## Term

The term is the table's slope at the lock voltage. The bench splices the point that its delay fit measured inside
the core at the first guess (0.3344 V, with the divider attached) into the tuning curve. At ff that point lies
1472 ppm above the curve and 12.8 mV above the curve's point at 0.3216 V, so the segment between them rises at
3.23 GHz/V, while the curve's own segments rise at 2.78 to 2.85 GHz/V. The lock voltage (0.3326 V) lies on that
segment, and 3.23 x 0.86 = 2.78. At tt the point lies 1112 ppm off, and the segment under the lock voltage rises
at 3.07 against 2.94 GHz/V, which matches the smaller gap there.

One change at a time, the model alone from the same state and parameters (ten-cycle correction, ps):

| Model change | +100 ps | -100 ps |
|---|---|---|
| none (the bench's parameters) | 56.51 | -56.67 |
| tuning curve scaled by 1.001472 through the lock point | 50.72 | -50.74 |
| detector gain 1 in place of 1.017 | 55.78 | -55.93 |
| reset overlap 0 in place of 21.8 ps | 56.51 | -56.67 |
| C2 doubled | 51.05 | -51.08 |
| retimer delay 50 ps longer | 56.48 | -56.64 |
| pump mismatch 0 | 56.49 | -56.64 |
| pump current 5% lower | 54.35 | -54.48 |
| transistors | 49.51 | -49.78 |

Only the table and C2 move the figure by more than the gap's tenth. C2 is not the term, because the charge and
vctrl of the transistor runs already match the model's filter.

## Change

The model for the ten-cycle comparison now takes the tuning curve scaled through the measured lock point
(`ring_table` in the loop bench). The core's loads slow the ring by a nearly fixed ratio, and the scale is the
ratio of the two measured frequencies at that voltage, so nothing is fitted. By hand on the same records it takes
off 50.7 ps at ff against 49.5 and 49.8 ps, and 45.2 ps at tt against 45.3 and 45.8 ps. What is left at ff
(about 1.2 ps) was not traced. It is of the size of the ring's lag in the first two cycles. The bench itself,
`signoff sim signoff/fabric_pll.toml loop --corner ff` and `--corner tt` at commit 7337e1c, then gave
`model_error_pct` 2.6 at ff and 3.3 at tt, against 14.3 and 3.8 with the spliced table.

The settling run's behavioural ring followed the spliced table too, so it was about 16% steeper at the lock
voltage than the ring in the core at ff, and 4% at tt. It now follows the scaled table as well (commit 8db01d9
onwards), and the settling comparison takes that one table. The first run with it, `signoff sim
signoff/fabric_pll.toml loop --corner ss` on commit 8db01d9's loop bench, read trim 8, `freq_error_ppm` 2.82,
`settle_ns` 460.7, `model_error_pct` 7.59 and `model_settling_error_pct` 2.08 at ss (schematic and model).
