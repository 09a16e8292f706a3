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
reference and then raises `ready` (24.3 us at tt), `acquire` (32.7 us) and `run` (41.0 us).
Until `ready` the S2D holds C_z and the common-mode capacitor at their bias, until `acquire` the
detector holds `crel` empty with its attack off, and until `run` the band-pass holds its output at
`ref`. The preamble 0 1 0 1 0 1 ends on a 1 at 50 us, and every decision from 60 us on is correct.
Until the reference runs, a reset taken from the reference current holds the timer capacitor
empty and the three signals low, so every return of the supply from 0 V after an outage restarts
the sequence from its beginning.

## Ports

| port | direction | function |
|---|---|---|
| vdd | supply | 1.7 to 1.9 V |
| vss | supply | ground and substrate |
| rf_in | input | carrier from the coil, 0 V DC, through the source's own 1 kOhm |
| crel | analog | release capacitor to vss, 125 pF C0G off chip |
| data | output | high for a full carrier, drives 100 fF |

## Results

The datasheet, `doc/datasheet.md`, is the user guide: operating conditions, start-up, every
figure with its curves, the behavioural model and the changes from the original design. The table
below gives every row of the specification and the project's own rows.

Every figure is labelled with its kind. Model figures are from the behavioural model with its
parameters fitted from block runs at the same corner. Schematic figures are from leaf cells as
transistors with junction areas and estimated wire loads between blocks. Extracted figures
simulate the drawn core from its extracted netlist and the other blocks as schematic, since only
the core is drawn. Every chain row is of that kind.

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

Run A is `signoff run signoff/ronask.toml` and run B is `signoff run signoff/core.toml`, both
run once by `.ci/run` on a clean clone of commit 6c3374c with an empty HOME, on 8 cores, at tt
(27 C, 1.8 V), ss_cold (0 C, 1.7 V, high R and C) and ff_hot (70 C, 1.9 V, low R and C). Run A
ended SIGNOFF OPEN, with rect_imbalance and bp_noise missed and listed in `signoff/pending`, and
run B ended SIGNOFF PASS. The three planted faults of run A are caught: the finger dropped from
the rectifier's copy mirror M5 (schematic and layout alike) moves `rect_imbalance_nominal` to
-18.3% at ff_hot, the swap of the release and band-pass references moves `model_agreement` to
-21.1% at ff_hot, and the bias cell's ramp discharge held off leaves 5 errors after the return in
`startup_bits_restart` at every corner. Run B's strap left off one unit of the output mirror fails
LVS. The noise
bench holds the detector, band-pass and comparator as schematic and loads the S2D with the drawn
core, so `bp_noise` is labelled by its back end.

The imbalance bench starts the carrier in cosine phase and reads `imon` over three half-cycle pairs
from 17.375 to 19.625 us, once the C_z loop has settled. The rectifier's C_z sense copies set its
spread, which `core_imbalance` does not see because it holds `senz` and `senc` at fixed voltages.
They are drawn at four times their former area, and the pfet sense units have sixteen times their
former W/L, so that every sense copy stays in saturation at a 400 mV carrier at ss_cold. That
raises the units' gm/I as fast as the area lowers their threshold mismatch, and the spread doubled
against the sixth attempt (-5.16 to 3.92% at ss_cold, the best figure, on the design files of
commit 60e6807). The design notes record nine attempts, the last two on the schematic only, and
what would close the row.

The chain simulates the core from signoff's extraction with each device's parallel fingers merged
(`make extracted`, `ronask/fingers.py`). Magic writes one transistor for each of the core's 905
fingers, which made a chain run about five times slower. The merged netlist has 70 devices and
every parasitic capacitor, and signoff matches it against the schematic before each run. On
core_imbalance at tt (core of commit 60e6807) the merged netlist gave the same half-cycle gains as
the finger-by-finger netlist to within 0.01% without mismatch. Over 30 samples its three-sigma
range was -1.06 to 0.77% against -1.35 to 0.99% finger by finger (sigma 0.30% against 0.39%),
because a merged device draws one mismatch sample for its whole gate area. That is about twice
the sampling error of 30 samples, so the rows that the chain runs with mismatch may read somewhat
narrower than on the finger-by-finger netlist. The core's own rows (run B) use the finger-by-finger
netlist.

## Core layout

![Core layout](doc/core_layout.png)

The core (rect and peakdet) is drawn by `layout/core.tcl` from Magic's sky130 device generators,
in seven bands, each a row of devices on either side of its own routing channel. The input diodes
with their copies into `sum` and into the sense mirrors, the output mirror with the `imon` copy
(nineteen 2/0.5 units) and the sense mirrors are common-centroid with dummies at both ends, the
detector's log device sits between two dummies, and the attack capacitor is a column of four MIM
units on the right. The core has its own substrate taps and one ground, and every port is labelled
on metal 4. It is 320.6 um by 303.3 um (97,257 um2) with 99 devices.

`signoff/core.toml` signs the core off alone: Magic and KLayout DRC, LVS against the schematics
of rect and peakdet, and the bench `core_imbalance` on signoff's own extraction, finger by
finger. That bench drives the core with two complementary 2 MHz currents of 5 uA peak, each
through the S2D's output impedance at 2 MHz (521 kOhm and 28 fF) with the S2D's standing current
of 0.079 uA, and loads `env` with the band-pass. The carrier starts at a zero crossing from the
operating point, and the run is 3.25 us long. The rectifier's sense nodes take about 2 us to settle
from the operating point, so the bench reads two pairs of half cycles after 2 us. The picture is
from `make layout-picture`.

## Model

`ronask/model.py` follows the chain block by block, and the command bench `model`
(`ronask/fit.py`) fits its parameters from block runs in `benches/model/` at the same corner,
each with its own bias cell, so that a wiring slip in `spice/ronask.spice` is seen only by the
bench's one transistor chain run. The bench prints every fitted parameter with its unit, the model's
`bp` step against the chain's for a 5% dip at 200 mV (`step_error_pct`) and the model's errors over
the 1023-bit PRBS at 2% and 100 mV with seeded noise at `bp` (`prbs_errors`). The datasheet gives
the parameters at each corner.

## Noise

The noise row is an estimate, because ngspice devices are silent in transient. The noise bench
runs `.noise` on the back end (the detector held at the 100 mV carrier-peak current of 5 uA, the
band-pass and the comparator) and on the two S2D output currents as they enter the core. The
difference of the output currents near 2 MHz and near 6 MHz is folded to baseband by the
rectifier's square wave, with weights (2/pi)^2 and a ninth of that. Their common part is passed
at the rectifier's measured common-mode transfer of 1.3% (a 100 nA common current at 100 kHz
into both inputs with the 100 mV carrier present, tt). Each part is brought to `bp` by the
transfer from the detector input to `bp`. The rectifier's own mirrors are not in the estimate.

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

`make noisecheck` checks the method once, outside CI, against a chain transient with seeded noise
sources of the same densities at the S2D outputs and the detector input (design files of commit
e5476d5, schematic). The transient gives 98% more noise than the estimate of the same shares at
tt, 131% at ss_cold and 23% at ff_hot, against the 30% that the check allows, so the estimate is
low by up to a factor of two. With the present four-times sense devices the check at tt (design
files of commit 54c2b55) gives 133% more (9.36 against 4.01 mV), because the S2D's common part
now reaches `bp` far more strongly. The design notes give the method, the tone runs that locate
the difference, and the caveats. The estimate has not been corrected, and the row is missed either
way.

## Crossings and Monte Carlo

`make crossings` runs each block's shortest bench once, without mismatch, at five crossings of
the ranges, and `make montecarlo` runs the chain at 1% and 100 mV over 30 samples at tt. Both ran
on the design files of commit 54c2b55 (drawn core extracted). No block stops working at a
crossing. At slow and cold with the passives low the 5% chain at 100 mV loses its last bit,
because `bp` recovers from an isolated 0 to just over the comparator's upper trip. That case is
on the pending list, with the minimum of `imon` and the noise estimate, which miss at every
crossing as at the three corners. The Monte Carlo chain decoded the pattern with 0 errors in
every sample. The datasheet has the table.

## Use

On a fresh clone two commands do everything. Run the chain once at the typical corner (100 mV,
5%, schematic core), print each decision against its bit and write a plot of `env`, `bp` and
`data` to `build/demo/`:

    make demo

Install what CI needs, build the netlists and the core layout, and run everything that CI runs:

    bash .ci/run

The Makefile makes the Python environment in `build/venv` from `requirements.txt` whenever a
target needs Python and the environment is missing or older than that file, so `make demo` needs
no step before it. Once `.ci/run` has installed the tools, `make check` runs the same checks.

While you work on one bench, run it at one corner with

    signoff sim signoff/ronask.toml chain --corner tt

`make layout` draws the core in Magic and writes its GDS and extracted netlist under
`build/layout/`, and `make extracted` writes the merged netlist that the chain simulates.
`make crossings`, `make montecarlo` and `make noisecheck` run outside CI (see above).
`make figures` runs the benches behind the datasheet's curves at tt where they are older than the
design, and redraws the PNGs in `doc/` with `ronask/figures.py`.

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

`.ci/run` checks that these are present, installs make and python3-venv from apt where they are
missing, and has the Makefile install the pinned packages into `build/venv`, since a system
Python may refuse pip (PEP 668). The Makefile puts `build/venv/bin` first on PATH, so pytest, the
build steps and the `python3` commands that signoff starts for the benches all run in that
environment. signoff itself runs on its own Python.

## Files

| folder | contents |
|---|---|
| xschem/ | leaf schematics: bias, s2d, rect, peakdet, bpf, comp |
| spice/ | core.spice (rect and peakdet) and ronask.spice (the receiver) |
| layout/ | core.tcl (the core in Magic) and picture.py (the layout picture) |
| benches/ | ngspice decks chain, imbalance, slicer, loops, noise and core_imbalance, with the wire-load estimate; model/ holds the model bench's block decks and extra/ the noise check |
| ronask/ | stimulus, bit decisions and error count, waveform measurements, noise estimate, loop-break copies, the behavioural model and its fits, the finger merge of the extracted core, the noise check, the datasheet figures, demo |
| tests/ | pytest, with own inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | ronask.toml and core.toml, the copied limits, the pending list, and extra/ for the runs outside CI |
| doc/ | datasheet.md, design_review.rst, design_notes.md and the plots |

## Benches

| bench | circuit | prints |
|---|---|---|
| chain | ronask from the supply ramp, preamble and 10-bit payload, 160 us; or the restart case (pattern 2): the ones-first payload, the supply and carrier at 0 V from 161 to 180 us, a second 10 us ramp, preamble and payload, 340 us | errors, first_good_us, bias_settle_us, the times of `ready`, `acquire` and `run`, idd_ua, env_tail_pct; for the restart, errors before the outage and restart_errors, restart_first_good_us, restart_bias_settle_us and the times of the sequence, counted from the return |
| imbalance | bias, s2d and core at 100 or 400 mV from the operating point with the supply up and their holds released (tied to vdd), carrier in cosine phase, 19.625 us at 3 ns steps, read from 17.375 to 19.625 us | imbalance_pct, standing_ua and standing_pct at `imon`, sense_margin_mv |
| slicer | two runs of one deck: ronask from the operating point with the supply up to a 1% dip at 25 us, 30.5 us at 10 ns steps, then bias, bpf and comp from their own supply ramp swept by a 100 kHz triangle from 60 us, 90 us with the chain unpowered | error_pct, step_mv, hysteresis_mv |
| loops | four loop-break copies, two ac runs from 1 Hz to 1 GHz (Tian's method) | pm_replica_deg, pm_cz_deg, pm_cm_deg, pm_bandpass_deg |
| loopstep | four copies of bias, s2d and core on one 100 mV carrier, three of them stepped at `rd`, `vx` and `vcm` at 40 us and back at 70 us, 100 us | overshoot_replica_pct, overshoot_cz_pct, overshoot_cm_pct |
| noise | the back end and the S2D by `.noise` from 1 kHz to 10 MHz, brought to `bp` (see Noise) | bp_noise_mv and each share |
| core_imbalance | the drawn core alone, driven by two complementary currents, 3.25 us, read from 1.5 to 3.25 us | imbalance_pct, standing_ua and standing_pct at `imon` |
| model | command bench: detector and band-pass block runs of 45 us at 100 and 200 mV, a comparator run of 32 us, the noise bench, their fits, one chain run of 110 us at 5% and 200 mV, and the model over the PRBS | every fitted parameter, step_error_pct, prbs_errors, env_overshoot_pct |

A loop's phase margin is the worst over every downward unity crossing of its loop gain. In the
convention of Tian's method that the loops bench uses, negative feedback has a loop gain with a
positive real part at the lowest frequency, which lags wherever its magnitude falls. A loop gain
of the other sign (a swapped input) or one that leads at a crossing (a conjugated gain) therefore
gives no figure.

The imbalance benches take each half cycle between two notches of `imon` itself, and a half cycle
whose maximum lies on its edge gives no figure. Half a is the half that the positive carrier half
drives. The notches alone repeat every half period, so they are assumed to lag the carrier's zero
crossings by -50 to 200 ns, and the bench prints the delay it finds (65 to 70 ns in the imbalance
bench and 74 to 80 ns in core_imbalance over the samples at tt of run A and run B). The standing current is the mean of the notch minima.

`sense_margin_mv` is the smallest V_DS - V_DSsat over the read window of ten sense copies of the
rectifier (M21, M22, M46, M51 and M63, nfet, and M28, M29, M31, M44 and M61, pfet). The extracted
core renumbers its devices, so the imbalance bench holds a kit replica of each copy at that copy's
own terminal voltages, buffered from the core's nets, and reads the replica's operating point. The
diodes need no check, M29b and M31b share the terminals of M29 and M31, and the common-mode target
stack M37 to M41 (five series devices that act as one long device) is not probed. On the schematic
core at ss_cold and 400 mV the replicas agree with the devices' own V_DS - V_DSsat within 0.5 mV.

`env_tail_pct` is read on `env` averaged over whole carrier periods. After each return edge the
window runs from 3 us after the edge to the next edge, and in each run of two or more zeros from
8 us after the dip edge to the next edge, so the release plays no part. The movement is the
largest deviation within the window from its first period, and the step is that first period
less the mean over the microsecond before the edge. The edge times come from the stimulus.

The loopstep bench steps each S2D loop with a current into its integrating node (50 nA into `rd`,
20 nA into `vx` and `vcm`) and takes the difference from a copy that is never stepped, so the
carrier ripple cancels. The figure is the larger overshoot of the two edges, and a run whose two
edges differ by more than 5% in size gives no figure. At the node that takes the current, the
loop's second pole acts as a zero, so a two-pole loop of 50 degrees overshoots by 34% there, which
is the limit of the three step rows. With the carrier present the C_z and common-mode loops settle
without overshoot (their sense diodes are then far faster than without a carrier).

Decisions are taken 7 us into each bit, at times that come from the stimulus. A decision is wrong
when `data` is at the other level or between 10% and 90% of the supply, and a missing decision
is an error. Between two correct decisions, every `data` edge that the pattern does not call for
is one more error. A run that ends before 160 us (340 us for the restart) gives no figure. The
restart case takes its decisions 7 us into each bit of its second preamble and payload, counted
from the return at 180 us, so the payload decisions start 60 us after the return.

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

## Run time

The whole `.ci/run` must stay within 240 CPU-minutes (user plus system) on a machine where
`../shared/speed-reference/run`, a fixed kit transient run alone, prints 36 CPU seconds. Scale
that budget by what the reference prints on your machine. On the machine of the last runs it
printed 25.57 s, run alone, just before them, which makes the budget 170 CPU-minutes there, and
30.1 to 34.0 s in four runs alone just after them (budget 201 to 227 CPU-minutes), so the machine's
speed drifts by a third within an hour. `.ci/run` on a clean clone of commit 92839e0 with an
empty HOME, with nothing else running on 8 cores, took 27.8 minutes and 160.9 CPU-minutes (`time`:
9451 s user and 206 s system), and a second clean clone of the same commit took 25.7 minutes and
151.6 CPU-minutes (8902 s user and 192 s system), with the same verdicts and figures. The chain
run at tt, 5% and 100 mV, replayed alone from the first of them between the two, took 52 s,
as in the table below, so the rise over the 105.1 to 114.3 CPU-minutes of the clean-clone runs on
commits 6c3374c to 7227225 (reference 25.76 s then) points to the machine's speed, not to the
design. At the reference speed of 36 s the first run is about 171 to 227 CPU-minutes,
depending on which of the readings of the reference it is scaled by; a 2-core machine of the
reference speed would need about 85 to 113 minutes of wall time, within CI's 120.

| bench | runs in `.ci/run` | CPU of one run alone, tt | CPU in all |
|---|---|---|---|
| core_imbalance | 90 | 18 s | 27 min |
| imbalance | 96, and 3 under the rect_finger fault | 17 s | 28 min |
| slicer | 90 | 19 s | 29 min |
| chain | 16 | 53 s | 14 min |
| chain, restart case | 3, and 3 under the ramp_reset fault | 93 s | 9 min |
| model | 3, and 3 under the refswap fault | 121 s | 12 min |
| loopstep | 3 | 141 s | 7 min |
| noise | 3 | 32 s | 2 min |
| loops | 3 | 23 s | 1 min |

Each figure of one run is user plus system time of `signoff sim` on that bench at tt, run alone
after a CI run, divided by its number of runs, so it includes signoff's own share (for
core_imbalance, its extraction and LVS of the core). The restart case was measured alone with one
run (`signoff sim signoff/ronask.toml chain --corner tt --samples 0 --at amp_mv=100 --at
index_pct=5 --at pattern=2`) after the CI run of 6c3374c. The other rows are from the CI run of
commit f95dd41, on its machine, where the reference printed 27.55 s and `.ci/run` took 125.2
CPU-minutes. Before the benches were shortened a run cost about 74 s (core_imbalance), 30 s
(imbalance) and 47 s (slicer) at tt on that machine. The design notes give each shortened bench's
comparison with its former form on the same samples.
