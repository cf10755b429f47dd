# Holvane

Holvane is an open SKY130 analog readout channel for silicon strip detectors.
It turns the electron charge of a 5 pF n-on-p strip into a CR-RC pulse that
peaks about 25 ns after the hit (24.6 to 31.1 ns over the five corners), linear to 8 fC, and drives a 2 pF ADC input.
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
| feedback | in out vref vbt rng0 rng1 vdd vss | xschem/feedback.sch, drawn in layout/core.tcl |
| shaper_amp | inm out vref ib vdd vss | xschem/shaper_amp.sch |
| buffer | in out ib vdd vss | xschem/buffer.sch |
| blh (baseline holder) | sh vg vref ib vdd vss | xschem/blh.sch |
| bias | iref rng0 rng1 ipre ish ibuf vbt vref_fb vref_sh vdd vss | xschem/bias.sch, drawn in layout/core.tcl |
| shaper | pre sh vref_fb vref_sh vbt rng0 rng1 ib vdd vss | spice/shaper.spice |
| holvane | in out iref rng0 rng1 vdd vss | spice/holvane.spice |

## 2. Results

The table gives every row of the specification and of the project's own
configuration, with the worst figure over the six corners and over the
mismatch samples where a row has them. The corners are tt (1.8 V, 27 C),
ss_cold (ss, 1.62 V, -30 C, resistors and capacitors high), ff_hot (ff,
1.98 V, 70 C, them low), and three crossings of the project's own:
ff_hot_lv_high (ff, 1.62 V, 70 C, passives high, the latest peak),
ss_hot_lv_low (ss, 1.62 V, 70 C, passives low, the most noise) and
ff_cold_hv_low (ff, 1.98 V, -30 C, passives low, the most gain). All
figures come from one run of `signoff run signoff/holvane.toml -j 3` on the
circuit of commit 2c09a0d (7005 s for the rows, with the crossings and the
range modes running beside it); the row reset_pm was added to
signoff/pending after that run, which therefore ended in SIGNOFF FAIL where
CI, with the pending list as committed, ends in SIGNOFF OPEN. The
preamplifier, the feedback cell (the main cell and its ten copies) and the
bias cell are their extracted layouts (capacitance only); the shaper
amplifier, the baseline holder and the buffer are xschem netlists with kit
junction areas and estimated wire loads, which is why signoff labels the
rows "on the schematic". ENC is an estimate from .noise. Every figure is
untrimmed.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| function_tt (gain, tt) | 45 to 80 mV/fC | 60.73 mV/fC | tt | met |
| gain at 4 fC | 45 to 80 mV/fC | 52.77 mV/fC (highest 68.64) | ff_hot_lv_high, 0 nA | met |
| inl, 0.5 to 8 fC | <= 2 % FS | 0.61 % | ff_cold_hv_low, 10 nA | met |
| enc, 5 pF, 10 nA | <= 900 e | 822 e | ss_hot_lv_low | met |
| tpeak | 18 to 32 ns | 30.85 ns (least 20.55) | ff_hot_lv_high | met |
| recovery, 8 fC, 10 nA | <= 2 % | 0.37 % | ff_hot | met |
| pm, 2 and 10 pF | >= 70 deg | 71.90 deg | ss_cold, 2 pF | met |
| power | <= 1.2 mW | 1.114 mW | tt | met |
| shaper_pm | >= 60 deg | 95.26 deg | ss_cold | met |
| startup, hit at 100 us | 45 to 80 mV/fC | 52.89 mV/fC | ff_hot_lv_high | met |
| model | <= 3 % | not built | | pending |
| gain_mismatch, 20 samples | 45 to 80 mV/fC | 60.02 to 61.00 mV/fC | tt | met |
| recovery_mismatch, 20 samples | <= 2 % | 0.79 % | tt, sample 20 | met |
| zin at 25 MHz (stretch) | <= 500 ohm | 1353 ohm | ss_hot_lv_low | missed, stretch |
| gain_sigma (stretch) | <= 0.02 | 0.0050 | tt | met, stretch |
| inl_range3_mismatch (project) | <= 2 % FS | 0.30 % | tt, 8 samples | met |
| booster_n_pm (project) | >= 60 deg | 80.73 deg | ss_cold | met |
| booster_p_pm (project) | >= 60 deg | 69.92 deg | ff_hot | met |
| leakage (project) | 9.5 to 10.5 nA | 10.003 nA | every corner | met |
| reference_headroom (project) | >= 0.3 V | 0.82 V | ss_cold | met |
| margin (project, every range, 0 and 10 nA) | >= 50 mV | 66.1 mV | ss_cold, range 0 | met |
| recovery_ranges (project, ranges 1 to 3) | <= 2 % | 0.16 % | ff_hot_lv_high, range 2 | met |
| tail_range1 (project) | 1.9 to 2.1 x | 1.992 x | ff_hot_lv_high | met |
| tail_range2 (project) | 2.85 to 3.15 x | 2.983 x | ff_hot_lv_high | met |
| tail_range3 (project) | 3.8 to 4.2 x | 3.974 x (highest 4.014) | ff_hot_lv_high | met |
| gain_ranges (project, ranges 1 to 3) | 45 to 80 mV/fC | 77.69 mV/fC (least 54.89) | ff_cold_hv_low, range 3 | met |
| reset_pm (project, every range, 5 and 10 pF) | >= 60 deg | 58.64 deg (5 pF: 66.23) | ss_hot_lv_low, range 3, 10 pF | missed, pending |
| enc_ranges (project, stretch, ranges 1 to 3) | <= 900 e | 899.5 e | ss_hot_lv_low, range 3 | met, stretch |
| baseline_shift (project, every range, 10 to 40 nA) | -0.3 to 0.3 mV/nA | -0.049 mV/nA (least steep -0.026) | ff_hot_lv_high, range 3 | met |
| blh_pm (project, 10 and 30 nA) | >= 60 deg | 88.74 deg | ff_cold_hv_low, 30 nA | met |
| degeneration (project, every range) | >= 2 x | 2.59 x (greatest 4.01) | ss_hot_lv_low, range 3 | met |

The drawn core's own configuration, signoff/core.toml, ends in SIGNOFF PASS
on the same circuit: zero DRC errors, LVS match of the three drawn cells, the
layout fault caught, and core_pm at least 71.82 deg (ss_cold, 2 pF) on the
fully drawn core. The crossings that the specification's ranges allow, and
two skewed ones, are in doc/crossings.md, written by `make crossings` on the
same circuit. Every figure there meets its limit but the reset loop's margin
in range 3 with 10 pF at the two hot, low-supply crossings with passives
low: 58.64 deg (ss) and 59.45 deg (ff), the case listed in signoff/pending.
The least other margins are INL 0.77 % at fs, -30 C, 1.62 V, passives low,
margin 66.2 mV at ss, -30 C, 1.62 V, passives low, and the degeneration
factor 2.59 at ss, 70 C, 1.62 V, passives low, in range 3. The undershoot
of `pre` after 8 fC, which is printed but has no limit, is now 0.17 % at
most in range 0 and 0.51 % in range 3 (11.7 % before the lead capacitors
and 4-unit sinks). What is not met or not built, and why, is in
`signoff/pending`, which CI prints.

## 3. The feedback transconductor

The feedback cell (xschem/feedback.sch) is a weak-inversion lvt pair whose
sources each stand on a tail of their own (8 units of the bias cell's tail
reference). Between the sources sits the degeneration: Rdeg, 880 um of
0.35 um high-po (about 0.88 Mohm), and two branches in parallel with it
that the range pins switch in, Rdeg's twin on rng0 and half of it on rng1.
The conductance between the sources is thus 1, 2, 3 and 4 times Rdeg's, as
the tail is, so the degeneration factor and the linear range stay those of
range 0 and g_f follows the tail in every range. Each branch's NMOS switch
sits amid its branch, where both ends stand at the sources' common level,
so it has its full overdrive at 1.62 V. At balance the degeneration carries
no current, so it costs no headroom. Two 60 fF MIMs head to tail across the
sources put a zero in g_f at 1/(R C), which moves with the switched R and
so stands at the same fraction of the reset loop's crossover g_f/(2 pi C_f)
in every range. The pair's currents are mirrored 4:1 into `in`, with 4-unit
standing-current sinks on the mirror diodes and a wide-swing cascode on the
NMOS mirror. The degeneration factor F = 1 + n g_m R/2 is the g_f that the
cell would have with its sources shorted over its g_f as built. The
following table gives the cell alone over the six corners (fbcell bench,
bias cell and one feedback cell, extracted, commit 2c09a0d).

| figure | range 0 | range 3 | range 0, fixed Rdeg (before) |
|---|---|---|---|
| g_f | 0.278 to 0.390 uS | 1.075 to 1.492 uS (3.83 to 3.87 times range 0) | 0.278 to 0.349 uS (range 3: 0.366 to 0.503) |
| degeneration factor F | 2.72 to 4.01 | 2.59 to 3.69 | 2.72 to 4.00 (range 3: 7.29 to 11.7) |
| linear range (10 % under the linear extrapolation) | 188 to 253 mV | 185 to 254 mV | 188 to 253 mV |
| current at pre - vref of +-1 V | 77 to 83 nA | 273 to 309 nA | 77 to 81 nA |

The reset loop, through g_f and the preamplifier with the preamplifier's
own loop through C_f closed, crosses over at g_f/(2 pi C_f), 1.0 to 1.8 MHz in range 0 and 3.3 to 5.9 MHz in range 3 (with the lead capacitors the crossover lies above g_f/(2 pi C_f) itself). Its
margin is held by the row reset_pm (resetloop bench, the drawn cell's pair
gate cut from `out` by make) at 60 deg or more in every range at 5 and
10 pF. The choice of element and the spread of g_f are discussed in
doc/design_review.rst, section 8, and the switched branches in section 9.

## 4. Range modes

The range pins scale every feedback tail, the main cell's and the ten
copies', by 1, 2, 3 and 4 (rows tail_range1 to tail_range3, every corner),
and so the feedback's saturation current. They switch the degeneration
with the tail (section 3), so g_f, and with it the leakage that `pre` can
carry within its headroom, grows about as the tail does. The table in
doc/modes.md gives, for each range at each of the six corners, the largest
leakage with gain, INL and recovery met, the largest average input current
(where the slope of `pre` per nA rises ten-fold or halves,
benches/capacity.sp) and the shift of the output baseline per nA of input
current. It was written by `make modes JOBS=3 MODES_FLAGS=--schematic` on
the schematic of every cell, on the circuit of commit 2c09a0d. The largest
leakage in nA, ranges 0 to 3, is given in the following table (240 nA is
the last step of the sweep).

| corner | range 0 | range 1 | range 2 | range 3 |
|---|---|---|---|---|
| tt | 60 | 160 | 240 | 240 |
| ss_cold | 50 | 100 | 160 | 200 |
| ff_hot | 80 | 160 | 240 | 240 |
| ff_hot_lv_high | 60 | 120 | 200 | 240 |
| ss_hot_lv_low | 60 | 120 | 180 | 240 |
| ff_cold_hv_low, schematic | 80 | 0 | 0 | 0 |

At the five corners of the earlier table the largest leakage now grows with
the range up to the sweep's last step (it was 40, 50, 60, 60 nA at ss_cold and 60, 80, 80, 80 nA at
ff_hot_lv_high with a fixed Rdeg, failure 36). At ff_cold_hv_low the
schematic netlists miss the gain's upper limit at every step in ranges 1 to
3 (80.9 and 86.1 mV/fC in ranges 1 and 3 at 10 nA), because their estimated
wire loads are lighter than the drawn core's; the drawn core, on which the
rows gain and gain_ranges run, gives 72.3 to 77.7 mV/fC there at 10 nA
(failure 38). The modes sweep on the drawn core at that corner (`tclsh
tools/modes.tcl ff_cold_hv_low`) was started and stopped unfinished, for
time. In its place the pulse, linearity and recovery benches ran once on the
drawn core at 60 nA times the range plus one (`signoff sim` with the
leakage and range set, commit 2c09a0d), and met every limit, as the
following table gives.

| range, leakage | gain at 4 fC | INL | recovery after 8 fC |
|---|---|---|---|
| 0, 60 nA | 69.8 mV/fC | 0.51 % | 0.30 % |
| 1, 120 nA | 74.3 mV/fC | 0.30 % | 0.32 % |
| 2, 180 nA | 76.8 mV/fC | 0.11 % | 0.33 % |
| 3, 240 nA | 78.3 mV/fC | 0.28 % | 0.34 % |

Range 0 there can carry no more than its capacity (90 nA in the schematic
table), so on the drawn core the largest leakage at that corner grows with
the range as well, to at least 120, 180 and 240 nA; the exact figures were
not swept. In the table 240 nA is the last step, so where ranges 2 and 3
both show 240 nA (tt, ff_hot) every step was met and the capacity column
(252 and 334 nA at tt) tells them apart. From 10 to 40 nA the baseline
moves -0.03 to -0.05 mV per nA (without the holder -1.9 to -2.6 mV per nA,
failure 29).

## 5. Noise budget

The noise budget shares the output noise of the noise bench out by
contributor. It is printed by `make noise-budget` on the schematic netlists,
because the extracted core renumbers its devices; the ENC row itself runs
on the extracted core. The following table gives each contributor's part
of the ENC (5 pF, 10 nA) and its share of the noise power, at typical and at
the worst crossing (ss, 70 C, 1.62 V, passives low).

| contributor | tt (e) | tt (%) | ss_hot_lv_low (e) | ss_hot_lv_low (%) |
|---|---|---|---|---|
| input device, white | 519 | 51.8 | 613 | 54.9 |
| input device, 1/f | 314 | 19.0 | 324 | 15.3 |
| load and its gate filter | 221 | 9.4 | 267 | 10.4 |
| boosters | 207 | 8.3 | 266 | 10.3 |
| feedback cell and copies, mirrors and sinks | 192 | 7.1 | 177 | 4.6 |
| feedback split tails (Mta, Mtb) | 36 | 0.26 | 31 | 0.14 |
| feedback degeneration (Rdeg, its branches and switches) | 17 | 0.05 | 15 | 0.03 |
| bias | 95 | 1.7 | 112 | 1.8 |
| shaper amplifier | 69 | 0.9 | 91 | 1.2 |
| shaper resistors | 61 | 0.7 | 68 | 0.7 |
| other preamplifier devices | 42 | 0.3 | 51 | 0.4 |
| leakage shot noise | 37 | 0.3 | 35 | 0.2 |
| baseline holder | 18 | 0.07 | 20 | 0.06 |
| buffer | 13 | 0.03 | 15 | 0.03 |
| total | 721 | | 828 | |

The feedback cell's three groups together come to 196 e at tt (180 e at
ss_hot_lv_low), against 174 e (162 e) with 2-unit sinks: the sinks are
twice their old size (4 units, failure 37), which holds the reset loop's
margin in range 3. In range 0 the range branches are off, so the
degeneration's part is that of Rdeg alone. The table was made by
`make noise-budget` on the circuit of commit 2c09a0d, on the schematic of
every cell; the ENC row on the extracted core gives 822 e at ss_hot_lv_low.

## 6. Drawn core

The preamplifier, the feedback transconductor and the bias network are drawn
by one Tcl script for Magic, layout/core.tcl, from Magic's SKY130 device
generators, and wired by that script alone. In the feedback cell the pair is
a common-centroid row D A | B B | A D with shorted dummies in its own guard
ring (three diffusions, since each side has its own source). The
degenerating resistor's 32 segments of 27.5 um stand in two like halves
either side of the pair in that ring, and the halves of the two range
branches stand further out in the same way. The branches' switches sit
under the pair's axis. The two lead capacitors across the degeneration
stand one over the other on that axis, head to tail and the upper one
mirrored, so that sa and sb each reach one top and one bottom plate on like
spines. The two tails (8 units each) and the two standing-current sinks
(4 units each) are two facing strips of twelve fingers between vss
columns, drains da sa sb sb sa db below and db sa sb sb sa da above. Each
sink's two fingers are at a strip's end, swapped between the strips, so
that all four devices have their centroid at one centre in both
directions. Each 4:1 PMOS mirror is D D O D D, its output among its
diode's fingers.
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
on the circuit of commit 2c09a0d (SIGNOFF PASS, core_pm at least 71.82 deg,
at ss_cold and 2 pF), are given in the following table.

| cell | area (um2) | wiring (fF) |
|---|---|---|
| preamp | 6204 | 683 |
| feedback | 5443 | 269 |
| bias | 7438 | 491 |

## 7. Use

```
make              # netlists, the drawn core, the booster and reset loop probe copies
make sim          # the channel at typical: gain, peaking time, power and ENC
make test         # tcltest cases, then signoff run on every configuration
make crossings    # outside CI: each block's shortest bench at the crossings
make modes        # outside CI: the range modes table
make noise-budget # outside CI: ENC by contributor, schematic
make layout-png   # the layout picture
make model        # the Verilog-A model, compiled by OpenVAF (part of make)
make records      # outside CI: the model's linearity, pile-up and overload records
make plots        # outside CI: the datasheet's plots (after make records)
make schematics   # the leaf schematics as PNG, for the datasheet
```

`make` writes the xschem netlists into `build/netlist/` and the layout into
`build/layout/` (build output, never committed). The configurations are run
whole by `make test`, and `.ci/run` installs what it needs and then runs
`make` and `make test`.

## 8. Tools

The project needs the following tools on the PATH.

| tool | use |
|---|---|
| ngspice 45 | every simulation |
| OpenVAF | compiles the Verilog-A model to OSDI for ngspice |
| xschem | netlists of the leaf cells |
| magic, netgen, klayout | the drawn core, its DRC, LVS and extraction (through signoff) |
| tclsh 8.6 with tcltest and tcllib | measurement code and its tests |
| make, patch, awk | build, and the planted faults |
| signoff | the project's sign-off; only its last line SIGNOFF PASS is signed off |

The SKY130 kit (sky130A) must be under `$PDK_ROOT`. The layout picture needs
KLayout's Python module in `$PYTHON_EXE`.

## 9. Folders

| folder | contents |
|---|---|
| xschem/ | leaf cells, schematics and symbols |
| spice/ | upper levels, hand-written SPICE |
| layout/ | the Magic script of the drawn core and its picture's renderer |
| benches/ | ngspice decks, one a bench, sharing common.inc |
| model/ | the channel's Verilog-A model |
| tools/ | measurement code (ENC, noise budget, INL, loop gain, margins, crossings, modes), the model's fit and bench, records, plots, the datasheet's tables, Tcl |
| tests/ | tcltest cases; tests/faults/ holds the planted faults |
| signoff/ | configurations, locked limits and the pending list |
| doc/ | datasheet (and its template), design review, design failures, crossings, modes, records, plots, schematic and layout pictures |
