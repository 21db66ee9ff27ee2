# DAC ladder power in lock

The plan puts the R-2R ladder at about 0.6 mW and asks for it to be off in lock. The blocks bench walks the 64
codes and reads the DAC's supply current at each (schematic). At tt the ladder draws 0.56 mW at code 32 but 1.0 to
1.7 mW at the other codes of the window (1.73 mW at code 21), 0.73 to 1.29 mW at ss and 0.77 to 2.39 mW at ff.
Code 32 is the cheapest code because only the MSB driver is high. Around the usual lock codes (29 to 35) the ladder
takes 1.2 to 1.7 mW at tt, over ten times the plan's 0.1 mW for the DAC and comparator together.

Today one `en` powers the code inverters, the ladder and the window string, so the ladder stays on in lock. A
separate ladder enable needs:

| Where | Change |
|---|---|
| `vdac` | a port `ladder` after `en`; the six code inverters take their supply from `ladder` and `Nterm` its gate, while the window string stays on `en` |
| `pll_core` | a pin `ladder` passed to `xdac` |
| logic | an output `ladder`, high from one reference cycle before `preset` rises until one cycle after it falls, and during the six comparisons at standby entry |

With `ladder` low the drivers park high, as in standby, so vref goes to VDD. The preset switches then see their
gate below both terminals and leak 1.4 to 2.5 nA into the filter (a leakage deck run by hand with en low, at tt, ss and ff). The
order matters: a preset asserted while the ladder is still off would drive both capacitor nodes towards VDD, and
`above` reads low whenever the ladder is off.
