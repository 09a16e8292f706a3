Design review
=============

The plan was reviewed before design work by working concrete cases through it by hand. Each
finding below was checked against the plan, and the plan was changed where the case held. No
limit of the specification was eased. The last column names the row, test or run that covers the
finding; where that is not built yet, it is on the pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - With 16 mV of hysteresis and 9.5 mV of threshold error, a slicer at the worst offset
       has one trip point inside the quiescent band of ``bp``, so it loses its state in the
       1 1 1 run from 110 to 140 us. Ripple and noise close the window further.
     - high
     - Hold rule: half the smallest hysteresis covers the threshold error at three sigma, half
       the ripple and 4.5 sigma of ``bp`` noise. Hysteresis 28 to 36 mV, threshold error 6 mV,
       ``bp`` noise under 1.4 mV rms.
     - ``slicer_error`` (30 samples at every corner, met), the own row ``bp_noise`` (``.noise``
       estimate, missed and pending), and the chain at 1% over 30 samples (``make montecarlo``,
       0 errors in every sample, recorded in the README).
   * - R2
     - The imbalance budget adds to 4.4%, over the 4% row. Each S2D output's class-A bias
       mismatches by about 100 nA at one sigma, with no loop to null it.
     - high
     - The C_z loop senses the rectifier input nodes and nulls the net DC current after every
       mirror and sink. Residual DC error under 0.5% of the peak, output gain difference under
       1.5%, rectifier 2.5%, 0.5% systematic.
     - ``rect_imbalance`` (30 samples at every corner, measured at ``imon``).
   * - R3
     - C_z starts empty, so one S2D output carries 20 uA of DC at start-up. The attack holds
       that false peak and only the 100 nA release removes it, so bits after 60 us are lost.
     - high
     - Start-up sequence ``ready``, ``acquire``, ``run`` from ``bias``. V_x held at the input
       bias until ``ready``, ``crel`` held empty with the attack off until ``acquire``, the
       band-pass in reset until ``run``. C_z corner 50 to 150 kHz. The preamble ends on a 1.
     - ``startup_bias`` and ``startup_bits`` at 100, 200 and 400 mV at every corner.
   * - R4
     - A swap of the attack and release references moves the 5% step at ``bp`` by only 2 to 7%,
       inside the 10% agreement limit, so that planted fault is not caught.
     - high
     - Plant the swap of the release and band-pass references instead, which starves the
       band-pass OTA.
     - The fault ``tests/faults/refswap.patch`` on ``model_agreement`` in
       ``signoff/ronask.toml``. The swap makes the chain's step larger, not smaller (228 mV
       against 198 mV at tt), because the release runs faster and the starved band-pass has a
       lower high-pass corner, and the row reads -13.3% (model bench at tt).
   * - R5
     - A chain run that stops at 100 us has decisions only up to 97 us and reads zero errors.
     - medium
     - Decision times come from the stimulus, a missing decision is an error, a run that ends
       before 160 us gives no figure, and the bias final value is the mean over 150 to 160 us.
     - pytest: ``tests/test_bits.py`` and ``tests/test_post.py`` (known errors, inverted
       polarity, truncated and garbled waveforms).
   * - R6
     - The ``env`` source resistance against the band-pass input capacitor puts an unplanned
       pole near 150 kHz, and at ss and 0 C the 1% step falls to 29.6 mV.
     - medium
     - The ``env`` resistance times C1 is a planned pole of 0.45 to 0.65 MHz, and the step is
       budgeted through all three poles.
     - ``slicer_error`` at every corner, which divides by the transistor step.
   * - R7
     - Carrier ripple at ``bp`` is 7 to 13 mV peak to peak once the weaker half-cycle stops
       refreshing ``env``.
     - medium
     - Ripple budgeted with the weaker half-cycle skipped, under 3 mV at ``bp``, with the pole
       of R6.
     - Chain rows, and the ripple at ``bp`` in the datasheet (0.12 mV peak to peak at tt on a
       steady 100 mV carrier, noise check run, schematic).
   * - R8
     - The log step grows with carrier amplitude toward moderate inversion, so a model with
       n UT ln(1/(1 - m)) misses the 200 mV step by 15 to 24%, and the 5% pulse at 400 mV passes
       the band-pass swing.
     - medium
     - The model fits the ``env`` step per amplitude from block runs. Band-pass swing 0.4 V,
       clipped recovery within 2 us.
     - ``chain_5pct`` at 400 mV at every corner. The model bench fits the detector's slope from
       a block run at each of its two amplitudes (100 and 200 mV), and ``model_agreement`` holds
       the model's 200 mV step to the chain's at every corner.
   * - R9
     - CI time was about 50 minutes, and the imbalance bench had no budget.
     - medium
     - The imbalance bench starts from the operating point with the supply up and runs 10 us.
       Run budgets of 3 minutes for a chain run, 90 s for a slicer run and 15 s for an
       imbalance run.
     - The CPU times of the benches in the README.
   * - R10
     - A high-pass resistor of tens of megaohms in ``res_high_po`` takes about 40,000 um2 and
       acts as a distributed RC line.
     - medium
     - The high-pass element is a MOS pseudo-resistor biased by a replica.
     - ``pm_bandpass`` and the band-pass poles fitted by the model bench, given in the
       datasheet at each corner.
   * - R11
     - ``run`` at 54 us, which the first budget allowed, misses the last preamble edge at 50 us.
       A payload that opens with 1 1 then has no edge until 80 us, and the slicer keeps its
       power-up state. The only locked pattern opens with 0, which hides the case.
     - high
     - ``ready`` at 20 to 24 us with ``acquire`` and ``run`` about 8 us apart, so ``run`` is up
       well before 50 us at every corner.
     - Own row ``chain_ones_first`` (payload 1 1 0 1 0 0 0 1 1 0 at 5% and 100 mV, every
       corner).
   * - R12
     - At 1.5 uA into the detector, shot noise of one log device is about 15 nV/sqrt(Hz) at
       ``env``, which gives 1.5 mV rms at ``bp`` before the S2D and the other devices, so the
       1.4 mV budget fails and ``data`` can flip in runs of equal bits. Transient devices are
       silent, so no chain row shows it.
     - medium
     - The rectifier passes its current at a gain of one into wider log devices, about 5 uA
       peak at 100 mV, which lowers the log device's noise voltage by about 1.8 times. The
       detector's attack and hold stages were then found to dominate and were redesigned, from
       15.7 to 5.6 mV rms at ``bp`` at tt, still over the budget. The whole-chain estimate is
       now 4.28 mV at tt.
     - Own row ``bp_noise`` (bench ``noise``, the whole chain), missed and pending.

Review of the first cut
-----------------------

The first cut of the whole chain was read as netlists and as the run folders of one whole
``signoff run`` at tt, ss_cold and ff_hot with 30 mismatch samples. The cases below held, and the
plan was changed for each. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - The rectifier carries a large standing current. Each S2D output's DC is its folding
       source less its pair current and its class-A sink, and the C_z loop held only their
       difference, so 2.7 to 6.5 uA sat under half-cycle peaks of 7 to 10 uA at tt. It diluted
       the 1% step at ``bp`` to 1.1 to 53 mV over corners and samples, and ``slicer_error``
       failed at ss_cold and ff_hot.
     - high
     - An output common-mode loop in the S2D holds the common part of the two output currents
       at a small positive current, with a start-up hold and a phase-margin figure of its own.
       The rectifier sums the diode current of each input with the clamp current of the other,
       so what is left of the common part cancels in ``out``.
     - ``slicer_error``, own rows ``step_1pct`` (at least 40 mV at mean minus three sigma, 30
       samples, every corner) and ``pm_cm``, and ``standing_pct`` printed by the imbalance bench.
   * - V2
     - ``imbalance_pct`` divided peaks that included the standing current, so it read 3.3% where
       the half-cycle gains differed by up to 6.6% at three sigma.
     - high
     - The figure is the imbalance of the half-cycle gains, each peak at ``imon`` above the
       standing current, and ``imon`` is a copy of the rectifier's output mirror into a port at a
       fixed voltage.
     - ``rect_imbalance``, ``core_imbalance``, and the pytest known answers in
       ``tests/test_measure.py`` (a rectified sine on a pedestal, both orders).
   * - V3
     - The noise bench fed the detector from an ideal source, so the S2D and rectifier noise that
       the detector demodulates into ``env`` was left out of ``bp_noise``.
     - high
     - The noise bench estimates the whole chain: the back end by ``.noise``, and the S2D's
       output currents near the carrier, near 6 MHz and their common part in the band, each
       brought to ``bp`` by the detector's slope.
     - Own row ``bp_noise`` (bench ``noise``, a ``.noise`` estimate), and ``make noisecheck``,
       which finds the estimate low by up to a factor of two (design notes, Noise method check).
   * - V4
     - Two wire loads sat on ``xdut.rf_in`` and ``xdut.data``, which are ports, so they made two
       floating nodes and the operating point fell back to a transient.
     - medium
     - The loads of ``rf_in`` and ``data`` sit on the outer nets.
     - The chain and slicer run logs, which no longer report a singular matrix or the fallback.
   * - V5
     - The attack runs at ten times the current into ten times the capacitor of the original,
       which no document stated. It now runs at 12 uA into 40 pF, forty times both.
     - medium
     - Kept for noise: at 3 uA the attack and hold pairs gave about 4 mV rms at ``bp``, at 12 and
       16 uA the detector's whole share is 3.1 mV (noise bench, tt). To be listed with that
       figure among the changes from the original.
     - The datasheet's list of changes from the original.

Review of the changes
---------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W1
     - A common-mode loop that nulls the rectifier input voltages holds the mean of a logarithm,
       which the carrier amplitude and the transconductance move, so it leaves up to 30% of the
       peak as standing current.
     - high
     - Both loops hold currents. The rectifier returns the difference of its two diode copies
       (``senz``) and their common DC less a small target (``senc``), which the S2D integrates on
       C_z and on the common-mode capacitor. Because the rectifier output takes only the
       difference of the two inputs, the common-mode loop sets no part of the step.
     - Own row ``step_1pct``, ``chain_5pct`` at 400 mV, ``standing_pct`` of the imbalance bench.
   * - W2
     - The C_z loop nulled log-compressed voltages, so each millivolt of sense offset left about
       95 nA of DC error, 1.9% of imbalance.
     - high
     - As W1, so only mirror ratios remain.
     - ``rect_imbalance`` (as gains), ``core_imbalance``.
   * - W3
     - 1.4 mV rms at ``bp`` cannot be met with tens of kilohms in the ``env`` path, and the
       isolated-bit check left noise out.
     - high
     - ``env`` is driven from ``crel`` by a pfet source follower of about 2 kOhm, the carrier
       ripple is filtered by a pole after the band-pass loop, and the 1% step is raised to at
       least 40 mV.
     - Own rows ``bp_noise`` and ``step_1pct``.
   * - W4
     - The noise estimate missed the S2D's baseband noise, which each rectifier half passes
       while it conducts, and the band near 6 MHz.
     - medium
     - The estimate adds the common part over the band and the band near 6 MHz with a weight of
       1/9.
     - ``bp_noise``. The check against a chain transient with seeded noise sources is listed in
       ``signoff/pending`` until it is run.
   * - W5
     - ``imon`` copied the log device, whose node cannot follow a falling current under about
       1.2 uA, so the standing current read high and the gains low.
     - medium
     - ``imon`` is a copy of the rectifier's output mirror into a port held at 0.5 V.
     - ``rect_imbalance``, ``core_imbalance``.

Review of the built receiver
----------------------------

The whole receiver with the drawn core was read as netlists, run folders and plots: one
clean-clone CI run, the leaf netlists, the measurement code and its tests, and three extra chain
runs at tt (a 2 mV supply step in the run of ones, and the 400 mV chain with the sense and loop
nodes saved). The plan was changed for every case below. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Y1
     - The comparator kicks its own input. At each rising ``data`` edge of the 1% chain at tt,
       ``bp`` jumps from the lower trip (869.6 mV) to 905.3 mV within 0.1 us, 11 mV short of
       the upper trip, because it reaches the comparator through the 0.9 MOhm ripple resistor.
       With noise, a runt pulse can follow the edge.
     - high
     - Isolate the latch from the input devices, or drive ``bp`` from a low impedance. A
       ``data`` edge may move ``bp`` by at most 4 mV against the new state, measured against a
       run with a capacitor in the comparator's place.
     - Own row ``kick``, not built yet (``kick`` in ``signoff/pending``).
   * - Y2
     - A 2 mV supply step in the run of ones of the 1% chain at tt moves ``env`` by -0.17 mV and
       ``bp`` by +17.2 mV, because the ``env`` follower's current is set by a resistor to vdd
       and the comparator's threshold is a divider of vdd.
     - high
     - A follower current that does not follow vdd, a cascoded rectifier output mirror where
       its Early effect matters, and the comparator's threshold from the band-pass reference
       node. At most 2 mV at ``bp`` against ``ref`` for a 2 mV step.
     - Own row ``supply_step``, not built yet (``supply_step`` in ``signoff/pending``).
   * - Y3
     - The nearer trip sits 15 to 20 mV from the quiescent ``bp`` in a run of equal bits, while
       the noise at ``bp`` is 4.3 to 5.0 mV by estimate and 5.5 to 7.9 mV by the seeded
       transient. At 2 to 4 sigma ``data`` toggles falsely at any index, and the model's PRBS at
       2% already counts errors.
     - high
     - Both hold margins at least 5 sigma of the true noise at every corner. The true noise is
       a chain transient with every significant device's noise at its own terminals, and the
       low-pass, attack, hysteresis and currents are chosen on the model by the fewest errors.
     - Own rows ``hold_sigma``, ``model_prbs_1pct`` and ``chain_1pct_noise``, not built yet
       (listed in ``signoff/pending``), with ``bp_noise`` and ``noise_method`` pending.
   * - Y4
     - At 400 mV the rectifier's sense diode nodes ``fpa`` and ``fpb`` fall to 0.16 to 0.18 V at
       each carrier peak (0.12 V at ss_cold), so the nfet copies M21 and M22 run in triode, the
       common-mode loop node ``vcm`` follows the data and ``env`` carries a slow tail of about a
       quarter of the 5% step.
     - medium
     - The pfet sense units are four 4/10 fingers (sixteen times their old W/L), so every sense
       copy stays in saturation at 400 mV at every corner. The ``env`` tail is read after each
       return edge from 3 us and in runs of zeros from 8 us after the dip edge.
     - Own rows ``env_tail`` (5%, 100 and 400 mV, every corner), ``rect_imbalance_400`` and
       ``sense_headroom_400`` (the smallest V_DS - V_DSsat of ten sense copies).
   * - Y5
     - The C_z sense copies set the imbalance spread, and the four-times area that the
       attribution asked for was never drawn.
     - high
     - Drawn at four times their area, common-centroid with dummies. The spread doubled,
       because the W/L that headroom at 400 mV needs raises the units' gm/I as fast as the area
       lowers their threshold mismatch. The design notes give the analysis and the next
       attempts.
     - ``rect_imbalance`` (missed, pending) and ``core_imbalance`` (met).
   * - Y6
     - A negated two-pole loop of 51.9 degrees read 231.9 degrees, so a swapped loop input
       passed the 50 degree rows, and the imbalance reading used windows fixed to the carrier
       phase, so a true 4% imbalance read 0% with ``imon`` 125 ns late.
     - high
     - ``phase_margin`` refuses a loop gain without a positive real part at the lowest frequency
       and a phase that leads at a crossing, and keeps the worst of every downward crossing.
       The half-cycle windows run between the notches of ``imon``, and a maximum on a window's
       edge fails.
     - pytest: ``tests/test_measure.py`` (negated and conjugated loops, two crossings in both
       orders, a 4% imbalance delayed by 0, 60, 125 and 190 ns) and ``tests/test_post.py``.
   * - Y7
     - The loop margins are taken without a carrier, where the loops run at about 60 nA a side,
       and the detector's hold loop is shown stable at tt only.
     - medium
     - A transient step of each S2D loop at its integrating node with the 100 mV carrier, and
       the ``env`` overshoot of the detector's return step, at every corner.
     - Own rows ``step_replica``, ``step_cz`` and ``step_cm`` (bench ``loopstep``), and
       ``env_overshoot_pct`` printed by the model bench.
   * - Y8
     - The attack is slower than the datasheet said: the fitted time constant is 0.35 to 0.53 us
       against 0.11 us, because the follower's transconductance is that of one input device.
     - medium
     - The datasheet gives the fitted figure. The attack is to be chosen with the noise (Y3).
     - The model bench's printed fit, and the datasheet's model table.
   * - Y9
     - ``.ci/run`` installed its packages into whatever ``python3`` it found, which fails on a
       system Python that refuses pip (PEP 668).
     - medium
     - ``.ci/run`` installs into ``build/venv``, and the Makefile puts it first on PATH.
     - ``.ci/run``, also run against a copy of Python marked as externally managed (design
       notes, Measurements).
   * - Y10
     - ``bp_noise`` was labelled extracted, the README gave the imbalance bench as 10 us (it
       runs 24 us) and did not say that the merged extraction's 30-sample sigma differs from the
       finger-by-finger one, and the missed stretch row ``model_prbs`` was not on the pending
       list.
     - low
     - Labels and text corrected, and every unmet figure listed.
     - The README and ``signoff/pending``.

Review of the changes to the plan
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Z1
     - The first hold rule took the threshold error, ripple, supply and kick from both margins
       in fixed millivolts, and the run margin went negative before any noise
       (14 - 6 - 1.5 - 4 - 4 = -1.5 mV).
     - high
     - One inequality, 0.86 S >= 2 (E + R/2 + P) + 2 k sigma, with each term a share of the 1%
       step S, and the kick given an edge margin of its own.
     - Own row ``hold_sigma``, not built yet (pending).
   * - Z2
     - Six sigma of the true noise needs about 1 mV rms, a five- to sevenfold cut that the
       310 uA left by the supply row cannot buy.
     - high
     - Five sigma (noise under 0.042 S, 1.9 mV at the smallest step), with the model's PRBS at
       1% and the true noise as a second measure.
     - Own rows ``hold_sigma`` and ``model_prbs_1pct``, not built yet (pending).
   * - Z3
     - A tail limit from 3 us after a dip edge conflicts with the release: a 5% step is still
       13 to 38% short of its level at 3 us.
     - high
     - The tail is read from 3 us after each return edge, which the attack drives, and in runs
       of zeros from 8 us after the dip edge.
     - Own row ``env_tail``, and the known-answer tests in ``tests/test_tail.py``.
   * - Z4
     - A noise estimate corrected by tone runs at the same injection points agrees with the
       seeded transient by construction, and injecting the attack, hold and follower noise at
       the log input overstates it.
     - medium
     - Every significant device's noise at its own terminals, the uncorrected estimate compared
       share by share, and the hold margin held against the transient.
     - ``noise_method`` and the own row ``chain_1pct_noise`` (pending).
   * - Z5
     - A kick read from the chain is masked by the band-pass's own slew, and a 16 mV/us triangle
       moves the trip centre by 1 mV for every 60 ns of delay difference.
     - medium
     - The kick is the difference from a run with a capacitor in the comparator's place, and
       the trip levels come from a ramp of 1 mV/us or slower, centred on ``bp`` in a long run
       of equal bits.
     - Own row ``kick`` and the trip centre of the slicer bench, not built yet (pending).
   * - Z6
     - After an outage to 0 V the bias cell kept its timer state, so the sequence skipped its
       holds.
     - high
     - A reset from the reference current empties the ramp and holds the outputs low.
     - Own row ``startup_bits_restart``.

The same review found that the rectifier's uncascoded output mirror moves ``env`` by 9 to 17 uV
for a 2 mV supply step through its Early effect, so the supply budget gives it a share. It is
covered with ``supply_step``.
