# Holvane

Holvane is an open SKY130 analog readout channel for silicon strip detectors.
It turns the electron charge of a 5 pF n-on-p strip into a CR-RC pulse that
peaks about 25 ns after the hit (24.3 to 31.0 ns over the five corners), linear to 8 fC, and drives a 2 pF ADC input.
Its preamplifier is a single regulated-cascode gain stage whose feedback is a
current-controlled transconductor in parallel with a 50 fF MIM capacitor: a
weak-inversion pair whose sources stand on tails of their own, degenerated
by a poly resistor between them, its current mirrored 4:1 into the input. The
shaper's pole-zero network is ten copies of that same feedback cell driven
from the same node, so the shaper receives ten times the detector current
whatever the feedback does, saturation included. At DC the copies also pass
ten times the leakage; a slow baseline holder sinks that share from the
shaper's input, so the output baseline stays put up to each range's
capacity. Every figure below is untrimmed; there is no trim.

## 1. Block diagram

```
            C_f + g_f (feedback)                    10 x feedback (C_d, g_pz)
          +--------||----------+                  +------||-------+
          |                    |                  |               |   R2 || C2
 in o-----+-[preamp: cascode -> pc -> follower]---+ pre           x--R1--vg--+
 5 pF det.                                                         [shaper_amp]--sh--[buffer]--o out
 10 nA                                                             vg <--[blh]<---sh     2 pF ADC
 iref, rng1:0 --> [bias] --> ipre, ish, ibuf, vbt, vref_fb, vref_sh
```

The blocks, their ports and their files are listed in the following table.

| block | ports | file |
|---|---|---|
| preamp | in pre ib vdd vss | xschem/preamp.sch, drawn in layout/core.tcl |
| feedback | in out vref vbt vdd vss | xschem/feedback.sch, drawn in layout/core.tcl |
| shaper_amp | inm out vref ib vdd vss | xschem/shaper_amp.sch |
| buffer | in out ib vdd vss | xschem/buffer.sch |
| blh (baseline holder) | sh vg vref ib vdd vss | xschem/blh.sch |
| bias | iref rng0 rng1 ipre ish ibuf vbt vref_fb vref_sh vdd vss | xschem/bias.sch, drawn in layout/core.tcl |
| shaper | pre sh vref_fb vref_sh vbt ib vdd vss | spice/shaper.spice |
| holvane | in out iref rng0 rng1 vdd vss | spice/holvane.spice |

## 2. Results

The table gives every row of the specification and of the project's own
configuration, with the worst figure over the five corners and over the
mismatch samples where a row has them. The corners are tt (1.8 V, 27 C),
ss_cold (ss, 1.62 V, -30 C, resistors and capacitors high), ff_hot (ff,
1.98 V, 70 C, them low), and two crossings of the project's own:
ff_hot_lv_high (ff, 1.62 V, 70 C, passives high, the latest peak) and
ss_hot_lv_low (ss, 1.62 V, 70 C, passives low, the most noise). All figures
come from one run of `signoff run signoff/holvane.toml` on the circuit with
the baseline holder, in a working copy of the commit that added it (3792 s
for the rows, with the range modes running beside it). The preamplifier,
the feedback cell (the main cell and its ten copies) and the bias cell are
their extracted layouts (capacitance only); the shaper amplifier, the
baseline holder and the buffer are xschem netlists with kit junction areas and estimated wire loads, which is why
signoff labels the rows "on the schematic". ENC is an estimate from .noise.
Every figure is untrimmed.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| function_tt (gain, tt) | 45 to 80 mV/fC | 65.22 mV/fC | tt | met |
| gain at 4 fC | 45 to 80 mV/fC | 56.47 mV/fC (highest 66.04) | ff_hot_lv_high, 0 nA | met |
| inl, 0.5 to 8 fC | <= 2 % FS | 0.38 % | ss_hot_lv_low, 10 nA | met |
| enc, 5 pF, 10 nA | <= 900 e | 811 e | ss_hot_lv_low | met |
| tpeak | 18 to 32 ns | 31.05 ns (least 24.35) | ff_hot_lv_high | met |
| recovery, 8 fC, 10 nA | <= 2 % | 0.41 % | ff_hot | met |
| pm, 2 and 10 pF | >= 70 deg | 72.75 deg | ss_cold, 2 pF | met |
| power | <= 1.2 mW | 1.115 mW | tt | met |
| shaper_pm | >= 60 deg | 96.90 deg | ss_cold | met |
| startup, hit at 100 us | 45 to 80 mV/fC | 56.58 mV/fC | ff_hot_lv_high | met |
| model | <= 3 % | not built | | pending |
| gain_mismatch, 20 samples | 45 to 80 mV/fC | 64.79 to 65.74 mV/fC | tt | met |
| recovery_mismatch, 20 samples | <= 2 % | 1.68 % | tt, sample 4 | met |
| zin at 25 MHz (stretch) | <= 500 ohm | 1274 ohm | ss_hot_lv_low | missed, stretch |
| gain_sigma (stretch) | <= 0.02 | 0.0042 | tt | met, stretch |
| inl_range3_mismatch (project) | <= 2 % FS | 0.17 % | tt, 8 samples | met |
| booster_n_pm (project) | >= 60 deg | 80.76 deg | ss_cold | met |
| booster_p_pm (project) | >= 60 deg | 71.19 deg | ff_hot | met |
| leakage (project) | 9.5 to 10.5 nA | 10.003 nA | every corner | met |
| reference_headroom (project) | >= 0.3 V | 0.82 V | ss_cold | met |
| margin (project, every range, 0 and 10 nA) | >= 50 mV | 69.1 mV | ss_hot_lv_low, range 3 | met |
| recovery_ranges (project, ranges 1 to 3) | <= 2 % | 1.27 % | ff_hot, range 1 | met |
| tail_range1 (project) | 1.9 to 2.1 x | 1.992 x | ff_hot_lv_high | met |
| tail_range2 (project) | 2.85 to 3.15 x | 2.983 x | ff_hot_lv_high | met |
| tail_range3 (project) | 3.8 to 4.2 x | 3.974 x (highest 4.014) | ff_hot_lv_high | met |
| enc_ranges (project, stretch, ranges 1 to 3) | <= 900 e | 892 e | ss_hot_lv_low, range 3 | met, stretch |
| baseline_shift (project, every range, 10 to 40 nA) | -0.3 to 0.3 mV/nA | -0.046 mV/nA (least steep -0.030) | ff_hot_lv_high, range 3 | met |
| blh_pm (project, 10 and 30 nA) | >= 60 deg | 88.46 deg | ss_cold, 30 nA | met |

The drawn core's own configuration, signoff/core.toml, ends in SIGNOFF PASS
(CI of commit 2f68b44; the holder leaves the drawn cells unchanged): zero DRC errors, LVS match of the three drawn cells, the
layout fault caught, and core_pm at least 72.70 deg (ss_cold, 2 pF) on the
fully drawn core. The crossings that the specification's ranges allow, and
two skewed ones, are in doc/crossings.md, written by `make crossings` on the
circuit of commit 634d844, before the shaper amplifier's last changes (lvt
input pair, shorter nulling resistor, C2 at 3.75 um); its rerun on the final
circuit was stopped unfinished. That run found the shaper amplifier's tail
at 43.6 mV at ss_cold_lv_low, mended by the lvt pair (135 mV, one run), and
INL at 1.98 % at fs, -30 C, 1.62 V, passives low, which was 2.06 % with the
final C2 (one run): a miss. The preamplifier's PMOS cascode now has the
headroom it lacked at the top of an 8 fC step there (twice the booster
current, Mcp W = 112.5; failure 28), and that crossing's linearity bench
gives 1.29 % (0.81 % with passives high). The table above predates that
change; bench by bench at the five corners it moved tpeak to 31.35 ns, the
pm row to 72.03 deg, ENC to 818 e, the margin row to 66.1 mV (the load
Mld at ss_cold) and core_pm to 71.97 deg, all met. What is not met or not built, and why, is in
`signoff/pending`, which CI prints.

## 3. Range modes

The range pins scale every feedback tail, the main cell's and the ten
copies', by 1, 2, 3 and 4 (rows tail_range1 to tail_range3, every corner),
and so g_f, the reset time and the leakage the channel absorbs. The table in
doc/modes.md gives, for each range at each of the five corners, the largest
leakage with gain, INL and recovery met, the feedback's capacity (the input
current it absorbs) and the shift of the output baseline per nA of input
current. It was written by `tclsh tools/modes.tcl --schematic doc/modes.md`
(what `MODES_FLAGS=--schematic make modes` runs) on the schematic of every
cell, on the circuit of commit 4c648e9, with the baseline holder. The
largest leakage, ranges 0 to 3: tt 40, 80, 120, 160 nA; ss_cold 30, 80, 120, 160 nA; ff_hot 40, 80, 120, 160 nA; ff_hot_lv_high 30, 60, 120, 160 nA; ss_hot_lv_low 30, 60, 100, 140 nA. It grows with the range at every corner.
From 10 to 40 nA the baseline moves -0.02 to -0.05 mV per nA (without the
holder -1.9 to -2.6 mV per nA, failure 29).

## 4. Noise budget

The noise budget shares the output noise of the noise bench out by
contributor. It is printed by `make noise-budget` on the schematic netlists,
because the extracted core renumbers its devices; the ENC row itself runs
on the extracted core. The following table gives each contributor's part
of the ENC (5 pF, 10 nA) and its share of the noise power, at typical and at
the worst crossing (ss, 70 C, 1.62 V, passives low).

| contributor | tt (e) | tt (%) | ss_hot_lv_low (e) | ss_hot_lv_low (%) |
|---|---|---|---|---|
| input device, white | 514 | 52.0 | 609 | 55.7 |
| input device, 1/f | 315 | 19.6 | 324 | 15.8 |
| load and its gate filter | 220 | 9.5 | 266 | 10.6 |
| boosters | 195 | 7.5 | 244 | 8.9 |
| feedback cell and copies | 194 | 7.4 | 175 | 4.6 |
| bias | 95 | 1.8 | 111 | 1.9 |
| shaper amplifier | 69 | 0.9 | 88 | 1.2 |
| shaper resistors | 62 | 0.8 | 68 | 0.7 |
| other preamplifier devices | 43 | 0.4 | 52 | 0.4 |
| leakage shot noise | 38 | 0.3 | 35 | 0.2 |
| buffer | 12 | 0.03 | 14 | 0.03 |
| total | 713 | | 816 | |

The feedback cell's part rose from 71 e to 194 e at tt with its
standing-current sinks (review finding H2 in doc/design_review.rst); the
table was made by `make noise-budget` at commit 3642199 plus nothing but
documents, on the schematic of every cell.

## 5. Drawn core

The preamplifier, the feedback transconductor and the bias network are drawn
by one Tcl script for Magic, layout/core.tcl, from Magic's SKY130 device
generators, and wired by that script alone. In the feedback cell the pair is
a common-centroid row D A | B B | A D with shorted dummies in its own guard
ring (three diffusions, since each side has its own source), with the
degenerating resistor's 32 segments of 27.5 um in two like halves either
side of it in that ring; the two tails (8 units each) and the two
standing-current sinks (2 units each) are two facing strips of ten fingers,
drains da sa sb sb sa db and db sa sb sb sa da, each sink one finger at a
strip's end, swapped between the strips, so that all four have their
centroid at one centre in both directions; each 4:1 PMOS mirror is
D D O D D with its output among its diode's fingers.
In the preamplifier the input device stands in its own guard ring on wide
straps. In the bias cell the PMOS bank is one row of equal length with its
diode amid its outputs, the range sources (1:1:2) share one strip, the tail
reference's 28 units stand in one strip, and the resistors are series
segments in a vss ring beside the two filter MIMs. signoff/core.toml checks
the three cells (zero DRC errors in KLayout's and Magic's decks, LVS against
the xschem netlists), holds the row core_pm on the drawn core alone, and
plants the layout fault pair_drain_on_da. The drawn cells carry no estimated
wire loads, and every row of signoff/holvane.toml simulates their extracted
netlists (capacitance only). doc/core_layout.png is the layout, rendered by
layout/render.py from the GDS that signoff writes (`make layout-png`). The
cells' areas and wiring capacitance, from `signoff run signoff/core.toml`
(the run of the feedback cell redrawn for sinks of 2 units: SIGNOFF PASS,
core_pm 72.49 deg at ss_cold, 2 pF, worst), are given in the following
table.

| cell | area (um2) | wiring (fF) |
|---|---|---|
| preamp | 5923 | 657 |
| feedback | 3643 | 217 |
| bias | 7438 | 491 |

## 6. Use

```
make              # netlists, the drawn core, the booster probe copy
make sim          # the channel at typical: gain, peaking time, power and ENC
make test         # tcltest cases, then signoff run on every configuration
make crossings    # outside CI: each block's shortest bench at the crossings
make modes        # outside CI: the range modes table
make noise-budget # outside CI: ENC by contributor, schematic
make layout-png   # the layout picture
```

`make` writes the xschem netlists into `build/netlist/` and the layout into
`build/layout/` (build output, never committed). The configurations are run
whole by `make test`, and `.ci/run` installs what it needs and then runs
`make` and `make test`.

## 7. Tools

The project needs the following tools on the PATH.

| tool | use |
|---|---|
| ngspice 45 | every simulation |
| xschem | netlists of the leaf cells |
| magic, netgen, klayout | the drawn core, its DRC, LVS and extraction (through signoff) |
| tclsh 8.6 with tcltest and tcllib | measurement code and its tests |
| make, patch, awk | build, and the planted faults |
| signoff | the project's sign-off; only its last line SIGNOFF PASS is signed off |

The SKY130 kit (sky130A) must be under `$PDK_ROOT`. The layout picture needs
KLayout's Python module in `$PYTHON_EXE`.

## 8. Folders

| folder | contents |
|---|---|
| xschem/ | leaf cells, schematics and symbols |
| spice/ | upper levels, hand-written SPICE |
| layout/ | the Magic script of the drawn core and its picture's renderer |
| benches/ | ngspice decks, one a bench, sharing common.inc |
| tools/ | measurement code (ENC, noise budget, INL, loop gain, margins, crossings, modes), Tcl |
| tests/ | tcltest cases; tests/faults/ holds the planted faults |
| signoff/ | configurations, locked limits and the pending list |
| doc/ | design review, design failures, crossings, modes, layout picture |
