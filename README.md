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
configuration, with the worst figure over the five corners and over the
mismatch samples where a row has them. The corners are tt (1.8 V, 27 C),
ss_cold (ss, 1.62 V, -30 C, resistors and capacitors high), ff_hot (ff,
1.98 V, 70 C, them low), and two crossings of the project's own:
ff_hot_lv_high (ff, 1.62 V, 70 C, passives high, the latest peak) and
ss_hot_lv_low (ss, 1.62 V, 70 C, passives low, the most noise). All figures
come from one run of `signoff run signoff/holvane.toml` on the circuit of
commit beebbb0 (the degenerated feedback cell, the preamplifier's wider
PMOS cascode and the shaper's shorter time constants; later commits change
sizing notes and documents only, and every netlist is the same), 3081 s for the rows
with three jobs, the crossings and the range modes running beside it; the clean-clone CI run of commit 3a6fc4c gives the same figures in every row (1588 s for the whole of `.ci/run`). The preamplifier,
the feedback cell (the main cell and its ten copies) and the bias cell are
their extracted layouts (capacitance only); the shaper amplifier, the
baseline holder and the buffer are xschem netlists with kit junction areas and estimated wire loads, which is why
signoff labels the rows "on the schematic". ENC is an estimate from .noise.
Every figure is untrimmed.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| function_tt (gain, tt) | 45 to 80 mV/fC | 61.77 mV/fC | tt | met |
| gain at 4 fC | 45 to 80 mV/fC | 53.77 mV/fC (highest 62.17) | ff_hot_lv_high, 10 nA | met |
| inl, 0.5 to 8 fC | <= 2 % FS | 0.30 % | ss_hot_lv_low, 10 nA | met |
| enc, 5 pF, 10 nA | <= 900 e | 821 e | ss_hot_lv_low | met |
| tpeak | 18 to 32 ns | 31.05 ns (least 24.55) | ff_hot_lv_high | met |
| recovery, 8 fC, 10 nA | <= 2 % | 0.43 % | ss_hot_lv_low | met |
| pm, 2 and 10 pF | >= 70 deg | 71.78 deg | ss_cold, 2 pF | met |
| power | <= 1.2 mW | 1.112 mW | tt | met |
| shaper_pm | >= 60 deg | 98.82 deg | ss_cold | met |
| startup, hit at 100 us | 45 to 80 mV/fC | 53.89 mV/fC | ff_hot_lv_high | met |
| model | <= 3 % | not built | | pending |
| gain_mismatch, 20 samples | 45 to 80 mV/fC | 61.02 to 62.39 mV/fC | tt | met |
| recovery_mismatch, 20 samples | <= 2 % | 1.38 % | tt, sample 11 | met |
| zin at 25 MHz (stretch) | <= 500 ohm | 1333 ohm | ss_hot_lv_low | missed, stretch |
| gain_sigma (stretch) | <= 0.02 | 0.0060 | tt | met, stretch |
| inl_range3_mismatch (project) | <= 2 % FS | 0.07 % | tt, 8 samples | met |
| booster_n_pm (project) | >= 60 deg | 80.69 deg | ss_cold | met |
| booster_p_pm (project) | >= 60 deg | 69.97 deg | ff_hot | met |
| leakage (project) | 9.5 to 10.5 nA | 10.003 nA | every corner | met |
| reference_headroom (project) | >= 0.3 V | 0.82 V | ss_cold | met |
| margin (project, every range, 0 and 10 nA) | >= 50 mV | 66.1 mV | ss_cold, range 0 (the preamplifier's load Mld) | met |
| recovery_ranges (project, ranges 1 to 3) | <= 2 % | 0.69 % | ss_hot_lv_low, range 1 | met |
| tail_range1 (project) | 1.9 to 2.1 x | 1.992 x | ff_hot_lv_high | met |
| tail_range2 (project) | 2.85 to 3.15 x | 2.983 x | ff_hot_lv_high | met |
| tail_range3 (project) | 3.8 to 4.2 x | 3.974 x (highest 4.014) | ff_hot_lv_high | met |
| enc_ranges (project, stretch, ranges 1 to 3) | <= 900 e | 892 e | ss_hot_lv_low, range 3 | met, stretch |
| baseline_shift (project, every range, 10 to 40 nA) | -0.3 to 0.3 mV/nA | -0.042 mV/nA (least steep -0.029) | ff_hot_lv_high, range 3 | met |
| blh_pm (project, 10 and 30 nA) | >= 60 deg | 88.62 deg | ss_cold, 30 nA | met |
| degeneration (project, every range) | >= 2 x | 2.72 x (greatest 11.7) | ss_hot_lv_low, range 0 | met |

The drawn core's own configuration, signoff/core.toml, ends in SIGNOFF PASS
on the same circuit: zero DRC errors, LVS match of the three drawn cells, the
layout fault caught, and core_pm at least 71.72 deg (ss_cold, 2 pF) on the
fully drawn core. The crossings that the specification's ranges allow, and
two skewed ones, are in doc/crossings.md, written by `make crossings` on the
same circuit (the table names d74cd80, whose netlists are those of beebbb0). Every figure there meets its
limit. The least margins are INL 1.55 % at fs, -30 C, 1.62 V, passives low
(1.97 % before the preamplifier's PMOS cascode was widened, failure 28),
margin 66.2 mV at ss, -30 C, 1.62 V, passives low, and the degeneration
factor 2.72 at ss, 70 C, 1.62 V, passives low. The undershoot of `pre`
after 8 fC, which is printed but has no limit, reaches 11.7 % there
(7.8 % at most in the table of the plain pair). What is not met or not built, and why, is in
`signoff/pending`, which CI prints.

## 3. The feedback transconductor

The feedback cell (xschem/feedback.sch) is a weak-inversion lvt pair whose
sources each stand on a tail of their own (8 units of the bias cell's tail
reference), joined by Rdeg, 880 um of 0.35 um high-po (about 0.88 Mohm).
At balance Rdeg carries no current, so the degeneration costs no headroom.
The pair's currents are mirrored 4:1 into `in`, with 2-unit standing-current
sinks on the mirror diodes and a wide-swing cascode on the NMOS mirror. The
degeneration factor F = 1 + n g_m R/2 is the g_f that the cell would have
with its sources shorted over its g_f as built. Because R is fixed and the
tail grows with the range, F grows from range 0 to range 3, and g_f grows
only 1.3 times where the tail and the saturation current grow 4 times. The
following table gives the cell alone (`signoff sim signoff/holvane.toml
fbcell`, bias cell and one feedback cell, extracted, circuit of commit
beebbb0) over the five corners.

| figure | range 0 | range 3 | plain pair, range 0 (before) |
|---|---|---|---|
| g_f | 0.278 to 0.349 uS | 0.366 to 0.503 uS | 0.448 to 0.581 uS |
| degeneration factor F | 2.72 to 4.00 | 7.29 to 11.7 | 1 |
| linear range (10 % under the linear extrapolation) | 188 to 253 mV | 384 to 612 mV | 43 to 51 mV |
| current at pre - vref of +-1 V | 77 to 81 nA | 153 to 210 nA | 38 to 40 nA |

The choice of element and the spread of g_f are discussed in
doc/design_review.rst, section 8.

## 4. Range modes

The range pins scale every feedback tail, the main cell's and the ten
copies', by 1, 2, 3 and 4 (rows tail_range1 to tail_range3, every corner),
and so the feedback's saturation current. With the degenerated pair g_f
grows only 1.3 times from range 0 to range 3 (section 3), so the reset time
and the DC shift of `pre` per nA of leakage change little with the range.
The table in doc/modes.md gives, for each range at each of the five
corners, the largest leakage with gain, INL and recovery met, the largest
average input current (where the slope of `pre` per nA rises ten-fold or
halves, benches/capacity.sp) and the shift of the output baseline per nA of
input current. It was written by `make modes JOBS=3 MODES_FLAGS=--schematic`
on the schematic of every cell, on the circuit of commit beebbb0 (the table
names ea2a211, whose netlists are the same). The largest leakage, ranges 0 to
3: tt 60, 120, 140, 140 nA; ss_cold 40, 50, 60, 60 nA; ff_hot 80, 160, 200,
240 nA; ff_hot_lv_high 60, 80, 80, 80 nA; ss_hot_lv_low 60, 80, 80, 100 nA.
Range 0 absorbs more than the plain pair did (40, 30, 40, 30, 30 nA), but
the largest leakage no longer grows with the range at every corner: INL
misses first, as `pre` stands I/g_f above vref_fb (about 0.19 V at 80 nA,
ss_cold, range 3) and the preamplifier's headroom ends before the feedback
saturates. This is listed in signoff/pending (range_modes, failure 36).
From 10 to 40 nA the baseline moves -0.03 to -0.04 mV per nA (without the
holder -1.9 to -2.6 mV per nA, failure 29).

## 5. Noise budget

The noise budget shares the output noise of the noise bench out by
contributor. It is printed by `make noise-budget` on the schematic netlists,
because the extracted core renumbers its devices; the ENC row itself runs
on the extracted core. The following table gives each contributor's part
of the ENC (5 pF, 10 nA) and its share of the noise power, at typical and at
the worst crossing (ss, 70 C, 1.62 V, passives low).

| contributor | tt (e) | tt (%) | ss_hot_lv_low (e) | ss_hot_lv_low (%) |
|---|---|---|---|---|
| input device, white | 525 | 52.8 | 621 | 55.6 |
| input device, 1/f | 317 | 19.3 | 327 | 15.4 |
| load and its gate filter | 224 | 9.6 | 270 | 10.5 |
| boosters | 210 | 8.4 | 270 | 10.5 |
| feedback cell and copies, mirrors and sinks | 168 | 5.4 | 155 | 3.5 |
| feedback split tails (Mta, Mtb) | 39 | 0.29 | 32 | 0.14 |
| feedback degenerating resistor (Rdeg) | 20 | 0.07 | 17 | 0.04 |
| bias | 96 | 1.8 | 113 | 1.8 |
| shaper amplifier | 70 | 0.9 | 91 | 1.2 |
| shaper resistors | 62 | 0.7 | 69 | 0.7 |
| other preamplifier devices | 43 | 0.4 | 52 | 0.4 |
| leakage shot noise | 37 | 0.3 | 35 | 0.2 |
| baseline holder | 19 | 0.07 | 20 | 0.06 |
| buffer | 13 | 0.03 | 14 | 0.03 |
| total | 723 | | 833 | |

The feedback cell's three groups together come to 174 e at tt (162 e at
ss_hot_lv_low), against 194 e (175 e) for the plain pair with its 8-unit
sinks: the degeneration divides the pair's own noise by F, and the sinks are a
quarter of their old size (failure 34). The boosters rose from 195 to 210 e
with the doubled booster load of failure 28, and the shorter shaping time
constants (failure 35) raise every series part a little. The table was made
by `make noise-budget` on the circuit of commit beebbb0, on the schematic of
every cell; the ENC row on the extracted core gives 821 e at ss_hot_lv_low.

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
on the circuit of commit COMMIT (SIGNOFF PASS, core_pm at least 71.82 deg,
at ss_cold and 2 pF), are given in the following table.

| cell | area (um2) | wiring (fF) |
|---|---|---|
| preamp | 6204 | 683 |
| feedback | 5443 | 269 |
| bias | 7438 | 491 |

## 7. Use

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

## 8. Tools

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

## 9. Folders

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
