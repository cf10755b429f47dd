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
       21; change C1 below)
     - row recovery_ranges (ranges 1 to 3, every corner);
       ``pre_undershoot_pct`` printed by the recovery benches;
       recovery_range at range 3 in ``make crossings``
   * - X3
     - the range switches are weak at ss_cold: range 3 gives 3.26 times
       the tail instead of 4
     - serious
     - the straps switch the range sources' gates (a CMOS pass gate to p0,
       a pull-up to vdd), so an on source has the bank's full V_GS
       (failure 22; change C2 below)
     - rows tail_range1 to tail_range3 (benches/tail.sp) at every corner;
       the tail bench in ``make crossings``
   * - X4
     - the feedback saturates at a quarter of its tail, and the baseline
       moves about 2.2 mV per nA in every range
     - serious
     - measured per range and corner by ``make modes`` (doc/modes.md):
       the largest leakage with gain, INL and recovery met, the feedback's
       capacity and the baseline shift. With the tails scaling 1:2:3:4 at
       every corner (X3) the largest leakage grows with the range at every
       corner. The baseline moves the same 2.2 mV per nA in every range,
       since ten copies pass the leakage through R2; it reaches no limit
       before the feedback's capacity does (the first miss of every range
       is INL or gain past the capacity), so no DC path for the copies'
       share was added: it would add a device and its noise at ``x`` for no
       range gained
     - ``make modes``; rows gain, inl, recovery at 10 nA, recovery_ranges
   * - X5
     - devices at the edge: the shaper mirror ``M4`` in triode at ff_hot,
       ``Mbnl`` 35 mV, ``Mpsr`` and the feedback tails short of margin
     - serious
     - the shaper mirror and output device share one V_SG (failure 14);
       ``Mcn`` lvt lifts ``Mbnl`` to 135 mV; the PMOS bias bank is four
       times wider and vref_sh about 0.12 V lower, for ``Mpsr`` and the
       shaper's output device (failure 23); the shaper amplifier's tail,
       reference and sink are twice as wide (failure 24); the feedback
       tails are 8 units of 1/3 um at low density (change C1)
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
     - held in part: the linearity bench gives 1.79 % at fs, -30 C, 1.62 V,
       passives high, 10 nA (1.61 % with passives low), under 2 % but with
       little margin. Both skewed crossings are in the crossings run
     - ``make crossings`` (fs_cold_lv_high, fs_cold_lv_low)
