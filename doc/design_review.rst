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
     - ``loop`` prints ``preset_ns``, the time for both nodes to come within 1/128 VDD of the code, from 0 V, in
       its settling run; the ``blocks`` bench prints the DAC's own ``preset_ns`` at five codes. Met: 48.2 ns at tt, 79.2 ns at ss and 31.5 ns at ff from 0 V (``loop`` settling runs in the CI run of b2426e0,
       schematic), against the plan's 150 ns.
   * - 2
     - Relock at ss from a 3% start took 1.07 us to 100 ppm, 1.22 us with the wake.
     - breaks relock
     - C1 50 pF and C2 2 pF, the control code stored at standby entry, the divider restarted on a reference edge,
       a bias trickle in standby, and a gear shift as the fallback.
     - ``relock`` row on the model fitted in the ``blocks`` bench, the worst of six wakes on the worst stored
       codes. Met: 0.642 us at tt, 0.769 us at ss, 0.694 us at ff (schematic, model, CI run of b2426e0).
   * - 3
     - A part calibrated at 0 C and woken at 110 C starts 8.5% off, which takes well over 1 us, and the comparator
       could not find the nearest tap.
     - breaks relock
     - The comparator gets the DAC tap vref, a six-step search stores the control code, and the wake code is
       offset by the drift coefficient times the temperature change.
     - ``relock_with_search`` on the model in the ``blocks`` bench: 4.36 us at tt, 4.41 us at ss, 4.31 us at
       ff. Logic cases ``relock_drift``, ``warmed_standby`` and ``warmed_standby_compensated``: passed.
   * - 4
     - The trim counted 4.8 counts between its two taps, so one count moved the bandwidth to 5.2 MHz at ff.
     - breaks bandwidth
     - Trim at a ratio of 8 over 256 reference cycles at codes 24 and 40 (about 40 counts), geometric pump steps of
       10%, and a preset to the interpolated code.
     - ``bandwidth_low`` and ``bandwidth_high`` from the linear model in the ``blocks`` bench, with the trim the
       logic chose: 3.92 to 4.41 MHz at tt, 4.05 to 4.85 MHz at ss, 4.32 to 4.68 MHz at ff. Logic case
       ``trim_count_off_by_one``: passed.
   * - 5
     - The outer presets sat 2% from the window edges while the search leaves up to 4.1%, so a part flagged on every
       wake and searched again without end.
     - breaks relock
     - Fine range of 18% or more, presets 29/64 to 35/64, and cal_fail on a flag straight after a rerun.
     - ``band_overlap`` in the ``oscillator`` bench at both temperatures: least 16.0% at ss, 16.2% at tt and 16.1% at ff, against 3% (schematic). Logic case
       ``cannot_calibrate``: cal_fail after one rerun, nothing more in 10 us.
   * - 6
     - A 2.1 : 1 band span can't cover 3.2 to 4.4 GHz at ss and ff once the band capacitors carry cspread.
     - breaks range
     - Span of 2.6 : 1 or more at tt, placed from the oscillator bench at every corner.
     - ``range_low`` and ``range_high`` in the ``oscillator`` bench at every corner and both temperatures: the lowest band
       reaches down to at most 3.00 GHz (ff, 0 C) against 3.2 GHz, and the highest up to at least 5.61 GHz (ss, 110
       C) against 4.4 GHz (schematic).
   * - 7
     - A closed-loop run of 0.6 us ended before a 300 ps step had settled (81 ppm against 20 ppm).
     - breaks lock rows
     - Start at the model's lock voltage with a 300 ps step and run 1.0 us, the bench's minutes set to 45, and the
       two-run scheme if the transistor run passes 30 minutes.
     - ``loop`` settling run prints ``settle_ns`` and ``freq_error_ppm`` for ``lock_typical`` and ``lock``, run
       1.2 us after the close: 1.55 ppm at tt, 1.94 ppm at ss and 1.61 ppm at
       ff, within 100 ppm 482, 460 and 320 ns after the close (schematic, behavioural oscillator and divider).
   * - 8
     - Edge counts over 64 cycles resolve only 1.6%, so lock was asserted 1% off and kept with vctrl pinned.
     - breaks lock detection
     - Lock also needs 256 clean samples of up and down, and is lost on four wide samples, a count difference of
       two or a near-rail flag.
     - Logic cases ``lock_from_one_percent`` (-9 ppm over the 64 cycles before lock), ``pinned_in_lock`` and
       ``pinned_from_close``: passed.
   * - 9
     - The plan's passive-spread figures did not follow from its own loop values.
     - wrong figure
     - Figures recomputed for the new filter.
     - ``bandwidth_low``, ``bandwidth_high`` and ``phase_margin`` from the linear model: phase margin at least
       64.5 deg at tt, 67.5 deg at ss, 59.0 deg at ff.
   * - 10
     - The whole CI with the reruns that the rows force came to about 34 minutes on 8 cores.
     - costs the CI aim
     - A short mismatch bench, the loop bench's minutes set, and CI time measured at the first landing.
     - ``.ci/run`` prints the time of each stage. The first CI run that went to its end took 3577 s, nearly all of
       it the ``loop`` bench, which triggered the two-run scheme (finding 14). The CI run on a clean clone of commit b2426e0
       (``.ci/run`` with an empty HOME, 8 cores), with the ``mismatch`` and ``standby`` benches and the spur and
       jitter estimates added, took 2128 s, SIGNOFF OPEN with every lock row met. That is over the 30-minute aim,
       and the run on two cores is finding 40 (design note on the loop bench's run time).

Second review
-------------

A second reading of the plan found five more cases, each read against the plan's own figures. The status column
names the run or logic case that now covers each, or its row in ``signoff/pending``.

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
       be checked over mismatch seeds. The ``mismatch`` bench now gives the pump current over 20 seeds: it spreads
       by about 40% (one sigma), because the pump's copying devices run near weak inversion, and at the plan's
       centre band that takes the bandwidth to 1.55 to 8.92 MHz at tt (1.65 to 7.75 MHz at ss, 1.77 to 9.88 MHz at ff) with the trim at code 8. The trim still reads
       only Kvco, so the case stays pending (``trim_measures_pump``).
   * - S2
     - The control window has 11.25% of room above a cold preset, while drift, band step, count resolution and
       comparator offset need 12%, and supply drift has no budget. A flag while running has no recovery.
     - breaks lock in operation
     - Supply drift gets a budget, the window or fine range is widened to fit, and a flag while running gets a
       defined response. A model case calibrates at one extreme and runs at the other. A flag while running now
       reruns the calibration (logic case ``near_rail_running``: lock again 4.10 us later), and
       ``relock_with_search`` calibrates at 0 C and wakes at 110 C. The supply-drift budget is not written yet, so
       the case stays pending (``window_drift_budget``).
   * - S3
     - Standby during calibration keeps unfinished codes, and wake uses them as valid.
     - wrong bandwidth after wake
     - A calibration-valid bit is cleared when a search starts and set when the trim ends. Wake without it runs
       the full calibration, and the stored control code is updated only while lock is asserted. Logic case
       ``standby_in_calibration``: cal_valid cleared, the stored code kept, the whole calibration on wake.
   * - S4
     - Bandwidth and phase margin are evaluated only at the band centre, where the trim's slope error vanishes.
     - breaks bandwidth
     - The linear model evaluates every band at both window thresholds and the centre, with the local Kvco and the
       trim code that the logic chose, and reports the worst. Done in the ``blocks`` bench; the rows
       ``bandwidth_low``, ``bandwidth_high`` and ``phase_margin`` are the worst over that grid (finding 4).
   * - S5
     - The stored control code can be 4% off (comparator offset, DAC step and settling, standby entry at the bottom
       of the spread), so relock at ss takes about 1.05 us.
     - breaks relock
     - Calibrate the comparator offset against a known DAC voltage and give the model the remaining worst-case
       error, standby entry at full spread included. Each calibration now reads the comparator's offset against
       the held preset code and standby stores its search result less that offset (logic cases ``offset_plus``,
       ``offset_minus`` and ``offset_beyond``). The ``relock`` row wakes on the worst codes that remain, standby at
       the bottom of the spread included (finding 2).

Review of the first closed loop
-------------------------------

The first loop landed with every block as transistors and did not lock. Its waveforms were read cycle by cycle,
and the plan was revised (architecture, "Revision after the first closed loop"). Each finding below names the run
that covers it now; figures are from the schematic and name their run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test and status
   * - 11
     - The ring was tuned alone, without the 0.15 fF that ``pll_core`` puts on its net, so the loop closed 1.5%
       slow.
     - breaks lock
     - The parent ``oscillator_core`` holds everything that loads the ring, and ``pll_core`` instantiates it.
     - ``oscillator`` bench on ``oscillator_core`` at every corner; ``loop`` prints ``core_ring_offset_ppm``, the
       ring in ``pll_core`` at the settling run's lock voltage against 3.75 GHz. It read +1394, +1398 and +878 ppm at tt, ss and
       ff in the CI run of commit b2426e0, and in the same run the ``oscillator`` bench found ``pll_core`` within
       0.0056% of ``oscillator_core`` at one point at every corner and both temperatures, 0.0087% with doubled
       wires at ff (schematic).
   * - 12
     - The control device was square-law (0.5 to 6.8 GHz/V across the window in band 7 at tt).
     - breaks bandwidth
     - A linear control path in ``vco`` (design note on the linear control), tuning measured at seven voltages.
     - ``oscillator`` bench prints the gain spread against the trim's slope; the worst band's gain stays within 1.19%, 1.41% and
       1.66% of the trim's slope at tt, ss and ff in the CI run of commit b2426e0 (schematic), against 6%.
   * - 13
     - The 6-bit preset leaves up to half a step of frequency error, which the first bench did not budget.
     - risks cycle slips
     - The settling run starts from the code nearest the lock voltage, with the 300 ps step.
     - ``loop`` settling run: started from DAC codes 27, 37 and 29 at tt, ss and ff, with
       phase steps of 299, 299 and 299 ps, each settled to 100 ppm without a slip (482, 460 and 320 ns, CI run of
       commit b2426e0).
   * - 14
     - The whole transistor loop cost 3199 s of CPU time at ss and the CI 3577 s.
     - breaks the CI aim
     - The two runs of ``loop``; the whole run stays a make target outside CI.
     - ``loop`` bench (in the CI run of commit b2426e0 it took 1354, 1195 and 1274 s of wall time and 2358, 1819 and 2154 s
       of CPU time at tt, ss and ff, with the transistor runs beside the settling run); the CI time printed by ``.ci/run``.
   * - 15
     - Long runs stopped with "Timestep too small", the pump held off too.
     - breaks every long run
     - trap with trtol 1 and chgtol 1e-16 in the configuration's spice options (design note on trap and small
       charges); every run checks the time it reached.
     - ``loop`` prints ``stop_ns`` and ``transistor_stop_ns`` and fails a run that stops short: every settling run reached 1326 ns and every
       transistor run its end (37.4 to 37.9 ns) at tt, ss and ff in the CI run of commit b2426e0. At ss a step cap of 64 ps still stopped, which the bench now meets
       with a cap of 32 ps and a rerun at 5.33 ps (design note on the settling run's stop at ss).
   * - 16
     - The pump's dump node sat 25 to 70 mV below vctrl while a pulse flowed.
     - pump gain and linearity, spur
     - A dump buffer that sinks and sources the whole pump current (design note on the dump buffer).
     - The pump deck run by hand (``python3 -m pllbench.pump --corner NAME``, schematic) read the dump node's
       largest departure from vctrl during a 1.5 ns pulse behind the loop filter as 2.57, 3.58 and 2.83 mV at tt,
       ss and ff, and at most 4.74 mV in its pulse bench (design note on the dump buffer). The ``blocks`` bench
       runs the same characteristic but does not print the dump node. ``reference_spur`` is met: -71.7, -70.8 and
       -67.5 dBc at tt, ss and ff in the ``blocks`` bench of the CI run of commit b2426e0 (schematic), most of the
       ripple being the window comparator's kickback (design note on the comparator's kickback).
   * - 17
     - At 2 : 1 Kvco the bandwidth leaves 3 to 5 MHz at the window edges even with a perfect trim.
     - breaks bandwidth rows
     - Kvco within 6% of the slope that the trim reads across the window.
     - ``bandwidth_low``, ``bandwidth_high`` and ``phase_margin`` from the linear model over every band at both
       window thresholds and the centre, in the ``blocks`` bench: 3.84 to 4.39 MHz at tt, 3.91 to 4.68 MHz at ss,
       4.25 to 4.82 MHz at ff (linear model fitted to the schematic).
   * - 18
     - The seeded modulator's wander moves a first-to-last frequency by up to 43 ppm.
     - lock rows decided by the stop cycle
     - ``freq_error_ppm`` is a least-squares slope through every edge of the last 64 cycles; the product's seeds
       are zero.
     - Known-answer test of the fit with a dithered clock in ``tests/test_measure.py``; logic case
       ``silent_seeds`` (modulus 12 on all 889 cycles).
   * - 19
     - One feedback edge can sit two oscillator periods from the modulator's mean phase.
     - ``lock_transistor_correction`` decided by the seeds
     - Transistor runs with the same seeds, each stepped run judged against a reference run (first the one with
       no step, now the run with the opposite step).
     - ``loop`` transistor runs: no wrong-sign correction at tt, ss or ff;
       vctrl moved by -1850 and +1873 uV at tt, -1930 and +1906 uV at ss, -1911 and +1911 uV at ff for -100 and
       +100 ps (CI run). The runs first met a stale detector pulse from the divider's first edge, which the bench now clears
       (design note on a stale pulse at the start of the transistor runs).
   * - 20
     - A tuning grid on ``pll_core`` costs 26 to 41 minutes a corner.
     - breaks the CI aim
     - The grid runs on ``oscillator_core`` with vctrl from a source; ``pll_core`` is checked at one point.
     - ``oscillator`` bench: the tuning grid on ``oscillator_core`` took 335 to 411 s of
       CPU time a corner in the ``blocks`` bench (its runs under ``signoff sim`` by hand), and ``pll_core`` is
       checked at one point.
   * - 21
     - Half a DAC step off with the 300 ps step, the loop at ss reads 20.7 ppm after 1.0 us.
     - breaks ``lock`` at ss
     - The settling run lasts 1.2 us after the close.
     - ``lock`` at ss: 1.04 ppm after 1.2 us from DAC code 34 (``loop`` settling run in the CI run,
       schematic).
   * - 22
     - The co-simulated modulator was clocked about 1.8 times per divider cycle, through a bridge whose in_low and
       in_high differ; the divider's phase walked by nanoseconds.
     - breaks lock at every corner
     - in_low equal to in_high on every bridge that carries a clock, and the wrapper passes only known levels.
     - Every ``loop`` run counts the modulator's clock events against the divider cycles and compares the moduli
       with the RTL's own sequence, and fails on a mismatch; ``tests/test_cosim.py`` drives the co-simulated
       modulator alone with slow edges (one step a cycle, the RTL's own sequence). In the settling runs at tt, ss and ff the modulator
       was clocked once a divider cycle and every modulus matched the RTL's own sequence.

Third review: the corners against the specification's mismatch and spread
--------------------------------------------------------------------------

The loop met every binding row at tt, ss and ff when the third review read the netlists, the benches and their
measurement code, the logic and its bench, the model and the noise and spur estimates. Findings 23 to 26 show a
part that meets its rows at the nominal corners and misses them on a real part, so new locked rows judge the
mismatch seeds, the crossings of device corner and passive spread, and the jitter at the lowest bandwidth. A
reading of the revised plan (architecture, "Revision after the corners") found 34 to 38, and a run of ``.ci/run``
pinned to two cores found 39 and 40. Findings 23 to 26, 29, 30, 32 and 34 to 37 wait for the matched pump, the new
trim and the oscillator's fifth band bit, and each names its row in ``signoff/pending``. The figures below are from the CI run of commit 5b44822 pinned to two cores unless another
run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test and status
   * - 23
     - Under a 10 mV sigma on every device the pump's up and down currents spread 41 to 54% at one sigma, because
       four copies in a chain run near weak inversion and the matching loop corrects only its replica. The static
       phase error reaches 48.6 to 55.9 ps.
     - stretch row, and the bandwidth with 24
     - One mirror a side from the reference, unit devices, and the matching loop on the dump node.
     - Pending (``static_phase_error_mismatch``, and the three ``*_mismatch`` rows). A pump of unit mirrors with
       its amplifier on the dump node matched within 0.9% at two sigma and brought the static phase error to
       17.1 ps over 10 seeds at tt, but its fast matching loop bent the characteristic and took the bandwidth rows
       to 6.24 to 7.28 MHz, so it was not kept (design note on the matched pump's attempts). On the present pump
       the ``mismatch`` bench read 52.9 ps over 20 seeds at tt, and at ss 16 seeds gave no figure because their
       pulses outlast a cycle (CI run of commit b275f55, schematic).
   * - 24
     - The trim reads only the oscillator's gain, so the pump's spread passes to the bandwidth: 1.55 to 8.92 MHz
       at tt over 20 seeds at trim 8.
     - breaks the bandwidth rows on a real part
     - The trim counts with the up side and then the down side held on into R1 with vc1 held, which reads
       (Iup + Idn) R1 Kvco.
     - The trim counts the two holds, in the RTL, the model and the linear model, and ``tests/test_logic.py``
       holds the linear model's choice against the calculator in Icarus. The ``mismatch`` bench now runs each
       seed's holds, the logic's choice and the loop at both thresholds with the weaker side's current. On the
       present pump 10 of 20 seeds at tt, 8 at ss and 11 at ff leave no trim (holds outside the kept band's curve,
       a current that does not rise with the code), and those that trimmed gave 2.60 to 5.62 MHz over the corners,
       so the three rows stay pending with the matched pump (``mismatch`` bench under ``signoff sim`` on commit
       b4d1942, schematic).
   * - 25
     - The jitter estimate was made at one bandwidth (4.25 MHz at ss) and rises to 14.5 ps at 3 MHz, because the
       control path, the bias and the VDD/2 divider reach the ring through 2.7 GHz/V unfiltered.
     - breaks ``jitter`` at the low end of the bandwidth row
     - The fixed part of the ring's current filtered well below the loop bandwidth, band tails through filters.
     - Pending: ``jitter_low_bandwidth`` is not built yet.
   * - 26
     - The ring's current follows the resistor spread, so at ss with the passives at 0.8 no band reaches 3.75 GHz,
       and at ff with the passives at 1.2 the top band reaches only 4.51 GHz.
     - breaks range and lock at an allowed crossing
     - A fifth band bit as a coarse step, a span of about 3 : 1.
     - ``range_low_crossing`` and ``range_high_crossing`` run the ``oscillator`` bench at both crossings and both
       temperatures. In the CI run of commit 5b44822, at ss with the passives at 0.8 the lowest band
       starts at 4.111 GHz at 0 C and 3.967 GHz at 110 C and no band holds 3.75 GHz (``target_bands`` 0), so
       ``range_low_crossing`` is missed and stays pending until the fifth band bit is built. At ff with the
       passives at 1.2 the highest band reaches 4.624 and 4.512 GHz, so ``range_high_crossing`` is met
       (schematic).
   * - 27
     - The model's agreement over ten cycles after a phase step sees only the proportional gain, and the model
       took off more phase than the transistors at every corner (60.3 against 53.6 ps at ff).
     - a wrong filter term can pass
     - The model is also held against the settling run over the first microsecond after the close, and the ff gap
       is traced.
     - ``model_agreement_settling`` in the ``loop`` bench runs the model from the settling run's own state at
       the close and holds it against that run's phase error over the first microsecond (312 cycles): at most
       1.7, 2.1 and 0.8% of the starting step at tt, ss and ff, met (schematic and model). The ten-cycle gap was
       the model's tuning table, which spliced the point measured in the core into the curve and so rose 16%
       steeper than the ring at ff. The table of the model and of the settling run is now the curve scaled
       through that point, and ``model_agreement`` reads 3.0, 7.6 and 2.8% (design note on the ten-cycle gap).
   * - 28
     - The oscillator and blocks benches shared their tuning grids through a cache whose key left out the
       measurement code, so a copy with a broken measurement read an intact copy's grid.
     - hides faults
     - No cache: each bench measures what its own rows need.
     - The cache is gone and each bench measures its own grid: the ``oscillator`` bench every band at codes 20, 24,
       40 and 44, the ``blocks`` bench every band at codes 20, 24, 32, 40 and 44 at its own corner, the points that the linear model and the trim read. ``tests/test_oscillator.py`` checks that a grid is measured
       by the calling bench's own decks.
   * - 29
     - The spur deck holds the modulus at 12, while the product's modulator moves the feedback edge by 188 ps rms,
       which alone puts about -67.5 dBc on the output at ss. The pump's noise duty is taken as the reset overlap.
     - understates the spur and the pump noise
     - The spur deck drives the feedback edge from the modulator's sequence; the noise duty adds the edge wander.
     - Pending (``spur_with_modulator``).
   * - 30
     - The impulse-sensitivity kicks were sized for the ring at an eighth of its current, and the estimate's
       convergence was never checked.
     - accuracy of the jitter estimate unknown
     - Kicks of about 1% of the swing charge and one run with twice the kicks and phases.
     - Pending (``jitter_kick_size``).
   * - 31
     - The ``loop`` bench ran the pump at trim 8 while the logic chooses 7 at tt and ff.
     - rows judged off the product's setting
     - The ``loop`` bench takes the trim that the logic chooses.
     - ``loop`` takes the trim by the logic's rule from the counts of its own tuning curve at the two holds (its
       own Rs and pump currents at code 8), runs every deck at it and prints ``trim``: 6, 7 and 6 at tt, ss and ff
       (CI run of commit b275f55). ``tests/test_logic.py`` holds the rule against ``trim_calculator`` in
       Icarus.
   * - 32
     - The rerun mark is cleared by any lock, so a flag after every lock reruns without end; a clamped code is not
       reported; the modulator's reset is asynchronous.
     - a part that never settles, silently
     - At most two reruns before cal_fail, a clamp status bit, a synchronous clear.
     - Built: the rerun count (LIMITS bits 4:3) allows two reruns and clears after 65536 cycles of lock; LIMITS
       bits 0 and 1 flag a clamped trim or preset code; the modulator clears on div_clk; a RATIO write outside
       10.24 to 14.08 is refused with LIMITS bit 2. The logic bench's cases ``flag_after_every_lock``,
       ``clamped_codes`` and ``ratio_writes`` pass (``signoff sim ... logic --corner tt``, 29 cases, 0
       failures).
   * - 33
     - An ``.ic`` on a missing node passed with a warning; the range rows took the first and last bands as the
       extremes; the ``mismatch`` bench had the gain and the filter typed in; a logic case with no checks passed;
       two pending rows said the circuit faults waited for parts that exist.
     - figures that do not follow the design
     - Each made to fail or to read the design.
     - An ``.ic`` on a missing node now fails the run (``tests/test_ngspice.py``, a real ngspice run). The range
       figures are the least and greatest over every band (``tests/test_oscillator.py``, a folded bank in both
       orders). The ``mismatch`` bench reads ``loop_filter`` from the cell netlist and measures the kept band's
       tuning curve in its own runs (band 5 at 2.94 and 2.92 GHz/V at the low and high thresholds at tt, band 5
       at 2.73 and 2.76 at ss, band 3 at 2.78 and 2.81 at ff, CI run of commit b275f55). A logic case with no check line counts as a
       failure (``tests/test_logic.py``). The circuit faults are now written (``vco_band3_leg`` and
       ``vco_buffer_input``, both caught by ``range_high_crossing``).
   * - 34
     - While the trim holds the pump's up side on, the matching amplifier runs to its rail and turns the sink off.
     - breaks the new trim
     - The matching loop settles with both sides idle, then holds the sink's gate through the two holds.
     - The sequence is built: the detector idles with both presets on and ``track`` high before the holds, and
       ``track`` is low through them. The present pump leaves ``track`` unconnected, because its loop matches a
       replica that the holds do not disturb. The pump whose own sink's gate is held is pending
       (``trim_measures_pump``); its first attempt moved the held gate by 0.47 mV over a whole trim at tt.
   * - 35
     - One preset pin closes both DAC switches, so during the trim the DAC holds vctrl too and the pump current
       bypasses R1.
     - breaks the new trim
     - The preset is split into a vc1 control and a vctrl control.
     - Built: ``vdac`` has ``preset_vc1`` and ``preset_vctrl``, and ``pll_core`` and the sequencer carry both.
       The ``blocks`` bench measures Rs - R1 at vc1 with only ``preset_vc1`` on: 233 ohm at tt, Rs / R1 = 1.071
       (``signoff sim ... blocks --corner tt``, schematic).
   * - 36
     - The new trim's budget did not close at the top: counts within one each are ±2, and the ladder's output
       resistance was left out.
     - breaks ``bandwidth_high_mismatch``
     - Target at the middle of the allowed window, counts at ±2, the ladder's ratio in the target, ±18% in all.
     - Built: ``linear.trim_target`` puts the target at 46 counts, the middle of 35.2 to 55.8 with Rs / R1 in it,
       and the budget books 17.3% (design note on the trim's holds). The plan's 41 would leave the window at the
       bottom. Its share for matching holds only with the matched pump.
   * - 37
     - A rerun measured with the old trim applied while the calculator assumed code 8.
     - breaks the bandwidth after a rerun
     - The holds always run at code 8.
     - Built: the sequencer applies code 8 for the holds whatever code was in use, and the logic bench's case
       ``rerun_from_trim`` passes.
   * - 38
     - The plan's 160 CPU minutes could not be met: the transistor runs cost 5.4 to 7.5 CPU minutes each against
       the plan's 1, and the revision adds grids, crossings and faults.
     - breaks CI on two cores
     - The run time budgeted from each bench's printed CPU minutes, the transistor runs' cost traced first.
     - Each bench prints ``cpu_min``. The transistor runs' step is set by the truncation error: ngspice holds
       trtol at 1 wherever an XSPICE device sits unless ``xtrtol`` is set, so the earlier comparison ran one
       setting twice. With trtol really at 7 the settling deck stopped, so trap with trtol 1 stays and no deck
       changed (design note on the loop bench's run time). The oscillator runs at the crossings and at the
       doubled wire load simulate the window ends alone. In the two-core CI run the benches printed 108 CPU
       minutes for ``loop``, 41 for ``blocks``, 26 for ``oscillator``, 14 for ``mismatch``, 2.6 for ``standby``
       and 1.2 for ``logic``, about 193 in all. The transistor runs are now a pair with opposite steps in place
       of three, which took the ``loop`` bench to 16.2, 14.5 and 12.6 CPU minutes at tt, ss and ff in runs by
       hand with every loop row met.
   * - 39
     - ``.ci/run`` exited 0 when its test stage failed, because its stage helper ended with an ``echo`` and bash
       ignores ``set -e`` inside a function called before ``||``.
     - breaks CI as a gate
     - The helper returns its command's status.
     - ``tests/test_ci.py`` runs ``.ci/run`` with stubbed tools and a failing test command and expects a non-zero
       exit, and with a passing one and expects 0.
   * - 40
     - CI on two cores took 108.7 minutes before the flow, the faults, the crossings and the grids that the cache
       spared were added.
     - breaks landing on two cores
     - Finding 38's budget, measured.
     - ``.ci/run`` pinned to two cores (``taskset -c 0,1``) on a clean clone of commit 5b44822 took 6043 s
       (100.7 minutes), SIGNOFF OPEN with every open row pending. That left about 9 minutes of two-core wall
       time for the flow and the three faults. With the flow and all four faults, ``signoff run --release``
       pinned to two cores on a clean clone of commit 5d9a978 took 5652 s (94.2 minutes), so ``.ci/run`` comes
       to about 96 minutes with its unit tests (design note on the loop bench's run time).

Fourth review: the pump attempts, the trim and its logic
--------------------------------------------------------

Three attempts at the matched pump were recorded and none was kept. The fourth review read the pump, its
attempts, the trim's logic and its bench cases, and the benches' measurement code, working the pump's matching
with small operating points of the kit's unit devices, running the logic bench with added cases, and feeding known
characteristics through the benches' schedules. It found 41 to 53, and a reading of the revised plan (architecture,
"Revision after the pump attempts") found 54 to 58. The pump becomes a replica branch of unit arrays, each written
as one instance with a multiplier, and its trim a law of unit counts. Findings 41 to 44, 47, 51, 52, 55 to 57 wait
for that pump and name their row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test and status
   * - 41
     - The planned matching loop held the dump node at vctrl, which balances the charge into dump and not the
       current, so a lasting phase error t of a period T moves the down current by T/(T - t). The first attempt
       bent the characteristic by 18.4% at tt and 25.5% at ss and put the bandwidth at 6.24 to 7.28 MHz.
     - breaks the bandwidth rows
     - The replica branch: unit arrays for the sources, a replica of the same unit always on outside the steering
       path, its amplifier driving the gate shared with the main sink. Nothing held through the trim, and the
       ``track`` pin goes.
     - Pending (``replica_pump`` and the three ``*_mismatch`` rows).
   * - 42
     - Trim code 8 switched part of the reference diode while codes 0 to 7 switched output units, so the 7-to-8
       step had a sigma of about 7.5% and fell in 2 of 20 seeds of the third attempt.
     - breaks the trim on some parts
     - A fixed diode and codes that only add unit output devices, with the logic holding the table of counts.
     - Pending (``replica_pump``).
   * - 43
     - The trim budget left out the pump's current across the window (9 to 11% at ss) and the weaker side that
       the loop runs on while the trim reads the sum (3.5% below the mean, 8.8% at the worst seed).
     - breaks the mismatch rows at the window ends
     - Both terms in the budget, with the target moved by the weaker side's mean.
     - Pending (``trim_budget_terms``).
   * - 44
     - The logic failed the trim only for a count difference of zero or less, so a hold past the band's linear
       range trimmed from the bent end of the curve with no flag.
     - a wrong trim with no status
     - Holds checked against the band's linear range, refused with a status bit.
     - Pending (``trim_hold_range``).
   * - 45
     - RATIO accepted 10.24 to 14.08, but the search and the preset aimed at 3.75 GHz whatever the ratio, so a
       part written 14.08 or 10.24 searched band 7 three times and set cal_fail at 11.8 to 11.9 us, and a write of
       14.08 in lock failed after two reruns.
     - a legal register value that never locks
     - The search's and the preset's targets follow RATIO.
     - Built: the search aims at 64 x RATIO / 12 counts at its divider of 12 and the close's preset at the ratio's
       own count sum. The logic bench's cases ``ratio_low_to_high`` and ``ratio_high_to_low`` lock at 10.24 and
       14.08 from cold and again after a write of the other end in lock, each with the tt, ss and ff parameter
       files (lock at 4.38 to 4.46 us from cold, run of the logic bench on commit f2041ef, real-number model with
       the RTL). A write that the kept band cannot follow reaches the new ratio through one near-rail rerun.
   * - 46
     - Standby during a rerun cleared the rerun count, so a flag after every lock with a standby in each rerun
       gave 25 calibrations in 80 us and no cal_fail.
     - endless recalibration
     - The rerun count clears only after lock in all since the last rerun, or on a calibration started by reset
       or a register write.
     - Built: a wake without cal_valid calibrates again and keeps the rerun count. The case
       ``standby_in_every_rerun`` (a flag after every lock, 1 us of standby in each rerun) ends in cal_fail at
       18.40 us after two reruns (same run).
   * - 47
     - The close's preset was interpolated with the nominal hold span, so a pump 40% weak closed at code 35
       (3.813 GHz) where the model's ring gives 3.754 GHz at code 33, and the bench's check used the same formula.
     - starts the close up to 1.7% off
     - A slope that the pump does not set, and the bench judges the preset against the model ring's code.
     - Pending (``close_preset_slope``).
   * - 48
     - ``ratio_writes`` never wrote the words beside 10.24 and 14.08, so bounds of 12.0 to 12.25 passed, and
       ``clamped_codes`` set and cleared both clamp bits by one event, so swapped LIMITS bits passed.
     - cases that cannot fail
     - Boundary words either side of each bound, and each clamp alone in each direction.
     - Built: ``ratio_writes`` writes the words either side of each bound (171798691 and 171798692, 236223201
       and 236223202) and checks the ratio kept and the refused bit, and ``clamped_codes`` sets each clamp bit
       alone in each direction with the others clear. Each of these and ``standby_in_trim`` fails on a copy of
       the project with a deliberate test bug (``tests/test_logic.py``).
   * - 49
     - The ten-cycle transistor runs had become a pair with opposite steps judged by half their difference, which
       is odd by construction: a down side that barely acts read as a good correction.
     - a gate eased
     - Three runs again, each stepped run judged against the unstepped one.
     - Built: three runs again, with no step and with -100 and +100 ps, each stepped run's vctrl and phase error
       taken against the run with no step, and the model judged the same way. A known-answer test with a side
       that barely acts (+1800 and -5 uV) reads one wrong sign. At tt, ss and ff no cycle was miscounted in 30
       and no correction had the wrong sign, with vctrl moved -1680 / +1678, -1818 / +1799 and -1788 / +1783 uV
       and the model within 2.82, 10.75 and 2.98% (``loop`` under ``signoff sim`` on commit 23927a6, schematic).
   * - 50
     - The dead zone read 0 for any dead zone up to 200 ps, because every point of the schedule sat more than
       113 ps from zero once the modulator's wander was on it.
     - a figure that is not measured
     - Static offsets of 5 to 40 ps either side with no wander, and a known-answer test with a dead zone.
     - Built: the ``blocks`` bench holds the modulus and reads the charge a cycle at static offsets of 0, 5,
       10, 20, 40 and 80 ps either side, and the model takes that width. A known-answer test with a 60 ps dead
       zone reads it exactly, centred and off centre. It reads 0 at tt, ss and ff (``.ci/run`` pinned to two
       cores on a clean clone of commit 522fbc0, schematic; design note on the dead zone).
   * - 51
     - The ``mismatch`` bench took the loop's current as the weaker side's static current (a detector gain of 1),
       while the ``blocks`` bench took the mean of the sides times the measured gain. The first attempt's gain of
       1.61 would have passed the mismatch rows.
     - rows that cannot see a bent pump
     - One rule in both benches: the weaker side's static current times the measured gain.
     - Pending (``mismatch_bench_rules``).
   * - 52
     - The ``mismatch`` bench refused seeds for faults the product does not have (a static current settled to
       0.1% where the holds resolve about 4%, codes the loop never uses), its hold agreement check could not
       fail, and its draws went in netlist order.
     - seeds lost to the bench
     - Criteria sized to what the rows need, a check that can fail, draws per device name.
     - Pending (``mismatch_bench_rules``).
   * - 53
     - The third pump attempt's netlist sat on a branch that did not land, so its note cited a commit that the
       project lacks.
     - an attempt that cannot be rerun
     - Every attempt lands in the project's history, reverted there if not kept.
     - The three attempts' netlists were lost with the checkout that held them, and the design note on the
       matched pump's attempts says so. Every attempt since is a commit in the main history.
   * - 54
     - The holds count at a ratio of 8 whatever RATIO holds, so a perfect trim fixes Icp Kvco and the loop gain
       goes as 12/N: 4.86 MHz at 10.24 at ff and 3.31 MHz at 14.08 at ss.
     - breaks the bandwidth at the ends of the accepted ratios
     - The trim's target scaled by RATIO/12.
     - Built: the trim aims the count difference at TRIM_TARGET x RATIO / 12 in integers, in the RTL and in
       the linear model, held against each other in Icarus at 10.24, 12 and 14.08. The ``blocks`` bench prints
       the linear model's bandwidth and phase margin at both ends over the bands that hold them (at tt 3.81 to 4.12 MHz and at least 64.2 degrees at 10.24, 3.68 to 4.13 MHz and at least 63.7 degrees
       at 14.08 at tt, 3.84 to 4.25 MHz and 67.3 degrees and 3.70 to 4.32 MHz and 67.1 degrees at ss, 4.15 to
       4.40 MHz and 58.2 degrees and 4.10 to 4.53 MHz and 57.9 degrees at ff, ``.ci/run`` pinned to two cores on
       a clean clone of commit 522fbc0, linear model fitted to the schematic).
   * - 55
     - Added as magnitudes, as rows over every seed require, the budget's terms reach 35.7%, and at ss the worst
       seed gives 2.95 MHz.
     - breaks ``bandwidth_low_mismatch``
     - Terms of one sign added linearly, the target raised by the weaker side's mean, half steps within 2.5%.
     - Pending (``trim_budget_terms``).
   * - 56
     - The holds centred on the temperature preset, so at tt the down hold sat 6.7 mV above vlo, and redoing
       both holds would take the cold start to 6.07 us.
     - breaks the cold start or sets cal_fail
     - vc1 held at code 32 for the holds, and a hold past the linear range fails the calibration with a status
       bit.
     - Pending (``trim_hold_range``).
   * - 57
     - A pump of about 300 unit instances at the first attempt's cost would add about 300 minutes to CI on two
       cores.
     - breaks CI on two cores
     - Unit arrays as one instance with ``m=N``, expanded only by the ``mismatch`` bench.
     - Pending (``replica_pump``).
   * - 58
     - A rerun count that clears only after 65536 consecutive cycles of lock outlives a tile's short wakes, so a
       tile that reruns twice in its life fails at its third rerun.
     - a working part stops
     - The lock count kept through standby and cleared only by a flag or a rerun.
     - Built: the lock count is kept through standby and cleared only by a flag, a rerun or a new calibration.
       The case ``reruns_over_short_wakes`` clears the count over four wakes of 55 us and then locks after two
       more reruns without cal_fail (run of the logic bench on commit f2041ef).
   * - 59
     - Ten cycles do not settle the oscillator's floating amplifier outputs (2 us at 110 C).
     - understates ``standby_power``
     - A 3 us settling run, checked against 300 ns earlier.
     - Built: 64.67 uW at ff, 110 C (``signoff sim``, fe43b3b).
