# ronask ASK receiver

ronask recovers 100 kbps forward data from the 2 MHz carrier of an inductive link, inside the
implant that the same carrier powers. It runs on SKY130 from 1.7 to 1.9 V over 0 to 70 C and
draws about 390 uA. The carrier may be 100 to 400 mV peak from a 1 kOhm source, and a bit 0 may
dip its envelope by as little as 1%, so nearly all link energy stays in the carrier. `data` is a
CMOS level, high for a full carrier.

The receiver converts the envelope into a logarithmic voltage, so a dip of a given index gives
nearly the same step at every carrier amplitude, and needs no gain control. It follows Liang,
Yang and Liu, "An ASK Demodulator for Data Telemetry in Biomedical Application" (Section III),
with the changes listed at the end of this datasheet.

## Block diagram

```
rf_in --[s2d]==outp/outn==>[rect]--irect-->[peakdet]--env-->[bpf]--bp-->[comp]--> data
          | replica tail  <==senz/senc==   |   crel (125 pF off chip)      | ref
          | C_z and CM loops               |   env follower                |
          +------- [bias]: reference currents, ready / acquire / run ---------+
                           core = rect + peakdet (drawn)
```

| block | function |
|---|---|
| s2d | single-to-differential OTA: degenerated input pair with replica tail bias, two complementary output currents (about 4.5 uA of rectified peak at 100 mV, tt), a C_z loop that nulls their DC difference at the unused input, and an output common-mode loop that trims their common DC |
| rect | current-mode full-wave rectifier: each half's diode copy plus the other half's clamp current, so the output is the rectified difference of the two S2D outputs, with DC sense currents `senz` and `senc` back to the S2D |
| peakdet | log-domain peak detector: attack on chip, release into the external `crel`, and a pfet follower that drives `env` from `crel` at about 2 kOhm |
| bpf | first-order band-pass with capacitive feedback, about 46 dB, high-pass near 36 kHz, low-pass near 350 kHz and a ripple pole near 300 kHz after the loop |
| comp | continuous-time comparator with about 38 mV of hysteresis at `bp`, and a rail-to-rail output buffer |
| bias | PTAT reference with start-up, one reference current for each block, the start-up sequence `ready`, `acquire`, `run`, and a reset from the reference current that restarts the sequence at every return of the supply from 0 V |

The rectifier and the peak detector are drawn as one core (see Layout).

## Ports

| port | direction | function |
|---|---|---|
| vdd | supply | 1.7 to 1.9 V |
| vss | supply | ground and substrate |
| rf_in | input | carrier from the coil, 0 V DC, through the source's own 1 kOhm |
| crel | analog | release capacitor to vss, 125 pF C0G off chip |
| data | output | high for a full carrier, drives 100 fF |

The core's test output `imon` (a copy of the rectifier output into a port held near 0.5 V) is
tied to vdd in the receiver, where its copy carries no current.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply | 1.7 | 1.8 | 1.9 | V |
| temperature | 0 | 27 | 70 | C |
| carrier frequency | | 2 | | MHz |
| carrier amplitude, peak, behind 1 kOhm | 100 | | 400 | mV |
| modulation index (dip of a bit 0) | 1 | | 5 | % |
| bit rate | | 100 | | kbps |
| envelope edge | | 0.5 | | us |
| `crel`, C0G, with 2 pF of pad and 1 nA of leakage | | 125 | | pF |
| load on `data` | | | 100 | fF |

Corners: tt (27 C, 1.8 V), ss_cold (slow, 0 C, 1.7 V, high R and C) and ff_hot (fast, 70 C, 1.9 V,
low R and C).

## Start-up

The carrier is present from the start, because it is the implant's supply. After the supply
ramps from 0 V (10 us in every bench) the bias reference settles within 1% by 9.29 to 9.37 us, and
the bias cell then raises three signals in turn. Until the reference runs, a reset taken from the
reference current holds the timer capacitor empty and the three signals low.

| signal | tt | ss_cold | ff_hot | until then |
|---|---|---|---|---|
| `ready` | 24.27 us | 29.44 us | 19.93 us | the S2D holds C_z and its common-mode capacitor at their bias |
| `acquire` | 32.68 us | 39.98 us | 26.59 us | the detector holds `crel` empty with its attack off |
| `run` | 41.04 us | 50.46 us | 33.20 us | the band-pass holds its output at `ref` |

Each time runs from the start of the supply ramp to the signal's last rise through half the
supply, in the restart case of the chain bench at 100 mV and 5% (run A, extracted core).

Send a preamble of 0 1 0 1 0 1 (60 us) ahead of the payload. Its last edge, at 50 us, sets the
slicer, and every decision from 60 us on is correct at every corner. Sample `data` 7 us into each
bit.

The supply falls to 0 V whenever the link drops, and every return of the supply from 0 V
restarts the sequence from its beginning. In the restart case the supply and the carrier fall to
0 V at 160 us, stay there for 19 us and come back with a 10 us supply ramp from 180 us, followed by
a second preamble and a payload. Counted from the return, the bias settles within 1% by 9.29 to
9.37 us, `ready`, `acquire` and `run` rise within 6 ns of the times in the table, and every
decision from 60 us after the return is correct at every corner (own row `startup_bits_restart`,
run A, extracted core). While the supply is below about 0.5 V on its way back, the three signals
can follow it up to 0.35 V (ff_hot, run A); no block is biased there. Only returns from 0 V are
covered: a dip that stays above 0 V was not simulated.

## Performance

Every figure is labelled with its kind: model (the behavioural model, from block runs at the same
corner), schematic (leaf cells as transistors with junction areas and estimated wire loads) or
extracted (the drawn core from its extracted netlist, the other blocks as schematic). The chain
rows simulate the drawn core from its extracted netlist. Each figure is the worst over the
corners and samples named, from run A or B below.

| row | limit | figure | where | kind | run | status |
|---|---|---|---|---|---|---|
| chain_5pct: 10-bit pattern after the preamble, 5% index, 100, 200 and 400 mV | 0 errors | 0 errors | every corner and amplitude | extracted | A | met |
| chain_1pct: 10-bit pattern, 1% index, 100 mV | 0 errors | 0 errors | tt | extracted | A | met |
| rect_imbalance: rectifier half-cycle gain imbalance at 100 mV, untrimmed, mean and three sigma | -4 to 4% | -10.44 to 10.21% | ss_cold, 30 samples (tt -8.94 to 9.23%, ff_hot -7.96 to 8.86%) | extracted | A | missed |
| slicer_error: threshold error over the 1% step at 100 mV, untrimmed, mean and three sigma | -30 to 30% | -10.88 to 2.65% | ss_cold, 30 samples (tt -8.07 to 3.54%, ff_hot -10.06 to 1.29%) | extracted | A | met |
| pm_replica: replica tail-bias loop | at least 50 deg | 86.2 deg | ff_hot | extracted | A | met |
| pm_cz: C_z loop | at least 50 deg | 55.4 deg | ff_hot | extracted | A | met |
| pm_bandpass: band-pass loop | at least 50 deg | 99.9 deg | ss_cold | schematic | A | met |
| startup_bias: bias within 1% of final, after a 10 us ramp | at most 20 us | 9.37 us | ss_cold | extracted | A | met |
| startup_bits: every decision correct from | at most 60 us | 50 us | ss_cold | extracted | A | met |
| supply_current: mean over the pattern at 250 mV | at most 700 uA | 387 uA | tt | extracted | A | met |
| model_agreement: model's `bp` step against transistors, 5% at 200 mV | -10 to 10% | 5.94% | ff_hot (tt -0.89%, ss_cold -3.48%) | model against extracted | A | met |
| chain_1pct_corners (stretch): 1% index, 100 mV | 0 errors | 0 errors | every corner | extracted | A | met |
| model_prbs (stretch): 1023-bit PRBS, 2% index, 100 mV, with seeded noise at `bp` | 0 errors | 22 errors | ff_hot (tt 1, ss_cold 0) | model | A | missed (stretch) |
| core_imbalance: the drawn core alone, mean and three sigma | -4 to 4% | -1.67 to 1.88% | tt, 30 samples (ss_cold -1.53 to 1.69%, ff_hot -1.52 to 1.80%) | extracted | B | met |
| core DRC (Magic and KLayout) and LVS | clean, match | clean, 99 devices match | | extracted | B | met |
| chain_ones_first (own): payload 1 1 0 1 0 0 0 1 1 0, 5%, 100 mV | 0 errors | 0 errors | every corner | extracted | A | met |
| startup_bits_restart (own): every payload decision from 60 us after the supply returns from a 19 us outage at 0 V, 5%, 100 mV | 0 errors | 0 errors | every corner | extracted | A | met |
| pm_cm (own): S2D output common-mode loop | at least 50 deg | 54.3 deg | ff_hot | extracted | A | met |
| step_1pct (own): 1% step at `bp` at 100 mV, mean minus three sigma | at least 40 mV | 49.0 mV | ss_cold, 30 samples (tt 54.6, ff_hot 50.3 mV) | extracted | A | met |
| rect_imbalance_nominal (own): imbalance without mismatch, 100 mV | -4 to 4% | 1.09% | ff_hot | extracted | A | met |
| rect_imbalance_400 (own): imbalance without mismatch, 400 mV | -4 to 4% | 0.53% | ff_hot (tt 0.14%, ss_cold -0.51%) | extracted | A | met |
| sense_headroom_400 (own): smallest V_DS - V_DSsat of the rectifier's sense copies, 400 mV | at least 0 mV | 39.4 mV | ss_cold (tt 86.6, ff_hot 87.6 mV) | extracted | A | met |
| env_tail (own): slow tail of `env` after the data edges, share of the step, 5%, 100 and 400 mV | at most 5% | 2.47% | tt, 100 mV (0.32 to 1.98% elsewhere) | extracted | A | met |
| step_replica, step_cz, step_cm (own): overshoot of each S2D loop for a current step with the 100 mV carrier | at most 34% | 12.1%, 0.004%, 0.16% | ss_cold, ss_cold, ff_hot | extracted | A | met |
| bp_noise (own): `bp` noise, 1 kHz to 10 MHz, whole chain | at most 1.4 mV rms | 5.15 mV | ff_hot (tt 4.42, ss_cold 3.90 mV) | schematic back end, estimate | A | missed |

Run A is `signoff run signoff/ronask.toml`, and run B is `signoff run signoff/core.toml`, both
run once by `.ci/run` (`make check`) on a clean clone of commit 6c3374c with an empty HOME, on
8 cores, at tt (27 C, 1.8 V), ss_cold (0 C, 1.7 V, high R and C) and ff_hot (70 C, 1.9 V, low R
and C), with 30 fixed-seed mismatch samples where a row asks for them. Run A ended SIGNOFF OPEN
(rect_imbalance and bp_noise missed, both on the pending list) and run B SIGNOFF PASS. The design
files of that commit are the ones described here. The noise bench holds the detector, band-pass
and comparator as schematic, so `bp_noise` is labelled by that back end.

The rectifier's C_z sense copies are four times their former area, with pfet units of sixteen
times their former W/L, so that every sense copy stays in saturation at a 400 mV carrier at
ss_cold (`sense_headroom_400`) and the S2D's common-mode loop no longer follows the data
(`env_tail`). The larger W/L raises the units' gm/I as fast as the area lowers their threshold
mismatch, so `rect_imbalance` reads about twice as wide as on the design files of commit 60e6807
(-5.16 to 3.92% at ss_cold), which is its best figure. The design notes give the attempts and
what would close the row.

## Curves

The curves are from `make figures` on commit 603179f at tt. Its design files differ from those of run A only in the bias cell, whose reset and timer capacitor came later, so the chain curve's start-up runs on the former bias cell. Each names its bench below the plot.
Those that simulate the chain use the drawn core's extracted netlist, and the ripple comes from the
noise check's run, which simulates the schematic core.

![Chain at 1% and 100 mV](chain_1pct_tt.png)

At 1% and 100 mV a bit 0 lowers `env` by about 0.4 mV, which the band-pass turns into an edge of
about 50 mV at `bp`. The comparator's hysteresis of about 38 mV at `bp` holds `data` through runs
of equal bits. Each `data` edge kicks `bp` by up to about 40 mV through the comparator's input, in
the direction of the new state, and the kick has died out well before the next decision.

![Band-pass step response](step_response_tt.png)

The step response of the back end to a 5% dip at 200 mV, from the chain and from the model at the
same corner. The response settles without ringing, so the detector's hold loop and the band-pass
loop are stable in the large signal as well.

![env step against carrier amplitude](env_step_tt.png)

The `env` step for a 5% dip is 2.10 to 2.27 mV from 100 to 400 mV, against 1.3 mV for n UT
ln(1/(1 - m)) with n = 1 at 27 C. The log devices sit near moderate inversion, and the model fits
the slope at each amplitude (47.4 mV per neper at 200 mV at tt). `env` falls at the release slope, 0.68 to
0.70 mV/us at tt, 0.56 at ss_cold and 0.52 to 0.57 at ff_hot (run A, extracted core: the 5% chain
at 100 to 400 mV, each dip's fall from 20% to 80% of its step, averaged over carrier periods),
and rises at the attack within a microsecond, without overshoot, so the detector's hold loop is
stable. At every amplitude `env` holds its level within the bit once the release has
finished and returns without a slow tail (own row `env_tail`, at most 2.47% of the step at 5%
in run A). With the former sense devices the 400 mV step slowed after about 1.6 mV and returned
over more than 10 us, because the rectifier's sense copies left saturation at each carrier peak
and the S2D's common-mode loop followed the data (design notes, env_tail attempts).

![Noise density at bp](noise_bp_tt.png)

![Carrier ripple at bp](ripple_bp_tt.png)

## Behavioural model

The model in `ronask/model.py` follows the chain block by block: the rectifier's peak current as
its standing current plus a gain times the carrier amplitude, the detector's log slope with a
delay, attack, release and settling, the band-pass's gain and high-pass corner for each polarity
of its excursion with its low-pass and ripple poles, and the comparator's two trip levels. It
carries the chain's noise at `bp` as seeded samples with the spectrum of the noise bench's
estimate. The command bench `model` fits every parameter from block runs at the same corner,
compares the model's `bp` step for a 5% dip at 200 mV with a transistor chain run
(`step_error_pct`), and counts the model's errors over a 1023-bit PRBS at 2% and 100 mV
(`prbs_errors`).

| parameter | unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| rectifier gain at 200 mV | uA/V | 37.5 | 32.5 | 42.6 |
| rectifier standing current at 200 mV | uA | 0.94 | 0.70 | 1.34 |
| detector log slope at 200 mV | mV | 47.4 | 43.2 | 51.4 |
| detector log slope at 100 mV | mV | 49.8 | 46.7 | 53.1 |
| attack time constant at 200 mV | us | 0.33 | 0.43 | 0.51 |
| release time constant at 200 mV | us | 69.9 | 81.1 | 76.2 |
| detector delay at 200 mV | us | 0.50 | 0.55 | 0.40 |
| env at 200 mV | V | 1.331 | 1.424 | 1.200 |
| band-pass gain, small signal | V/V | 210 | 206 | 214 |
| band-pass high-pass, small signal | kHz | 36.1 | 29.4 | 48.0 |
| band-pass low-pass | kHz | 352 | 280 | 449 |
| ripple pole | kHz | 300 | 263 | 348 |
| band-pass gain, rising and falling excursion at 200 mV | V/V | 250 and 220 | 231 and 211 | 254 and 205 |
| band-pass high-pass, rising and falling excursion at 200 mV | kHz | 106 and 216 | 87 and 156 | 100 and 200 |
| comparator trip levels about the quiescent bp | mV | -23.0 and 15.6 | -22.6 and 15.6 | -23.6 and 15.6 |
| comparator hysteresis at bp | mV | 38.6 | 38.1 | 39.2 |
| noise at bp, estimate | mV rms | 4.42 | 3.90 | 5.15 |
| chain step at bp, 5% at 200 mV | mV | 199.5 | 179.7 | 187.7 |
| model step at bp | mV | 197.7 | 173.5 | 198.9 |
| step_error_pct (model_agreement, -10 to 10) | % | -0.89 | -3.48 | +5.94 |
| prbs_errors (model_prbs, stretch, 0) | bits | 1 | 0 | 22 |
| `env` overshoot of the detector's return step at 200 mV (printed only) | % | 0.70 | 0.39 | 0.09 |

These are from the model bench of run A.

The band-pass is fitted per polarity at the bench's swing because its pseudo-resistor conducts
more at a large swing, which the small-signal poles do not describe (they put the model's step
33% high). Each PRBS error starts with a spurious toggle of `data` in a run of equal bits, where
the noise at `bp` crosses a trip level, so `model_prbs` is missed for the same reason as
`bp_noise`.

## Noise

ngspice devices are silent in transient, so the noise at `bp` is an estimate from `.noise`, and
the row `bp_noise` (an own row of at most 1.4 mV rms, from the slicer's hold rule) says so. The
noise bench runs `.noise` on the back end (the detector held at the 100 mV carrier-peak current of
5 uA, the band-pass and the comparator) and on the two S2D output currents as they enter the core.
The difference of the output currents near 2 MHz and near 6 MHz is folded to baseband by the
rectifier's square wave, with weights (2/pi)^2 and a ninth of that, their common part is passed at
the rectifier's measured common-mode transfer of 1.3%, and each part is brought to `bp` by the
transfer from the detector input.

| share at `bp` (mV rms) | tt | ss_cold | ff_hot |
|---|---|---|---|
| detector | 3.09 | 2.95 | 3.31 |
| band-pass | 1.82 | 1.67 | 2.09 |
| bias | 0.16 | 0.12 | 0.53 |
| comparator | 0.04 | 0.04 | 0.04 |
| S2D near the carrier | 2.45 | 1.83 | 3.14 |
| S2D near 6 MHz | 0.78 | 0.58 | 1.01 |
| S2D common part | 0.18 | 0.13 | 0.24 |
| total (bp_noise) | 4.42 | 3.90 | 5.15 |

The shares are from the noise bench of run A (an estimate, with the detector, band-pass and
comparator as schematic and the drawn core, extracted, loading the S2D).

The estimate misses the row by about three times at every corner. The detector's share alone is
about 23 nV/sqrt(Hz) at `env`, and bringing it under 1 mV would take about fifteen times its
current and attack capacitor (see the design notes).

The method was checked once against a chain transient with seeded noise sources of the same
densities at the S2D outputs and the detector input, on a steady 100 mV carrier (`make
noisecheck`, outside CI, schematic, design files of commit e5476d5, about 200 independent samples
a corner). The transient gave more noise than the estimate of the same shares, by 98% at tt, 131%
at ss_cold and 23% at ff_hot, against the 30% that the check allows. With the carrier present a
current at the detector input moves `bp` by 1.5 to 2.7 times what the estimate's steady 5 uA
transfer gives, and the rectifier passes the S2D's difference current at about 0.6 of the weight
used. With the band-pass, bias and comparator shares added, the transient gives 7.88 mV at tt
(against 4.28 mV estimated). With the present four-times sense devices the check at tt (design
files of commit 54c2b55, schematic) gives 9.36 mV against 4.01 mV (+133%), and 9.53 mV with the
other shares added, mostly because the S2D's common part now reaches `bp` far more strongly than
the measured common-mode transfer of the estimate allows. Treat the estimate as low by up to a
factor of two or more. The estimate has
not been corrected. The detector part of the transient is an upper bound, because the attack,
hold and follower devices act after the logarithm but were injected at its input.

The carrier ripple at `bp` on a steady 100 mV carrier is 0.12 mV peak to peak at tt (the figure
above, the check's run without sources on commit 60e6807), and was 0.04 mV at ss_cold and 0.29 mV
at ff_hot in the check's runs on commit e5476d5, against a budget of 3 mV.

## Crossings and Monte Carlo

`make crossings` runs each block's shortest bench once, without mismatch, at the crossings of
the ranges: slow and cold with the passives low, fast and hot at 1.7 V with the passives low and
high, and typical with the passives high and low. The table is from one run of `signoff run
signoff/extra/crossings.toml -j 3` on the design files of commit 54c2b55 (drawn core extracted,
other blocks schematic, the design of run A). The chain runs at 100 mV and 5%, the step and
the slicer error at 100 mV and 1%.

| row | limit | ss, 0 C, 1.7 V, RC low | ff, 70 C, 1.7 V, RC low | ff, 70 C, 1.7 V, RC high | tt, RC high | tt, RC low |
|---|---|---|---|---|---|---|
| chain errors | 0 | 1 | 0 | 0 | 0 | 0 |
| bias settled (us) | at most 20 | 9.43 | 9.31 | 9.26 | 9.31 | 9.36 |
| first good bit (us) | at most 60 | 160 | 30 | 50 | 50 | 30 |
| imbalance, nominal (%) | -4 to 4 | 0.81 | 1.30 | 1.35 | 0.84 | 0.88 |
| minimum of `imon` (% of gain) | at most 5 (budget) | 20.6 | 28.4 | 31.7 | 26.7 | 24.6 |
| slicer error (%) | -30 to 30 | -3.1 | -6.1 | -7.7 | -4.2 | -2.8 |
| 1% step (mV) | at least 40 | 57.0 | 59.1 | 52.7 | 55.1 | 60.6 |
| pm_replica (deg) | at least 50 | 86.8 | 86.5 | 87.0 | 86.7 | 86.1 |
| pm_cz (deg) | at least 50 | 54.0 | 54.6 | 62.5 | 62.3 | 54.4 |
| pm_cm (deg) | at least 50 | 54.7 | 53.4 | 59.8 | 60.7 | 54.2 |
| pm_bandpass (deg) | at least 50 | 102.1 | 101.6 | 100.0 | 100.3 | 102.1 |
| bp_noise (mV rms, estimate) | at most 1.4 | 4.84 | 5.48 | 4.35 | 4.01 | 4.98 |

At slow and cold with the passives low the chain loses the last bit of the pattern. After the
isolated 0 from 140 to 150 us, `bp` recovers from its negative swing to 15.5 mV above its
quiescent level at 155 us, over the comparator's upper trip (15.6 mV above it), and `data` falls
at 157 us. On the design files of commit 60e6807, with the former sense devices, the same run
peaks at 10.6 mV and decodes every bit. The larger sense devices add a bump of about 0.13 mV to
`env` at each return edge, which the band-pass adds to its own recovery. The case is on the
pending list (`crossing_ss_cold_rc_low`) and points to the hold margin of the slicer. The
minimum of `imon` and the noise estimate miss at every crossing, as they do at the three corners.

`make montecarlo` runs the chain at 1% and 100 mV over 30 mismatch samples at tt. One run of
`signoff run signoff/extra/montecarlo.toml -j 3` on the design files of commit 54c2b55 (drawn
core extracted) decoded the pattern with 0 errors in every sample. Transient devices are silent, so
this run checks the slicer's hold rule for offset and hysteresis under mismatch, not for noise.

## Layout

![Core layout](core_layout.png)

The core (rect and peakdet) is 320.6 um by 303.3 um (97,257 um2) with 99 devices, drawn in
Magic from the kit's device generators. The input diodes with their copies, the output mirror with
the `imon` copy and the sense mirrors are common-centroid with dummies at both ends, the
detector's log device sits between two dummies, and the attack capacitor is a column of four MIM
units of 70 um by 70 um on the right. The core has its own substrate taps and one ground, and
every port is labelled on metal 4. DRC (Magic and KLayout) is clean and LVS matches.

## Changes from the original

| change | reason |
|---|---|
| SKY130 nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po at 1.8 V in place of TSMC 0.18 um, and one pfet_01v8_lvt in the bias cell's reset | the open kit of this IP. The reset's inverter needs a low threshold (below) |
| 100 kbps at 1% to 5% index, release 100 nA into 125 pF off chip | the link's data rate. The release lets `env` fall by 0.52 to 0.70 mV/us over the corners, so it is within 10% of a 5% dip's step by 4.25 us into the 10 us bit at every corner, and by 3.75 us at tt (run A, extracted core, the 5% chain at 100 to 400 mV, averaged over carrier periods), and the held peak barely droops between carrier peaks |
| attack of 12 uA pairs into 40 pF in place of 300 nA into 1 pF, the same ratio of current to capacitor. The fitted attack time constant is 0.33 to 0.51 us at 200 mV (model bench of run A), not the 0.11 us of that ratio, because the follower's transconductance is that of one input device | the 300 nA attack follower and the hold comparator gave 15.7 mV rms at `bp` (`.noise` estimate, schematic, tt), ten times the noise budget. At ten times the current into ten times the capacitor the estimate fell to 4.8 mV, and at 12 and 16 uA in the attack and hold pairs the detector's share fell from 4.1 to 2.9 mV |
| hold comparator that charges `crel` only while the attack node is above it, through a 1:8 charge mirror of long units | exponential charging without a dead zone held the log average rather than the peak, a 1:50 mirror rang on each step, and short units leaked the release current at ff_hot and 70 C |
| pfet follower with its own reference drives `env` from `crel` | a resistor of about 30 kOhm in the `env` path gave about 2 mV rms at `bp` on its own, and the band-pass input would otherwise load `crel` |
| rectifier clamps are class-AB followers biased from one replica, and the output sums each half's diode current with the other half's clamp current | the original's clamp amplifiers are local loops that rang at the crossings, and the sum takes the difference of the two S2D outputs, so their common DC and noise cancel to 1.3% |
| the C_z loop integrates a current difference (`senz`) from the rectifier, in place of the filtered output voltages | the rectifier's input nodes are logarithmic in current, so a loop on their voltages left 5 to 6.6% of half-cycle imbalance |
| an output common-mode loop in the S2D (`senc` onto a 34 pF capacitor that trims the class-A sinks) | the common DC of the outputs would otherwise add to every half-cycle peak and dilute a 1% dip by a factor that changes with corner and mismatch |
| PTAT bias cell with start-up and the sequence `ready`, `acquire`, `run` | the original takes its bias from outside. The log-domain time constants are C n UT / I, so a PTAT current holds them nearly constant over temperature, and the loops, the detector and the band-pass must not start on a false state |
| a reset from the reference current that empties the timer capacitor and holds the sequence low until the reference runs | an implant's supply falls to 0 V whenever the link drops, and the timer capacitor and comparator nodes would otherwise keep their charge through the outage, so that `ready`, `acquire` and `run` rose together at the return before the bias had settled. The pfet of the inverter that makes `rst` is a pfet_01v8_lvt, so that `rst` holds the sequence low from about 0.5 V of supply, where a standard pfet raises it only from 0.9 V |
| fixed-gain first-order band-pass in place of the variable-gain amplifier | the log step does not depend on the carrier amplitude, so no gain control is needed |
| band-pass OTA with an nfet input pair and pfet folding cascodes, a pseudo-resistor high-pass biased by a replica with an nfet path beside it, and an RC ripple pole after the loop, in place of the self-biased differential cascode | a pfet pair needs about 0.9 V of gate drive at a 0.9 V common mode from 1.8 V, the replica holds the non-inverting input at `ref`, the nfet path recovers a large negative swing, and the ripple pole filters the carrier outside the loop so the phase margin is kept |
| band-pass held at `ref` until `run` | its high-pass node would otherwise start far from `ref` behind tens of megaohms |
| comparator with hysteresis set by a positive-feedback load ratio of 1.61, a 10 uA tail and an output buffer | the original's comparator was marked as needing modification; the ratio gives about 38 mV of hysteresis at `bp` at every corner, and the tail keeps the delay under 200 ns |
| `imon` test output, a copy of the rectifier's output mirror | lets the half-cycle imbalance be measured at a port of the drawn core |
