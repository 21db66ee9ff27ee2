Design review
=============

Before any circuit was drawn, concrete cases were worked through the plan of the fabric clock generator by readers
who had no part in it, and each fault was kept only with a failing case that shows it. The plan was fixed for each
finding below, and no requirement was eased. The last column names the run that covers a finding, or the row of
``signoff/pending`` under which it waits.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test and status
   * - 1
     - On wake the DAC charged C1 only through R1 (198 ns at tt, 285 ns at ss), so the preset took 0.91 us at tt
       and 1.31 us at ss instead of 150 ns.
     - breaks relock
     - The loop filter has the port vc1, and the DAC presets vctrl and vc1 together from 450 ohm or less.
     - ``loop`` prints ``preset_ns``, the time for both nodes to come within 1/128 VDD of the code, from 0 V.
       Met in the first closed-loop runs (schematic): 75.4 ns at ss as printed by ``loop``, and 52.6 ns at tt, read
       from the waveform of a run that stopped before it printed its figures.
   * - 2
     - Relock at ss from a 3% start took 1.07 us to 100 ppm, 1.22 us with the wake.
     - breaks relock
     - C1 50 pF and C2 2 pF, the control code stored at standby entry, the divider restarted on a reference edge,
       a bias trickle in standby, and a gear shift as the fallback.
     - ``relock`` row on the model. Pending (``fabric_pll:spec:relock``), the model is not built yet.
   * - 3
     - A part calibrated at 0 C and woken at 110 C starts 8.5% off, which takes well over 1 us, and the comparator
       could not find the nearest tap.
     - breaks relock
     - The comparator gets the DAC tap vref, a six-step search stores the control code, and the wake code is
       offset by the drift coefficient times the temperature change.
     - Model case "warmed in standby" and ``relock_with_search``. Pending (``fabric_pll:spec:relock_with_search``,
       ``logic``).
   * - 4
     - The trim counted 4.8 counts between its two taps, so one count moved the bandwidth to 5.2 MHz at ff.
     - breaks bandwidth
     - Trim at a ratio of 8 over 256 reference cycles at codes 24 and 40 (about 40 counts), geometric pump steps of
       10%, and a preset to the interpolated code.
     - ``bandwidth_low`` and ``bandwidth_high`` on the model, and a logic case with a count off by one. Pending
       (``fabric_pll:spec:bandwidth_low``, ``fabric_pll:spec:bandwidth_high``, ``logic``).
   * - 5
     - The outer presets sat 2% from the window edges while the search leaves up to 4.1%, so a part flagged on every
       wake and searched again without end.
     - breaks relock
     - Fine range of 18% or more, presets 29/64 to 35/64, and cal_fail on a flag straight after a rerun.
     - ``band_overlap`` at both temperatures and a logic case where calibration can't succeed. Pending
       (``fabric_pll:spec:band_overlap``, ``logic``).
   * - 6
     - A 2.1 : 1 band span can't cover 3.2 to 4.4 GHz at ss and ff once the band capacitors carry cspread.
     - breaks range
     - Span of 2.6 : 1 or more at tt, placed from the oscillator bench at every corner.
     - ``range_low`` and ``range_high`` at every corner and both temperatures. Pending
       (``fabric_pll:spec:range_low``, ``fabric_pll:spec:range_high``), the oscillator bench is not built yet.
   * - 7
     - A closed-loop run of 0.6 us ended before a 300 ps step had settled (81 ppm against 20 ppm).
     - breaks lock rows
     - Start at the model's lock voltage with a 300 ps step and run 1.0 us, the bench's minutes set to 45, and the
       two-run scheme if the transistor run passes 30 minutes.
     - ``loop`` prints ``settle_ns`` and ``freq_error_ppm`` for ``lock_typical`` and ``lock``. The first runs did not lock (6123 ppm at ss, and a stop at 632 ns at tt; see
       the design note on the first closed loop), so both rows stand in ``signoff/pending``.
   * - 8
     - Edge counts over 64 cycles resolve only 1.6%, so lock was asserted 1% off and kept with vctrl pinned.
     - breaks lock detection
     - Lock also needs 256 clean samples of up and down, and is lost on four wide samples, a count difference of
       two or a near-rail flag.
     - Logic bench cases. Pending (``logic``).
   * - 9
     - The plan's passive-spread figures did not follow from its own loop values.
     - wrong figure
     - Figures recomputed for the new filter.
     - ``bandwidth`` and ``phase_margin`` rows. Pending with the linear model.
   * - 10
     - The whole CI with the reruns that the rows force came to about 34 minutes on 8 cores.
     - costs the CI aim
     - A short mismatch bench, the loop bench's minutes set, and CI time measured at the first landing.
     - ``.ci/run`` prints the time of each stage. The first CI run that went to its end took 3577 s, nearly all of it the ``loop``
       bench (3199 s of CPU time for the transistor run at ss), over the 30-minute aim. That is the trigger for the
       two-run scheme.

Second review
------------

A second reading of the plan found five more cases. None has been simulated, because each rests on a part that is
not built yet (the trim and standby logic, the models and the mismatch bench). Each case was read against the
plan's own figures and holds there, so each stands in ``signoff/pending`` with the rule that the part must follow.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 46

   * - #
     - Failing case
     - Severity
     - Rule for the part, and status
   * - S1
     - The trim reads only Kvco and assumes Icp from its code. A mirror pair with 10 mV per device is off by about
       14% at one sigma, so a two-sigma part leaves 3 to 5 MHz.
     - breaks bandwidth
     - The trim must measure Icp R1 Kvco (the pump run steadily into R1 with vc1 held) and the bandwidth rows must
       be checked over mismatch seeds. Pending (``trim_measures_pump``).
   * - S2
     - The control window has 11.25% of room above a cold preset, while drift, band step, count resolution and
       comparator offset need 12%, and supply drift has no budget. A flag while running has no recovery.
     - breaks lock in operation
     - Supply drift gets a budget, the window or fine range is widened to fit, and a flag while running gets a
       defined response. A model case calibrates at one extreme and runs at the other. Pending
       (``window_drift_budget``).
   * - S3
     - Standby during calibration keeps unfinished codes, and wake uses them as valid.
     - wrong bandwidth after wake
     - A calibration-valid bit is cleared when a search starts and set when the trim ends. Wake without it runs
       the full calibration, and the stored control code is updated only while lock is asserted. Pending
       (``standby_during_calibration``).
   * - S4
     - Bandwidth and phase margin are evaluated only at the band centre, where the trim's slope error vanishes.
     - breaks bandwidth
     - The linear model evaluates every band at both window thresholds and the centre, with the local Kvco and the
       trim code that the logic chose, and reports the worst. Pending (``bandwidth_over_window``).
   * - S5
     - The stored control code can be 4% off (comparator offset, DAC step and settling, standby entry at the bottom
       of the spread), so relock at ss takes about 1.05 us.
     - breaks relock
     - Calibrate the comparator offset against a known DAC voltage and give the model the remaining worst-case
       error, standby entry at full spread included. Pending (``relock_code_error``).
