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
          |  replica tail, C_z loop        |   crel (125 pF off chip)      | ref
          +------- [bias]: reference currents, ready / acquire / run ---------+
                           core = rect + peakdet
```

The supply ramps from 0 V with the carrier already present. The bias cell starts its PTAT
reference and then raises `ready` (about 22 us), `acquire` (about 30 us) and `run` (about 38 us).
Until `ready` the S2D holds the C_z node at the input bias, until `acquire` the detector holds
`crel` empty with its attack off, and until `run` the band-pass holds its output at `ref`. The
preamble 0 1 0 1 0 1 ends on a 1 at 50 us, and every decision from 60 us on is correct.

## Ports

| port | direction | function |
|---|---|---|
| vdd | supply | 1.7 to 1.9 V |
| vss | supply | ground and substrate |
| rf_in | input | carrier from the coil, 0 V DC, through the source's own 1 kOhm |
| crel | analog | release capacitor to vss, 125 pF C0G off chip |
| data | output | high for a full carrier, drives 100 fF |

## Results

Every figure below is from schematic simulation (leaf cells as transistors with junction areas
and estimated wire loads between blocks). No layout is drawn yet, so nothing is extracted, and
the behavioural model is not built yet. The run is named under the table.

| row | limit | figure (worst) | where | kind | status |
|---|---|---|---|---|---|
| chain_5pct: 10-bit pattern, 5% index, 100 to 400 mV, every corner | 0 errors | 0 errors | all 9 runs | schematic | met |
| chain_1pct: 10-bit pattern, 1% index, 100 mV, typical | 0 errors | 0 errors | tt | schematic | met |
| rect_imbalance: half-cycle imbalance at 100 mV, mean and three sigma | -4 to 4% | -3.41 to 3.26% | ss_cold, 30 samples | schematic | met |
| slicer_error: threshold error over the 1% step, mean and three sigma | -30 to 30% | -137.0 to 110.4% | ff_hot, 30 samples | schematic | missed (tt: -14.4 to 15.2%) |
| pm_replica: replica tail-bias loop | at least 50 deg | 86.2 deg | ff_hot | schematic | met |
| pm_cz: C_z loop | at least 50 deg | 62.4 deg | ff_hot | schematic | met |
| pm_bandpass: band-pass loop | at least 50 deg | 97.4 deg | tt | schematic | met |
| startup_bias: bias within 1% of final | at most 20 us | 9.37 us | ss_cold, 400 mV | schematic | met |
| startup_bits: every decision correct from | at most 60 us | 50 us | ss_cold, 100 mV | schematic | met |
| supply_current: mean over the pattern at 250 mV | at most 700 uA | 297 uA | tt | schematic | met |
| model_agreement: model step against transistors | -10 to 10% | none | | model | not built |
| chain_1pct_corners (stretch): 1% index, 100 mV, every corner | 0 errors | 5 errors | ff_hot (tt and ss_cold 0) | schematic | missed, gates nothing |
| model_prbs (stretch): 1023-bit PRBS, 2% index | 0 errors | none | | model | not built |
| chain_ones_first (own): payload 1 1 0 1 0 0 0 1 1 0, 5%, 100 mV | 0 errors | 0 errors | every corner | schematic | met |
| bp_noise (own): band-pass output noise, .noise estimate | at most 1.4 mV rms | 5.57 mV | tt | schematic, estimate | missed |

The figures come from one run of `signoff run signoff/ronask.toml` on 2026-12-23 on the design
files of commit 97e6a2f, at tt (27 C, 1.8 V), ss_cold (0 C, 1.7 V, high R and C) and ff_hot
(70 C, 1.9 V, low R and C). Its verdict was SIGNOFF FAIL only because `signoff/pending` did not
exist yet, and every failure of that run is now listed there. The half-cycle imbalance has a
sigma of 0.72% at tt, 1.11% at ss_cold and 0.47% at ff_hot over 30 samples.

This is a first cut on the schematic. The core layout and its own configuration, the behavioural
model and its bench, the planted faults, the datasheet, and the crossing and Monte Carlo runs are
not built yet, and `signoff/pending` lists them with every row still missed.

![Chain at tt, 100 mV, 5%](doc/chain_tt_100mv_5pct.png)

The plot is from `make demo` on the same design files (schematic, tt).

## Use

Build the netlists and run everything that CI runs:

    make check

Run the chain once at the typical corner (100 mV, 5%), print each decision against its bit and
write a plot of `env`, `bp` and `data` to `build/demo/`:

    make demo

While you work on one bench, run it at one corner with

    signoff sim signoff/ronask.toml chain --corner tt

`make check` builds the xschem netlists, runs pytest and then `signoff run` on each configuration
in `signoff/`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failure is listed in `signoff/pending`, which `.ci/run` prints.

## Tools

| tool | use |
|---|---|
| signoff | the sign-off command, which runs the benches at every corner and sample and judges the figures |
| ngspice 45 | every simulation |
| xschem | netlists of the leaf cells |
| sky130A in `$PDK_ROOT` | device models (`libs.tech/combined`) and xschem symbols |
| Python 3.11 with numpy, scipy, matplotlib and pytest | stimulus, measurements, tests and the demo plot, pinned in `requirements.txt` |
| make | the build |

`.ci/run` checks that these are present and installs the Python packages.

## Files

| folder | contents |
|---|---|
| xschem/ | leaf schematics: bias, s2d, rect, peakdet, bpf, comp |
| spice/ | core.spice (rect and peakdet) and ronask.spice (the receiver) |
| benches/ | ngspice decks chain, imbalance, slicer, loops and noise, with the wire-load estimate |
| ronask/ | stimulus, bit decisions and error count, waveform measurements, loop-break copies, demo |
| tests/ | pytest, with own inputs in tests/cases/ |
| signoff/ | ronask.toml, the copied limits and the pending list |
| doc/ | design_review.rst and design_notes.md |

## Benches

The CPU times are user time of one ngspice run of each bench at tt on one thread, measured with
`/usr/bin/time` on the run folders of the run above. That whole run took 14 minutes on 8 cores.

| bench | circuit | prints | CPU time, one thread |
|---|---|---|---|
| chain | ronask from the supply ramp, preamble and 10-bit payload, 160 us | errors, first_good_us, bias_settle_us, idd_ua | 44 s |
| imbalance | bias, s2d and core at 100 mV from the operating point, 10 us | imbalance_pct at `imon` | 6 s |
| slicer | a chain to a 1% dip at 70 us, and bias, bpf and comp swept by a 100 kHz triangle | error_pct, step_mv, hysteresis_mv | 43 s |
| loops | three loop-break copies, two ac runs (Tian's method) | pm_replica_deg, pm_cz_deg, pm_bandpass_deg | 6 s |
| noise | bias, peakdet held at 5 uA, bpf and comp, `.noise` from 1 kHz to 10 MHz | bp_noise_mv | 2 s |

Decisions are taken 7 us into each bit, at times that come from the stimulus. A decision is wrong
when `data` is at the other level or between 10% and 90% of the supply, and a missing decision
is an error. Between two correct decisions, every `data` edge that the pattern does not call for
is one more error. A run that ends before 160 us gives no figure.

The loops bench breaks each loop at a named node (`vtail` and `vx` in s2d, `vm` in bpf). Every MOS
gate on that node moves to a receiver-side port of a generated copy of the cell netlist, and
everything else stays on the driver side. So the copy is the signed-off netlist with one node
split, and the margin is that of the transistors at each corner.

The chain `chain_ones_first` row is the project's own. Its payload opens with 1 1, so no edge
follows the last preamble edge for 30 us and the slicer must hold the 1 that the 50 us edge set.
