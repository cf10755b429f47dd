# Holvane

Holvane is an open SKY130 analog readout channel for silicon strip detectors.
It turns the electron charge of a 5 pF n-on-p strip into a CR-RC pulse that
peaks 28 to 29 ns after the hit, linear to 8 fC, and drives a 2 pF ADC input.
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
| preamp | in pre ib vdd vss | xschem/preamp.sch |
| feedback | in out vref vbt vdd vss | xschem/feedback.sch |
| shaper_amp | inm out vref ib vdd vss | xschem/shaper_amp.sch |
| buffer | in out ib vdd vss | xschem/buffer.sch |
| bias | iref rng0 rng1 ipre ish ibuf vbt vref_fb vref_sh vdd vss | xschem/bias.sch |
| shaper | pre sh vref_fb vref_sh vbt ib vdd vss | spice/shaper.spice |
| holvane | in out iref rng0 rng1 vdd vss | spice/holvane.spice |

## 2. Results

The table gives every row of the specification and of the project's own
configuration, with the worst figure over the three corners (tt 1.8 V 27 C;
ss 1.62 V -30 C with resistors and capacitors high; ff 1.98 V 70 C with them
low) and over the mismatch samples where a row has them. All figures come
from one run of `signoff run signoff/holvane.toml`, made by `.ci/run` in a
clean clone of commit 2756faf, on the schematic netlists (xschem,
with kit junction areas and estimated wire loads), simulated in ngspice. No
layout exists yet, so no figure is from an extracted layout. ENC is an
estimate from .noise.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| function_tt (gain, tt) | 45 to 80 mV/fC | 58.95 mV/fC | tt | met |
| gain at 4 fC | 45 to 80 mV/fC | 54.67 mV/fC | ss_cold, 10 nA | met |
| inl, 0.5 to 8 fC | <= 2 % FS | 0.21 % | ss_cold, 10 nA | met |
| enc, 5 pF, 10 nA | <= 900 e | 841 e | ff_hot | met |
| tpeak | 18 to 32 ns | 28.85 ns | ss_cold, 10 nA | met |
| recovery, 8 fC, 10 nA | <= 2 % | 0.24 % | ff_hot | met |
| pm, 2 and 10 pF | >= 70 deg | 81.6 deg | ss_cold, 2 pF | met |
| power | <= 1.2 mW | 1.077 mW | tt | met |
| shaper_pm | >= 60 deg | 106.3 deg | ff_hot | met |
| startup, hit at 100 us | 45 to 80 mV/fC | 54.96 mV/fC | ss_cold, 0 nA | met |
| model | <= 3 % | not built | | pending |
| gain_mismatch, 20 samples | 45 to 80 mV/fC | 58.22 mV/fC | tt | met |
| recovery_mismatch, 20 samples | <= 2 % | 1.01 % | tt | met |
| zin at 25 MHz (stretch) | <= 500 ohm | 1290 ohm | ff_hot | missed, stretch |
| gain_sigma (stretch) | <= 0.02 | 0.0068 | tt | met, stretch |
| inl_range3_mismatch (project) | <= 2 % FS | 0.18 % | tt, 8 samples | met |
| booster_n_pm (project) | >= 60 deg | 87.5 deg | ss_cold | met |
| booster_p_pm (project) | >= 60 deg | 90.8 deg | ff_hot | met |
| leakage (project) | 9.5 to 10.5 nA | 10.003 nA | ss_cold | met |
| reference_headroom (project) | >= 0.3 V | 0.82 V | ss_cold | met |

The power row is judged at typical only, as the specification states it.
Across the 20 mismatch samples at typical the power reaches 1.127 mW, and at
ff_hot it is 1.175 mW. The preamplifier's open-loop gain (in to pre, loaded
as in the loop) is 82 to 86 dB, with no peaking, and its loop crosses over
at 25 to 51 MHz with 2 pF and 9 to 17 MHz with 10 pF. The input impedance misses its stretch limit because the cascode
node carries about 0.2 pF; it gates nothing. What is not built yet, and why,
is in `signoff/pending`, which CI prints.

## 3. Use

```
make sim      # the channel at typical: gain, peaking time, power and ENC
make test     # tcltest cases, then signoff run on every configuration
```

`make` alone writes the xschem netlists into `build/netlist/`. The
configurations are run whole by `make test`, and `.ci/run` installs what it
needs and then runs `make` and `make test`.

## 4. Tools

The project needs the following tools on the PATH.

| tool | use |
|---|---|
| ngspice 45 | every simulation |
| xschem | netlists of the leaf cells |
| tclsh 8.6 with tcltest and tcllib | measurement code and its tests |
| make, patch | build, and the planted faults |
| signoff | the project's sign-off; only its last line SIGNOFF PASS is signed off |

The SKY130 kit (sky130A) must be under `$PDK_ROOT`.

## 5. Folders

| folder | contents |
|---|---|
| xschem/ | leaf cells, schematics and symbols |
| spice/ | upper levels, hand-written SPICE |
| benches/ | ngspice decks, one a bench, sharing common.inc |
| tools/ | measurement code (ENC, INL, loop gain), Tcl |
| tests/ | tcltest cases; tests/faults/ holds the planted faults |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | design review and design failures |
