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
     - one figure: crossover 30-60 MHz at 2 pF, follower pole 4x above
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
     - vref_sh = 10 uA x 120 kohm from vss, filtered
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
       replica V_GS plus 0.25 V (A2)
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
