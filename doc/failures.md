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
ratio is now four 1 um fingers against one, and the NMOS output is cascoded
with its gate at `vbt`. Recovery fell to 0.1 to 0.4 %.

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
gain printed 0 at ss_cold. PMOS devices in the mirrors and the amplifier are
now lvt, the booster is a common-gate device against a replica that holds
`n3` at vdd - 0.3 V, and vref_fb follows the pair's V_GS (second review,
case 2), so `pc` stays below 1.0 V at ss_cold.

## 5. Load noise of the lvt load source (ENC 1545 e)

Moving the load source to lvt at W/L = 240 put it in moderate inversion with
gm close to the input device's, and the common-gate booster drew its 5 uA
from `n3` through a short mirror whose noise went straight into `pc` (26 % of
the noise power). The load is now W/L = 60 (gm ~2 mS), the booster runs at
2 uA with 4 um long mirror devices, and ENC is 610 to 780 e.

## 6. PMOS booster phase margin 47 degrees

The second review's case 3 held: the booster loop crossed over at 53 MHz with
its mirror's pole near 66 MHz, and the booster loop bench printed 47 deg at
ff_hot. A 0.2 pF capacitor at `g4` moved the crossover to ~10 MHz and the
margin to 81 deg or more.

## 7. Loop gain of the wrong sign in the Tian bench

The first loop bench took the current return ratio with the sign of the
voltage one. On the channel it gave a loop gain that rose above 1 again near
1 GHz and a margin of 267 deg. A two-resistor loop with a known T = 50 showed
the error (the formula gave -0.5). The current ratio is the returned current
over the forward current, without a minus sign.
