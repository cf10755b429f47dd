# Range modes

The range pins scale every feedback tail, the main cell's and the ten
copies', by 1, 2, 3 and 4. The table was written by `make modes`
(tools/modes.tcl) from `signoff sim` runs of signoff/holvane.toml at each of
the corners listed in it, on the schematic of every cell. The largest leakage is the last of the steps
10, 20, 30, 40, 50, 60, 80, 100, 120, 140, 160, 180 nA at which the gain at 4 fC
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
| tt | 0 | 40 | 43.3 | -0.25 | -0.031 | at 50 nA: gain_mv_fc, inl_pct |
| tt | 1 | 80 | 85.6 | -0.38 | -0.031 | at 100 nA: gain_mv_fc, inl_pct |
| tt | 2 | 120 | 127.1 | -0.54 | -0.032 | at 140 nA: gain_mv_fc, inl_pct |
| tt | 3 | 160 | 168.1 | -0.69 | -0.033 | at 180 nA: inl_pct |
| ss_cold | 0 | 30 | 46.0 | -0.22 | -0.030 | at 40 nA: inl_pct |
| ss_cold | 1 | 80 | 90.8 | -0.39 | -0.030 | at 100 nA: gain_mv_fc, inl_pct |
| ss_cold | 2 | 120 | 135.2 | -0.59 | -0.031 | at 140 nA: inl_pct |
| ss_cold | 3 | 160 | 179.1 | -0.79 | -0.032 | at 180 nA: inl_pct |
| ff_hot | 0 | 40 | 42.1 | -0.28 | -0.032 | at 50 nA: inl_pct, recovery_pct |
| ff_hot | 1 | 80 | 82.7 | -0.37 | -0.033 | at 100 nA: inl_pct, recovery_pct |
| ff_hot | 2 | 120 | 122.6 | -0.48 | -0.034 | at 140 nA: inl_pct, recovery_pct |
| ff_hot | 3 | 160 | 161.9 | -0.59 | -0.035 | at 180 nA: inl_pct, recovery_pct |
| ff_hot_lv_high | 0 | 30 | 40.8 | -0.40 | -0.035 | at 40 nA: inl_pct |
| ff_hot_lv_high | 1 | 60 | 80.5 | -0.74 | -0.037 | at 80 nA: inl_pct |
| ff_hot_lv_high | 2 | 120 | 119.5 | -1.10 | -0.040 | all steps met |
| ff_hot_lv_high | 3 | 160 | 157.9 | -1.46 | -0.044 | all steps met |
| ss_hot_lv_low | 0 | 30 | 40.3 | -0.17 | -0.031 | at 40 nA: inl_pct |
| ss_hot_lv_low | 1 | 60 | 79.6 | -0.22 | -0.032 | at 80 nA: inl_pct |
| ss_hot_lv_low | 2 | 100 | 118.1 | -0.29 | -0.032 | at 120 nA: inl_pct |
| ss_hot_lv_low | 3 | 140 | 156.1 | -0.36 | -0.033 | at 160 nA: inl_pct |
