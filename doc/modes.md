# Range modes

The range pins scale every feedback tail, the main cell's and the ten
copies', by 1, 2, 3 and 4. The table was written by `make modes`
(tools/modes.tcl) from `signoff sim` runs of signoff/holvane.toml at each of
the corners listed in it, on the schematic of every cell. The largest leakage is the last of the steps
10, 20, 30, 40, 50, 60, 80, 100, 120, 140 nA at which the gain at 4 fC
(45 to 80 mV/fC), the INL over 0.5 to 8 fC (at most 2 %) and the recovery
after 8 fC (at most 2 %) all hold, with every smaller step holding too; the
sweep stops at the first step above the capacity. The
largest average input current is the DC input current that moves `pre`
150 mV from its idle level, 97 % of the feedback's limit (benches/capacity.sp);
leakage and the mean current of the hits share it. The baseline shift is that
of `out` for the first 10 nA of input current.

| corner | range | largest leakage (nA) | largest average input current (nA) | baseline shift (mV/nA) | first miss |
|---|---|---|---|---|---|
| tt | 0 | 40 | 43.5 | -2.22 | at 50 nA: gain_mv_fc, inl_pct |
| tt | 1 | 80 | 85.6 | -2.22 | at 100 nA: gain_mv_fc, inl_pct |
| tt | 2 | 120 | 127.1 | -2.22 | at 140 nA: gain_mv_fc, inl_pct |
| tt | 3 | 100 | 168.1 | -2.22 | at 120 nA: inl_pct |
| ss_cold | 0 | 30 | 46.1 | -2.38 | at 40 nA: inl_pct |
| ss_cold | 1 | 80 | 91.0 | -2.38 | at 100 nA: gain_mv_fc, inl_pct |
| ss_cold | 2 | 100 | 135.3 | -2.38 | at 120 nA: inl_pct |
| ss_cold | 3 | 120 | 179.1 | -2.38 | at 140 nA: inl_pct |
| ff_hot | 0 | 40 | 42.1 | -2.01 | at 50 nA: inl_pct, recovery_pct |
| ff_hot | 1 | 80 | 82.8 | -2.01 | at 100 nA: inl_pct, recovery_pct |
| ff_hot | 2 | 80 | 122.6 | -2.01 | at 100 nA: inl_pct |
| ff_hot | 3 | 80 | 161.9 | -2.01 | at 100 nA: inl_pct |
| ff_hot_lv_high | 0 | 30 | 41.0 | -2.58 | at 40 nA: inl_pct |
| ff_hot_lv_high | 1 | 60 | 80.5 | -2.58 | at 80 nA: inl_pct |
| ff_hot_lv_high | 2 | 120 | 119.5 | -2.58 | all steps met |
| ff_hot_lv_high | 3 | 140 | 157.9 | -2.57 | all steps met |
| ss_hot_lv_low | 0 | 30 | 40.4 | -1.86 | at 40 nA: inl_pct |
| ss_hot_lv_low | 1 | 40 | 79.6 | -1.86 | at 50 nA: inl_pct |
| ss_hot_lv_low | 2 | 40 | 118.1 | -1.85 | at 50 nA: inl_pct |
| ss_hot_lv_low | 3 | 30 | 156.1 | -1.85 | at 40 nA: inl_pct |
