# Holvane

Holvane is an open SKY130 analog readout channel for silicon strip detectors.
It turns the electron charge of a 5 pF n-on-p strip into a CR-RC pulse that
peaks about 24 ns after the hit (19.6 to 30.1 ns over the corners and
crossings), linear to 8 fC, and drives a 2 pF ADC input.
Its preamplifier is a single regulated-cascode gain stage whose feedback is a
current-controlled transconductor in parallel with a 50 fF MIM capacitor. The
shaper's pole-zero network is ten copies of that same feedback cell driven
from the same node, so the shaper receives ten times the detector current
whatever the feedback does, saturation included. Every figure below is
untrimmed; there is no trim.

## 1. Block diagram

```
            C_f + g_f (feedback)                    10 x feedback (C_d, g_pz)
          +--------||----------+                  +------||-------+
          |                    |                  |               |   R2 || C2
 in o-----+-[preamp: cascode -> pc -> follower]---+ pre           x--R1--vg--+
 5 pF det.                                                         [shaper_amp]--sh--[buffer]--o out
 10 nA                                                                               2 pF ADC
 iref, rng1:0 --> [bias] --> ipre, ish, ibuf, vbt, vref_fb, vref_sh
```

The blocks, their ports and their files are listed in the following table.

| block | ports | file |
|---|---|---|
| preamp | in pre ib vdd vss | xschem/preamp.sch, drawn in layout/core.tcl |
| feedback | in out vref vbt vdd vss | xschem/feedback.sch, drawn in layout/core.tcl |
| shaper_amp | inm out vref ib vdd vss | xschem/shaper_amp.sch |
| buffer | in out ib vdd vss | xschem/buffer.sch |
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
come from one run of `signoff run signoff/holvane.toml`, made by `.ci/run`
in a clean clone of commit 9e56c97. The preamplifier and the feedback cell
(the main cell and its ten copies) are their extracted layouts (capacitance
only); the shaper amplifier, buffer and bias cell are xschem netlists with
kit junction areas and estimated wire loads. signoff labels the rows "on the
schematic" because those three cells are not drawn. ENC is an estimate from
.noise. Every figure is untrimmed.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| function_tt (gain, tt) | 45 to 80 mV/fC | 65.26 mV/fC | tt | met |
| gain at 4 fC | 45 to 80 mV/fC | 56.31 mV/fC (highest 66.63) | ff_hot_lv_high, 0 nA | met |
| inl, 0.5 to 8 fC | <= 2 % FS | 0.32 % | ss_hot_lv_low, 10 nA | met |
| enc, 5 pF, 10 nA | <= 900 e | 799 e | ss_hot_lv_low | met |
| tpeak | 18 to 32 ns | 30.05 ns (least 23.15) | ff_hot_lv_high | met |
| recovery, 8 fC, 10 nA | <= 2 % | 0.10 % | ff_hot | met |
| pm, 2 and 10 pF | >= 70 deg | 73.97 deg | ss_cold, 2 pF | met |
| power | <= 1.2 mW | 1.127 mW | tt | met |
| shaper_pm | >= 60 deg | 74.76 deg | ss_cold | met |
| startup, hit at 100 us | 45 to 80 mV/fC | 56.52 mV/fC | ff_hot_lv_high, 10 nA | met |
| model | <= 3 % | not built | | pending |
| gain_mismatch, 20 samples | 45 to 80 mV/fC | 64.91 to 66.17 mV/fC | tt | met |
| recovery_mismatch, 20 samples | <= 2 % | 1.25 % | tt, sample 7 | met |
| zin at 25 MHz (stretch) | <= 500 ohm | 1226 ohm | ss_hot_lv_low | missed, stretch |
| gain_sigma (stretch) | <= 0.02 | 0.0048 | tt | met, stretch |
| inl_range3_mismatch (project) | <= 2 % FS | 0.10 % | tt, 8 samples | met |
| booster_n_pm (project) | >= 60 deg | 80.10 deg | ss_cold | met |
| booster_p_pm (project) | >= 60 deg | 71.39 deg | ff_hot | met |
| leakage (project) | 9.5 to 10.5 nA | 10.003 nA | every corner | met |
| reference_headroom (project) | >= 0.3 V | 0.82 V | ss_cold | met |
| margin (project, every range) | >= 50 mV | -69.9 mV | ff_hot_lv_high | missed, pending |
| recovery_ranges (project) | <= 2 % | 2.88 % | ff_hot, range 3 | missed, pending |

The drawn core's own configuration, signoff/core.toml, passes DRC, LVS,
extraction and its layout fault (commit 9e56c97, same run). Its row core_pm
is met on the extracted preamplifier and feedback at every corner, but its
bench biases them from the bias cell, which is not drawn, so signoff holds
the row open. The margin row misses on two cells that are being redone: the
vref_sh source `Mpsr` of the bias cell (3 mV at ss_cold, 70 mV into triode
at ff_hot_lv_high) and the feedback tails in ranges 2 and 3 (down to -37 mV
at ff_hot). In range 0 every other device keeps at least 73 mV. Recovery in
range 3 misses at ff_hot because the feedback cell's mirror poles sit near
g_f/C_f: `pre` undershoots by about a third of its step after every hit.
The crossings that the specification's ranges allow, and two skewed ones,
are in doc/crossings.md (`make crossings`): every figure there is within
its limit, with peaking times from 19.65 to 30.05 ns and ENC up to 799 e.
The range modes were measured at tt only (doc/modes.md); the other corners
were not run. What is not met or not built, and why, is in
`signoff/pending`, which CI prints.

## 3. Range modes

The range pins scale every feedback tail, the main cell's and the ten
copies', and so g_f, the reset time and the leakage the channel absorbs.
The table in doc/modes.md gives, for each range at each corner, the largest
leakage with gain, INL and recovery met, the feedback's capacity (the input
current it absorbs) and the shift of the output baseline per nA of leakage.
It is written by `make modes` from `signoff sim` runs on the extracted core.

## 4. Noise budget

The noise budget shares the output noise of the noise bench out by
contributor. It is printed by `make noise-budget` on the schematic netlists,
because the extracted core renumbers its devices; the ENC row itself runs
on the extracted core. The following table gives each contributor's part
of the ENC (5 pF, 10 nA) and its share of the noise power, at typical and at
the worst crossing (ss, 70 C, 1.62 V, passives low).

| contributor | tt (e) | tt (%) | ss_hot_lv_low (e) | ss_hot_lv_low (%) |
|---|---|---|---|---|
| input device, white | 520 | 55.7 | 624 | 58.3 |
| input device, 1/f | 315 | 20.4 | 326 | 15.9 |
| load and its gate filter | 222 | 10.1 | 272 | 11.1 |
| boosters | 198 | 8.0 | 250 | 9.4 |
| bias | 95 | 1.9 | 115 | 2.0 |
| shaper amplifier | 82 | 1.4 | 100 | 1.5 |
| feedback cell and copies | 71 | 1.0 | 60 | 0.5 |
| shaper resistors | 59 | 0.7 | 64 | 0.6 |
| other preamplifier devices | 43 | 0.4 | 52 | 0.4 |
| leakage shot noise | 37 | 0.3 | 35 | 0.2 |
| buffer | 13 | 0.03 | 14 | 0.03 |
| total | 697 | | 817 | |

## 5. Drawn core

The preamplifier, the feedback transconductor and the bias network are drawn
by one Tcl script for Magic, layout/core.tcl, from Magic's SKY130 device
generators, and wired by that script alone. In the feedback cell the pair is
a common-centroid strip D A B B A D with shorted dummies in its own guard
ring; the tail and the two standing-current sinks are two facing strips of
twelve fingers in which the sinks interleave about one centre with the tail;
each 4:1 PMOS mirror is D D O D D with its output among its diode's fingers.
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
(SIGNOFF PASS, core_pm 72.70 deg at ss_cold, 2 pF, worst), are given in the
following table.

| cell | area (um2) | wiring (fF) |
|---|---|---|
| preamp | 5923 | 657 |
| feedback | 1422 | 135 |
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
