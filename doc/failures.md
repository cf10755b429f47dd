# Design failures

Each entry names what failed, the run that showed it, the cause and the fix.
All runs are schematic simulations in ngspice through `signoff sim`.

## 1. Baseline wander after each hit (INL 2.5 %)

The first feedback cell used 8 um long mirrors (64 um2 diodes) at 20 to 80 nA.
Their poles sat near 0.5 MHz, inside the preamplifier's DC loop with
tau_f = 100 ns, so `pre` rang for microseconds after every hit. The linearity
bench then measured each hit against a shifted baseline and printed 2.5 % at
tt. The mirrors were shortened to L = 2 um (poles near 20 MHz), which brought
INL to 0.05 %. Mirror offsets stay small because the currents are small.

## 2. Mirror ratio set by width, and recovery of 2.9 % to 4 %

The 4:1 current dividers were drawn as one 4 um device against one 1 um
device. The narrow-width shift of V_T made the ratio about 1.3, so g_f was
three times too high and the output swung +-110 nA instead of +-37 nA. With
that current, the different output voltages of the main cell (`in`, 0.6 V)
and of the copies (`x`, 1.25 V) changed the output currents by 6 to 10 %
through channel-length modulation, and the copies no longer cancelled the
preamplifier's pole: recovery 2.9 % at tt and up to 4 % under mismatch. The
ratio is now set by equal fingers, four against one (1 um at first, 4 um after
entry 8), and the NMOS output is cascoded with its gate at `vbt`. Recovery fell to 0.1 to 0.4 %.

## 3. Bias noise in the band (ENC 2350 e)

The load source of the preamplifier mirrors the 25 uA bias at 10:1, so the
noise of the bias mirrors (`Mn0`, `Mnpre`, the load's own reference) reached
`pc` multiplied by ten, and the vref_sh source noise reached the shaper's
input. The load's gate now has a 500 kohm, 5 pF filter (64 kHz) and both
references an RC filter. The resistor's own noise is attenuated by the same
pole, which is why the resistor is large.

## 4. Channel dead at ss_cold

The plain pfet_01v8 needs 1.2 to 1.35 V of V_SG at ss, -30 C. The shaper
amplifier's pair drains sat at 0.38 V with its gates at 1.28 V, and the
preamplifier's common-source PMOS booster held `n3` a full lvt V_SG (0.55 V)
below vdd, which left the PMOS cascode in triode with `pc` at 1.06 V. The
gain printed 0 at ss_cold. PMOS devices in the bias mirrors, the
preamplifier and the shaper amplifier are now lvt, the booster is a common-gate device against a replica that holds
`n3` about 0.35 V below vdd, and vref_fb follows the pair's V_GS (second review,
case 2), so `pc` stays below 1.0 V at ss_cold.

## 5. Load noise of the lvt load source (ENC 1545 e)

Moving the load source to lvt at W/L = 240 put it in moderate inversion with
gm close to the input device's, and the common-gate booster drew its 5 uA
from `n3` through a short mirror whose noise went straight into `pc` (26 % of
the noise power). The load is now W/L = 60 (gm ~2 mS), the booster runs at
about 2 uA with 4 um long mirror devices (shortened again in entry 11), and
ENC was 610 to 780 e.

## 6. PMOS booster phase margin 47 degrees

The second review's case 3 held: the booster loop crossed over at 53 MHz with
its mirror's pole near 66 MHz, and the booster loop bench printed 47 deg at
ff_hot. A 0.2 pF capacitor at `g4` moved the crossover to ~10 MHz and the
margin to 81 deg or more, but cost gain (entry 11), so the final fix is a
faster booster mirror instead.

## 7. Loop gain of the wrong sign in the Tian bench

The first loop bench took the current return ratio with the sign of the
voltage one. On the channel it gave a loop gain that rose above 1 again near
1 GHz and a margin of 267 deg. A two-resistor loop with a known T = 50 showed
the error (the formula gave -0.5). The current ratio is the returned current
over the forward current, without a minus sign.

## 8. Main cell against the mean of the copies (recovery_mismatch 2.7 %)

With 2 um2 lvt output mirrors, each 4:1 ratio in the feedback cell had about
20 % sigma in weak inversion, so the main cell's g_f differed from the mean of
the ten copies by 10 to 20 % sigma. One of the 20 mismatch samples printed
2.72 % recovery. The mirrors are now 8 um2 a finger, the PMOS ones plain
pfet_01v8 (about half the V_T spread of the lvt device) and the NMOS ones lvt,
whose model has no extra offset term. The worst sample fell to 1.0 %.

## 9. Reference pin above the supply at ss_cold

Two stacked diodes on the reference input held the `iref` pin at 1.70 V with
vdd at 1.62 V. The bench's ideal current source hid it, and the cascodes of the
bias mirrors sat in triode. The pin now carries one diode (0.80 V at ss_cold)
and the cascodes take their gate from a branch of their own. The row
reference_headroom keeps at least 0.3 V between the pin and the supply.

## 10. No start-up within 100 us

The feedback's output saturates at a quarter of its tail, about 30 nA, and
that alone charged the 6 pF input node from 0 V: `in` reached 0.59 V only at
99 us, and the startup row printed 0 to 2 mV/fC. An nfet (`Mstart`, 0.42/4 um)
from vdd to `in`, gated by `pre`, now charges the input while `pre` is high
and `in` is low. In operation its V_GS is under 0.1 V with 0.6 V of V_SB.

## 11. Gain lost to a slow booster

The first fix of the booster's phase margin loaded `g4` with 0.2 pF, which
moved its crossover to 10 MHz. The cascode was then unregulated during the
rise of a hit, and the gain fell by 10 % (58.6 to 52.8 mV/fC at tt). The
capacitor was removed, and the booster's mirror was shortened to L = 1 um so
that its pole sits above the booster's 50 MHz crossover: 91 deg of margin and
the gain back.

## 12. Hits lost with a coarse time step

Raising the print step of the linearity bench to 0.5 ns to save CPU time let
the simulator step over parts of the 1 ns hits: the 4, 5 and 6 fC hits gave the
same amplitude and INL read 12 %. The print step is back at 0.1 ns and only
the maximum step is raised (1 ns), which keeps the hits' breakpoints.

## 13. Peaking at 34.95 ns: the shaper amplifier in its own band

At ff, 70 C, 1.62 V with passives high the channel peaked at 34.95 ns against
32 (`signoff sim signoff/holvane.toml pulse --corner ff_hot_lv_high`). With an
ideal amplifier in its place (a hand-edited copy of that run's deck) the same
corner peaked at 27.15 ns: the amplifier added 4.5 to 8 ns, because a 0.1 pF
Miller capacitor held the shaper loop's crossover at 38 to 68 MHz (`shloop`)
for a phase margin of 112 to 122 deg, so the loop gain in the signal band was
only about 5. The same capacitor also slowed with temperature, since the
pair's g_m in weak inversion falls as 1/T. A first cut at 4 x 4 um gave
255 MHz but only 52.7 deg at tt. The capacitor is now 5 x 5 um with an 8 kohm
nulling resistor, and the output stage carries 63 uA: crossover 160 to
320 MHz, margin 66.8 deg (ss_cold) to 83.5 deg. The amplifier adds 2.4 to
3.8 ns, and the spread of the peaking time over the corners and crossings
fell from 13 to 10.3 ns.

## 14. Shaper mirror in triode at ff_hot

The output device (40/0.35 um at 49 uA) needed only 0.22 V of V_SG, less than
the diode's 0.48 V, so the mirror's output device `M4`, whose V_DS is that
V_SG, sat 44 mV into triode at ff_hot and the amplifier's input offset was
16.5 mV. The mirror is now 12/0.5 um (24 squares) and the output device
54/0.5 um, so both sit near the same V_SG: `M4` has 183 mV of margin at
ff_hot, the offset is under 2.1 mV at every corner and crossing, and the
bench margin_shaper prints the least margin of the amplifier (108 mV, at
ff_hot_lv_high) and of the buffer (367 mV).

## 15. ENC of 1052 e at the hot crossing with passives low

At ss, 70 C, 1.62 V with passives low the noise bench printed 1052 e
(`signoff sim signoff/holvane.toml noise --corner ss_hot_lv_low`), and the
noise budget put 45 % of the output noise power in the PMOS cascode's
booster path. The booster drew its current from `n3`, and its noise reached
`pc` scaled by (gds_Mld + gm_Mbp)/gm_Mbp. The load `Mld` had 2 mV of
saturation margin there, so its gds was 217 uS against 22 uS for gm_Mbp, a
gain of about 11. The resistor replica that set the booster's level was the
root cause: its drop follows the passives corner the wrong way, by about
0.1 V. Three attempts failed on the way:
- `Mld` at 180/2 um alone: 1007 e, the load still in triode.
- `Mld` at 180/2 um with a longer replica resistor: 819 e, but `Mcp` fell out
  of saturation at the top of an 8 fC hit and INL at ss_cold rose from 0.21 %
  to 1.10 %.
- `Mbp` with its gate on `vbp` and its body at vdd: body effect raised its
  V_T, `Mld` had -12 to 13 mV of margin and ENC was 1050 e.

The booster `Mbp` (20/0.5 um) now takes its gate from the load's own gate
`vbp` and has its body on its source `n3`, in an n-well of its own. In weak
inversion its V_SG sits below the load's by a fixed step, so `Mld` keeps
V_SD = Vov + ~0.1 V at every process, temperature and passives corner, with
no resistor. The replica branch is gone, the load is 200/2 um (gds under
70 uS) and the booster mirror 0.5/2 um (gm/Id about 7). ENC at that corner
fell to 772 e on the schematic, and the booster path to about 5 % of the
noise power.

## 16. Speed bought with the loop's margin

Narrower cascodes (`Mcp` 60 um or `Mcn` 80 um) or a wider NMOS booster
(`Mbn` 80 um) made the preamplifier faster but took the loop's phase margin
at ss_cold with 2 pF to 73.6 to 74.9 deg, and booster_n_pm to 76.5 deg. The
cascode `Mcn` is 100 um (lvt, which also keeps `Mbnl` 135 mV in saturation at
ss_cold) and `Mbn` 60 um: 74.6 deg on the schematic.

## 17. A filter capacitor of a third of its value

`Mcf`, the load gate's filter capacitor, was drawn as a plain pfet_01v8 of
30/20 um for about 5 pF. At a V_SG of 0.79 V it was barely inverted and gave
1.5 pF. It is now a pfet_01v8_lvt of 20/20 um, inverted, about 2.6 pF.

## 18. Drawn input device shorted to its source

At L = 0.25 um Magic's generator puts the gate contacts of a multi-finger
device alternately above and below the diffusion, so half of the input
device's gate contacts landed under its source and drain straps and shorted
`n1` to vss: LVS found 12 nets against 13. The input device is now drawn with
one row of gate contacts (`min_allc 0`).

## 19. Wiring on the drawn core

The first drawing put 70 fF of wiring on `pc` against a 10 fF estimate, and
2.4 fF between `in` and `pre` inside the preamplifier. The second adds to C_f
in the main cell but not in the ten copies, which broke the pole-zero match
and cost about 13 % of the gain at tt with the first preamplifier drawn in
(`signoff sim signoff/holvane.toml pulse --corner tt`, 52.7 against
60.7 mV/fC on the schematic). In the present drawing `pc` lives on one short
track in the channel between the rows (31.4 fF), `in` on its own track under
the input device, and the coupling between `in` and `pre` is 0.04 fF.
Other slips on the way: the poly resistor's implant reaches 0.46 um beyond
the generated cell, so a guard ring at 0.4 um gave 377 poly.9 errors; metal-3
runs off the 5 nm grid rounded their via enclosures unevenly; a dummy gate on
vss kept the pair's dummies as devices in LVS; and vbp beside ib coupled
11.4 fF until an empty track was put between them.

## 20. Feedback mirror poles at the loop's own speed

The feedback cell's mirror diodes (`Mda`, `Mdb`, 32 um2 each, plus the
outputs' gates) put poles at about 0.8 g_f/C_f, so the loop
1/(sC_f + Y_f(s)) had complex poles in every range: `pre` undershot by
about 30 % of its step after each hit, and the recovery after 8 fC reached
2.88 % in range 3 at ff_hot on the extracted core (limit 2 %). The ten copies
do not cancel it exactly. In a weak-inversion mirror the pole is I/(n U_T C),
and C is set by the area that the main-to-copy match needs, so the fix is
current, not size: each diode now carries one extra tail current (`Mca`,
`Mcb`, sinks at vbt, 8 units), which raises its gm about threefold in every
range; the quarter of it that each mirror passes cancels at the output. The
pair and mirrors were resized at the same time (pair 2 x 2/2, diodes 4 x 4/1.5
and 4 x 2/2). `signoff sim signoff/holvane.toml recovery_range --schematic`:
worst 0.84 % (range 1, ff_hot_lv_high), `pre` undershoot at most about 11 %.

## 21. A standing current twice too large

The first cut of the fix above ran two tails through each diode (16 units).
Recovery was best (worst 0.50 %, `pre` undershoot 7 %), but the sinks' and
the mirrors' mismatch appears at the output as an offset current that grows
with the standing current: over 20 mismatch samples at tt
(`signoff sim signoff/holvane.toml recovery --schematic --samples 20`) `pre`
idled with a spread of sigma 30 mV against 10 mV for the old cell, and `out`
with sigma 40 mV, 103 mV in range 3 (`linearity_range3 --samples 8`). One
tail is the compromise kept: sigma 20 mV at `pre`, 33 mV at `out` in range 0,
recovery_mismatch worst 1.17 % (old cell 0.81 %).

## 22. Range switches with their sources at vbt

The range sources were switched by NMOS pass devices in their drains, whose
sources sat at vbt (about 0.75 V): at 1.62 V and -30 C their overdrive was
too small, and range 3 gave 3.26 times the tail instead of 4. The switches
now act on the sources' gates: a CMOS pass gate joins the gate to p0, a pfet
holds it at vdd when the strap is low, so an on source has exactly the
bank's V_GS. benches/tail.sp (rows tail_range1 to tail_range3): 1.99, 2.98
and 3.97 to 4.01 at every corner (schematic).

## 23. The vref_sh source in triode at low supply

`Mpsr` (5 uA into `Rsh` for vref_sh) had 3 mV of margin at ss_cold and was
70 mV into triode at ff, 70 C, 1.62 V, passives high: there vref_sh rose to
1.36 V with the resistor, and the bank's V_DSAT was 0.33 V (W/L = 2 at
4.4 uA). The PMOS bank is now four times wider at the same length (V_DSAT
0.19 V), and `Rsh` 218 um instead of 258.5 um puts vref_sh near 1.1 V
typical. With the bank alone the shaper amplifier's output device then had
-2 mV at that corner in range 3, since `sh` sits above vref_sh by the copies'
offset; the shorter `Rsh` gives it 79 mV.

## 24. The shaper amplifier's tail after vref_sh came down

With vref_sh 0.12 V lower, the shaper amplifier's tail (`Mt`, 4/1 at 20 uA)
had 48 mV of margin at ss, 70 C, 1.62 V, passives low. Its reference diode,
tail and output sink are now all twice as wide (W 4, 8 and 22 um), which
keeps every current and lowers V_DSAT: 59 mV worst over the margin row
(`signoff sim signoff/holvane.toml margin --schematic`).

## 25. Shaper amplifier phase margin with the new bias

The wider PMOS bank and the lower vref_sh raised the shaper amplifier's DC
gain from 47.7 to 53 dB at ss_cold and its loop crossover to 340 MHz; the
shaper_pm row fell from 74.9 to 64.6 deg (limit 60). The Miller capacitor is
5.6 x 5.6 um instead of 5 x 5: 69.9 deg at ss_cold
(`signoff sim signoff/holvane.toml shloop --schematic`). With the input pair
made lvt (for its tail at 0.94 V of vref_sh) it fell to 65.9 deg, and
63.8 deg at fs, -30 C, 1.62 V, passives high; the review (finding H4) showed
the nulling resistor too long, its zero below the crossover. `Rz` is 6 um
instead of 9 um: 91 deg at ss_cold.

## 26. A via pad too close to a MIM

The first drawing of the bias cell had one Magic DRC error, capm.11 (a MIM
keeps 1.34 um from unrelated metal 3): the via pads of the MIMs' top plates
sat on the lowest tracks of the channel above them, 0.9 um from `Csh`. That
channel's lowest track now stands 1.6 um above the MIM cells.

## 27. Bias resistors on another model once drawn

The bias schematic gave its four resistors as res_high_po with W = 0.35 um.
Magic extracts every 0.35 um high-po resistor as res_high_po_0p35, which
LVS matches, but which simulates higher, and each drawn segment adds its
contact heads: `Rsh` came to 226.5 kohm against 217.9 kohm, and vref_sh rose
by 38 to 44 mV over the corners (a DC deck of the bias cell alone, schematic
against extracted). The schematic now uses res_high_po_0p35, as the
preamplifier's `Rf` does, and `Rsh` is 210 um so that the drawn cell gives
the vref_sh the margins were set for.

## 28. INL at the fast-slow cold crossing

After the feedback and bias changes of this round, and C2 at 3.75 um to
centre the peaking time (24.25 to 30.95 ns over the corners), the INL at
fs, -30 C, 1.62 V, passives low is 2.06 % against 2 % (1.98 % with C2 at
3.95 um; 1.61 % in the first round). A probe of that linearity run gives
`pre` 21.6 mV/fC at 0.5 fC and 20.4 mV/fC at 8 fC, `sh` 82.2 and
76.4 mV/fC: most of the compression is in the preamplifier, whose PMOS
cascode nears triode at the top of an 8 fC step at that crossing (review
finding G4).

On the circuit as it then stood (1.97 %), a probe of the run on the drawn
core (V_DS - V_DSAT of every finger through the 8 fC step) gave the cause: pc rises about 195 mV at the top of
the step, and `Mcp`'s margin fell from 176 mV at rest to -52 mV, while
`Mld`'s fell only from 112 to 97 mV; `pre` compressed 5.0 % and `sh` 7.0 %
from 0.5 to 8 fC. More headroom for `Mcp` came from two sides. `Mbpl` is
W = 2.8 instead of 1.4: the booster's current doubles (~4 uA), `Mbp`'s V_SG
rises by ~40 mV, and n3 with it, taken from `Mld`'s margin (66 mV at
ss_cold, the least; 107 mV before). `Mcp` is nine 12.5/0.35 fingers
instead of 10/0.35, V_DSAT 146 mV instead of 166. At the top of the step
`Mcp` keeps +14 mV; `pre` compresses 3.1 %, `sh` 3.9 %, and the INL is
1.29 % (0.81 % with passives high, 1.68 % before). Tried first, on the
drawn core: `Mcp` at W = 135 with `Mbp` at W = 10 (n3 up 25 mV) gave
1.20 %, but the wider gate slowed the booster (crossover 45 to 30 MHz) and
the gain fell 3 to 6 %: tpeak 32.15 ns at ff_hot_lv_high, a miss. Probes of
the drawn deck with edited sizes: `Mcp` alone at W = 135, 180 or 360 gave
1.57, 1.30 and 0.85 % with the gain down 1, 2.5 and 8 %; `Mbp` alone at
W = 10, 7 or 5 gave 1.60, 1.50 and 1.38 %, tpeak 31.45 and 31.75 ns at
ff_hot_lv_high for the last two; `Mbpl` alone at W = 2.8 gave 1.45 % and
30.85 ns, the booster's margin 64 deg at ff_hot. The doubled gm_bp keeps
the booster fast with the wider `Mcp` gate, which in turn keeps its margin
(69.6 deg at ff_hot, 71.2 before). Bench by bench at the five corners
on the drawn core: tpeak 31.35 ns at ff_hot_lv_high (31.05 before), gain
56.2 to 65.4 mV/fC, pm 72.0 deg (ss_cold, 2 pF; 72.8), ENC 818 e (811),
margin 66.1 mV, now `Mld` at ss_cold (69.1, the feedback tail), recovery
0.42 %; core_pm 71.97 deg.

## 29. Range modes limited by the output baseline

The modes run after the redesign (doc/modes.md, schematic, commit 634d844)
gives each range its capacity (40 to 179 nA, growing with the range at
every corner), but the largest leakage with the rows met does not grow at
every corner: at ss_hot_lv_low it is 30, 40, 40 and 30 nA. INL misses
first, because the ten copies pass ten times the leakage through R2 and
`out` moves 1.9 to 2.6 mV per nA towards the bottom of its swing; the lower
vref_sh of failure 23 took 0.1 V from that swing at ss_hot_lv_low. A higher
output baseline was not open: the top of the swing at ff, 70 C, 1.62 V,
passives high leaves no room for it as the bias now is. Mended by a DC path
for the copies' share: the baseline holder `blh` (failure 30), a slow gm-C
loop that sinks that current from `vg` and holds `sh` at vref_sh. From 10 to
40 nA `out` now moves -0.02 mV/nA (-0.15 at ff_hot_lv_high in range 3;
capacity bench, schematic), kept as the row baseline_shift.

## 30. Baseline holder: a latched start-up, then noise from its sense input

The first holder was a five-transistor OTA (pair at `sh` and vref_sh, its
output at the pair's drain) integrating on 7.2 pF and driving a sink from
`vg`. In the start-up bench at ff, 70 C, 1.62 V, passives high, `sh` started
below vref_sh, the OTA raised `vc`, and the sink pulled `vg` under vref_sh
until the shaper amplifier's output went to the rail; with `sh` at 1.6 V the
pair's tail rose above `vc`, which the pair could then no longer pull down,
and the channel stayed there (gain 0.66 mV/fC at 100 us). A holder slow
enough for the pulses (crossover near 3 kHz) also slews `vc` at about
1 mV/us, far too slow to come up after power-up. The OTA now drives `vc`
from mirrors of the pair's currents, so a railed `sh` still pulls `vc`
down, and a floor charges `vc` within microseconds at power-up. The first
floor was a loop (a replica of the sink, a pull-up mirrored from the OTA,
a follower into `vc`); the review of the holder (doc/design_review.rst,
section 7) found that loop at 6 to 43 deg of margin, each hit pumping it,
and the follower overshooting, and the OTA pair without headroom at
vref_sh 1.30 V and -30 C. The floor is now open loop (a small follower from
a fixed two-diode bias), the OTA's PMOS are lvt, and its outputs are 1/8 of
the pair on 3.6 pF, for four times the slew (start-up row 56.58 mV/fC at
worst, ff_hot_lv_high, extracted core).

The pair's gate then loaded the shaper's output at the shaping frequencies:
ENC at ss, 70 C, 1.62 V, passives low rose from 817 to 842 e (schematic)
with every contributor of the preamplifier up by the same 3 %, and came back
(816 e) when the sense input was fed through 10 Mohm. The pair now senses
`sh` through 300 kohm and 1 pF (a pole at about 3e6 rad/s, far above the
holder's crossover): 815.6 e.

## 31. A split tail takes the mirror's offset through the degeneration

The first degenerated cell (split tails of 8 units, 0.88 Mohm between the
sources) gave the feedback cell 61.5 mV of margin at range 3, tt, where the
plain pair had 99.6 mV (margin bench, schematic). Its tail Mta had lost
38 mV of V_DS. The NMOS mirror was the cause: Mno's drain sits at the
cascode's source (0.15 V) and its diode Mnd at its own V_GS (0.58 V), which
cost 7 % of the mirror ratio. At zero output current the pair ran 100 nA
apart to make up for it. With a common tail that imbalance cost nothing,
but with split tails half of it flows through Rdeg and pulls one source
down. Mended by Mndc, a twin of the output cascode over the diode, so that
Mnd stands at Mno's V_DS (a wide-swing cascode mirror). The feedback cell's
margin at range 3 is now 64 to 86 mV over the five corners (schematic).

## 32. The pair's gate area and the loop margin

To keep the current density at twice the current, the pair was first made
W=4 L=2. The preamplifier's loop phase margin at ss_cold, 2 pF, fell from
73.9 to 70.3 deg (loop bench, schematic), because the eleven pair devices
on `pre` load the follower inside the loop. W=2 L=1 gave 76.4 deg, but the
shorter device's higher threshold took 22 mV from the tails (41.5 mV of
margin at ss_hot_lv_low, range 3). W=4 L=1 has W/L 4 at the old gate area:
74.0 deg and 73.6 mV.

## 33. Feedback cell redrawn for the split tails: the pair's strip and the input spine

With each side of the pair on its own source (sa, sb), the strip
D A B B A D could no longer be one diffusion: an A finger beside a B finger
shares a contact column, and A and B share no net. The pair is now three
like diffusions D A | B B | A D, each A and B finger with one side at its
diffusion's end. The first redrawing kept the port spines beyond the
cascodes' ring and C_f beyond them, 4419 um2; the spines now stand over
that ring with C_f beside the PMOS row, in line with the vbt strips (3643
um2). The `in` spine then ran 28 um along the NMOS mirror's gate strap (nb)
and coupled 1.5 fF between `in` and nb, where the old cell had none; with
the mirror first and the twin cascodes after it, the spine stands over Mndc
and Mnc (in to nb 0.95 fF, against 10 fF on `out` and 50 fF of C_f). The
planted fault pair_drain_on_da then no longer applied (its hunk named the
old strip) and was redone on the middle diffusion's drain column.

## 34. Noise of the mirrors at twice the pair's current

The review of the degenerated cell (doc/design_review.rst, section 8,
finding K1) put ENC at ss, 70 C, 1.62 V, passives low, range 3, at 948 e
(953 e in the project's run, schematic; 888 e before the change). The
split tails doubled the pair's current, so each PMOS mirror diode carried
the pair's 160 nA a side plus a whole tail of standing current, and the
mirrors' shot noise grew with it. With the degeneration, g_f is a third of
the undegenerated value at the same tail, so the pair's current alone
holds the diode poles near their old ratio to g_f/C_f. Without the
standing-current sinks the range-3 ENC was 864 e, but `pre` undershot 10.5 %
after 8 fC at ff_hot. With sinks of 4 units it undershot 1.8 %, but ENC in
range 3 was 910 e. The sinks are now 2 units each (a quarter of a tail):
817 e at range 0 and 888 e at range 3, and 4.6 % of undershoot (all three
variants on the schematic). On the drawn core the undershoot at ff_hot is
9.5 %, against 7.2 % for the plain pair's drawn core, and up to 11.7 % at
the crossings (doc/crossings.md); recovery stays at 0.5 % or less. A shorter Rdeg (660 um) raised g_f at
range 0 and rang 16 % without sinks, so Rdeg stays at 880 um.

## 35. Peaking time at the top of its window after both changes

With the degenerated feedback cell drawn and the wider PMOS cascode of
failure 28, the peaking time at ff, 70 C, 1.62 V, passives high was
31.95 ns against 32 ns (pulse bench, extracted core; 31.05 ns before). The
drawn copies put about 50 fF more on x, where their outputs meet (the
`in` spine of each crosses a taller row), which slows the differentiator
by about 0.6 ns, and the cascode's wider gate slows pc by about 0.3 ns.
The shaper's time constants are now 5 % shorter (R1 16.5 um, was 17.4;
R2 256 um, was 272): 31.05 ns there and 20.55 ns at ff, -30 C, 1.98 V,
passives low, the earliest crossing, with ENC at the worst corner 821 e
(810 e before the shift).

## 36. Range modes flattened by a fixed degeneration

The modes table on the final circuit (doc/modes.md, schematic) gives the
largest leakage with gain, INL and recovery met as 40, 50, 60, 60 nA at
ss_cold and 60, 80, 80, 80 nA at ff, 70 C, 1.62 V, passives high, in ranges
0 to 3; the plain pair's table had 30, 80, 120, 160 nA and 30, 60, 120,
160 nA. Range 0 gained (its tails are twice the old one), but the upper
ranges lost. Rdeg is fixed, so F grows with the tail and g_f only 1.3
times from range 0 to range 3; `pre` then stands I/g_f above vref_fb, about
0.19 V at 80 nA at ss_cold, range 3, and INL misses as the preamplifier's
headroom ends, long before the feedback saturates (the capacity bench
gives 160 to 330 nA at range 3). Fix: two branches in parallel with Rdeg,
its twin switched by rng0 and half of it switched by rng1, so that the
conductance between the sources follows the tail, 1, 2, 3, 4 times Rdeg's.
F then stays at 2.5 to 3.3 in every range and g_f grows 3.85 times from
range 0 to range 3 (fbcell, tt, schematic). With the branches alone the
largest leakage became 40, 80, 140, 200 nA at ss_cold and 60, 120, 200,
240 nA at ff, 70 C, 1.62 V, passives high (tools/modes.tcl, schematic,
commit a7df28e); the figures of the final circuit are in doc/modes.md.
The branches cost the reset loop its margin in range 3 (failure 37).

## 37. Reset loop margin lost in the upper ranges

The review of the switched branches (doc/design_review.rst, section 9,
finding M1) opened the loop through g_f alone, at the gate of the main
cell's pair, with C_f's loop closed. Its crossover is g_f/(2 pi C_f), which
the branches made four times higher in range 3, 4.3 MHz, where the
preamplifier's own closed loop (about 30 MHz at 5 pF, half that at 10 pF)
and the feedback cell's mirror poles lag. The margin fell from 67 deg in
range 0 to 55.3 deg in range 3 at ff_hot with 5 pF, and to 48.6 deg at
ss, 70 C, 1.62 V, passives low with 10 pF; `pre` undershot 11 to 12 % of
its step after 4 fC in range 3 (the review's runs, schematic). Three
changes, each run with the review's bench at that corner, range 3, 10 pF
(schematic):

1. Two 60 fF MIMs head to tail between the sources. They put a zero in g_f
   at 1/(R C), which follows the switched R and so stands at the same
   fraction of the crossover in every range: 57.8 deg with two 50 fF units.
   Larger capacitors move the crossover up faster than they add lead
   (about 0.1 pF was best; 0.6 pF gave 25.7 deg).
2. Standing-current sinks of 4 units (were 2): 60.2 deg with the 60 fF
   pair. Sinks of 6 units gave 62.2 deg at more ENC.
3. The da mirror (Mda, Moa) at L 1.25 and W 3.35 (were L 1.5 and W 4, the
   same W/L): the da node's pole was the largest lag left, 63.2 deg. A
   smaller NMOS mirror (W 1 L 1) gave 62.9 deg but quadruples its mismatch
   on the offset current at `in`, so it was not taken.

The project's resetloop bench (row reset_pm, at least 60 deg in every
range at 5 and 10 pF) gave 62.9 deg at that corner on the schematic, but
58.6 deg on the drawn core, where the cell's wiring adds to the mirror
nodes (60.8 deg at ff_hot; 66.2 deg at least with 5 pF). That case is
listed in signoff/pending with these three attempts. After the change
`pre` undershoots 0.38 % after 8 fC in range 3 at ff_hot (recovery_range,
schematic). ENC rose at ss, 70 C, 1.62 V, passives low: 825 e in range 0,
where the branches are off (817 e before, the sinks' share), and 909 e in
range 3 (888 e before), where the branches' lower resistance adds its
thermal noise too, so the stretch row enc_ranges is missed in range 3 on
the schematic. On the drawn core the rows give 822 e in range 0 and 899.5 e
in range 3, just inside the stretch row.

## 38. Gain above its window in range 3 at the fast, cold crossing

The review of the switched branches (doc/design_review.rst, section 9,
finding M2) saw the gain at 4 fC rise with the range. With the reset loop
mended (failure 37), the project's pulse bench gave 72.7 mV/fC in range 0
and 82.3 mV/fC in range 3 at ff, -30 C, 1.98 V, passives low, against
80 mV/fC (pulse_range, extracted core); at ff_hot 64.9 and 73.7 mV/fC, at
ss_cold 60.2 and 65.4 mV/fC. The charge through R1 over 300 ns was the same
in both ranges (within 0.5 %), but its peak was 13 % higher in range 3: a
larger g_f adds to the preamplifier's feedback admittance at the shaping
frequencies, where it is comparable with omega C_f in range 3, so the
preamplifier hands its charge on faster and the CR-RC shaper loses less of
it. Fix: R2 6 % shorter (241 um, was 256) and C2 6 % larger in area (3.865
um a side, was 3.75), the same integrator time constant at 6 % less gain.
With R2 at 246 um the fast, cold crossing gave 79.2 mV/fC in range 3 and
ff_hot_lv_high 53.9 mV/fC in range 0 (runs of the intermediate step); the
final figures are those of the rows gain and gain_ranges, now run at that
crossing as the project's sixth corner, ff_cold_hv_low: 68.6 mV/fC in
range 0 and 72.3, 75.3 and 77.7 mV/fC in ranges 1 to 3 (extracted core),
and 52.9 mV/fC at ff_hot_lv_high in range 0, the least. On the schematic
netlists that corner gives 77.1 and 86.1 mV/fC in ranges 0 and 3: their
estimated wire loads are lighter than the drawn core's, so the modes table,
which runs on the schematic, misses the gain there.

## 39. A model compiled wrongly by OpenVAF

The first Verilog-A model (model/holvane.va) wrote the capacitance at the
shaper's node x as one parameter, `I(x) <+ c_x * ddt(V(x))`. Compiled by
OpenVAF and run in ngspice, it gave a 4 fC peak of 181.6 mV at tt, where a
plain linear SPICE replica of the same equations with the same card gave
237.8 mV (a tanh and a bow that the replica leaves out account for 0.3 %).
Written as `ddt(c_x V(x))` or as one statement with the copies' current it
gave the same wrong figure; written as `(c_xw + ncopy * c_fx) * ddt(V(x))`,
with the copies' count in it, it gave 238.4 mV, as the replica does. The
cause inside the compiler was not found. Fix: the capacitance at x is the
wire plus ten times a copy's own load, in that form, and tests/model.test
now runs the compiled model against the replica on every `make test` and
fails beyond 1 % (it fails on the wrongly compiled file).

## 40. The model's peak error at ff_hot

The bench `model` fits the model at each corner from block runs and runs it
against the transistor channel on a 4 fC hit at 0 and 10 nA. Three fits of
the feedback cell's capacitances were tried; the model is lower than the
transistors at ff_hot in each, and grows lower still with leakage (the
transistors' peak rises 0.9 % from 0 to 10 nA there, the model's falls
0.2 %):
1. C_f and the copies' load on x from Im(y)/w at 10 MHz: 2.26 % at tt and
   4.27 % at ff_cold_hv_low (ff_hot was not run with this fit).
2. Both at 100 MHz, above the pair's lead capacitors and its mirrors' poles,
   which move Im(y)/w between 37 and 58 fF from 0.1 to 10 MHz: 4.96 % at
   ff_hot (3.96 % without leakage), 2.78 % at ff_cold_hv_low, 2.01 % at
   ss_hot_lv_low, 1.80 % at ff_hot_lv_high, 1.74 % at tt, 0.82 % at ss_cold.
3. C_f at 20 MHz and the capacitance at x from the whole shaper at 20 MHz:
   the model 8 to 12 % high at every corner (7.9 % at ff_hot, 11.5 % at
   tt): the R1 path through the amplifier's finite gain spoils Im(1/Z) at x
   there.
The second is kept. The cause at ff_hot is the part of the copies'
response that a static g_f and one capacitance leave out: the transistor
shaper passes 5 to 15 % more than the model's above 18 MHz there (an AC run
of the shaper alone against the model's equations). A transconductor with
its own lead and poles in the model is the next step. The row stays in
signoff/pending with these attempts; its figures are those of the run in
the README.

## 41. Preamplifier loop margin lost with 10 pF in the upper ranges

The loop bench ran in range 0 alone, and the row pm names only the
detector's capacitance. With the range straps (row pm_ranges, bench
loop_range) the margin at 10 pF was 55.23 deg in range 3 at ff_hot,
55.61 deg at ss, 70 C, 1.62 V, passives low, 61.88 deg at tt, and
61.19 deg in range 2 at ff_hot (extracted core); at 2 pF every range kept
71.58 deg. The feedback admittance g_f + s C_f in front of the detector
puts a pole at g_f/(2 pi C_in) and a zero at g_f/(2 pi C_f) in the
return ratio, with a lag near 90 deg between them, and about
atan(f_z/f_c) of it is left at the crossover f_c. The switched
degeneration (failure 36) made f_z 3.4 to 4.8 MHz in range 3 (g_f 1.08 to
1.49 uS), against a 10 pF crossover of 9.6 to 16.6 MHz, and the lead
capacitors across the degeneration (failure 37) raise g_f further near
f_c. The resetloop bench breaks the loop at the pair's gate with C_f's
loop closed, another return ratio, so no row measured this margin above
range 0.

Fix: each PMOS mirror of the feedback cell 8:1 (eight diode
fingers against one, were four), which halves g_f and f_z in every range;
the larger diodes' poles also filter the lead capacitors' rise. On the
schematic, ff_hot, range 3, 10 pF went from 54.80 to 74.25 deg, and the
drawn core's rows gave pm_ranges 71.61 deg at least and 75.48 deg at 10 pF
(ff_hot, range 3), with reset_pm at least 66.67 deg (58.64 before). The
crossings run then found INL 3.05 % at fs, -30 C, 1.62 V, passives high,
and 1.99 % with passives low (0.75 and 0.77 % before): with half the g_f,
10 nA holds `pre`, and pc with it, twice as far above vref_fb (72 mV
there), and at the top of an 8 fC hit pc came within 0.11 V of n3. The
PMOS cascode lost gain and the preamplifier handed its charge on late
(`pre` reached the same step, `sh` 12 % short, on the schematic).

Attempts at that INL, on the drawn core unless named: Rfb in the bias cell
at 60 um (was 75), which puts vref_fb, `pre` and pc 38 mV lower at tt, gave
1.39 and 1.26 % with the feedback tails' least margin 59.7 mV (85.8 mV
before); 65 um gave 1.87 and 1.47 % with 68.4 mV. The whole sign-off run
of the 60 um step (commit 2a52872, stopped after the model bench) then
gave the model's error as 4.06 % at ss_hot_lv_low, past its 3 % limit
there, and 10.5 % at ff_hot: the fitted open-loop gain of the
preamplifier at ff_hot was 1.15e4 (1.43e4 with the 4:1 cell and Rfb at
75 um), and the model's single-pole preamplifier lost 4.9 % of its peak
where the transistors lost 1.5 %. Rfb went back to 75 um. A wider PMOS cascode (W 150 or
175, schematic) gave 2.79 and 2.63 %. A larger C_f with more capacitance
at pc halves f_z at the same g_f and halves pc's swing; tried on the
schematic (C_f 100 fF, 0.17 to 0.3 pF at pc, R1 halved), it gave
INL 0.04 % there but put the peaking time 1.2 to 1.7 ns later, an
estimated 32.1 to 32.6 ns on the drawn core at ff_hot_lv_high, and was
not taken. The INL at the
two fs crossings stays listed in signoff/pending.

The feedback's saturation current halves with g_f (38 to 42 nA at +-1 V
in range 0), and so does the leakage that `pre` carries within its
headroom (doc/modes.md). The figures of the final circuit are those of
the README; the model's error at ff_hot grew from 4.96 to 6.14 %
(failure 40).

## 42. Preamplifier loop margin at slow, cold transistors and the high supply

No corner of the project and no crossing ran ss at -30 C with 1.98 V. There,
passives high, the loop bench on the drawn core gave 68.37 deg at
64.73 MHz with 2 pF (71.50 deg at 57.67 MHz at ss_cold, 1.62 V), against
at least 70. The input branch stands where it does at 1.62 V (n1 0.49 V,
pc 0.87 V) and the extra supply stands across the PMOS cascode: n3 - pc
rose from 0.44 to 0.78 V (schematic). Mcp's drain junction and its
gate-drain charge at pc fell (capbd 31.6 to 28.2 fF, cdg -30.3 to
-23.7 fF) and its gds from 277 to 212 uS, which also cuts the share of n3's
capacitance that pc sees through the cascode. The preamplifier's
gain-bandwidth rose 17 % with gm unchanged (6.55 and 6.61 mS), and the
loop crossed over nearer the follower's pole: the follower lagged 9.3 deg
at 73 MHz, the cascodes about 14 (schematic).

The corner is now the project's seventh, ss_cold_hv_high, and every row
runs there. Fix: the follower's sink ten 2/1 fingers (were seven), ~67 uA
(~47 uA before), and the follower nine 10/0.6 fingers (were six), so that
its current density, V_GS and the PMOS cascode's headroom stay (pc 2 mV
lower at the corner). Its gm rose to 1.3 to 1.8 mS (hot to cold), its lag at 73 MHz fell
to 6.7 deg, and its wider gate adds capacitance at pc, so the crossover
fell 5 %. Drawn core: 72.40 deg at 61.73 MHz with 2 pF and 83.80 deg with
10 pF at the corner, 75.13 deg at ss_cold; core_pm 75.04 deg (71.42 before).
The peaking time at ff_hot_lv_high, 10 nA, went from 30.55 to 31.05 ns
(limit 32) and the power at typical from 1.113 to 1.148 mW (limit 1.2).
The layout needed Mcp 0.15 um to the right: with the wider follower two pc
straps of the two cascodes stood 0.13 um apart in channel m (a metal-1
spacing error); layout/core.tcl's strap check now stops on that too.

Other steps tried on the drawn core, each with its figure: a 20 to 40 fF
capacitor from pc to vss gave 70.20 to 71.81 deg but put the peaking time
at ff_hot_lv_high at 31.15 to 31.45 ns and lowered the gain there by 0.5
to 0.8 mV/fC; the follower at ~67 uA with seven or eight fingers gave
71.43 and 72.01 deg, with 30.75 and 30.95 ns, but its higher current
density lifted pc and took the INL at fs, -30 C, 1.62 V, passives high,
from 3.05 to 3.11 % (eight fingers); nine fingers give 2.89 %. The model's
error at ff_hot is 6.11 % with the nine-finger follower (6.14 % before).
