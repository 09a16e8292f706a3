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
     - ``slicer_error`` (30 samples at every corner) and the own row ``bp_noise`` (``.noise``
       estimate), both missed and pending. The chain at 1% over 30 samples (``make montecarlo``)
       is not built yet and is pending.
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
     - Planned as a fault on ``model_agreement``. The model bench and the faults are not built
       yet and are pending.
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
     - Chain rows. The ripple figure of the datasheet is pending with the datasheet.
   * - R8
     - The log step grows with carrier amplitude toward moderate inversion, so a model with
       n UT ln(1/(1 - m)) misses the 200 mV step by 15 to 24%, and the 5% pulse at 400 mV passes
       the band-pass swing.
     - medium
     - The model fits the ``env`` step per amplitude from block runs. Band-pass swing 0.4 V,
       clipped recovery within 2 us.
     - ``chain_5pct`` at 400 mV at every corner. ``model_agreement`` is pending with the model.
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
     - ``pm_bandpass`` and the band-pass corners of the datasheet (pending with it).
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
       15.7 to 5.6 mV rms at ``bp`` at tt, still over the budget.
     - Own row ``bp_noise`` (bench ``noise``, detector held at 5 uA), missed and pending.
