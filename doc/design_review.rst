Holvane design review
=====================

The plan was reviewed before any design work by reviewers with no part in
it, who read the specification and the plan and worked cases by hand. A
second review of the plan found four more cases, and the changes made while
the first circuit was built (section 3) were reviewed in the same way. No
limit was eased. The tables below give each finding, its severity, the fix or
the reason for none, and the row, bench figure or test that covers it. Rows
are those of ``signoff/holvane.toml`` and its locked limits.

1. First review
---------------

The findings of the first review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - C_d loads the preamplifier through R1: +12 ns of peaking, 29-41 ns
       at tt and 42-50 mV/fC at ss_cold
     - serious
     - a native follower inside the loop makes ``pre`` low-impedance; it
       drives C_f, the feedback pair, the ten copies and C_d
     - rows gain and tpeak at every corner; row pm
   * - R2
     - the two speed figures of the preamplifier contradicted each other
     - serious
     - one figure: the loop bench prints the crossover, 25 to 51 MHz at
       2 pF, with the follower's pole 4x above
     - row pm at 2 and 10 pF; the loop bench prints crossover_mhz
   * - R3
     - the peaking sum left out the pulse, the buffer and the amplifier:
       32.3 ns at ss_cold
     - serious
     - tau_d = tau_i set in simulation with every part in place
     - row tpeak at every corner; the crossings run (pending)
   * - R4
     - in-band loop gain of the shaper amplifier only 3 to 4
     - serious
     - GBW raised; the residue is carried in gain and peaking
     - rows gain, tpeak, shaper_pm
   * - R5
     - start-up from 0 V missed a hit at 10 us
     - serious
     - hit at 100 us in the locked row, at 0 and 10 nA
     - row startup at every corner
   * - R6
     - a substrate lvt buffer loses headroom at ss_cold
     - serious
     - native nfet_03v3_nvt follower, L = 0.6 um
     - rows inl and gain at ss_cold
   * - R7
     - vref_sh tied to vdd - 0.55 V clipped at two crossings
     - serious
     - vref_sh = 5 uA x 240 kohm from vss, filtered
     - row inl at every corner; the crossings run (pending)
   * - R8
     - CI time had no budget
     - serious
     - <= 45 CPU-min for holvane.toml; t0 = 0.5 us after a converged .op
     - ``.ci/run`` prints each configuration's time
   * - R9
     - a fixed resistor barely lets the range pins move g_f
     - minor
     - g_f = I_tail/(8 n U_T), proportional to the tail (see A1)
     - tau_f at each range: pending (range modes not yet measured)
   * - R10
     - the copies' DC current and offsets were left out of the headroom
     - minor
     - in the headroom budget; mirror currents are tens of nA
     - rows gain_mismatch, recovery_mismatch, inl at 10 nA
   * - R11
     - the zin bench measured the amplifier in parallel with the detector
     - minor
     - the detector's admittance is taken out in the bench
     - stretch row zin
   * - R12
     - the recovery residue lacked (1 - tau/tau_f)^-2
     - minor
     - corrected budget
     - row recovery
   * - R13
     - the ENC list lacked the ten copies
     - minor
     - in the parallel noise line
     - row enc
   * - R14
     - the buffer's slew had no margin at ff_hot
     - minor
     - 130 uA sink, 65 mV/ns into 2 pF
     - rows inl and gain at ff_hot; fault ``buffer_sink_decimal``

2. Second review of the plan
----------------------------

The four cases of the second review were each run on the channel as built.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix or finding
     - Covered by
   * - C1
     - at range 3 the copies' offsets grow with the tail and an 8 fC hit
       could clip at ``sh``
     - serious
     - the copies' offsets are currents of tens of nA (A1); a linearity run
       at range 3 with mismatch was added
     - row inl_range3_mismatch (8 samples, 10 nA)
   * - C2
     - a fixed vref_fb leaves the feedback pair no V_DS at ff_hot
     - serious
     - the pair's drains no longer carry the output (A1), and vref_fb is a
       replica V_GS plus about 0.2 V (A2)
     - rows gain, inl, recovery at ff_hot
   * - C3
     - the booster loops had no stability check
     - serious
     - held: the PMOS booster showed 47 deg at ff_hot; 0.2 pF at ``g4``
     - rows booster_n_pm and booster_p_pm, at least 60 deg at every corner
   * - C4
     - ngspice holds a diode's EG at 0.1 eV or more, so 10 nA at 27 C is
       about 4 nA at -30 C
     - serious
     - the bench diode carries temp=27
     - row leakage: 9.5 to 10.5 nA drawn at every corner

3. Changes made while building, and their review
------------------------------------------------

Five changes to the plan were made while the first circuit was built. They
were reviewed in the same way as the plan, by a reviewer with no part in
them, who read the specification, the plan, the schematics and the results
of one sign-off run, and worked the cases by hand.

.. list-table::
   :header-rows: 1
   :widths: 6 74 20

   * - No.
     - Change and reason
     - Covered by
   * - A1
     - The feedback transconductor is a weak-inversion pair whose drain
       currents are divided 4:1 by mirrors, so g_f = I_tail/(8 n U_T). A
       triode MOS in weak inversion is linear only for V_DS well under U_T
       and saturates at its forward current, which would cap the output at
       a few per cent of the tail; a poly resistor does not scale with the
       tail (R9). The output sink is cascoded at ``vbt`` so that the main
       cell (output near 0.6 V) and the copies (near 1.25 V) give the same
       current.
     - rows recovery, recovery_mismatch, inl
   * - A2
     - vref_fb is the V_GS of an lvt replica plus about 0.2 V, so the
       pair's tail node keeps its V_DS at every corner (C2).
     - rows gain, inl at ff_hot and ss_cold
   * - A3
     - The PMOS cascode's booster is a common-gate device against a
       replica gate that holds ``n3`` about 0.35 V below vdd; a common-source
       booster would have cost a full V_SG of headroom at ss_cold.
     - rows booster_p_pm, gain at ss_cold
   * - A4
     - PMOS devices in the bias mirrors and the shaper amplifier are lvt:
       the plain pfet_01v8 needs 1.2 to 1.35 V of V_SG at ss, -30 C.
     - every row at ss_cold
   * - A5
     - A start-up assist (``Mstart``) charges ``in`` while ``pre`` is high
       and ``in`` low. The feedback's output is only I_tail/4, which alone
       would take about 100 us to charge the input (R5). In operation its
       V_GS is under 0.1 V at a V_SB of 0.6 V; it is in the noise bench.
     - rows startup, enc

The review of these changes reported the following findings.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - 2 um2 output mirrors in the feedback cell gave about 20 % sigma on
       each ratio; recovery_mismatch printed 2.72 % in one of 20 samples
     - serious
     - mirrors of 8 um2 a finger, plain pfet_01v8 (A_VT ~6 mV um) and lvt
       NMOS; poles kept near 5 MHz
     - row recovery_mismatch
   * - F2
     - the stacked reference diodes put the ``iref`` pin 0.08 V above vdd
       at ss_cold, and the cascodes in triode
     - serious
     - one diode on the pin (~0.8 V), wide-swing cascodes biased by their
       own branch
     - rows at ss_cold; pin voltage in the operating point of each run
   * - F3
     - power in mismatch samples reached 1.217 mW against 1.2 mW
     - minor
     - follower sink ~50 to ~45 uA, vref_sh branch 10 to 5 uA, buffer
       and amplifier sinks back to their planned ~130 and ~50 uA
     - row power at tt; the samples of gain_mismatch print power_mw
   * - F4
     - no wire load at ``x``, where ten copies meet
     - minor
     - 40 fF estimate in shaper.spice; tau retuned
     - row tpeak at ss_cold
   * - F5
     - the step limit of startup and linearity was the print step, so each
       run took 70 to 80 s of CPU
     - minor
     - an explicit maximum step of 20 ns and 1 ns; the hits' breakpoints
       still bound the step
     - CI time printed by ``.ci/run``
   * - F6
     - a second 8 fC hit within ~130 ns, or a sustained rate above ~3 MHz,
       takes ``pc`` out of regulation, which a model with exact copies
       would not show
     - minor
     - the model must clip ``pre`` at the ceiling of the block run; the
       rate limit goes into the datasheet
     - pending: model, datasheet

4. Review of the channel at the crossings
-----------------------------------------

A review of the first channel read its netlists and waveforms and ran it
outside CI at the crossings that the specification's ranges allow. It found
the corners not closed. Its six cases, what was done, and what covers each
now are listed in the following table. The two worst crossings are corners of
the project's own configuration: ff_hot_lv_high (ff, 70 C, 1.62 V, passives
high) and ss_hot_lv_low (ss, 70 C, 1.62 V, passives low), so every row runs
there too.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - peaking time 34.95 ns at ff_hot_lv_high; 5 ns of the spread from
       temperature at fixed passives
     - serious
     - the shaper amplifier added 4.5 to 8 ns: its loop crossed over at 38
       to 68 MHz. A smaller Miller capacitor with a nulling resistor takes
       it to 160 to 320 MHz (failure 13); the preamplifier is faster
       (failure 16)
     - row tpeak at five corners; ``make crossings``
   * - X2
     - recovery fails in ranges 2 and 3 (2.41 % at tt and 4.57 % at ff_hot
       in range 3); ``pre`` rings after every hit
     - serious
     - each mirror diode of the feedback cell carries one more tail
       current from a sink at vbt, which raises its pole about threefold in
       every range; the quarters that reach the output cancel (failures 20,
       21; change D1 in section 6)
     - row recovery_ranges (ranges 1 to 3, every corner);
       ``pre_undershoot_pct`` printed by the recovery benches;
       recovery_range at range 3 in ``make crossings``
   * - X3
     - the range switches are weak at ss_cold: range 3 gives 3.26 times
       the tail instead of 4
     - serious
     - the straps switch the range sources' gates (a CMOS pass gate to p0,
       a pull-up to vdd), so an on source has the bank's full V_GS
       (failure 22; change D2 in section 6)
     - rows tail_range1 to tail_range3 (benches/tail.sp) at every corner;
       the tail bench in ``make crossings``
   * - X4
     - the feedback saturates at a quarter of its tail, and the baseline
       moves about 2.2 mV per nA in every range
     - serious
     - open. Measured per range and corner by ``make modes``
       (doc/modes.md, schematic, commit 634d844): with the tails scaling
       1:2:3:4 at every corner (X3) the capacity grows with the range
       everywhere (40 to 179 nA), but the largest leakage with gain, INL
       and recovery met does not: 30, 40, 40 and 30 nA at ss_hot_lv_low,
       40, 80, 80, 80 nA at ff_hot, and 100 nA in range 3 against 120 nA in
       range 2 at tt. INL is the first miss: the ten copies pass the
       leakage through R2, so `out` moves 1.9 to 2.6 mV per nA towards the
       bottom of its swing, which is lowest at ss_hot_lv_low. A DC path for
       the copies' share of the leakage, or a higher output baseline, was
       the design change to make (failure 29). Mended by the baseline
       holder, change E1 in section 7
     - ``make modes`` (doc/modes.md); row baseline_shift
   * - X5
     - devices at the edge: the shaper mirror ``M4`` in triode at ff_hot,
       ``Mbnl`` 35 mV, ``Mpsr`` and the feedback tails short of margin
     - serious
     - the shaper mirror and output device share one V_SG (failure 14);
       ``Mcn`` lvt lifts ``Mbnl`` to 135 mV; the PMOS bias bank is four
       times wider and vref_sh about 0.12 V lower, for ``Mpsr`` and the
       shaper's output device (failure 23); the shaper amplifier's tail,
       reference and sink are twice as wide (failure 24); the feedback
       tails are 8 units of 1/3 um at low density (change D1)
     - bench margin (tools/margin.tcl, devices by their nets, so it reads
       the extracted core too); row margin at every corner, range and
       leakage; margin at range 3 in ``make crossings``
   * - X6
     - ENC 1052 e at ss_hot_lv_low, 45 % of the noise power from the PMOS
       booster path
     - serious
     - the booster takes its gate from the load's own gate and its body from
       its source, so the load keeps its margin at every corner and the
       booster's noise no longer reaches ``pc`` amplified (failure 15)
     - row enc at five corners, on the extracted core; ``make noise-budget``

5. Changes of this round, and their review
------------------------------------------

The changes to the plan made for the cases of section 4 were reviewed by a
reviewer with no part in them, who read only the specification and a
description of the changes with the changed cells' netlists, and worked
cases with the kit's models in ngspice. The changes are listed first.

.. list-table::
   :header-rows: 1
   :widths: 6 74 20

   * - No.
     - Change and reason
     - Covered by
   * - B1
     - The PMOS cascode's booster ``Mbp`` takes its gate from the load's
       own gate ``vbp`` and its body from its source ``n3``; the replica
       branch is removed. The load keeps V_SD = Vov + ~0.1 V at every
       corner, so its gds no longer amplifies the booster's noise (X6).
     - rows enc, booster_p_pm, margin_preamp
   * - B2
     - The shaper amplifier's Miller capacitor is 5 x 5 um in series with an
       8 kohm nulling resistor, and its mirror and output device share one
       V_SG (X1, X5).
     - rows tpeak, shaper_pm, margin_shaper_amp

The review of B1 and B2 reported the following findings.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - No.
     - Failing case
     - Severity
     - Fix or finding
     - Covered by
   * - G1
     - the shaper loop's margin at ss_cold is 39.5 to 48 deg, crossover 450
       to 530 MHz, on a bench with R1 = 30 kohm and a 4.7 um C2
     - serious as reported
     - not reproduced on the real network: with the real R1 (about
       18 kohm), C2, buffer and wire loads the shaper loop bench gives
       66.8 deg at ss_cold (crossover 323 MHz) and at least 70.6 deg at the
       crossings; the larger R1 of the case raises the feedback factor
     - row shaper_pm at five corners; ``make crossings``
   * - G2
     - the load filter ``Mcf`` (20/20 um, source and drain tied) has a
       distributed channel resistance whose thermal noise .noise does not
       see: about 300 e in quadrature at ss_hot_lv_low by an RC ladder
     - minor
     - ``Mcf`` is 20 fingers of 20/1 um, the same area with about 400 times
       less channel resistance
     - row enc (the ladder case itself was not kept as a bench)
   * - G3
     - the netlists carry no junction areas
     - minor as reported
     - not a fault of the circuit: the description given to the reviewer
       left the area expressions out of its listing; the simulated netlists
       carry the kit symbols' areas
     - every row
   * - G4
     - at fs, -30 C, 1.62 V the PMOS cascode leaves saturation at the top of
       an 8 fC hit and gain compresses by about 5 %
     - minor
     - mended; held at first: the linearity bench gave 1.79 % at fs, -30 C, 1.62 V,
       passives high, 10 nA (1.61 % with passives low) in the first round;
       after the changes of section 6 it gives 1.69 % with passives high
       and 2.06 % with passives low, a miss: `pre` itself compresses by
       5.5 % between 0.5 and 8 fC there (a probe of the linearity run).
       Mended (failure 28): twice the booster current (Mbpl W = 2.8)
       raises n3 by ~40 mV and Mcp is W = 112.5; Mcp keeps +14 mV at the
       top of the step, and the bench gives 1.29 % with passives low,
       0.81 % with passives high
     - ``signoff sim signoff/crossings/crossings.toml linearity``
       (fs_cold_lv_high, fs_cold_lv_low)

6. Feedback and bias redone, and their review
---------------------------------------------

The cases X2, X3 and X5 of section 4 changed the plan of the feedback cell
and the bias network. A reviewer with no part in the changes read only the
specification and a description of them (the changed plan, with the three
changed cells' netlists) and worked cases with the kit's models in ngspice,
on stand-ins of its own for the blocks the description did not give. The
changes are listed first.

.. list-table::
   :header-rows: 1
   :widths: 6 74 20

   * - No.
     - Change and reason
     - Covered by
   * - D1
     - Each mirror diode of the feedback cell carries one more tail current
       from a sink at vbt (``Mca``, ``Mcb``, 8 units); the quarter of it
       that each mirror passes cancels at the output. The diode poles move
       to about 3 g_f/C_f in every range (X2; failures 20, 21). Pair
       2 x 2/2 lvt, tail 8 units of 1/3 um, diodes 4 x 4/1.5 and 4 x 2/2.
     - rows recovery_ranges, recovery, recovery_mismatch, margin
   * - D2
     - The range straps switch the gates of the range sources (CMOS pass
       gate to p0, pull-up to vdd), not their drains (X3; failure 22).
     - rows tail_range1 to tail_range3
   * - D3
     - The PMOS bias bank is four times wider at the same length, and
       vref_sh is about 0.12 V lower (``Rsh`` 210 um of 0.35 um high-po),
       for ``Mpsr`` and the shaper's output device (X5; failures 23, 27).
     - row margin
   * - D4
     - The shaper amplifier's reference, tail and sink are twice as wide,
       for the tail's margin at the lower vref_sh (failure 24), and its
       Miller capacitor is 5.6 x 5.6 um (failure 25).
     - rows margin, shaper_pm
   * - D5
     - The bias cell is drawn, with the preamplifier and the feedback cell,
       in layout/core.tcl; its wire loads to the eleven feedback cells move
       to the level above.
     - signoff/core.toml (drc, lvs, pex, core_pm)

The review of D1 to D3 reported the following findings. Its figures are
from its own stand-in benches; the project's runs that answer them are
named in the last column, on the extracted core where not said otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - No.
     - Failing case
     - Severity
     - Fix or finding
     - Covered by
   * - H1
     - the sinks triple the main cell's offset current (sigma 10.7 nA
       against 3.7 nA at tt, range 0, 110 cells), and through the ten
       copies the shaper baseline spreads by sigma 162 mV in range 3 (61 mV
       for the old cell), on a stand-in with H2 = 400 kohm and an ideal
       amplifier
     - high as reported
     - held in part. The offset grows (failure 21: `pre` idles with sigma
       20 mV against 10 mV for the old cell, 20 samples at tt, schematic),
       but on the real channel the output baseline does not spread as
       reported: range 3 at tt, 20 samples, `out` idles at 0.880 to
       1.075 V, sigma 41 mV (``signoff sim signoff/holvane.toml
       linearity_range3 --corner tt --samples 20``), against 38 mV for the
       old cell (8 samples, schematic); range 0 gives 33 mV against 28 mV
       (recovery, 20 samples, schematic). The sinks were halved from two
       tails to one for this (failure 21); dropping them for smaller
       mirrors, the reviewer's fix, was not tried
     - rows inl_range3_mismatch, gain_mismatch, recovery_mismatch
       (mismatch at tt only)
   * - H2
     - the sinks double the cell's parallel noise: 263 e against 134 e per
       cell at range 0, 604 e against 304 e at range 3 (stand-in CR-RC,
       22 ns)
     - medium
     - held: on the channel, 5 pF and 10 nA at ss_hot_lv_low, ENC is
       806 e in range 0 (the specification's row), 823, 853 and 893 e in
       ranges 1 to 3 (``signoff sim signoff/holvane.toml noise_range
       --corner ss_hot_lv_low``). Range 0 meets its row; the other ranges
       are printed by a stretch row, since a larger tail also buys
       leakage capacity
     - row enc; stretch row enc_ranges
   * - H3
     - recovery with mismatch in range 0 still exceeds 2 % in 2 of 30
       stand-in channels (worst 2.46 %), from the main cell's offset
     - medium
     - not reproduced on the real channel: 20 samples at tt give at most
       1.17 % with the schematic and 1.63 % with the extracted core and the
       final shaper (the CI run of commit 3642199)
     - row recovery_mismatch
   * - H4
     - the shaper amplifier's loop margin is 40 deg at ss, -30 C, 1.62 V,
       passives high, on a stand-in network (H1 = 44 kohm, 50 fF load)
     - medium as reported
     - held in part: on the real network the shaper loop bench gave
       65.9 deg at ss_cold and 63.8 deg at fs, -30 C, 1.62 V, passives
       high, not 40 deg, but the nulling resistor was indeed too long: with
       ``Rz`` 6 um instead of 9 um it gives 91 deg at ss_cold (schematic,
       ``signoff sim signoff/holvane.toml shloop``); the amplifier's input
       pair is lvt as well (H7)
     - row shaper_pm; shloop in ``make crossings``
   * - H5
     - the pair is not degenerated, while the specification describes the
       feedback transconductor as a degenerated differential pair
     - low to medium
     - open: the cell's pair is a plain weak-inversion pair, as the cell
       before it was. A series diode in each source would scale with the
       tail but needs about one V_GS more under vref_fb than the
       preamplifier's output level gives; a triode device between two split
       tails keeps the headroom but needs a gate bias that follows the tail
       in every range, which was not designed in this round. Listed in
       signoff/pending as feedback_degeneration
     - pending
   * - H6
     - the range-0 tail spreads from 149 to 182 nA over the corners and
       crossings, not 160 to 170 nA: the range sources (L = 4 um) and the
       bank's diode (L = 2 um) differ in length
     - low
     - held: the longer length gives the range units their match. The
       tail bench prints the tail at every corner and crossing, and the
       ratios stay within 1 % of 2, 3 and 4
     - rows tail_range1 to tail_range3; tail in ``make crossings``
   * - H7
     - vref_sh falls to 0.935 V at ss, -30 C, 1.62 V, passives low, where
       the shaper amplifier's tail keeps 52 mV
     - low
     - held: the crossings run found 43.6 mV on that tail at range 3.
       The amplifier's input pair is now lvt, which gives the tail 135 mV
       there (``signoff sim signoff/crossings/crossings.toml margin
       --corner ss_cold_lv_low``, schematic amplifier)
     - margin at range 3 in ``make crossings`` (doc/crossings.md)

The reviewer found no fault in the range switching and start-up (supply
ramp and strap edges at ss, -30 C and ff, 70 C: every range reaches its
tail and vbt settles within 1.4 us), in the damping of range 3 at ff, 70 C
(`pre` undershoot 7 % against 35 % for the old cell), in the copies' output
devices with ``x`` from 1.0 to 1.35 V at 1.62 V, or in ``Mpsr`` at ff,
70 C, 1.62 V, passives high. It did not work the preamplifier, the buffer,
layout parasitics, mismatch in ranges 1 and 2 or at 1.98 V, or more than 30
channels a case.

7. The baseline holder, and its review
--------------------------------------

Case X4 of section 4 (failure 29) changed the plan of the shaper: a DC path
for the copies' share of the leakage. A reviewer with no part in the change
read only the specification and a description of it (the changed plan,
with the netlists of the holder, the shaper, the shaper amplifier and the
buffer) and worked cases with the kit's models in ngspice, on stand-ins of
its own for the preamplifier, the copies and the bias network.

.. list-table::
   :header-rows: 1
   :widths: 6 74 20

   * - No.
     - Change and reason
     - Covered by
   * - E1
     - A baseline holder ``blh`` (xschem/blh.sch) across the shaper's
       integrator: an OTA senses ``sh`` through 300 kohm and 1 pF against
       vref_sh, integrates on ``vc`` and drives a degenerated sink from
       ``vg``, which takes the copies' ten-fold share of the input current
       before it reaches R2. Without it ``out`` moved -1.9 to -2.6 mV per nA
       and the range modes ended where the baseline met the bottom of the
       swing (X4, failures 29, 30). A higher baseline was not open: the
       top of the swing at ff, 70 C, 1.62 V, passives high has no room.
     - rows baseline_shift, blh_pm, margin, startup, recovery,
       recovery_ranges, enc; ``make modes``

The review of E1 reported the following findings. Its figures are from its
own stand-in benches; the project's runs that answer them are named in the
last column. The fixes were made after the review and were not reviewed
again.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - No.
     - Failing case
     - Severity
     - Fix or finding
     - Covered by
   * - J1
     - the floor was a loop (a replica of the sink, a pull-up and a
       follower from ``k`` into ``vc``) with 6 to 43 deg of phase margin
       whenever the copy current is under about 50 nA (6 deg at ss, -30 C,
       1.62 V, -0.3 uA); a 4 nA step rang at about 140 kHz
     - medium
     - mended: the floor is open loop. A follower ``Mch`` (1/110 of its
       diode) from a fixed two-diode bias charges ``vc`` at power-up and is
       off above the floor; there is no floor loop left
     - row blh_pm (the holder's one loop), row startup
   * - J2
     - each 8 fC hit pumped the floor while the sink rested on it: the
       pull-up mirrored the OTA's vref-side diode, so a hit raised the
       floor; the baseline stood +9 mV (2.2 % of the peak) 1 us after the
       hit at ss, -30 C, copy current 0
     - medium
     - mended: the floor's bias is a fixed current on the 10 uA line
       (``Mbf``, ``Mpf``, ``Mpfo``), apart from the OTA
     - rows recovery, startup (one hit at 0 nA)
   * - J3
     - start-up: the floor follower overshot (``sh`` +56 to +97 mV, 120 us
       to settle within 13 mV at ff, 70 C, 1.62 V), and in range 3 at 1.8
       to 2.4 uA of copy current the OTA slewed at about 14 nA into
       7.3 pF, 124 to 310 mV off at 100 us
     - medium
     - mended in part: the open-loop follower cannot charge ``vc`` above
       the floor, which sits under every operating point; the OTA's
       outputs are 1/8 (was 1/16) of the pair on 3.6 pF (was 7.2 pF), four
       times the slew. At ss, -30 C, range 0, 10 nA ``out`` is 4 mV short
       of its DC level at 100 us and within 1 mV at 150 us; at range 3,
       150 nA, 34 mV short at 100 us and settled at 150 us (probe runs of
       the start-up bench, schematic). The start-up row holds the gain at
       100 us; the holder's settling is stated, not gated
     - row startup
   * - J4
     - the OTA pair had no headroom with vref_sh at 1.30 V: V_DS - V_DSAT
       +8 mV at ff, 70 C, passives high, -55 to -64 mV at -30 C; the DC
       loop gain fell to 15.6 dB and the baseline error to -21 to -37 mV
     - medium
     - mended: the OTA's five PMOS are lvt (the reviewer's fix)
     - row margin (the holder's devices are in benches/margin.tab)
   * - J5
     - the floor was 42 to 63 nA, not about 20 nA (the W 4 L 2 : W 1 L 8
       mirror gives 6.3:1 at tt, not 16:1), so ``sh`` sat 10 to 16 mV
       above vref_sh at zero copy current
     - low
     - mended with J1: the floor is where the sink carries half the
       floor diodes' current (about 5 to 12 nA); the baseline bench's
       floor_mv_na gives the first 10 nA
     - row baseline_shift (baseline bench)
   * - J6
     - the holder keeps the mean of ``sh``, not its baseline: 8 fC hits at
       1 MHz raise the baseline by 17.7 to 19.2 mV (4.0 to 4.7 % of the
       peak) with a time constant of about 40 us
     - low
     - held: it is what a holder of the mean does, and a hit rate near
       1 MHz is far above a strip's. The model must carry the holder's
       loop for the pile-up record to match the transistors
     - pile-up record with the model (not built yet; pending as model)

The reviewer found no fault in the holder's headroom and hold range (84
operating points over process, passives, supply, temperature and vref_sh,
copy currents from -0.54 to 3.0 uA: at least 140 mV of margin on the tail,
sink, outputs and diodes, and at most 5.8 mV of error apart from J4), in the
active holder's loop (88 to 91 deg, 2.2 to 10.5 kHz), in the shaper
amplifier's loop with the holder (127 to 129 deg against 126 to 129), in
single 8 fC and 0.5 fC hits (peak within 0.3 % of an ideal sink's, the
250 ns recovery +0.07 to +0.34 %), or in noise (19 to 24 e added at 0.1 uA,
up to 43 e at 2.4 uA, in quadrature, on its stand-in). It did not run
mismatch, the real preamplifier, copies and bias, the copies' output
compliance, extracted parasitics or the whole channel's ENC.

8. The degenerated feedback transconductor, and its review
----------------------------------------------------------

The feedback cell's pair was a plain weak-inversion pair, where the
specification describes a degenerated one (finding H5 of section 6). The
change below reaches the main cell and its ten copies alike. A reviewer with
no part in it read only the specification and a description of it (the
changed plan, with the netlists of every cell and the kit's model headers)
and worked cases with the kit's models in ngspice, on corners of its own
besides the project's. The changes are listed first.

.. list-table::
   :header-rows: 1
   :widths: 6 74 20

   * - No.
     - Change and reason
     - Covered by
   * - G1
     - Split tails: Ma's source ``sa`` and Mb's source ``sb`` each on a
       tail of 8 units (the old whole tail), and ``Rdeg``, 880 um of the
       0.35 um high-po resistor (about 0.88 Mohm), between them. At balance
       it carries no current, so the sources sit where a plain pair's
       common source would. F = 1 + n g_m R/2 is 2.7 to 4.0 at range 0 and
       7.3 to 11.7 at range 3 over the five corners (extracted); the
       poly resistor was chosen against three other elements, below.
     - row degeneration (fbcell bench, every range); rows margin, enc,
       recovery, recovery_ranges
   * - G2
     - The pair is lvt W=4 L=1, two fingers a side: W/L 4 holds V_GS, and
       so the tails' margin, at twice the current, at the old gate area on
       ``pre`` (failure 32).
     - rows pm, core_pm, margin
   * - G3
     - ``Mndc``, a twin of the output cascode over the NMOS mirror's diode,
       gives ``Mnd`` the V_DS of ``Mno``; the 7 % ratio error it removes
       ran the pair 100 nA apart, which the split tails turned into a
       38 mV loss of a tail's V_DS (failure 31).
     - row margin
   * - G4
     - The standing-current sinks ``Mca``, ``Mcb`` are 2 units (were 8),
       after finding K1 (failure 34).
     - rows enc, enc_ranges, recovery, recovery_mismatch; recovery's
       ``pre_undershoot_pct``

The element between the split tails was chosen as follows, for a pair in
weak inversion at 20 to 80 nA per unit of tail.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Element
     - Headroom, linearity, noise, matching, area
   * - poly resistor (chosen)
     - No headroom at rest. Linear, so the linear range of ``pre - vref``
       widens from 43 to 51 mV to 187 to 253 mV at range 0 (extracted) and
       g_f is set in part by R. The degeneration grows with the tail, so
       g_f grows only 1.3 times from range 0 to range 3 where the tail and
       the saturation current grow 4 times. Its thermal noise, and the
       tails' noise, which split tails no longer cancel, come to about 4 %
       of the cell's output noise (K1). Its matching is the poly's, 0.1 %.
       It is the largest part of the cell (32 segments of 27.5 um).
   * - two MOS in series between the sources, gated by the two inputs
       (Krummenacher and Joehl, "A 4-MHz CMOS continuous-time filter with
       on-chip automatic tuning")
     - No headroom, small. In weak inversion it gives
       i = (r/(1+r)) I_tail tanh(v_d/(2 n U_T)), r the devices' W/L ratio:
       an attenuated tanh, so the linear range is not wider and g_f spreads
       with n U_T as before. Its linearisation is a strong-inversion one.
   * - a triode MOS gated from a replica
     - With a fixed gate in weak inversion its conductance falls as the
       sources rise, so the positive side saturates at r/(1+r) of the tail,
       on the side a hit drives. In strong inversion its gate needs a
       replica loop in the bias cell that follows the tail in every range:
       a new loop, with its own start-up and stability, not built.
   * - a series diode in each source
     - One V_GS more under vref_fb than the preamplifier's output level
       leaves for the tails (the pending reason of section 6, H5).

At range 0 the degeneration narrows the spread of g_f a little; at range 3,
where R sets g_f, the resistor's own corners (+-14 %, passives high or low
with the corner) widen it. At a fixed passive corner the spread from process
and temperature alone is smaller than the plain pair's. The figures over the
five corners, at the same tail, are given in the following table (fbcell bench, `signoff sim signoff/holvane.toml fbcell`,
each cell as drawn and extracted, capacitance only).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - 
     - plain pair (before)
     - degenerated pair (after)
   * - g_f at range 0
     - 0.448 to 0.581 uS, 1.30 times
     - 0.278 to 0.349 uS, 1.26 times
   * - g_f at range 3
     - 1.590 to 2.054 uS, 1.29 times
     - 0.366 to 0.503 uS, 1.37 times
   * - linear range, range 0
     - 43 to 51 mV
     - 188 to 253 mV
   * - saturation current, range 0
     - 38 to 40 nA
     - 77 to 81 nA

The review of G1 to G3 reported the following findings. Its figures are
from its own runs on the schematic netlists; the project's runs that answer
them are named in the last column. G4 was made after the review and was not
reviewed again.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - No.
     - Failing case
     - Severity
     - Fix or finding
     - Covered by
   * - K1
     - ENC at range 3, ss, 70 C, 1.62 V, passives low, 10 nA: 948 e
       (project run 953 e, 888 e before the change) against 900 e. The
       PMOS mirror diodes carried the pair's doubled current plus a whole
       tail of standing current, and the mirrors' shot noise grew with it
     - serious
     - mended by G4: 888 e at range 3 and 817 e at range 0 (schematic);
       without any sinks 864 e, but ``pre`` undershot 10.5 % after 8 fC at
       ff_hot (failure 34)
     - rows enc, enc_ranges (stretch)
   * - K2
     - the plan's degeneration factor at range 3 was 3.8 where the
       operating point gives 1 + g_m R/2 = 7.8: the fbcell bench took the
       sources' move at the gate's weight, and a source weighs n times
       the gate in weak inversion
     - minor
     - mended: the bench measures n from a common-mode step of both
       gates and prints F = v_d/(v_d - n dv_s). Checked against the g_f of
       the same cell with Rdeg at 0.5 um: 3.22 against the bench's 3.27 at
       range 0, 8.52 against 9.23 at range 3 (tt, schematic)
     - row degeneration
   * - K3
     - mismatch of the mirrors sets the DC current of each cell; the ten
       copies put about 315 nA sigma into x at range 3, and where the sum
       is negative the baseline holder, which only sinks, turns off:
       at ff, 70 C, 1.62 V, passives high, range 3, 40 seeds, ``sh`` rose
       up to 186 mV, the shaper amplifier's output device lost its margin
       in 7, the peaking time reached 30.75 ns and INL 1.34 %; no row
       broken
     - minor
     - held: G4 cuts each diode's current from 320 to 200 nA at range 0,
       and the mirrors' offset currents with it; a holder that also
       sources, or a standing current into x, is not built. On the final
       cell, drawn, at that corner, range 3, 10 nA, 20 samples
       (pulse_range bench): ``out`` rests at 1.107 to 1.220 V, gain 53.9 to
       55.6 mV/fC, peaking time 30.65 to 31.65 ns. The rows' mismatch
       samples run at tt only; INL under mismatch at that corner was not
       rerun
     - rows gain_mismatch, recovery_mismatch, inl_range3_mismatch

The reviewer found no fault in the headroom (least V_DS - V_DSAT 74 mV, on
``Mta`` at ss_hot_lv_low, range 3, over eleven corners and crossings, with
``in`` at 0.59 to 0.71 V), the range edges (F at least 2.22 at range 0,
residue at 250 ns -0.17 to -0.44 % without mismatch, the copies' g_f within
0.6 % of the main cell's), start-up (``in`` and ``pre`` settled within 5 mV by
17 to 20 us of a 10 us ramp, no latch), and stability (g_f's -3 dB point at
7.1 MHz at range 0, 11 deg of lag at 1.4 MHz, no ringing). It ran no
extracted netlist and no full-imbalance sweep.

The range modes run on the final circuit (``make modes``, schematic) found
what the review's case 2 did not reach, since it took leakage only up to
10 nA plus the offsets: the largest leakage with the rows met no longer grows
with the range at every corner (ss_cold 40, 50, 60, 60 nA; ff, 70 C, 1.62 V,
passives high 60, 80, 80, 80 nA), because the fixed Rdeg holds g_f nearly
constant over the ranges and ``pre`` stands I/g_f above vref_fb (failure 36).
It is listed in signoff/pending as range_modes; the crossings run
(doc/crossings.md) found no miss.

9. The degeneration switched with the range, and its review
-----------------------------------------------------------

With Rdeg fixed, g_f grew only 1.3 times from range 0 to range 3, and the
largest leakage with the rows met stopped growing with the range (failure
36). The change below gives every feedback cell, the main one and its ten
copies alike, a degeneration that the range pins scale with the tail. A
reviewer with no part in it read only the specification and a description
of it (the changed plan, with the netlists of every cell) and worked cases
with the kit's models in ngspice, on corners of its own besides the
project's. The changes are listed first.

.. list-table::
   :header-rows: 1
   :widths: 6 74 20

   * - No.
     - Change and reason
     - Covered by
   * - L1
     - Two branches in parallel with ``Rdeg`` between the sources: its
       twin (two 440 um halves) switched by rng0 and half of it (two
       220 um halves) switched by rng1, each through an NMOS switch
       (W=1 L=0.5) amid its branch, where both ends stand at the sources'
       common level. The conductance between the sources is 1, 2, 3 and 4
       times Rdeg's as the tail is, so F and the linear range are those of
       range 0 in every range and g_f follows the tail. The feedback cell
       and the shaper gain the ports rng0 and rng1.
     - rows degeneration (every range), tail_range1 to tail_range3;
       ``make modes``
   * - L2
     - Two 60 fF MIMs head to tail between the sources (finding M1): a
       zero in g_f at 1/(R C), at the same fraction of the reset crossover
       in every range, since R is switched with the tail
     - row reset_pm (new)
   * - L3
     - Standing-current sinks of 4 units (were 2, change G4 of section 8),
       after finding M1
     - rows reset_pm, enc, enc_ranges (stretch)
   * - L4
     - The da mirror ``Mda``, ``Moa`` at L 1.25, W 3.35 (were L 1.5, W 4,
       the same W/L), after finding M1: the da node's pole was the largest
       lag left in the reset loop
     - rows reset_pm, gain_mismatch, recovery_mismatch, margin
   * - L5
     - The shaper's R2 6 % shorter (241 um, was 256) and C2 6 % larger in
       area (3.865 um a side, was 3.75), the same integrator time constant
       at 6 % less gain, after finding M2; the fast, cold, high-supply
       crossing with passives low is a sixth corner of the project's
       configuration
     - rows gain, gain_ranges (new), tpeak
   * - L6
     - Feedback PMOS mirrors 8:1 (were 4:1): at 10 pF the preamplifier
       loop's margin fell to 55.2 deg (range 3, ff_hot) as g_f/(2 pi C_f)
       neared its crossover; half the g_f gives 75.5 deg
     - rows pm_ranges (new), pm, reset_pm
   * - L7
     - Preamplifier follower at ~67 uA in nine fingers (was ~47 uA in six):
       at ss, -30 C, 1.98 V, passives high the loop crossed over 12 % higher
       and kept 68.4 deg; now 72.4 deg
     - corner ss_cold_hv_high (new); rows pm, pm_ranges

The review of L1 reported the following findings. Its figures are from its
own runs on the schematic netlists; the project's runs that answer them
are named in the last column. L2 to L7 were made after the review and were
not reviewed again.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - No.
     - Failing case
     - Severity
     - Fix or finding
     - Covered by
   * - M1
     - the reset loop, opened at the main cell's pair gate with C_f's loop
       closed, crosses over at g_f/(2 pi C_f), four times higher in range 3
       (4.3 MHz): margin 67.0 deg in range 0 and 55.3 deg in range 3 at
       ff_hot, 5 pF; 48.6 deg at ss, 70 C, 1.62 V, passives low, 10 pF;
       ``pre`` undershot 11 to 12 % after 4 fC in range 3, and ``out``
       swung 5.6 % of its peak against the signal at 100 ns after 8 fC.
       No row saw it: recovery stayed at 0.1 %
     - serious
     - mended by L2 to L4 and L6 (failures 37 and 41). On the drawn
       core the row gives 66.7 deg at least (ss, 70 C, 1.62 V, passives
       low, 10 pF, range 3). ``pre`` undershoots 1.06 % at
       most after 8 fC in range 3 at the crossings
     - row reset_pm (resetloop bench, every range, 5 and 10 pF);
       recovery's ``pre_undershoot_pct`` (range 3 at the crossings)
   * - M2
     - the gain at 4 fC rose with the range, by 5 to 7 %: at ff, -30 C,
       1.98 V, passives low, 85.8 mV/fC in range 3 (80.4 in range 0)
       against 80 mV/fC
     - minor
     - mended by L5 (failure 38). The review's bench runs about 14 %
       above the project's (70.7 mV/fC at tt, range 0, against 61.8), but
       the rise is real: a larger g_f speeds the preamplifier's charge
       transfer, and after L2 to L4 the project's pulse bench gave 72.7 and
       82.3 mV/fC in ranges 0 and 3 at that crossing (extracted core).
       After L5 the rows give 68.6 mV/fC in range 0 and 72.3, 75.3,
       77.7 mV/fC in ranges 1 to 3 there (extracted core). The schematic
       netlists, with lighter estimated wire loads than the drawn core,
       give 77.1 and 86.1 mV/fC in ranges 0 and 3, so the schematic modes
       table misses the gain there (section 4 of the README)
     - rows gain, gain_ranges at the corner ff_cold_hv_low
   * - M3
     - the model header given to the review could not run the netlists:
       it lacked the kit's resistor and capacitor corner files
     - minor
     - no design fault: the header handed to the review was cut short
       (the first 17 lines of a ``signoff sim`` deck); the review used the
       kit's own sections instead
     - none needed

The reviewer found no fault in the headroom (least V_DS - V_DSAT 78 mV on
the tails at ss, 70 C, 1.62 V, passives low, range 3, over nine corners;
the sources' common level 0.15 to 0.22 V in range 3, which leaves the
switches at least 0.62 V of overdrive at 1.62 V), the switches (on
resistance 2.4 to 4.0 kohm, at most 1.05 % of a branch; off current under
1 fA in range 0), the range (the largest leakage, in steps of 20 nA times
the range plus one, grew with the range at ss_cold, ff, 70 C, 1.62 V,
passives high, and ss, 70 C, 1.62 V, passives low), the main-to-copy match
(the copies' g_f 0.969 to 0.980 of the main cell's, alike in ranges 0 and
3), ENC in range 3 (873 e at ss, 70 C, 1.62 V, passives low), power
(1.160 mW in range 0 and 1.194 mW in range 3 at tt) and start-up (settled
by 20 us in ranges 0 and 3). It ran no mismatch, no extracted netlist, no
sf or fs corner for the leakage or the reset loop, and found no figure for
the specification's 70 deg row from its own opening of the whole feedback
port.

10. Findings of the schematic redraw, not checked yet
------------------------------------------------------

The leaf schematics were redrawn with wires by three helpers, each told to
keep every netlist unchanged (checked by sorted netlist comparison for all
six cells, before and after) and to list, not fix, anything odd. No change
to the architecture was made, so no review was run. The helpers' finds are
listed as they gave them; none has been checked against a simulation yet,
and the netlists are unchanged, so they concern comments only.

* bias: the resistor comments disagree with the value that the kit symbol
  shows by its own formula: Rsh (L 210) ~215 kohm against 232 k, Rfb (L 75)
  70 kohm against 83 k, Rffb and Rfsh (L 215) 200 kohm against 238 k.
* preamp: Rf (L 540) ~490 kohm against 596 k; blh: Rf (L 330) ~300 kohm
  against 364.5 k, Rs (L 165) ~150 kohm against 182.6 k. The comments may
  come from the model's simulated resistance at a corner.
* shaper_amp: the Rz note says ~5.7 kohm, the symbol 6518 ohm (W 0.35, L 6);
  Rz uses res_high_po where drawn cells use res_high_po_0p35 (shaper_amp is
  not drawn). The Mref note says "the tail and sink doubled alike", but only
  Mt is twice Mref (W 8 against 4); the sink M7 is W 22, 5.5 times Mref.
* feedback: the Ma note writes F = 1 + g_m R_deg/2, the Rdeg note
  F = 1 + n g_m R/2 (the factor n differs); the Msw2 note gives its branch
  as 0.44 Mohm, where the symbol's formula gives about 0.49 Mohm for
  2 x 220 um.
* bias: its title has a double space (kept as it was).
