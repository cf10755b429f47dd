# Range modes

Since commit 2c09a0d the circuit has changed only in its drawings: the xschem sheets were redrawn with wires at commit 70abaa2, and their netlists are identical to the old ones (sorted comparison of all six cells); spice/ and layout/ are unchanged. These figures were not rerun; CI's run of 70abaa2 gave the same worst figure in every row of signoff/holvane.toml.

The range pins scale every feedback tail, the main cell's and the ten
copies', by 1, 2, 3 and 4. The table was written by `make modes`
(tools/modes.tcl) on the circuit of commit 2c09a0d from `signoff sim` runs of signoff/holvane.toml at each of
the corners listed in it, on the schematic of every cell. The largest leakage is the last of the steps
10, 20, 30, 40, 50, 60, 80, 100, 120, 140, 160, 180, 200, 240 nA at which the gain at 4 fC
(45 to 80 mV/fC), the INL over 0.5 to 8 fC (at most 2 %) and the recovery
after 8 fC (at most 2 %) all hold, with every smaller step holding too; the
sweep stops at the first step above the capacity. The
largest average input current is the DC input current that moves `pre`
150 mV from its idle level, 97 % of the feedback's limit (benches/capacity.sp);
leakage and the mean current of the hits share it. The baseline shift is that
of `out` per nA of input current, over the first 10 nA, where the baseline
holder rests on its floor, and from 10 to 40 nA, where it holds `sh` at
vref_sh (without the holder, -1.9 to -2.6 mV/nA throughout).

| corner | range | largest leakage (nA) | largest average input current (nA) | baseline shift, 0 to 10 nA (mV/nA) | baseline shift, 10 to 40 nA (mV/nA) | first miss |
|---|---|---|---|---|---|---|
| tt | 0 | 60 | 84.0 | -0.23 | -0.031 | at 80 nA: inl_pct |
| tt | 1 | 160 | 168.0 | -0.37 | -0.032 | at 180 nA: gain_mv_fc, inl_pct |
| tt | 2 | 240 | 252.0 | -0.51 | -0.033 | all steps met |
| tt | 3 | 240 | 334.0 | -0.66 | -0.034 | all steps met |
| ss_cold | 0 | 50 | 86.0 | -0.21 | -0.030 | at 60 nA: inl_pct |
| ss_cold | 1 | 100 | 172.0 | -0.38 | -0.030 | at 120 nA: inl_pct |
| ss_cold | 2 | 160 | 256.0 | -0.58 | -0.031 | at 180 nA: inl_pct |
| ss_cold | 3 | 200 | 340.0 | -0.78 | -0.033 | at 240 nA: inl_pct |
| ff_hot | 0 | 80 | 86.0 | -0.26 | -0.032 | at 100 nA: inl_pct, recovery_pct |
| ff_hot | 1 | 160 | 168.0 | -0.35 | -0.033 | at 180 nA: inl_pct, recovery_pct |
| ff_hot | 2 | 240 | 250.0 | -0.46 | -0.034 | all steps met |
| ff_hot | 3 | 240 | 332.0 | -0.56 | -0.035 | all steps met |
| ff_hot_lv_high | 0 | 60 | 112.0 | -0.38 | -0.035 | at 80 nA: gain_mv_fc, inl_pct |
| ff_hot_lv_high | 1 | 120 | 224.0 | -0.71 | -0.038 | at 140 nA: inl_pct |
| ff_hot_lv_high | 2 | 200 | 338.0 | -1.06 | -0.041 | at 240 nA: gain_mv_fc, inl_pct, recovery_pct |
| ff_hot_lv_high | 3 | 240 | 328.0 | -1.41 | -0.046 | all steps met |
| ss_hot_lv_low | 0 | 60 | 82.0 | -0.16 | -0.031 | at 80 nA: inl_pct |
| ss_hot_lv_low | 1 | 120 | 160.0 | -0.21 | -0.032 | at 140 nA: inl_pct |
| ss_hot_lv_low | 2 | 180 | 240.0 | -0.27 | -0.032 | at 200 nA: inl_pct |
| ss_hot_lv_low | 3 | 240 | 318.0 | -0.34 | -0.033 | all steps met |
| ff_cold_hv_low | 0 | 80 | 90.0 | -0.21 | -0.026 | at 100 nA: gain_mv_fc, inl_pct, recovery_pct |
| ff_cold_hv_low | 1 | 0 | 176.0 | -0.28 | -0.027 | at 10 nA: gain_mv_fc |
| ff_cold_hv_low | 2 | 0 | 264.0 | -0.36 | -0.027 | at 10 nA: gain_mv_fc |
| ff_cold_hv_low | 3 | 0 | 352.0 | -0.45 | -0.028 | at 10 nA: gain_mv_fc |
