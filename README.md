# ronask

ronask is an ASK forward-data receiver IP for an inductively powered implant, on SKY130 at 1.8 V.
It takes the 2 MHz carrier sensed from the implant coil, 100 to 400 mV peak from a 1 kOhm source,
and returns 100 kbps data as a CMOS level on `data`. The envelope may dip by only 1%, so nearly
all link energy stays in the carrier. The chain converts the envelope to a logarithmic voltage in
a log-domain peak detector, amplifies its edges in a band-pass and slices them with a hysteresis
comparator. It follows Liang, Yang and Liu, "An ASK Demodulator for Data Telemetry in Biomedical
Application" (Section III), carried from 0.18 um to SKY130.

```
rf_in --[s2d]==outp/outn==>[rect]--irect-->[peakdet]--env-->[bpf]--bp-->[comp]--> data
          | replica tail  <==senz/senc==   |   crel (125 pF off chip)      | ref
          | C_z and CM loops               |   env follower                |
          +------- [bias]: reference currents, ready / acquire / run ---------+
                           core = rect + peakdet (drawn)
```

The S2D turns the carrier into two complementary output currents. The rectifier sums the diode
current of each input with the clamp current of the other, so its output is the full-wave
rectified difference of the two outputs, and their common part (DC and noise) cancels. The
rectifier also returns two DC sense currents: `senz`, the difference of its two diode copies,
which the S2D integrates on C_z to null the DC difference of its outputs, and `senc`, their common
DC less a small target, which trims the S2D's class-A sinks. The detector holds the log of the
peak current on the external `crel`, and a pfet follower of about 2 kOhm drives `env` from it.

The supply ramps from 0 V with the carrier already present. The bias cell starts its PTAT
reference and then raises `ready` (about 22 us), `acquire` (about 30 us) and `run` (about 38 us).
Until `ready` the S2D holds C_z and the common-mode capacitor at their bias, until `acquire` the
detector holds `crel` empty with its attack off, and until `run` the band-pass holds its output at
`ref`. The preamble 0 1 0 1 0 1 ends on a 1 at 50 us, and every decision from 60 us on is correct.

## Ports

| port | direction | function |
|---|---|---|
| vdd | supply | 1.7 to 1.9 V |
| vss | supply | ground and substrate |
| rf_in | input | carrier from the coil, 0 V DC, through the source's own 1 kOhm |
| crel | analog | release capacitor to vss, 125 pF C0G off chip |
| data | output | high for a full carrier, drives 100 fF |

## Results

Every figure below is labelled with its kind. Schematic figures are from leaf cells as
transistors with junction areas and estimated wire loads between blocks. Extracted figures are
from the drawn core's netlist, extracted by Magic. The behavioural model is not built yet.

| row | limit | figure (worst) | where | kind | status |
|---|---|---|---|---|---|
| chain_5pct: 10-bit pattern, 5% index, 100 to 400 mV, every corner | 0 errors | 0 errors | all 9 runs | schematic, and extracted core by hand | met (see below for the extracted core) |
| chain_1pct: 10-bit pattern, 1% index, 100 mV, typical | 0 errors | 0 errors | tt | schematic | met |
| rect_imbalance: half-cycle gain imbalance at 100 mV, mean and three sigma | -4 to 4% | -2.85 to 5.22% | ff_hot, 30 samples | schematic | missed (tt -3.33 to 4.77%, ss_cold -4.00 to 4.53%) |
| slicer_error: threshold error over the 1% step, mean and three sigma | -30 to 30% | -16.64 to 6.04% | ss_cold, 30 samples | schematic | met |
| pm_replica: replica tail-bias loop | at least 50 deg | 86.2 deg | ff_hot | schematic | met |
| pm_cz: C_z loop | at least 50 deg | 71.5 deg | ff_hot | schematic | met |
| pm_bandpass: band-pass loop | at least 50 deg | 99.9 deg | ss_cold | schematic | met |
| startup_bias: bias within 1% of final | at most 20 us | 9.37 us | ss_cold | schematic | met |
| startup_bits: every decision correct from | at most 60 us | 50 us | ss_cold | schematic | met |
| supply_current: mean over the pattern at 250 mV | at most 700 uA | 389 uA | tt | schematic | met |
| model_agreement: model step against transistors | -10 to 10% | none | | model | not built |
| chain_1pct_corners (stretch): 1% index, 100 mV, every corner | 0 errors | 0 errors | every corner | schematic | met |
| model_prbs (stretch): 1023-bit PRBS, 2% index | 0 errors | none | | model | not built |
| core_imbalance: the drawn core alone, mean and three sigma | -4 to 4% | -1.35 to 0.99% | tt, 30 samples (ss_cold -1.34 to 0.77%, ff_hot -1.26 to 0.97%) | extracted | met |
| core DRC (Magic and KLayout) and LVS | clean, match | clean, match | | extracted | met |
| chain_ones_first (own): payload 1 1 0 1 0 0 0 1 1 0, 5%, 100 mV | 0 errors | 0 errors | every corner | schematic | met |
| pm_cm (own): S2D output common-mode loop | at least 50 deg | 65.5 deg | ff_hot | schematic | met |
| step_1pct (own): 1% step at `bp`, mean minus three sigma | at least 40 mV | 43.6 mV | ff_hot, 30 samples | schematic | met |
| rect_imbalance_nominal (own): imbalance without mismatch | -4 to 4% | 1.25% | ff_hot | schematic | met |
| bp_noise (own): band-pass output noise, whole chain | at most 1.4 mV rms | 4.94 mV | ff_hot | schematic, estimate | missed (tt 4.28 mV) |

The figures come from one run of `signoff run signoff/ronask.toml` and one of `signoff run
signoff/core.toml` on 2026-12-24, on the design files of commit 2a5a2a4, at tt (27 C, 1.8 V),
ss_cold (0 C, 1.7 V, high R and C) and ff_hot (70 C, 1.9 V, low R and C). The chain's
configuration ended SIGNOFF FAIL only because `signoff/pending` was not yet updated for this
design, and every failure of that run is now listed there. The core's configuration ended SIGNOFF
PASS. The half-cycle imbalance has a sigma of 1.35% at tt, 1.42% at ss_cold and 1.35% at ff_hot
over 30 samples, while the drawn core alone has a sigma of 0.35 to 0.39%, so the spread comes from
the S2D's residual DC error. Both planted faults are caught: a finger dropped from the rectifier's
copy mirror M5 moves `rect_imbalance_nominal` out of its limit, and a strap left off one unit of
the core's output mirror fails LVS.

With the core's extracted netlist in place of its schematic, the chain decodes every line with 0
errors at tt (5% at 100, 200, 250 and 400 mV, 1% at 100 mV, and the ones-first payload, first good
bit at 30 us, 369 to 411 uA of supply current), and the 5% lines at 100, 200 and 400 mV with 0
errors at ss_cold (first good bit at 50 us) and ff_hot (30 us). These runs used `signoff sim
signoff/ronask.toml chain --samples 0` with the core listed with its layout and its wire-load
estimate dropped, on the design files of commits b6ef540 (tt) and 14d76b0 (ss_cold and ff_hot),
which hold the same circuits (extracted core). The other lines were not run at ss_cold and ff_hot.

![Chain at tt, 100 mV, 5%](doc/chain_tt_100mv_5pct.png)

The plot is from `make demo` on the design files of commit 2a5a2a4 (schematic, tt).

## Core layout

![Core layout](doc/core_layout.png)

The core (rect and peakdet) is drawn by `layout/core.tcl` from Magic's sky130 device generators,
in seven bands, each a row of devices on either side of its own routing channel. The input diodes
with their copies into `sum` and into the sense mirrors, the output mirror with the `imon` copy
(nineteen 2/0.5 units) and the sense mirrors are common-centroid with dummies at both ends, the
detector's log device sits between two dummies, and the attack capacitor is a column of four MIM
units on the right. The core has its own substrate taps and one ground, and every port is labelled
on metal 4. It is 320.6 um by 291.6 um (93,493 um2) with 99 devices.

`signoff/core.toml` signs the core off alone: Magic and KLayout DRC, LVS against the schematics
of rect and peakdet, and the bench `core_imbalance` on the extracted netlist. That bench drives
the core with two complementary 2 MHz currents of 5 uA peak, each through the S2D's output
impedance at 2 MHz (521 kOhm and 28 fF) with the S2D's standing current of 0.079 uA, and loads
`env` with the band-pass. Its figures are in the results table. The picture is from
`make layout-picture`.

The chain's own configuration still simulates the schematic core, with estimated wire loads.
Listed with its layout, the extracted core has one device for each of its 803 fingers, and a
chain run then takes about 280 s of CPU in place of about 60 s, which puts the whole CI run well
over its time budget. The chain with the extracted core was run by hand (see the results), and
the rest stays on the pending list.

## Noise

The noise row is an estimate, because ngspice devices are silent in transient. The noise bench
runs `.noise` on the back end (the detector held at the 100 mV carrier-peak current of 5 uA, the
band-pass and the comparator) and on the two S2D output currents as they enter the core. The
difference of the output currents near 2 MHz and near 6 MHz is folded to baseband by the
rectifier's square wave, with weights (2/pi)^2 and a ninth of that. Their common part is passed
at the rectifier's measured common-mode transfer of 1.3% (a 100 nA common current at 100 kHz
into both inputs with the 100 mV carrier present, tt). Each part is brought to `bp` by the
transfer from the detector input to `bp`. The rectifier's own mirrors are not in the estimate,
and the estimate has not yet been checked against a chain transient with seeded noise sources.

| share at `bp` (mV rms) | tt | ss_cold | ff_hot |
|---|---|---|---|
| detector | 3.09 | 2.94 | 3.31 |
| band-pass | 1.82 | 1.67 | 2.09 |
| bias | 0.16 | 0.12 | 0.53 |
| comparator | 0.04 | 0.04 | 0.04 |
| S2D near the carrier | 2.20 | 1.65 | 2.81 |
| S2D near 6 MHz | 0.73 | 0.55 | 0.93 |
| S2D common part | 0.15 | 0.11 | 0.19 |
| total (bp_noise) | 4.28 | 3.81 | 4.94 |

These are from the noise bench of the run named under the results table (schematic, estimate).

## Crossings and Monte Carlo

`make crossings` runs each block's shortest bench once, without mismatch, at the crossings of
the specification's ranges: slow and cold with the passives low, fast and hot at 1.7 V with the
passives low and high, and typical with the passives high and low. The table below is from one
run of `signoff run signoff/extra/crossings.toml` on the design files of commit 2a5a2a4
(schematic). The chain runs at 100 mV and 5%, the step and slicer error at 100 mV and 1%.

| row | limit | ss, 0 C, 1.7 V, RC low | ff, 70 C, 1.7 V, RC low | ff, 70 C, 1.7 V, RC high | tt, RC high | tt, RC low |
|---|---|---|---|---|---|---|
| chain errors | 0 | 0 | 0 | 0 | 0 | 0 |
| bias settled (us) | at most 20 | 9.43 | 9.31 | 9.26 | 9.31 | 9.36 |
| first good bit (us) | at most 60 | 20 | 30 | 50 | 50 | 30 |
| imbalance, nominal (%) | -4 to 4 | 1.40 | 3.31 | 0.89 | 0.29 | 1.28 |
| minimum of `imon` (% of gain) | at most 5 (budget) | 8.5 | 11.4 | 12.1 | 10.6 | 10.0 |
| slicer error (%) | -30 to 30 | -3.2 | -6.3 | -8.0 | -4.4 | -2.5 |
| 1% step (mV) | at least 40 | 54.5 | 58.5 | 51.4 | 52.4 | 59.3 |
| pm_replica (deg) | at least 50 | 86.8 | 86.5 | 87.0 | 86.7 | 86.1 |
| pm_cz (deg) | at least 50 | 66.9 | 69.9 | 75.2 | 74.4 | 68.8 |
| pm_cm (deg) | at least 50 | 61.4 | 63.9 | 68.9 | 68.3 | 63.1 |
| pm_bandpass (deg) | at least 50 | 102.1 | 106.7 | 103.7 | 100.3 | 102.1 |
| bp_noise (mV rms, estimate) | at most 1.4 | 4.65 | 5.24 | 4.21 | 3.91 | 4.78 |

The minimum of `imon` and the noise miss at every crossing, as at the three corners. No block
stops working at a crossing, and no row was added for one.

`make montecarlo` runs the chain at 1% and 100 mV over 30 mismatch samples at tt. One run of
`signoff run signoff/extra/montecarlo.toml` on the design files of commit 338ea06 (schematic,
before the detector's charge-mirror change) decoded the pattern with 0 errors in every sample.
Because transient devices are silent, this run checks the hold rule for offset and hysteresis
under mismatch but not for noise.

## Use

Build the netlists and the core layout, and run everything that CI runs:

    make check

Run the chain once at the typical corner (100 mV, 5%), print each decision against its bit and
write a plot of `env`, `bp` and `data` to `build/demo/`:

    make demo

While you work on one bench, run it at one corner with

    signoff sim signoff/ronask.toml chain --corner tt

`make layout` draws the core in Magic and writes its GDS and extracted netlist under
`build/layout/`. `make crossings` and `make montecarlo` run outside CI (see above).

`make check` builds the xschem netlists and the core layout, runs pytest and then `signoff run`
on each configuration in `signoff/`. The last line of `signoff run` is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`,
which `.ci/run` prints.

## Tools

| tool | use |
|---|---|
| signoff | the sign-off command, which runs the benches at every corner and sample, checks the core's DRC and LVS, and judges the figures |
| ngspice 45 | every simulation |
| xschem | netlists of the leaf cells |
| Magic | the core layout from the kit's device generators, its DRC and extraction |
| netgen and KLayout | LVS and the second DRC of the core, run by signoff |
| sky130A in `$PDK_ROOT` | device models (`libs.tech/combined`), xschem symbols and Magic's technology |
| Python 3.11 with numpy, scipy, matplotlib and pytest | stimulus, measurements, tests and the plots, pinned in `requirements.txt` |
| make | the build |

`.ci/run` checks that these are present and installs the Python packages.

## Files

| folder | contents |
|---|---|
| xschem/ | leaf schematics: bias, s2d, rect, peakdet, bpf, comp |
| spice/ | core.spice (rect and peakdet) and ronask.spice (the receiver) |
| layout/ | core.tcl (the core in Magic) and picture.py (the layout picture) |
| benches/ | ngspice decks chain, imbalance, slicer, loops, noise and core_imbalance, with the wire-load estimate |
| ronask/ | stimulus, bit decisions and error count, waveform measurements, noise estimate, loop-break copies, demo |
| tests/ | pytest, with own inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | ronask.toml and core.toml, the copied limits, the pending list, and extra/ for the runs outside CI |
| doc/ | design_review.rst, design_notes.md and the plots |

## Benches

| bench | circuit | prints |
|---|---|---|
| chain | ronask from the supply ramp, preamble and 10-bit payload, 160 us | errors, first_good_us, bias_settle_us, idd_ua |
| imbalance | bias, s2d and core at 100 mV from the operating point, 10 us | imbalance_pct, standing_ua and standing_pct at `imon` |
| slicer | a chain to a 1% dip at 70 us, and bias, bpf and comp swept by a 100 kHz triangle | error_pct, step_mv, hysteresis_mv |
| loops | four loop-break copies, two ac runs (Tian's method) | pm_replica_deg, pm_cz_deg, pm_cm_deg, pm_bandpass_deg |
| noise | the back end and the S2D by `.noise`, brought to `bp` (see Noise) | bp_noise_mv and each share |
| core_imbalance | the drawn core alone, driven by two complementary currents, 10 us | imbalance_pct, standing_ua and standing_pct at `imon` |

On 8 cores the run of `signoff/ronask.toml` named above took 15.7 minutes (92 minutes of CPU,
faults included) and that of `signoff/core.toml` took 10.6 minutes (77 minutes of CPU, its LVS fault included).

Decisions are taken 7 us into each bit, at times that come from the stimulus. A decision is wrong
when `data` is at the other level or between 10% and 90% of the supply, and a missing decision
is an error. Between two correct decisions, every `data` edge that the pattern does not call for
is one more error. A run that ends before 160 us gives no figure.

The half-cycle gain of each half is its peak at `imon` above the standing current, the mean of
the minima of `imon` about each half-cycle boundary, and `imbalance_pct` is the difference of the
two gains over their mean. `imon` is a copy of the rectifier's output mirror into a port held at
0.5 V.

The loops bench breaks each loop at a named node (`vtail`, `vx` and `vcm` in s2d, `vm` in bpf).
Every MOS gate on that node moves to a receiver-side port of a generated copy of the cell netlist,
and everything else stays on the driver side. So the copy is the signed-off netlist with one node
split, and the margin is that of the transistors at each corner.

The own row `chain_ones_first` has a payload that opens with 1 1, so no edge follows the last
preamble edge for 30 us and the slicer must hold the 1 that the 50 us edge set. The own row
`step_1pct` holds the 1% step at `bp` to 40 mV under mismatch, so that an isolated bit clears the
far threshold with noise.
