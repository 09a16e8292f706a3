# Design notes

Each entry is a failure met while the first cut was designed, with its cause and the fix. Figures
are from schematic simulations of the block named.

## Chain

- `data` came out inverted, high for a dip. The band-pass is inverting, so a dip in `env` drives
  `bp` up. `bp` now goes to the comparator's `ref` pin and the band-pass `ref` to its `in` pin, at
  the top level and in every bench.

- The noise bench fed the detector from an ideal 5 uA source and left out the S2D. It now adds the
  S2D's output currents, sensed on their way into the core: their difference near 2 and 6 MHz
  folded by the rectifier's +-1 square wave, and their common part in the band as it is. At tt
  the common part gives 18 mV rms at `bp`. About half of it comes from the three 200 kOhm
  gate-filter resistors of the S2D (R9, R10, R11) and 14% from M22, in the band from 30 to 300 kHz.

- At the crossing ss, 0 C, 1.7 V with the passives low, the 5% chain at 100 mV lost its last
  bit with the four-times sense devices (`signoff run signoff/extra/crossings.toml -j 3`, design
  files of commit 54c2b55, extracted core). After the isolated 0 from 140 to 150 us, `bp`
  recovers from its negative swing to 15.5 mV above its quiescent level at 155 us, over the
  comparator's upper trip at 15.6 mV, and `data` falls at 157 us. With the former sense devices
  (design files of commit 60e6807, `signoff sim signoff/extra/crossings.toml chain --corner
  ss_cold_rc_low`) `bp` peaks at 10.6 mV there and every bit is
  decoded. The larger sense devices add a bump of about 0.13 mV to `env` at each return edge,
  where the S2D's loops are kicked by the edge, against about 0.06 mV before, and the band-pass
  adds it to the overshoot of its own recovery. This is not fixed. It is listed as
  `crossing_ss_cold_rc_low`, and it belongs to the slicer's hold margin, whose kick, supply and
  noise terms are the next work.

### bp_noise attempts

The own row asks for at most 1.4 mV rms at `bp` (noise bench, a `.noise` estimate). Each attempt
below is at tt, schematic.

1. The detector's attack follower and hold mirrors were redesigned (first cut): 5.57 mV, with the
   detector fed from an ideal source, so the S2D was left out.
2. `env` from a pfet follower, the attack and hold pairs at 12 and 16 uA, a ripple pole after the
   band-pass loop, and the estimate extended to the whole chain: 18.6 mV, of which 18.1 mV is the
   common part of the S2D output currents that each rectifier half passed at baseband.
3. The rectifier sums each diode current with the other half's clamp current, so the common part
   is rejected to 1.3%: 4.28 mV, with the detector at 3.09, the S2D near the carrier at 2.20, the
   band-pass at 1.82 and the S2D near 6 MHz at 0.73 mV. The next steps are the S2D's input noise
   at 2 MHz (129 nV/sqrt(Hz) against a budget of 26) and the detector's log and hold devices.

The row is out of reach in this architecture without a much larger detector. The band-pass gain
is about 210 over a noise bandwidth of about 0.4 MHz, so the detector's 3.09 mV is about
23 nV/sqrt(Hz) at `env`. A weak-inversion device at the 5 uA carrier peak gives
43 mV x sqrt(2q / 5 uA), about 11 nV/sqrt(Hz), at the fitted log slope, so the detector acts like
four such devices. To bring the detector alone to 0.8 mV its current would have to rise about
fifteen times, and the attack capacitor with it to keep 0.11 us (about 600 pF in place of 40 pF),
while the band-pass (1.82 mV) and the S2D (2.26 mV) would each have to fall by a similar factor.
The noise method check below puts the chain's noise higher still, so the row is further out of
reach than the estimate shows.

## Noise method check

`make noisecheck` (`signoff run signoff/extra/noisecheck.toml -j 2`, outside CI) checks the method
of the bp_noise estimate against a chain transient with seeded noise sources. At each corner its
command runs the noise bench with the density of every device at `bp` written as well, and makes
three current sources from those densities with fixed seeds:

- the common part (p + n)/2 and the difference part (p - n)/2 of the two S2D output currents, from
  1 kHz to 19.9 MHz, injected as their sum at `outp` and their difference at `outn`, so both the
  carrier band and the 6 MHz band are present and the correlation is the one the estimate assumes,
- the detector's own density referred to its input current through the bench's transfer, from
  1 kHz to 1 MHz, injected at the detector input. Above 1 MHz the referral grows with the attack
  pole, and such a current would alias at the 4 MHz peaks of the rectified carrier.

The series have 5 ns samples, raised by 1/sinc^4 for the linear interpolation, and are read by an
XSPICE filesource. The band-pass, bias and comparator shares are on neither side, and the estimate
is recomputed for the same shares: the detector below 1 MHz and the three S2D parts. The chain
(`benches/extra/noisecheck.sp`) is the whole receiver with the chain bench's wire loads and a
steady 100 mV carrier from t = 0, run to 520 us, with the sources on from 20 us. The noise is `bp`
with the sources on less `bp` with them off, over 120 to 520 us, which removes the carrier ripple
and the slow settling. Two more runs split it into the S2D and detector parts, and one run with a
tone on each source (detector 3 nA at 75 kHz, difference 5 nA at 2.125 MHz, common 100 nA at
100 kHz) compares each transfer with the one the estimate uses. Each rms rests on about 200
independent samples, 2T(int S)^2/int S^2 from the estimate's density, so its one-sigma error is
about 5%.

| figure (schematic) | tt | ss_cold | ff_hot |
|---|---|---|---|
| estimate of the same shares (mV rms) | 3.87 | 3.42 | 4.45 |
| transient (mV rms) | 7.66 | 7.91 | 5.49 |
| transient over estimate | +98% | +131% | +23% |
| S2D parts, estimate and transient (mV) | 2.32, 3.61 | 1.74, 3.13 | 2.97, 2.98 |
| detector, estimate and transient (mV) | 3.09, 6.67 | 2.94, 7.22 | 3.31, 4.51 |
| independent samples (one-sigma error of the rms) | 226 (4.7%) | 197 (5.0%) | 206 (4.9%) |
| detector tone, transient over estimate | 2.34 | 2.67 | 1.54 |
| difference tone, transient over estimate | 1.47 | 1.55 | 1.02 |
| common tone, transient over estimate | 0.03 | 1.20 | 1.15 |
| bp_noise with the band-pass, bias and comparator shares added (mV) | 7.88 | 8.08 | 5.90 |
| `data` edges in the 400 us window | 0 | 0 | 0 |
| carrier ripple at `bp`, sources off (mV peak to peak) | 0.11 | 0.04 | 0.29 |
| CPU time of the check (s) | 688 | 704 | 696 |

These are from one run of `make noisecheck` on the design files of commit e5476d5, which prints
them as the figures of its own row `noise_method` (transient over estimate within 30%). The row
fails at tt and ss_cold. The whole run took 23 minutes on two cores.

- The transient gives 98% more noise at `bp` than the estimate at tt and 131% more at ss_cold,
  against the 30% allowed. At ff_hot it gives 23% more. The tone run shows the cause. A current
  added at the detector input with the carrier present moves `bp` by 1.5 to 2.7 times what the
  transfer at a steady 5 uA gives, although the log device peaks at 4.66 uA at tt and 5.42 uA at
  ff_hot (a 60 us run of the same deck without sources). So the detector's small-signal gain with
  the carrier is not the log slope at the peak current, and it changes with the corner. The hold
  charges `crel` over a part of each half-cycle where the current is below its peak, which may
  account for it, but that was not isolated. The rectifier passes the difference part with 0.58
  to 0.66 of the (2/pi) weight (difference tone over detector tone), so the S2D parts come out
  1.0 to 1.8 times the estimate. The common part is rejected to 0.04% at tt and to 1.5% at ss_cold
  and ff_hot, against the 1.3% that the estimate uses. This is not fixed. The estimate must bring
  each part to `bp` through the transfer with the carrier present, for example by the tone ratios
  of the same corner. With the band-pass, bias and comparator shares added at their estimates,
  the transient gives 7.88 mV at tt against the 4.28 mV of bp_noise (see the next note).
- With the four-times sense devices the check was run again at tt only, by `make figures`
  (`signoff sim signoff/extra/noisecheck.toml noisecheck --corner tt`, design files of commit
  54c2b55, schematic). The transient gives 9.36 mV against an estimate of 4.01 mV of the same
  shares (+133%), with 226 independent samples. The S2D parts read 6.27 mV against 2.55 mV and
  the detector 7.62 mV against 3.09 mV. The common tone now passes at 24.6 times the 1.3%
  common-mode transfer that the estimate uses, where it passed at 0.03 times before. The two
  designs differ in the sense devices and in the eightfold common-mode target, and which of them
  lets the common part through was not isolated. With the band-pass, bias and comparator shares
  added the transient gives 9.53 mV at tt. This is not corrected either.
- The detector's own noise is referred to its input at the 5 uA operating point. That holds for
  the log device, whose noise is a current at the input, but the attack and hold pairs and the
  follower act after the logarithm, so for them the transient overstates by up to the detector
  tone ratio. The detector part of the transient is an upper bound. The S2D part has no such
  caveat and is 55% over the estimate at tt, 79% at ss_cold and 0.5% at ff_hot.
- The device densities were first taken from a deck with the back end alone, which gave a
  detector share of 3.215 mV at ss_cold against 2.943 mV in the noise bench. Source stepping
  settles the hold loop at another operating point when the front end is absent. The check now
  writes the device densities from the noise bench deck itself.
- A PWL current source of 52k points took 26 s of CPU over 500 us into a lone RC, against 0.5 s
  for three sources of the same length read by an XSPICE filesource. The check uses filesource.

![Noise density at bp, tt](noise_bp_tt.png)

![Carrier ripple at bp, tt](ripple_bp_tt.png)

Both plots are from `make figures` (schematic, tt), which runs `signoff sim signoff/ronask.toml
noise --corner tt` and `signoff sim signoff/extra/noisecheck.toml noisecheck --corner tt` where
their folders are older than the design, and then `python3 -m ronask.figures`. The first is the
noise bench's estimate, and the second is the check's run without sources. Each names its command
and commit below the plot.

## bias

- A pfet of L = 40 um has no model bin (the pfet maximum is 20 um). The ramp charger is 1/20 with a
  larger ramp capacitor.
- A pfet of W = 0.42 um and L = 20 um stops ngspice at ss with a negative Pclm. It is W = 1 um.
- `ready`, `acquire` and `run` followed the supply to 1.1 V before the reference started, because
  the inverter chain floats below the pfet threshold. The first inverter is skewed, carries a
  0.13 pF MIM from vdd to its output, and an nfet driven by `start` holds the gain node low.
- `ready` came at 18.5 us because the ramp charger gave 0.135 uA, not 0.1 uA. The ramp capacitor
  is 69 um by 69 um.
- The 1 uA outputs ran 10% high, because a lone finger conducts more than a unit inside the
  five-finger diode. Those two output devices are W = 1.8 um.
- Mismatch spread the timer intervals over 7.2 to 8.8 us through the 4 um2 comparator pairs. The
  pairs are 16 um2 and their loads 8 um2.
- The wrdata output held kilovolt values and idle outputs rang with `option interp` and
  trapezoidal integration in the block deck. The block deck uses gear integration without interp.
- After a supply outage to 0 V the receiver stayed stuck. The restart case of the chain bench
  (supply and carrier fall to 0 V at 160 us, supply back over 10 us from 180 us, second preamble
  and payload 0 0 1 0 1 1 1 0 1 0) read `restart_errors` = 5 at tt, ss_cold and ff_hot on the
  design files of commit fc6317e (`signoff sim signoff/ronask.toml chain --corner X --samples 0
  --at amp_mv=100 --at index_pct=5 --at pattern=2`, extracted core): `data` stayed high from
  186 us to the end. The ramp capacitor had no discharge path and kept 0.59 V through the outage
  at tt, the gain nodes of the threshold comparators kept 0.34 V, and `ngate` kept 0.26 V, so
  `start` never rose at the return. `ready`, `acquire` and `run` rose together 6.5 us (tt), 7.2 us
  (ss_cold) and 5.8 us (ff_hot) after the return, before the reference had settled, and none of
  the holds took place. The fix is a reset from the reference current itself: a 4 uA copy of the
  pfet reference (MBP) against two 0.5/20 nfets with their gates at vdd (MBN1, MBN2, 1.4 to
  1.8 uA at full supply) gives `good`, high only while the reference runs, whatever the nodes
  kept. Its inverter drives `rst`, which empties the ramp capacitor (MDR), holds the gain nodes low
  (MZ1 to MZ3, formerly on `start`) and holds the three outputs low (MX1 to MX3). The restart then
  decodes with 0 errors at every corner, and the sequence after the return matches the first
  power-up within 10 ns. Four steps on the bias cell alone (scratch decks at the three corners,
  not kept) led there:
  - A copy of `ngate` as the pull-down of `good` left `good` at the 0.35 V it kept through the
    outage, because `ngate` itself kept 0.29 V. The pull-down now has its gates at vdd.
  - With `rst` on `start`'s former loads, the outputs still followed the supply to 0.9 V after the
    return, because the MIM that holds each inverter node high during the ramp pulls it 0.6 V
    below ground when the supply falls, and a standard pfet inverter raises `rst` only from
    0.9 V. The inverter's pfet is low-threshold (`rst` follows vdd from about 0.5 V), and MX1 to
    MX3 hold the outputs low from there. Below 0.5 V of supply they can still follow it up to
    0.44 V, as at the first power-up before (0.43 V).
  - Two 0.42/20 nfets in series stop ngspice's operating point at ss with NaN node voltages. They
    are 0.5/20.
  - Holding the ramp empty until the reference runs removed the 10 mV that the ramp gathered
    during the supply ramp, and `ready` came 0.9 us later. The ramp capacitor is 68 um by 68 um,
    which puts `run` no later than before at every corner.
  Outages of 1, 5, 20 and 200 us at 0 V all gave the sequence of the first power-up within 20 ns
  on the bias cell alone, with and without MKP (below). With the carrier on throughout the outage,
  the chain at tt and ss_cold decoded the restart with 0 errors as well (the same deck with the
  carrier held, run by hand on the bias cell of commit cfe9180, before MKP); the bench keeps the
  case of the carrier falling with the supply. The planted bug `tests/faults/ramp_reset.patch`
  ties MDR's gate to vss and gives 5 errors at every corner (CI run of commit 6c3374c).
- With the reset, ngspice's operating point with the supply up fell back to its transient in the
  CI run of commit cfe9180: all three runs of the noise bench (so the model bench too), 10 of the
  96 imbalance runs and 1 of the 90 slicer runs. The fallback ran 10 us from a state with the ramp
  low, so `ready` was still low, the S2D held, and those runs read garbage (an imbalance of 11.8%,
  a step of -26.6 mV). Direct Newton steps already failed in most of these benches before the
  reset, which converged by gmin or source stepping; every device that the reset drives on a timer
  node (MDR on the ramp, MZ1 to MZ3 on the gain nodes) tipped some of them over, while the reset
  drivers alone and MX1 to MX3 on the outputs hardly did. On the operating points of all 195 of
  those runs, replayed by hand with the CI run's netlists and each variant of the bias cell, the
  former bias cell gave 0 fallbacks, the reset 11, and each reset device alone 2 to 11. A dynamic
  reset fed through a MIM from vdd, inactive in every DC state, still gave 11. Two changes give 0
  fallbacks over the 195: the imbalance and noise benches tie the holds of their S2D, core and
  band-pass to vdd (released, as in operation; the noise bench's back end already did), so their
  operating point no longer passes the reset, and MKP ties the ramp to vdd once `run` is up, so the
  finished timer is a firm DC state rather than a node fed by 0.1 uA. On the nominal runs at tt the
  figures are unchanged: imbalance 0.81123% and bp_noise 4.4218 mV, as before the reset. The
  slicer bench, which starts its timer from `.ic`, and the loops and loopstep benches keep the
  sequence's outputs.

## s2d

- The C_z loop ran away, because the transconductor's inputs were swapped. The gates of M26 and
  M27 were exchanged.
- Both outputs carried -4 uA of common-mode DC from mirror errors, which held both rectifier halves
  off. The pfet folding sources are wider, so the common mode is slightly positive at every corner.
- The main tail ran 5% off the replica because the finger widths differed. The main and replica
  fingers now have equal width.
- The 200 kOhm sense resistors took 15% of the signal and added second harmonic. They are 1 MOhm.
- A DC error of 0.1 uA (3 to 4% imbalance) came from unequal drain voltages on the transconductor's
  input pair. The pair is cascoded (M33, M34).
- At 400 mV the transconductor's input devices entered triode at the higher mean rectifier-node
  voltage. The cascodes are wider with a lower gate drive (20/0.5).
- `vb` was pulled by 30 to 50 mV before `ready`, because the transconductor's current flowed
  through the hold switch. The sense inputs are shorted until `ready`.
- The C_z loop had 0 to 18 degrees of phase margin at 276 to 446 kHz, because its small-signal gain
  is much higher than its large-signal gain. C_z is 16.7 pF, the sense pole is 530 kHz and the
  transconductor current is lower.
- The C_z crossover fell to 1.9 kHz at ss, because negative common-mode DC left both rectifier
  inputs in hold. The common-mode bias was raised.
- A larger replica capacitor (5 pF) raised the output noise. It is 1 pF.
- The input noise was 296 nV/sqrt(Hz) at 2 MHz, mostly from the bias and replica path into the
  folding sources, class-A sinks and main tails. RC filters on those three gate lines, bypassed by
  switches until `ready`, bring it to 129 nV/sqrt(Hz).
- With 1 MOhm gate filters the 1% chain lost 4 bits, because their 10 to 20 us time constant carried a
  slow common-mode drift after `ready`. The filters use 200 kOhm.
- Under mismatch the half-cycle imbalance reached 10% at three sigma at tt and 20% at ss and 0 C.
  The C_z loop senses the rectifier input voltages, which change by only about 49 mV per uA of DC
  error, so offsets of its sense transconductor leave a DC error. Its two tail sinks were joined by
  1 MOhm, which multiplies their mismatch, and its 2/4 load mirror was referred to the input through
  the same resistor. The transconductor has one shared tail with split degeneration, and a 2/16 load
  mirror with 0.84 MOhm source resistors.
- The rectifier's clamp devices (3 um2 inputs, 10 um2 loads) moved the mean input voltage that the
  C_z loop senses, and its 2/5 copy mirrors gave up to 0.85% of imbalance directly. The clamps are
  12/0.6 and 20/2 and the copies 4/10.
- One sample at ss and 0 C read -5% because `vx` was still settling in the measurement window. C_z
  is smaller, so the corner is 71 to 104 kHz.
- A version with degenerated sources, sinks and tails reached 55 nV/sqrt(Hz) but moved the
  common-mode output current toward zero under mismatch, which blinds the C_z loop, and the
  imbalance rose to 4 to 6%. It was not adopted.
- The C_z loop and the common-mode part of the outputs were held as voltages at the rectifier
  inputs, which are logarithmic in current, so the standing current at `imon` read 0.67 to 7.3 uA
  and the imbalance 4.9% at three sigma. The rectifier now returns two DC sense currents, `senz`
  (half a less half b) and `senc` (their sum less a target), each a copy of a half's diode current
  less a copy of its clamp current. `senz` charges C_z at `vx` directly, and `senc` charges a new
  capacitor at `vcm`, which drives two trim sinks beside the class-A sinks. Both are joined only
  after `ready`, and `vcm` is held at the sink gate until then.
- `vx` still climbed with `vb` until 36 us, because the pfet hold switch conducts poorly while
  `vb` is below about 1 V and `vb` had to charge C_z through it. An nfet joins the hold switch, and
  C_z is 18 pF, which keeps the C_z loop at 54 degrees and 46 kHz at tt.
- With both loops holding currents, the 100 mV chain at tt lost 2 to 3 bits in runs of zeros. `env`
  creeps up by about 0.3 mV within 10 us after each dip, which drives `bp` through its lower
  threshold. The creep follows the loops settling to the new carrier amplitude, since their sense
  errors scale with the amplitude. This is not fixed yet.
- The first common-mode loop had 40 degrees of phase margin at 85 kHz, because the diode nodes and
  flips run at about 60 nA without a carrier. The loop capacitor is 34 pF, which gives 62 to 65
  degrees at 42 to 61 kHz.

- The imbalance bench starts the carrier at the operating point and reads 6 to 10 us, but the
  18 pF C_z loop was still settling there. At the carrier's start the rectifier's sense path (one
  flip on side a, three on side b) and the input coupling kick `vx` by about 3 mV, and the loop
  recovered with a time constant of about 2 us. Without mismatch the bench read 0.27, 0.92 and
  1.50% at ss_cold, tt and ff_hot, while the same runs continued to 30 us settle at 1.14, 1.22
  and 1.49%. C_z was halved to 9 pF, which gave 51.7 to 54.6 degrees at the three corners but
  45.3, 49.0 and 47.7 degrees at three of the crossings (ss, 0 C with low RC, ff, 70 C at 1.7 V,
  and tt with low RC). C_z is 18 pF again, and the imbalance bench runs to 24 us and reads from
  20 to 24 us, after the loop has settled.
- The settled imbalance without mismatch (1.14 to 1.49%) was 0.70, 0.80 and 0.98% from the
  rectifier's C_z sense, measured with ideal complementary currents whose DC is set by
  behavioural C_z and common-mode integrators, and 0.42 to 0.51% from the S2D. The S2D's outn gain
  was 0.28% above outp (ac, outputs held), because the tail at `sn` conducts with the input
  swing. R12 (150 kOhm, AC-coupled by C11) loads the fold node `fn` so that outn is 1.4% below
  outp, which moves the C_z null by about -0.8% of imbalance per percent. The settled figure is
  -0.17, +0.08 and +0.45% at ss_cold, tt and ff_hot. R12's noise raises bp_noise at tt from
  4.3118 to 4.3164 mV.
- A mismatch sample is drawn instance by instance in netlist order, so adding R12 and C11 gave
  every later device, the core included, new draws. The S2D before the change, with the same two
  instances added but inert (C11 1 um by 1 um), gave a sigma of 1.37% at tt against 1.16% with
  the old draws, so a 30-sample sigma of this row moves by about 0.2% between draw sets of one
  circuit.

### rect_imbalance attribution

Each row below is the imbalance bench at tt over the same 30 samples (extracted core, commit
00b34ce), with mismatch left on one group of devices only. A device is taken out of the draw by
a very large `mult`, which scales only its mismatch, so the other devices keep their draws. All
devices together give a mean of +0.70% and a sigma of 1.16%, and none give +0.92%.

| mismatch on | sigma (%) |
|---|---|
| bias cell | 0.015 |
| whole S2D | 0.086 |
| whole core | 1.14 |
| rectifier C_z and common-mode sense path | 1.06 |
| rectifier signal path (diodes, copies into `sum`, clamps, output mirror) | 0.78 |
| C_z sense side a: M21, M27, M28 | 0.65 |
| C_z sense side b: M22, M30, M44, M45, M46 | 0.81 |
| senz cascode M51 to M54 | 0.01 |
| senc path and target stack | 0.07 |

The spread is set by the rectifier's C_z sense copies. A sense ratio error shifts the null by
about 2/pi of itself in imbalance, because the loop equates the mean diode currents, which carry
the half-wave mean of the carrier. The core_imbalance bench holds `senz` and `senc` at fixed
voltages, so it does not see this path. With the mismatch of the eight sense devices above scaled
as for four times their area, the sigma at tt falls to 0.83% (pfet units alone 0.99%, nfet copies
and flips alone 0.99%), and at sixteen times to 0.76%.

### env_tail attempts

The own row env_tail asks that `env` moves by at most 5% of the step after the data edges, at 5%
index, at 100 and 400 mV and every corner (chain bench, extracted core). The chain's post script
reads `env` averaged over whole carrier periods, so the ripple cancels. In each window the
movement is the largest deviation of those period means from the first one, so a tail that
turns back still counts at its peak, and the step is that first period less `env` averaged over
the microsecond before the edge. A window opens 3 us after a return edge, or 8 us after the dip
edge of a run of two or more zeros, and closes at the next edge of the stimulus. The row shares
the runs of chain_5pct, because signoff keeps one run folder for each corner and parameter
combination (`tt_amp_mv_400_index_pct_5`), so it adds no run to CI.

| env_tail_pct (design of 49330b7) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 100 mV | 0.19 | 1.04 | 0.85 |
| 400 mV | 85.70 | 8.77 | 48.22 |

These are from `signoff sim signoff/ronask.toml chain --corner C --samples 0 --at amp_mv=100,400
--at index_pct=5 --at pattern=0 -j 2` (extracted core). Every one of these runs decodes with 0
errors. At 200 mV, which the row does not cover, the tail is 0.31, 2.37 and 0.91%.

At 400 mV the common-mode loop follows the data. `vcm` swings from 582 to 620 mV with the pattern
and `env` follows it with a time constant of about 15 us, while at 100 mV `vcm` stays within
0.7 mV. With `vcm` held at its settled 400 mV level by a source (`make tailcheck`, outside CI)
the tail falls to 0.42%, and with a second source holding `vx` as well to 0.40%, so the C_z loop
plays no part. The
cause is in the rectifier's sense path. At each carrier peak the sense diode nodes `fpa` and
`fpb` fall to 0.166 and 0.170 V at 400 mV, against 0.50 V at 100 mV, so the nfet sense copies are
in triode there and `senc` understates the diode current by an amount that grows with the
amplitude. The common-mode loop then moves the S2D's common DC with every dip. With `vcm` held,
`fpa` and `fpb` settle within a microsecond of each edge, so the slow part is the loop, not the
sense nodes. The figure below shows the three runs, from `make tailcheck` on the design of
commit b510629, before the rectifier change of attempt 3. The target now writes its figure under
`build/` and holds `vcm` at 693 mV, its settled 400 mV level with that change.

![env tail and the S2D loop nodes, tt](env_tail_tt.png)

1. C10 halved to 17 pF, for a common-mode loop that settles sooner: 84.65% at 400 mV and tt,
   pm_cm 44.5, 46.7 and 43.8 degrees at tt, ss_cold and ff_hot. The loop is faster but still far
   from settled within the window, and the margin is lost. Undone.
2. C10 doubled to 68 pF (184 um square), for a loop that follows the data less: 64.27% at
   400 mV and tt, pm_cm 75.6, 76.5 and 75.3 degrees. A loop slow enough to keep the tail under
   5% would need many times the 34 pF and would not settle from `ready` before the pattern
   starts. Undone.
3. The rectifier with its C_z sense copies at four times their area and every sense device kept
   in saturation up to 400 mV (the rectifier of commit c381531, whose design 521627e keeps), with
   the S2D unchanged: 2.61% and 0.57% at tt (100 and 400 mV), 2.00% and 1.22% at ss_cold, 1.39%
   and 0.30% at ff_hot. `fpa` now stays above 0.61 V at 400 mV and `vcm` moves by 3.8 mV. What is
   left at 100 mV is a bump of about 0.05 mV within 5 us of each return edge, where `vx` and
   `vcm` are kicked by the edge and recover. At 200 mV the tail is 1.08, 0.83 and 0.90%, the
   ones-first pattern at 100 mV gives 2.40, 1.98 and 1.60%, and the 1% chain at tt 6.42%, which
   no row asks for. Every one of these chains decodes with 0 errors. The larger sense devices
   lower the margins: pm_cz 58.7, 61.9 and 55.4 degrees and pm_cm 57.6, 61.6 and 54.3 degrees at
   tt, ss_cold and ff_hot, against 69.2, 70.5 and 68.6 degrees (pm_cz) and 63.3, 64.8 and 62.9
   degrees (pm_cm) before. At the five crossings of `make crossings` (loops bench only) pm_cz is
   54.0 to 62.5 and pm_cm 53.4 to 60.7 degrees. The loopstep overshoots stay at 10.82, 12.09 and
   9.60% for the replica, 0.00% for C_z and 0.05, 0.02 and 0.16% for the common mode.

Each attempt is the chain bench at 5% (`signoff sim signoff/ronask.toml chain --corner tt
--samples 0 --at amp_mv=400 --at index_pct=5 --at pattern=0`) and the loops bench at every corner
(`signoff sim signoff/ronask.toml loops --corner tt,ss_cold,ff_hot --samples 0`), extracted core.
With the rectifier of attempt 3 merged, the row is met at every corner and amplitude.

### Loops with the carrier

The loops bench takes the margins without a carrier, where the loops run at about 60 nA a side.
The loopstep bench (`benches/loopstep.sp`) steps each S2D loop with a steady 100 mV carrier,
40 us after the operating point, by a current into its integrating node: 50 nA into `rd` for the
replica tail, 20 nA into `vx` and 20 nA into `vcm`. The step returns to zero at 70 us, and the
run ends at 100 us. Each loop has its own copy of the bias, S2D and core, and a fourth copy is
never stepped, so each response is the stepped node less the same node of that copy. The carrier
ripple then cancels except for the small part that the step itself changes, which a mean over
one carrier period removes. The overshoot is the peak of the response over its settled size.

A step small enough to stay linear gives the same size both ways, and the post script refuses a
difference over 5%. Up and down differ by under 0.1% in every run below. It also refuses a
window whose last two 5 us means differ by 2% of the size. The 20 nA steps are 0.4% of the 5 uA
carrier peak, and the C_z step moves `vx` by 3.36 mV at tt.

| overshoot (%) | tt | ss_cold | ff_hot |
|---|---|---|---|
| replica tail, step at `rd` | 10.82 | 12.09 | 9.60 |
| C_z, step at `vx` | 0.00 | 0.03 | 0.00 |
| common mode, step at `vcm` | 0.01 | 0.01 | 0.04 |

These are from `signoff sim signoff/ronask.toml loopstep --corner tt,ss_cold,ff_hot --samples 0
-j 2` on the design of 49330b7 (extracted core). The replica's figure is not a ring. `rd` rises
within 0.1 us to 112% of its final level and then settles with a time constant of about 2 us.
The C_z loop reaches 98% of its step in 7.7 to 13.7 us and the common-mode loop in 3.2 to 5.6 us
(ff_hot to ss_cold), neither with overshoot, which points to more margin with the carrier than
the loops bench finds without it.

The rows step_replica, step_cz and step_cm allow 34%. The figure is the voltage of the node that
takes the step, and for a current into the integrating node that voltage carries the loop's
second pole as a zero. A loop of one integrator and one further pole at 50 degrees of margin
overshoots by 34% there, where its closed-loop gain overshoots by 18% (55 degrees gives 23%, 60
degrees 14.5%).

## rect

- Input diodes of L = 20 um in eight 0.5 um fingers swung the input node from 0.45 to 1.0 V, and its
  1 pF took much of the crossing current, so the half-cycle gains fell to 3 uA and read 5.5% apart
  without mismatch. The diodes and their copies are W/L 4/10 in four fingers.
- A single 0.5 um finger copied a four-finger diode with 3.5 times its share of the current. The
  nfet models bin on the total width, so a lone finger and a finger inside W = 4, nf = 4 differ by
  30% and more, and pfet fingers of 5 um differ by 8%. Every sense copy is either the same device as
  its diode or one of a set of repeated unit instances.
- The C_z null left 0.135 uA between the halves with no mismatch (3% of imbalance). The sinks into
  `senz` had 1.36 V on their drains against 0.4 V on their diodes, and the clamp copy of half b into
  `senz` was a 10 um unit at the edge of saturation. The sinks are cascoded to their diode voltage
  and that clamp copy reaches `senz` through two flips, ending on the same pfet unit as half a.
- The standing current at `imon` is 0.4 to 0.6 uA (10 to 15% of the gain) although the
  common-mode loop holds each half near 60 nA. The minimum of `out` is the rounding of its notch
  at each zero crossing, since the input nodes (about 0.5 pF each) cannot follow the current
  through zero. This is not fixed yet.
- The 0.42/20 nfet of the common-mode target stopped ngspice at ss with a negative Pclm. The
  target stack uses W = 1 um.
- The common part of the S2D output currents reached `env` at baseband, because each half passed
  its own output while it conducted, and gave 18 mV rms of the 18.6 mV noise estimate at `bp`. The
  clamp followers (M8, M14) now drain into `sum` beside the diode copies, so `sum` holds both diode
  and both clamp currents and the common part cancels to within the match of M5 and M11 against
  their diodes. The output mirror is eight 2/0.5 units with four into `out` and four into `imon`,
  which keeps about 4.3 uA peak at 100 mV. `senz` is now the diode copy of half a less that of half
  b, and `senc` is twice the diode copies less a copy of `sum` (M61 to M63), which is the same
  difference of diode and clamp currents. A 100 nA common current at 100 kHz into both inputs
  with the 100 mV carrier present gave 1.3% of itself at the detector input (tt, no mismatch).
- A first version copied each clamp diode (eight 10/10 units) through an nfet flip into `sum`.
  With sixteen 10/10 units on the clamp node its pole fell to about 1.7 MHz, the clamp half was
  smeared over the whole cycle and `imon` never fell below 88% of its half-cycle gain. It was
  dropped for the direct drain into `sum`.
- With the clamp drains on the fast `sum` node, the clamp loop (M12, M13, M14) rang near 60 MHz with
  spikes of 30 to 40 uA at each turn-on, which the old 6 pF clamp diode had hidden. A capacitor on
  `gb` damps it only by slewing, so the clamp came on 25 ns late and overshot more. The clamp
  drains now meet at `cl`, which reaches `sum` through 2 kOhm with 2.5 pF to vdd. This filters the
  ringing at the output but not in the loop, and with the 5 ns step of the chain bench `env` still
  wanders by about 0.3 mV, which costs 4 bits at 100 mV and 1 bit at 200 mV (5%, tt). The loop
  itself still needs damping, for example a low-gain amplifier with a diode load in place of M13
  or a clamp gate held from a replica, so that `gb` never swings from ground. The same filter
  rounds the notch, so the standing current at `imon` is about 1 uA (29 to 35% of the gain), and
  the imbalance at tt over 30 samples is -3.59 to 5.64% at three sigma. This is not fixed yet.
- The clamp loops were removed. Both clamp followers take their gate from one replica (M64 to
  M66 with CGC), a pfet source of 0.3 uA through a copy of a follower and a copy of an input diode,
  so a follower conducts as soon as its input node falls below the diode voltage at 0.3 uA and no
  loop is left to ring. The 2 kOhm and 2.5 pF filter is gone. The input node at 60 nA sat behind
  about 580 kOhm, so the floor is 0.3 uA again. `imon` is a clean rectified sine, 4.2 uA of gain
  per half above a 0.43 uA notch at tt, and the 100 mV chain decodes the 5%, 1% and ones-first
  patterns with 0 errors at tt (chain bench, no mismatch).
- At a 400 mV carrier the sense diode nodes `fpa` and `fpb` fell to 0.124 V at ss_cold (0.163 to
  0.175 V at tt) at each carrier peak, so the nfet copies M21 and M22 ran in triode and the
  common-mode loop node `vcm` swung by 24 mV with the data. Without mismatch the imbalance read
  6.40, 2.47 and 13.15% at tt, ss_cold and ff_hot, and the standing current 4.4 to 5.6 uA
  (schematic, `signoff sim signoff/ronask.toml imbalance --schematic --samples 0 --at amp_mv=100,400`).
  The copy's V_DSsat is the input diode's overdrive, about 0.46 V at the 400 mV peak at ss_cold,
  whatever the copy's size, so only the pfet diode's W/L can give it room. The pfet sense units
  are now four 4/10 fingers (W = 16, nf = 4), 16 times the old W/L at four times the old area.
- Pfet sense units of W = 8 um or wider (8/20, 16/10, 16/20) moved the imbalance without mismatch
  from -0.04% to +2.5 to +3.9% at tt and 100 mV. A copy at 0.65 V conducts 1.5 to 6% more than one
  at 1.3 V in those bins, and M44 into `fzb` sits about 0.65 V lower than M28 into `senz`. The 2/20,
  4/20 and 4/10 fingers differ by 0.2 to 0.7% over the same drain voltages at tt, ss and ff. This
  also explains why the fourth imbalance attempt moved the mean by +2%.
- A copy of M4 stacked from four of its own devices (two in series, two in parallel) tracked M4
  from +6.6% at 0.05 uA to -6.4% at 1 uA. M21 and M22 are W = 8, nf = 8, L = 20, which keeps the
  1 um fingers and W/L of M4 at four times its area and tracks it within +0.3 to +3.7% from 0.05
  to 20 uA. Both halves use the same device, so the C_z null does not see that ratio.
- With four times the gate area on `fpa` and `fpb`, the sense diodes' pole at the 60 nA a side
  that the common-mode loop holds without a carrier fell onto the loop crossovers, and pm_cz and
  pm_cm read 46.6 and 38.1 degrees at tt (extracted). The common-mode target stack M37 to M41 is
  W = 8 um in place of 1 um, which raises the current that each half stands at about eightfold, so
  the pole clears the loops. On the schematic a 4x target gave 49 to 52 degrees (pm_cz) and 42 to
  45 degrees (pm_cm), 6x gave 48.5 degrees for pm_cm at ff_hot, and 10x gave 60 to 68 degrees with
  0.87 uA of standing current at tt. At 8x the loops give 55.4 to 61.9 degrees (pm_cz) and 54.3 to
  61.6 degrees (pm_cm) at tt, ss_cold and ff_hot (extracted, `signoff sim signoff/ronask.toml loops
  --corner tt,ss_cold,ff_hot -j 3`). The price is the standing current at `imon`, which rises from
  15 to 19% of the half-cycle gain at 100 mV to 22 to 32%, since the common DC of both halves
  stands in `sum` at each zero crossing.

### Sense headroom

The imbalance bench prints `sense_margin_mv`, the smallest V_DS - V_DSsat over the read window of
ten sense copies: M21, M22, M46, M51 and M63 (nfet) and M28, M29, M31, M44 and M61 (pfet). The
diodes need no check. The extracted core renumbers its devices, so the bench holds a kit replica
of each copy at the copy's own terminal voltages, taken from the core's nets through
voltage-controlled sources, and reads the replica's vds and vdsat. M29b and M31b share the
terminals of M29 and M31. The target stack M37 to M41 is not probed.

The probes were checked once against the devices' own vds and vdsat in the schematic core, in one
run of the imbalance bench at ss_cold and 400 mV (commit c381531, `signoff sim
signoff/ronask.toml imbalance --schematic --corner ss_cold --samples 0 --at amp_mv=400`, rerun
with the devices' operating points saved). Each figure is the smallest V_DS - V_DSsat from 20 to
24 us.

| copy | device (mV) | probe (mV) |
|---|---|---|
| M21 | 22.4 | 22.5 |
| M22 | 26.9 | 27.0 |
| M46 | 520.8 | 520.8 |
| M51 | 580.2 | 580.2 |
| M63 | 274.8 | 274.9 |
| M28 | 244.4 | 244.5 |
| M29 | 853.7 | 853.8 |
| M31 | 854.8 | 854.8 |
| M44 | 892.8 | 892.9 |
| M61 | 467.5 | 468.0 |

On the extracted core the same bench gives 86.6, 39.3 and 87.6 mV at tt, ss_cold and ff_hot at
400 mV, the smallest in M21 at each carrier peak, and 323 to 346 mV at 100 mV (commit c381531,
`signoff sim signoff/ronask.toml imbalance --corner tt,ss_cold,ff_hot --samples 0 --at
amp_mv=100,400 -j 3`). At ss_cold the extracted core leaves more margin than the schematic (39.3
against 22.5 mV). At 400 mV the imbalance without mismatch is 0.15, -0.47 and 0.53% and the
standing current 1.2, 0.9 and 1.7 uA, against 6.40, 2.47 and 13.15% and 4.4 to 5.6 uA with the
copies in triode. In the 5% chain at 400 mV and tt (`signoff sim
signoff/ronask.toml chain --corner tt --at amp_mv=400 --at index_pct=5`, both patterns) there are
0 errors, and `env`, averaged over each carrier period, moves by at most 0.014 mV (0.7% of its
2.07 mV step) from 3 us after each return edge to the next edge, and by at most 0.006 mV from 8 us
after a dip edge.

### rect_imbalance attempts

The row asks for -4 to 4% at mean plus and minus three sigma over 30 samples at every corner,
with the standing current removed. Each attempt below is the imbalance bench at 100 mV,
schematic.

1. Both loops hold currents sensed from the rectifier, the rectifier passes each half's diode
   current: -2.10 to 3.21% at tt, -2.62 to 4.40% at ss_cold, -2.12 to 3.18% at ff_hot.
2. The rectifier sums both diode and both clamp currents behind a clamp filter: -3.59 to 5.64% at
   tt, with the clamp ringing in the gains.
3. Class-AB clamps from a replica, no filter: -2.33 to 3.65% at tt, -2.93 to 3.45% at ss_cold,
   -1.73 to 4.31% at ff_hot (sigma 1.34 to 1.42%, nominal +0.79% at tt).
4. As 3 with the C_z and common-mode sense units four times wider (W = 8 um): sigma fell only to
   1.18 to 1.29% and the mean moved to +2%, and the wider units were not kept. Only the pfet
   sense units were widened; the attribution under s2d puts the spread in the whole sense path,
   nfet copies and flips included.
5. C_z halved to 9 pF so the window reads the settled figure, and R12 on `fn` to cancel the
   systematic part (commit faffc71, schematic S2D with the extracted core,
   `signoff sim signoff/ronask.toml imbalance --corner X -j 2 --samples 30`): -4.99 to 4.12% at
   ss_cold (mean -0.44, sigma 1.52), -4.38 to 4.09% at tt (mean -0.15, sigma 1.41), -3.96 to
   4.23% at ff_hot (mean +0.14, sigma 1.37). The mean is centred at every corner, but the row is
   missed, because the spread is the rectifier's C_z sense (see the attribution under s2d) and these
   samples are new draws. Four times the area in the rectifier's eight C_z sense devices would
   bring the sigma to about 0.83%. The 9 pF C_z was then undone because it left too little phase
   margin at the crossings (see under s2d).
6. As 5 with C_z at 18 pF, R12 kept, and the bench read from 20 to 24 us after the carrier
   starts (`signoff sim signoff/ronask.toml imbalance --corner tt,ss_cold,ff_hot --samples 30`):
   -4.64 to 3.83% at tt (mean -0.41, sigma 1.41), -5.16 to 3.92% at ss_cold (mean -0.62, sigma
   1.51), -4.19 to 3.99% at ff_hot (mean -0.10, sigma 1.36). Without mismatch it reads 0.03,
   -0.19 and 0.34%. The row stays missed until the sense devices in the core are larger.
7. The eight C_z sense devices at four times their area, the pfet units as four 4/10 fingers for
   headroom at 400 mV, and the common-mode target at eight times its current for the loops (commit
   c381531, extracted core, `signoff sim signoff/ronask.toml imbalance --corner X --samples 30 -j 3`,
   one corner at a time): -9.19 to 8.96% at tt (mean -0.11, sigma 3.02), -10.61 to 9.90% at
   ss_cold (mean -0.35, sigma 3.42), -8.20 to 8.69% at ff_hot (mean +0.25, sigma 2.82). Without
   mismatch it reads 0.79, 0.70 and 1.09% at 100 mV and 0.15, -0.47 and 0.53% at 400 mV. The
   spread doubled instead of falling.

The seventh attempt shows why more area did not help. Over the same nine samples at tt
(schematic, 8x target), mismatch on the pfet sense units alone gives a sigma of 1.11% and on the
nfet copies and flips alone 0.55%. The whole circuit gives 2.01% with the 8x target against 1.51%
with the old target, every sample about 1.3 times larger, since the common DC that a sense ratio
error multiplies is larger. Without that factor the pfet units alone give about 0.85%, about as
much as the whole old side b of the C_z sense path (0.81%). The attribution above scaled each device's mismatch as for four times its
area at the same bias. A mirror's current error is its threshold mismatch times gm/I, and at a
fixed current and L the threshold mismatch falls with the square root of W while gm/I rises
toward its weak-inversion limit. The old 2/20 units ran near strong inversion, where the product
depends on L alone, so wider units gain nothing there, and 4/10 units at sixteen times the W/L
run in moderate inversion with a higher gm/I. Headroom at 400 mV asks for a large W/L on the pfet
diodes, and matching at 100 mV asks for a long L at a small W/L, so this mirror cannot meet both
with L at most 20 um. What would close the row is a sense diode whose gate sits below its drain
(a level-shifted diode from a follower), so that `fpa` and `fpb` keep their headroom with long,
narrow units, or source degeneration of the pfet sense mirrors, together with a common-mode target
back near 60 nA once the diode nodes are small enough for the loops.

8. Level-shifted pfet sense diodes, on the schematic only. The layout was not drawn, so
   `layout/core.tcl` and the extracted core still hold the seventh attempt. The pfet sense units
   are back at 2/20, and each diode's gates (`gpa`, `gpb`) are driven from its drain by an nfet
   follower (M67, M68, W/L 4/1, body on its source) on about 4 uA from the `ibias` mirror (M69,
   M70), so the gates sit about 0.6 V below the drains. A 10 pF MIM capacitor from each drain to
   its gate line (CLA, CLB) carries the carrier-rate swing, and the common-mode target is back at
   W = 1 um. The imbalance bench also probes the diodes M27 and M30. Over 30 samples at tt
   (`signoff sim signoff/ronask.toml imbalance --schematic --corner tt --samples 30 -j 2`) it
   gives -4.94 to 3.84% (mean -0.55, sigma 1.46), against -6.30 to 5.36% (mean -0.47, sigma 1.94)
   for the seventh attempt on the schematic with the same command. Without mismatch
   (`--corner tt,ss_cold,ff_hot --samples 0 --at amp_mv=100,400`) it reads -0.18, -0.23 and
   -1.21% at 100 mV and 3.57, 1.87 and 7.14% at 400 mV (tt, ss_cold, ff_hot). The standing
   current at 100 mV falls to 0.45 uA at tt (12.7%, against 23.2%). `sense_margin_mv` is 168.9
   and 172.5 mV at 100 mV at tt and ss_cold, but -46.4 mV at ff_hot, where the diodes leave
   saturation at low current because the shift is close to their V_SG there. At 400 mV it is
   -192.3, -130.4 and -305.9 mV, every time in M28, the copy into `senz`. In the loops bench
   (`signoff sim signoff/ronask.toml loops --schematic --corner tt,ss_cold,ff_hot -j 2`) pm_cz
   is 70.2 to 70.9 degrees, but pm_cm is -62.9, 81.1 and -92.7 degrees. The common-mode loop
   gain now reaches unity at 610 kHz at tt and 802 kHz at ff_hot, against 100 kHz with 1 pF,
   so the diode with its follower peaks near those frequencies.

   With 1 pF in place of 10 pF the follower alone has to slew the 2.5 pF gate line by about
   0.5 V in every half-cycle. It pulls the gates up quickly but down only with its 4 uA, so
   `fpa` rose above the supply in each off half-cycle, and nothing discharges it while M21 is
   off. The diodes left saturation at 100 mV (-38.6 to -65.4 mV) and M21 at 400 mV (-453 to
   -801 mV), and the 30 samples at tt gave -7.54 to 5.62% (sigma 2.19). The loops were sound
   with that capacitor (pm_cz 70.7 to 71.5, pm_cm 82.5 to 82.7 degrees). Without the capacitor,
   even with 16 uA in each follower, the diode loop oscillated from rail to rail.

The eighth attempt was not kept, and the schematic, the imbalance bench and its probes are back
at the seventh. The long units lower the spread by about a quarter, but sigma stays above the 1.33% that the
row allows even with a centred mean. The 400 mV peak also asks about 20 uA of each sense diode
(twice the half-cycle gain at `imon`), 2.5 uA a unit, while a 2/20 unit with its gate at ground
carries 1.98 uA at tt and 1.42 uA at ss_cold (kit model, operating point). Eight 2/20 units
therefore cannot carry the peak whatever the shift, and the copies into `senz` leave saturation
first. A level-shifted diode that does would need about three times the W/L in each unit or
more units, hence more gate capacitance for the follower, a damped common-mode loop, and a
layout with a deep n-well for the followers' own p-wells and about 10,000 um2 of MIM
capacitor.

9. One pfet mirror out of the `senz` difference, on the schematic only. The layout was not
   drawn, so `layout/core.tcl` and the extracted core still hold the seventh attempt. Half a
   reaches `senz` as before, through M21, the pfet diode on `fpa` and its copy M28. Half b no
   longer passes through the diode on `fpb`. M46 is now an nfet copy of the input diode M10 at
   1/8 of its W/L (W/L 1/20, one finger of M22) and sinks from `senz` through the cascode M51,
   so `senz` is the pfet copy of half a less the nfet copy of half b, both at 1/8. M44 and M45
   are gone, and the diode on `fpb` serves only `senc`. The opposite assignment (the nfet copy
   on half a, the pfet copy on half b) inverts `senz` and would need the S2D's sense of `vx`
   reversed, so the sides were left as they were and the C_z loop keeps its sign. The imbalance
   bench probes M46 with its gate on `outn` and no longer probes M44 or `fzb`.

   Without a capacitor on `zn`, M46 drew its channel charge from `zn` each time half b turned
   on, while M51 carried only the floor current of about 40 nA and could not hold the node.
   `zn` rose to 1.87 V, above `senz`, so M51 conducted backwards, and `sense_margin_mv` read
   -46.8 and -42.7 mV in M51 at tt (100 and 400 mV). A 0.5 pF MIM capacitor from `zn` to ground
   (CZN, 16 by 16 um) holds the node, and M51 keeps 537 mV of margin or more. The figures
   below are with CZN.

   | without mismatch | tt | ss_cold | ff_hot |
   |---|---|---|---|
   | imbalance at 100 mV (%) | -1.85 | -5.19 | 0.63 |
   | imbalance at 400 mV (%) | -0.35 | -0.73 | -1.11 |
   | sense_margin_mv at 100 mV | 341.2 | 317.3 | 297.6 |
   | sense_margin_mv at 400 mV | 16.5 (M46) | 20.1 (M22) | -119.0 (M46) |

   These are from `signoff sim signoff/ronask.toml imbalance --schematic --corner
   tt,ss_cold,ff_hot --samples 0 --at amp_mv=100,400 -j 2`. The seventh attempt reads 0.06 and
   0.08% at tt with the same command. Over 30 samples at tt (`signoff sim signoff/ronask.toml
   imbalance --schematic --corner tt --samples 30 -j 2`) the ninth attempt gives -9.27 to 3.98%
   (mean -2.64, sigma 2.21), against -6.30 to 5.36% (mean -0.47, sigma 1.94) for the seventh
   with the same command. Removing M44 and M45 gives every later device new draws, which moves a
   30-sample sigma by about 0.2%, so the spread did not fall. The loops hold, with
   pm_cz 75.0, 76.5 and 73.4 degrees and pm_cm 60.1, 64.3 and 56.4 degrees at tt, ss_cold and
   ff_hot (`signoff sim signoff/ronask.toml loops --schematic --corner tt,ss_cold,ff_hot -j 2`).

   Three things went wrong. The two halves now reach `senz` through different mirrors, so the
   ratio errors that the symmetric path cancelled remain, and they change with the corner (-5.19%
   at ss_cold against +0.63% at ff_hot). At ff_hot and 400 mV M46 leaves saturation at the
   carrier peak, because M51 at its peak current holds `zn` below `fpb`. Over the first ten samples of the 30 (sigma 2.54%), taking devices out of the draw as
   in the attribution above (a `mult` of 1e6 in the netlist, tt, `--samples 10`) gives 2.36% with
   M46 out, 2.36% with M21 and M46 out, and 2.07% with the side-a diode and M28 out. The
   signal path alone (input diodes, their copies into `sum`, clamps, clamp replica and output
   mirror) gives 0.89%, and with the whole rectifier out of the draw 0.19% is left. The
   standing current spreads more than before (sigma 0.163 against 0.097 uA), so the likely cause
   is that the common-mode sense and target now move the common DC on which the unequal paths'
   ratio error of about 3% acts. This was not confirmed by a separate run.

The ninth attempt was not kept, and the schematic, the imbalance bench and its probes are back
at the seventh. Attempts 7 to 9 changed the C_z sense mirrors in three ways (more area, long
level-shifted units, one mirror fewer), and each left a tt sigma between 1.46 and 2.21% on the
schematic against the 1.33% that the row allows with a centred mean. The mirrors are not the
whole spread. In the ninth attempt the signal path alone gives about 0.9%, and any ratio error between the halves is multiplied by the
common DC that the 8x target sets (23% of the half-cycle gain at 100 mV and tt). Only a
symmetric sense path keeps the null centred over the corners. The row would need the common DC
back near the first 60 nA a side, with sense diodes small enough for the loops to stay fast
there, and then a sense path whose two halves are alike and whose pfet units are long and
narrow, as in the eighth attempt, with a diode that carries the 400 mV peak.

### Imbalance bench span

The imbalance bench starts from the operating point with the supply up, so `ready`, `acquire` and
`run` are high from the start and only the arrival of the carrier has to settle. A carrier that
starts in sine phase gives the S2D's input coupling (C2 into R4) a step of about 5 mV at `vg`,
which decays with a time constant of about 3 us. The common-mode loop settles within 5 us, and
the detector fills `crel` within 3 us, which does not reach `imon`. The C_z loop takes a kick of
2 to 4 mV at `vx` and settles with a time constant of about 2.5 us at tt and 3.5 us at ss_cold,
and the imbalance follows it. With the sine start the figure at tt without mismatch overshoots
to 1.05% at 8 us and still reads 0.86% at 15 us, against 0.79% over 20 to 24 us.

The carrier now starts in cosine phase. A V source would take its value at t = 0, the carrier peak,
into the operating point and leave it on the input coupling, so the bench uses a B source that is
zero in the operating point. The input coupling then takes almost no step, and only the C_z loop's
own kick remains. Without mismatch the figure comes within 0.01% of the old one from 13.4 us on at
tt, and within 0.05% from 15.4 us on at ss_cold. The bench reads three half-cycle pairs from 17.375
to 19.625 us (a positive half begins 0.375 us into each period of a cosine carrier) and ends there.
The sense margin at 400 mV has settled to within 0.1 mV over the same window.

The time step was chosen side by side on the bench's own deck, with the cosine start, run by hand
to 24.6 us on the same 22 runs as the comparison below. The S2D's loop nodes (`vx`, `vcm`, `rd` and
the period means of `outp` and `outn`) agree within 1 uV for every step from 2 to 10 ns, but the
figure is the largest sample of each half cycle. A step that divides the half period locks the
samples to the carrier, so the reading drifts as the waveform creeps past them: at ss_cold sample 8
it read -5.05% at 5 ns and -5.28% at 10 ns, against -4.81% at 2 ns. A 4 ns step samples the two
halves half a step apart. A 3 ns step walks through three phases of the carrier every 1.5 us, so
over three pairs both halves are sampled at the same phases. Read from 17.375 us, the largest
difference from the old bench was 0.06% at tt and 0.06% at ss_cold at 2 ns, 0.04% and 0.07% at
3 ns, and 0.07% and 0.08% at 4 ns (three pairs each). A 3 ns step costs about 0.7 of the CPU of 2 ns
for each microsecond. Note that a 2 ns run also moves by up to 0.06% with the phase at which its
first steps place the time grid against the carrier: the old deck reads 0.790% at tt from 20 to
24 us when run to 24 us and 0.819% when run to 40 us. The old and new figures cannot agree much more
closely than that.

The bench changes only its carrier source and the vectors it saves, so every device instance and
its place in the netlist are unchanged and each sample draws the same mismatch. The operating
points of the old and new runs agree in every printed digit. The figures below are from `signoff
sim signoff/ronask.toml imbalance --corner tt,ss_cold --samples 10 --at amp_mv=100 -j 2 --out
build/DIR` and the same command with `--samples 0 --at amp_mv=400`, each run on the old bench
(commit d6dfa2d) and on the new one, on the design files of commit d6dfa2d (extracted core).
CPU is user and system time of one ngspice run of the nominal case, old and new run side by side
so that both see the same machine load, the mean of two such pairs.

| figure | tt | ss_cold |
|---|---|---|
| imbalance_pct, nominal and 10 samples: largest difference, new less old | -0.044% | -0.066% |
| imbalance_pct, nominal and 10 samples: mean difference | -0.009% | -0.030% |
| imbalance_pct without mismatch at 100 mV, old and new | 0.790, 0.811% | 0.697, 0.656% |
| imbalance_pct without mismatch at 400 mV, old and new | 0.153, 0.143% | -0.466, -0.512% |
| sense_margin_mv at 400 mV, old and new | 86.57, 86.62 mV | 39.26, 39.36 mV |
| CPU of one run, old and new | 23.2, 13.4 s | 22.3, 13.7 s |

The new figure is lower at ss_cold on average, because the C_z loop there has not quite settled
in either window. The 22 runs of the mismatch command took 617 s of CPU before and 306 s after,
signoff's own share included.

## peakdet

- The band-pass output noise was 15.7 mV rms at tt (`.noise` estimate), almost all from the 300 nA
  attack follower and the hold comparator's mirrors. The attack runs at ten times the current into
  ten times the capacitor (same time constant), the hold tail is 4 uA, both pairs have their wells
  tied to their sources, and the mirrors are L = 16 um. The estimate fell to 4.8 mV.
- `env` overshot by about 25% on each rising step, and at 200 and 400 mV with 5% index the
  band-pass turned that overshoot into a false edge (7 errors at tt). The 1:50 charge mirror gave
  the hold loop about 8 degrees of phase margin. The charge mirror is 1:8 of small units.
- Charge-mirror units of L = 1 um slowed the short charge pulses at each carrier peak, and the first
  good bit moved to 70 us. The units are L = 0.5 um.
- The pfet W = 4 um, nf = 2, L = 2 um and W = 0.5 um, L = 1 um bins stop ngspice with fatal
  errors. Those sizes are avoided.
- At ff and 70 C `env` kept charging during a dip and crept down at about 0.02 mV/us, because the
  charge-mirror gate cannot rise above the hold pair's tail node and the charge device then leaks
  about the release current. The charge mirror is 1:16 of L = 1 um units, which cuts the leakage
  and lets `env` follow a dip faster at every corner. The noise estimate rose from 5.1 to 5.6 mV.
- The noise deck failed without an ac input source, and its operating point needed more iterations.
  The supply source carries `ac 1` and the deck raises `itl1` and `gminsteps`.

- The detector held the log average rather than the peak, and `env` settled over about 100 us.
  Exponential charging without a dead zone has a small-signal time constant equal to the release.
  The hold comparator's output sinks only while the attack node is above `crel`, and a mirror of 50
  charges `crel`.
- Acquisition took 6 us with a 1 uA comparator tail and a charge mirror of 20. They are 2 uA and
  50, which gives 2 us.

- A pfet follower of W/L 400 left `env` at 1.60 V at ss and 0 C with 400 mV, so its current
  source at 1.7 V had 0.1 V and `env` saw 3.5 kOhm. The follower is W/L 1600 and the log device
  W/L 240, which lower `env` by about 0.12 V.
- The follower's current source copied from `pbias` brought the bias cell's noise to `env` at the
  follower's slope and gave 10 mV rms at `bp`, since the relative noise of a mirrored current is
  that of its 0.5 uA reference whatever the ratio. A 2 MOhm res_high_po with 5 pF on the gate added
  2.9 mV of its own, and a pseudo-resistor in its place let junction leakage move the gate by
  0.4 V. The follower has its own 1:1 reference from a 28 kOhm res_high_po (about 26 uA at tt),
  which gives 2.1 to 2.7 kOhm and about 0.55 mV with its mirror. Supply noise reaches `env` at
  about 4% through that resistor.
- A charge-mirror diode of W = 4 um, nf = 4, L = 1 um stops ngspice at ss ("u0 is not positive").
  It is W = 2 um, nf = 2.
- With the attack and hold pairs at 3 and 4 uA their eight devices gave about 4 mV rms at `bp`.
  They run at 12 and 16 uA, the attack capacitor is 40 pF to keep 0.11 us, and the charge mirror
  is 1:8 so the hold-loop gain stays as it was. The detector's share fell from 4.1 to 2.9 mV and
  the supply current rose by about 30 uA.
- At ff and 70 C the 1% step at `bp` was 26 mV against 54 mV at tt, and the 1% chain lost 4 bits.
  After a 1% rise `crel` gained 0.08 mV in 2 us and 0.29 mV in 9.5 us, and it sat 2.7 mV above the
  peak of `att`. The charge-mirror gate can rise only to about 0.09 V below the hold pair's tail
  (`t2`, 1.34 V at a 1.9 V supply), and there the W/L 16 charge device still carried 75 nA of its
  122 nA mean. Mp2a stayed at the edge of triode over the whole ripple, so `chg_p` swung by only
  60 mV and the hold loop barely modulated the charge. A 1:16 mirror of the same units left the
  step at 26.5 mV, because the leakage is that of the charge device alone. The charge mirror is
  1:8 of W/L 1/4 units (L = 4 um), which leaves about 15 nA at that gate voltage. `chg_p` now swings
  by 0.2 V, `crel` holds 1.7 mV below the peak of `att` and gains 0.24 mV within 2 us of a rise. The
  1% step is 54.4, 53.7 and 48.9 mV at tt, ss_cold and ff_hot, and the detector's noise share rose
  from 2.93 to 3.09 mV. A W/L 1 charge device (L = 8 um) rang after each step, because its larger
  gate lowers the `chg_p` pole.

## bpf

- The first band-pass had 41.7 dB of gain with its tail in triode. A pfet input pair needs about
  0.9 V of gate drive at a 0.9 V common mode. The pair is nfet with pfet folding.
- A divider-fed `ref` added 4.3 mV rms at `bp`, because `ref` reaches the output at the filter's
  gain through the non-inverting input. That input takes `ref` through five series pfets and 5 pF,
  preset while `run` is low.
- The non-inverting input sat 0.3 V below `ref`, because an off device cannot hold a node against
  junction leakage. The series pfets are biased by a replica, which leaves 0.5 mV.
- Recovery after a large negative swing ran at about 7 mV/us, because the pfet pseudo-resistor
  saturates when `out` is below `vm`. An nfet pseudo-resistor with its own replica is in parallel.
- The ss corner stopped with "Pclm is not positive", because the 0.42/20 bins are invalid at ss.
  The pseudo-resistors are L = 8 um devices in series.
- `ref` moved by 11 to 14 mV, because the nfet replica's 143 nA went into `ref` against a 56 nA pfet
  replica sink. Three series source devices bring it to about 50 nA, so the two balance.

- With `env` driven at 2 kOhm the carrier ripple lost the pole that the 29 kOhm and C1 made. An
  RC of 1 MOhm and 0.15 pF after the loop's output (`oa` to `out`) filters it outside the loop,
  so the phase margin is unchanged.
- A ripple pole of 200 kOhm and 1.3 pF loaded the OTA output and pulled the low-pass corner to
  100 to 135 kHz. The RC uses the small capacitor, and the tail is 60 uA with 35 uA folding
  sources, which also lowers the input pair's noise.
- A ripple pole at 0.5 MHz with the OTA pole at 265 kHz left 18 to 25 mV of 1% step at `bp` and
  4 errors in the 1% chain at tt. The ripple pole is near 1 MHz and the OTA pole near 300 kHz, and
  the 1% chain at tt has no error.

## comp

- The static hysteresis was 23 mV through 30 kOhm, because a load ratio of 10/7 gives only about
  25 mV from a stiff source and the source resistance takes a few more. The ratio is 1.61, which
  gives 29 to 36 mV at every corner.
- A ratio of 12/7 gave 42 mV at ff and 70 C, since the width grows faster than the log of the ratio
  and rises with temperature.

- The delay was 217 ns with a 5 uA tail. The tail is 10 uA.
- The hysteresis measured through 30 kOhm differs from the static value, because the input pair's
  gate-drain capacitance kicks the input. MIM neutralisation over-compensated (centre 4 to 11 mV)
  and a faster variant moved the centre to 2 mV, so both were dropped.

- The slicer bench ran one 90 us transient at a 5 ns step, with the whole receiver started from
  the supply ramp, and took about 47 s of CPU a run. It now runs two transients from one deck. The
  chain starts from the operating point with the supply up and the timer node at 0.37 V, so
  acquire comes at 0 to 2 us and run at 5 to 9 us. The detector acquires while the band-pass is
  in reset, and the band-pass has 16 us after run before the dip at 25 us. The step is read up
  to 30.5 us at a 10 ns maximum step, and a step that has not peaked by then gives no figure.
  The bias, band-pass and comparator copy then runs alone for 90 us with its own 10 us supply
  ramp and the same triangle, while the chain is unpowered. Every instance keeps its place in the
  deck and only sources were added, so each sample draws the same mismatch. The quiescent bp of
  the copy agrees with the old runs to 0.1 mV and its trip levels to 0.35 mV.
- The copy keeps its supply ramp because its band-pass freezes the non-inverting input at run
  while `vgn` is still charging (until about 43 us). Started from the operating point, the copy
  froze it 1.2 mV higher and error_pct moved by 2 points.
- At the operating point bp lies inside the slicer's hysteresis, where either state solves, and
  one trial run at ff_hot held a 0 and read a step 2.2 mV larger, without the flip. A 100 nA
  source pulls bp low for the first 0.5 us, so the slicer holds a 1 as after a run of full
  carrier. Every old run at tt and ss_cold flips during the step, and so does every new one.
- The old step reads 1.3 to 6.2 mV low. At the default reltol=1e-3 the detector's charge at each
  carrier peak and the slicer's kick on bp are not resolved. The copy's comparator edges also
  share the chain's time points, and the old baseline sloped by up to 1.4 mV/us before the dip.
  The new deck sets reltol=1e-4 and KLU. The old deck with only reltol=1e-4 added reads within
  2 mV of the new bench at its 5 ns step, where it still reads about 1.4 mV above its own 1 ns
  value, and at a 1 ns step its first samples read 56.88 mV (tt) and 53.17 mV
  (ss_cold) against 57.51 and 53.01 mV. So step_mv misses the 4 mV agreement with the committed
  deck on 5 of 20 samples while it agrees with that deck once its solver converges.
- The maximum step of the chain run was chosen against the same deck at 1 ns, over samples 1 to
  4 at tt and ss_cold and 1 and 2 at ff_hot. The largest step_mv differences were 1.21 mV at
  10 ns, 1.98 mV at 12.5 ns and 2.35 mV at 20 ns, for about 10100, 8200 and 6700 Newton
  iterations in the chain run. At 1 ns, a dip at 40 us after a timer started at 0.30 V reads
  within 0.45 mV of the dip at 25 us on the first sample of each corner.

  Largest per-sample difference, new minus old, 10 samples at each corner (extracted core):

  | figure | tt | tt, old deck at reltol=1e-4 | ss_cold | ss_cold, old deck at reltol=1e-4 |
  |---|---|---|---|---|
  | step_mv | +1.81 to +5.97 | -0.72 to +0.79 | +1.28 to +6.15 | -1.99 to -0.38 |
  | error_pct | -0.09 to +0.47 | -0.08 to -0.02 | -0.32 to +0.56 | -0.26 to +0.03 |
  | hysteresis_mv | -0.50 to -0.07 | -0.12 to -0.09 | -0.43 to -0.04 | -0.14 to -0.08 |

  Over these samples step_1pct reads 53.92 mV at tt and 48.77 mV at ss_cold, against 48.94 and
  47.90 mV, and slicer_error -8.06 to 2.02% and -17.08 to 11.35%, against -8.57 to 2.24% and
  -17.93 to 11.80%. A run took 50.2 s of CPU before and 18.8 s after at tt, measured one after
  the other on the shared machine, and 45.3 s before and 16.2 s after at ss_cold (19.6 s at
  ff_hot). The runs were `signoff sim signoff/ronask.toml slicer --corner tt --samples 10 --at
  index_pct=1 --at amp_mv=100 -j 2 --out build/new_tt`, the same at ss_cold, and the same on the
  deck and post script of commit d6dfa2d with `--out build/old_tt` and `build/old_ss_cold`. The
  reltol=1e-4 runs are those old run decks with the option added, run with `ngspice -b`.

- Cascoded input drains (not kept). The kick was read against a band-pass copy that drives
  0.34 pF, the comparator's input capacitance at tt (0.32 pF with `data` high, 0.36 pF low): the
  comparator as built pushes `bp` back by about 40 mV after a rising `data` edge, through the
  0.9 MOhm ripple resistor, because its latch nodes swing by about 1 V under the input pair's
  drains. Cascodes of W/L 20/0.5 on both drains, their gates at two diode drops (two W/L 40/1
  diodes fed 2.5 uA from a pfet mirror, about 1.15 V at tt), cut the kick to 0.7, 0.6 and 2.3 mV at
  tt, ss_cold and ff_hot without mismatch, and a load ratio of 1.21 gave 31.6, 31.3 and 38.9 mV of
  hysteresis from a 1 mV/us ramp through 0.9 MOhm, centred within 0.94 mV on the quiescent `bp`.
  A clean-clone `.ci/run` on that design failed: in 2 of 30 tt samples of
  the imbalance bench, which loads `bp` with the comparator, the operating point converged only by
  ngspice's transient fallback and the imbalance read 11.4 and 29.3% (against -3.0 and -3.3%),
  the noise bench's operating point fell back at ss_cold, and at ff_hot sample 3 the upper trip
  lay beyond the 25 mV that the slow ramp reached. The cascode bias needs a start that leaves one
  operating point, and the ramp a wider slow span, before the change can be tried again.

## core

- LVS found a `res_generic_po` in place of the `res_high_po` of `Renv`, because the GDS had no RPM
  implant over the resistor. A full Magic DRC run leaves the CIF output without that layer in a
  later `gds write`. The script writes the GDS and the extracted netlist before it runs DRC.
- The kit's MIM generator limits a side to 30 um, while `Catt1` to `Catt4` are now 70 um. The
  script raises the generator's `wmax` and `lmax` to the drawn size. The sign-off deck
  (sky130A_mr.drc) has no maximum MIM size, but note that the kit's older sky130A.lydrc flags any
  side over 40 um (capm.6).
- Drawn as two rows around one channel, the core would have been about 1.6 mm long by the
  generator's sizes, because the detector's tails and follower source have 120 to 160 fingers and
  the rectifier's sense mirrors are L = 20 um units. The core is drawn in bands, each a row on
  either side of its own channel. The tails are stacked three and four instances deep, nets that
  reach more than one band join on m3 spines along the left edge, and the attack capacitor is one
  column of four units on the right.
- With the clamp amplifiers, clamp diodes and their copies gone from the rectifier, the band of
  10/10 pfets and half of the flip band were empty. The core now has seven bands. The output
  mirror is one row of nineteen 2/0.5 units (M16a to M16h, M17a to M17d, M18a to M18d, M61 at
  the centre and a dummy at each end), and the clamp followers, their replica and CGC sit beside
  it above the front channel. M66 is split like the input diodes and placed at opposite ends of
  the copy rows. The core is 320.6 um by 291.6 um, and its height is set by the attack capacitor.
- The kit's MIM generator draws no top-plate lead at the foot of a single unit, only for a column.
  The script draws that lead down from the middle of the plate for CGC.
- The core_imbalance bench still carried the output impedance of an older S2D (334 kOhm and
  75 fF). The current S2D gives 521 kOhm and 28 fF at 2 MHz (tt), and each output delivers
  0.079 uA of standing current into the core in the 100 mV, 5% chain at tt. The bench uses these.
- Magic refused to place a generated cell exactly on a copy of itself, and the script stopped at
  the second half of the log device. Each instance is parked at its own place when it is generated and then
  moved into its row.
- With the core's layout listed for the chain, a chain run took about 280 s of CPU in place of
  about 45 s, because Magic writes one transistor for each of the core's 797 fingers. The chain
  now simulates the extraction with each device's parallel fingers merged into one device with
  `nf` fingers and the summed junction areas (`ronask/fingers.py`, 69 devices, every parasitic
  capacitor kept). At tt without mismatch core_imbalance gives half-cycle gains of 3.9312 and
  3.9373 uA on the merged netlist against 3.9312 and 3.9372 uA on the finger-by-finger one, and
  the run takes 13 s in place of 68 s. Over 30 samples at tt the merged netlist gives -1.06 to
  0.77% (mean and three sigma) against -1.35 to 0.99%. The sigmas (0.30 and 0.39%) differ by
  about twice the sampling error of 30 samples. The mismatch of a merged device scales with its
  whole gate area, as it does for the averaged fingers.
- At four times the area the C_z sense devices are drawn as follows. Each pfet sense unit is two
  stacked 4/10 instances of two fingers, in the same four-row grid with its point-symmetric pairs
  and dummies. Each half of M21 and M22 is a stack of four 1/20 instances on either side of the copy
  band's channel, in the mirrored order of the other copies. M45 and M46 are two 4/20 halves each,
  ABBA between their own dummies, and the senc flips and M54 moved above the flip band's channel. The
  common-mode target stack is W = 8 um. The core is 320.6 um by 303.3 um, 12 um taller than before.
  `signoff run signoff/core.toml -j 3` on the design files of commit c381531 passes Magic and
  KLayout DRC, LVS and the planted strap fault, with core_imbalance at -1.86 to 2.35% at tt, -1.70 to 2.08% at ss_cold and
  -1.62 to 2.18% at ff_hot (mean and three sigma, 30 samples, extracted), against -1.35 to 0.99%,
  -1.34 to 0.77% and -1.26 to 0.97% before. The bench holds `senz` and `senc` at fixed voltages, so
  the sense path itself does not reach it, but M21 and M22 now load `inp` and `inn` with four times
  their gate area, and every device after them in the netlist draws new samples.
- A core_imbalance run took about 75 s of CPU (10 us at a 2 ns maximum step, read from 6 to
  10 us). The half-cycle peaks at `imon` follow the rectifier's sense nodes `fpa` and `fpb`, which
  start about 0.1 V above their mean at the operating point and take about 2 us to fall to it
  (sample 1 at tt, extracted). With both nodes started at their mean, the peaks settled within about 1 us.
  Starting `crel` and the attack node at their settled levels changed the imbalance by less than
  0.01%, and `ready`, `acquire` and `run` are already high at the operating point. The 100 pF
  returns of the S2D impedance hold the input voltage of the operating point and move with a 52 us
  time constant, which shifts the imbalance by about -0.001% per microsecond in either form of the
  bench. A cosine start charged them to the input voltages at the peak and read 26.9% on the same
  sample. With the returns held at their sine-start voltages it still settled more slowly, because
  `fpb` and `crel` then start far from their mean. The bench therefore keeps the sine start, runs
  3.25 us and reads from 1.5 us, where the first notch after 2 us opens two pairs of half cycles.
  It saves `i(vimon)` alone and uses KLU, which gave the same figures as Sparse to five digits.
- The maximum step was chosen on samples 1 to 5 at tt and ss_cold. Against the 10 us bench the
  largest imbalance difference was 0.009 and 0.019% at 2 ns, 0.026 and 0.028% at 3 ns, and 0.032
  and 0.021% at 4 ns. The step is 4 ns. At that step the peaks of one half fall about 1.5 ns off
  the time grid and read 1 nA low, so the imbalance at tt reads about 0.02% low on average. The
  operating point takes 810 (tt) to 1350 (ss_cold) Newton iterations of dynamic gmin stepping, a
  fifth to a quarter of the run, because direct iteration fails on the band-pass and comparator.
  Preset to their own solution those two converge in 72 iterations, but the solution depends on
  corner and sample, and fixed gmin steps and source stepping reach another operating point at
  ss_cold (`bp` at 0 V), so the default stays.
- The two forms were run on the same 10 samples (`signoff sim signoff/core.toml core_imbalance
  --corner tt --samples 10 -j 2 --out build/compare_old_tt` on the deck of commit d6dfa2d, the
  same with `--out build/compare_new_tt` on the new deck, and both again with `--corner ss_cold`,
  extracted finger by finger). The imbalance in % reads:

  | sample | tt, 10 us | tt, 3.25 us | difference | ss_cold, 10 us | ss_cold, 3.25 us | difference |
  |---|---|---|---|---|---|---|
  | 1 | 0.563 | 0.531 | -0.032 | 0.392 | 0.411 | +0.019 |
  | 2 | -1.036 | -1.061 | -0.026 | -0.972 | -0.951 | +0.021 |
  | 3 | 1.539 | 1.514 | -0.025 | 1.335 | 1.353 | +0.017 |
  | 4 | 1.623 | 1.649 | +0.026 | 1.335 | 1.350 | +0.015 |
  | 5 | 1.489 | 1.463 | -0.027 | 1.392 | 1.398 | +0.005 |
  | 6 | -0.338 | -0.382 | -0.045 | -0.254 | -0.247 | +0.006 |
  | 7 | -0.050 | -0.059 | -0.009 | -0.126 | -0.147 | -0.021 |
  | 8 | -0.260 | -0.273 | -0.013 | -0.274 | -0.255 | +0.018 |
  | 9 | 0.006 | -0.044 | -0.050 | 0.075 | 0.092 | +0.016 |
  | 10 | -0.888 | -0.897 | -0.009 | -0.778 | -0.757 | +0.020 |

  `standing_pct` differs by up to 0.18 points at tt and 0.13 at ss_cold, because five notches
  weigh those of one half three to two and the returns have drifted less. On 30 samples at tt
  (`--samples 30`) the row reads -1.886 to 2.332% against -1.865 to 2.350%, with a largest
  difference of 0.061%. A run costs 15.9 s of CPU at tt and 18.1 s at ss_cold against 78.3 and
  74.6 s before (user and sys time of the 10-sample runs less 8.4 s of extraction and LVS, on a
  machine shared with other simulations).

## Model

The behavioural model (`ronask/model.py`) follows the chain block by block, and the command bench
`model` (`ronask/fit.py`) takes every parameter from block runs at the same corner. Each block run
has its own bias cell, so a wiring slip in `spice/ronask.spice` is seen only by the chain run.

| block | model | taken from |
|---|---|---|
| rectifier | peak current = standing current + gain times carrier amplitude | half-cycle gains and floor at `imon`, S2D and core from the 1 kOhm source |
| detector | env = slope ln(I / I0), seen after a delay, first-order attack, release at slope / release volts per second that settles with its own time constant near the new peak | settled env step of one dip (slope), then a least-squares fit of the env waveform. The 100 mV run takes the release rate of the 200 mV run |
| band-pass | loop gain and high-pass corner for each polarity of the excursion, then the loop's low-pass pole and the ripple RC | low-pass and ripple poles from an ac run, gains and corners from the peak and half time of `bp` when the band-pass is driven by the detector run's env at the same amplitude and index |
| comparator | trip levels about the quiescent `bp` | a 100 kHz triangle through the band-pass, loaded by the comparator |
| noise | seeded samples with the spectrum of the noise bench's estimate at `bp` | `benches/noise.sp` at the same corner, summed as the noise bench sums it |

`step_error_pct` is the model's `bp` step for a 5% dip at 200 mV against that of a chain run with
the same envelope (dip at 70 us after the supply ramp), each the peak deviation within 10 us from
the level over the 4 us before the dip. `prbs_errors` counts the model's errors over the 1023-bit
PRBS at 100 mV and 2% after the preamble, with seeded noise at `bp`.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| chain step at `bp` (mV) | 196.5 | 178.7 | 182.5 |
| model step at `bp` (mV) | 198.1 | 175.5 | 190.9 |
| step_error_pct (limit -10 to 10) | 0.77 | -1.81 | 4.63 |
| error after the return (%) | 1.34 | 2.53 | 1.09 |
| prbs_errors (seeded noise at `bp`, mV rms) | 1 (4.29) | 0 (3.82) | 8 (4.96) |
| CPU time of the bench (s) | 120 | 120 | 114 |

These come from `signoff sim signoff/ronask.toml model -j 1 --samples 0` on the design files of
commit 5e4bff9 (model against schematic). With the reference swap planted, the same command at
tt gives step_error_pct -13.3%. Each PRBS error starts with a spurious toggle of `data` in a run
of equal bits, where the noise at `bp` crosses a trip level, as the bp_noise row predicts.

The bench also prints `env_overshoot_pct`, the overshoot of `env` at the return step of the 200 mV
detector run (40 us), averaged over one carrier period and taken over the step. It is printed
only, with no row. It reads 0.69% at tt, 0.39% at ss_cold and 0.11% at ff_hot (`signoff sim
signoff/ronask.toml model --corner tt,ss_cold,ff_hot -j 2 --samples 0`, commit bd3e12a, extracted
core), against 0.056, 0.107 and 0.004% before the rectifier's sense change, so the detector's
hold loop settles without a ring at every corner.

- The band-pass with its small-signal poles (210, 36 kHz high-pass, 352 kHz low-pass, 300 kHz
  ripple pole at tt) gave a `bp` step 33% above the chain after a 5% dip at 200 mV and 94% above
  it after the return. The pseudo-resistor conducts more at a large swing, and its conductance
  stays up for several microseconds after the swing. Even for a 0.2 mV env step (about 23 mV at
  `bp`) the block's step was 19% below its own ac response. The gain and the high-pass corner
  are fitted for each polarity at the bench's swing, from a band-pass run driven by the
  detector's env at the same amplitude and index.
- An exponential (sinh) law for the pseudo-resistor left 15 mV rms on `bp` and both peaks about
  25% low, because the conductance depends on how long the swing has lasted and not on the swing
  alone. It was not adopted.
- Choosing the band-pass gain by the sign of each env change rectified the 2 MHz ripple on env
  and made the per-polarity fit diverge. The polarity is that of the excursion.
- A detector with a linear release and a first-order attack left 79 uV rms on the 2.08 mV env
  step and put the model's `bp` step 11% below the chain at tt. The detector refreshes only at
  the carrier peaks, so env follows the envelope about 0.4 us late. With a fitted delay the
  residual is 12 uV.
- At ff_hot the release ends over about 1.5 us, where the charge device conducts again near the
  new peak, and the linear release left 2.3% of the step as residual. The release settles with
  its own time constant. At 2% the release is too short to fit its rate, so the 100 mV run takes
  the release rate of the 200 mV run, since the release drains `crel` at a fixed current.
- The planted swap of the release and band-pass references (tests/faults/refswap.patch) makes
  the chain's step larger, not smaller: 228 mV against 197 mV at tt. The release runs from the
  five times larger band-pass reference, and the starved band-pass has a lower high-pass corner.
  The model keeps 198 mV, so step_error_pct reads -13.3% and the row fails.

### Model bench span

The detector runs dip from 15 to 30 us and end at 45 us, 10 us earlier than before. From the
operating point with the supply up, env and the rectifier's mean half-cycle gain settle within
8 us of the carrier's start at every corner, so the rectifier's gains and env's level ahead of
the dip are read over the 7 us before it, like the levels in the dip and after the return. The
dip keeps its 15 us, in which the band-pass excursion dies away before the return, and the run
keeps its 15 us after the return, over whose last 7 us `env_overshoot_pct` takes its final level.

The band-pass runs end at 45 us as well, but their output needs more than the 5 us that is left
between the settling of env and the dip. When the ripple of env started only 5 us ahead of the dip,
`bp` peaked 1.2% higher after the dip at tt and 200 mV, and the fitted corners moved by up to 1.2%.
The band-pass source therefore repeats the detector run's last carrier period before 10 us from the
start, so the band-pass carries a settled ripple for 15 us ahead of the dip, as it did after the
old hold. The quiescent `bp` about which the half times are read is now its level over the 4 us
ahead of the dip. The old level over 8 to 10 us was taken before the ripple started, within 0.11 mV
of the level ahead of the dip. In a run without that quiet start it lies up to 0.5 mV from it,
which moved the 200 mV corners by up to 2%.

Three runs keep their spans. The comparator's triangle keeps its three periods, since two moved
the rising trip level by 0.28 mV. The chain's dip stays at 70 us, because at ss_cold `bp` still
moves by 0.1 mV in 2 us at 66 us after leaving reset at `run`. The chain could end at 100 us,
where the return's window closes, but the datasheet's step figure reads it to 110 us. Every run
keeps its 5 ns step: at 10 ns the fitted parameters moved by up to 2.7% and the chain's return
step by 0.9%.

The comparison below is from `signoff sim signoff/ronask.toml model --corner tt,ss_cold --samples 0
-j 2 --out build/DIR`, run on the old bench (commit d6dfa2d) and on the new one, on the design
files of commit d6dfa2d (model against the extracted core). Every fitted parameter agrees within
0.66%, except det_settle_200mv_us at ss_cold (0.0002 and 0.0007 us), which is zero in effect in
both, since the release there runs straight to the new peak. At ff_hot the new bench gives
step_error_pct 6.33% and 22 PRBS errors. CPU is user and system time of `python3 -m ronask.fit`
with old and new run side by side on the same machine load. At tt the detector and band-pass runs
take 55 s of ngspice CPU against 70 s, while the chain (about 36 s) and the noise bench (about
23 s) keep theirs.

| figure | tt, old | tt, new | ss_cold, old | ss_cold, new |
|---|---|---|---|---|
| step_error_pct (limit -10 to 10) | -0.823 | -0.877 | -4.185 | -4.075 |
| prbs_errors | 1 | 1 | 0 | 0 |
| largest change of a fitted parameter | | 0.25% (bpf_highpass_up_200mv_khz) | | 0.66% (det_attack_100mv_us) |
| env_overshoot_pct | 0.692 | 0.698 | 0.388 | 0.388 |
| return_error_pct | -0.82 | -0.90 | -2.74 | -2.71 |
| CPU of the bench (s) | 140 | 123 | 147 | 131 |

## Measurements

- The phase margin was read at the first downward unity crossing, with the phase at the lowest
  frequency wrapped into -180 to 180 degrees. A loop of the wrong sign then read 180 degrees too
  much (a two-pole loop of 51.9 degrees read 231.9 degrees when negated), so a swapped
  transconductor input, like the one in the first C_z loop, would have met the 50 degree rows.
  A conjugated loop gain also gave a figure. In the convention of Tian's method that the loops
  bench uses, negative feedback has a loop gain with a positive real part at the lowest
  frequency, and a causal loop lags wherever its gain falls. `phase_margin` now refuses a loop
  gain whose real part at the lowest frequency is not positive and a phase that leads at a
  crossing, and it reports the worst margin over every downward crossing. The four loops read
  the same margins as before to the last printed digit (`signoff sim signoff/ronask.toml loops
  --corner X`, extracted core):

  | loop | tt | ss_cold | ff_hot |
  |---|---|---|---|
  | pm_replica_deg | 86.389 | 86.841 | 86.186 |
  | pm_cz_deg | 69.236 | 70.488 | 68.607 |
  | pm_cm_deg | 63.306 | 64.843 | 62.882 |
  | pm_bandpass_deg | 101.01 | 99.873 | 107.03 |

  Each has one downward crossing and a gain of 40 to 85 dB at 1 Hz, at a phase of 0 to -29
  degrees.
- The imbalance reading placed its half-cycle windows at fixed phases of the carrier, so a lag of
  `imon` moved the notches into the windows. A true 4% imbalance read 0% for a lag of 125 ns and
  -4% for 190 ns. The windows now run between the notches of `imon` itself. The notches are found
  by folding the reading window on the half period and taking the lowest sample within a quarter
  period of each, and a half cycle that peaks on its edge gives no figure. Half a is the one
  that the positive carrier half drives, which is decided by taking the notches to lag the
  carrier's zero crossings by -50 to 200 ns. In the imbalance bench at tt the notches lag by
  42 to 49 ns, and the figures are unchanged: rect_imbalance -4.637 to 3.826% (mean -0.41%, sigma
  1.41%, 30 samples) before and after, and rect_imbalance_nominal 0.0331% (`signoff sim
  signoff/ronask.toml imbalance --corner tt --samples 30`, extracted core). In core_imbalance at
  tt the notches lag by 51 to 54 ns, and the row reads -1.345 to 0.995% (`signoff sim
  signoff/core.toml core_imbalance --corner tt`, extracted), where the fixed windows gave -1.346
  to 0.995% on the same runs.
