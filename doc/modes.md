# Range modes

The range pins scale every feedback tail, the main cell's and the ten
copies', by 1, 2, 3 and 4. The table was written by `make modes`
(tools/modes.tcl) on the circuit of commit d6d5ad1 from `signoff sim` runs of signoff/holvane.toml at each of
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
| tt | 0 | 30 | 60.0 | -0.18 | -0.030 | at 40 nA: inl_pct |
| tt | 1 | 60 | 84.0 | -0.23 | -0.031 | at 80 nA: inl_pct |
| tt | 2 | 100 | 126.0 | -0.29 | -0.031 | at 120 nA: inl_pct |
| tt | 3 | 160 | 168.0 | -0.36 | -0.031 | at 180 nA: gain_mv_fc, inl_pct |
| ss_cold | 0 | 20 | 44.0 | -0.14 | -0.029 | at 30 nA: inl_pct |
| ss_cold | 1 | 50 | 86.0 | -0.20 | -0.030 | at 60 nA: inl_pct |
| ss_cold | 2 | 60 | 128.0 | -0.29 | -0.030 | at 80 nA: inl_pct |
| ss_cold | 3 | 100 | 172.0 | -0.38 | -0.030 | at 120 nA: inl_pct |
| ff_hot | 0 | 40 | 62.0 | -0.22 | -0.032 | at 50 nA: inl_pct, recovery_pct |
| ff_hot | 1 | 80 | 84.0 | -0.26 | -0.032 | at 100 nA: inl_pct, recovery_pct |
| ff_hot | 2 | 120 | 126.0 | -0.30 | -0.032 | at 140 nA: inl_pct, recovery_pct |
| ff_hot | 3 | 160 | 166.0 | -0.35 | -0.033 | at 180 nA: inl_pct, recovery_pct |
| ff_hot_lv_high | 0 | 20 | 56.0 | -0.24 | -0.034 | at 30 nA: inl_pct |
| ff_hot_lv_high | 1 | 60 | 112.0 | -0.37 | -0.035 | at 80 nA: gain_mv_fc, inl_pct |
| ff_hot_lv_high | 2 | 100 | 166.0 | -0.53 | -0.036 | at 120 nA: gain_mv_fc, inl_pct, recovery_pct |
| ff_hot_lv_high | 3 | 120 | 222.0 | -0.69 | -0.038 | at 140 nA: inl_pct |
| ss_hot_lv_low | 0 | 30 | 40.0 | -0.14 | -0.031 | at 40 nA: inl_pct |
| ss_hot_lv_low | 1 | 60 | 80.0 | -0.16 | -0.031 | at 80 nA: inl_pct |
| ss_hot_lv_low | 2 | 100 | 120.0 | -0.18 | -0.031 | at 120 nA: gain_mv_fc, inl_pct |
| ss_hot_lv_low | 3 | 120 | 160.0 | -0.21 | -0.032 | at 140 nA: inl_pct |
| ff_cold_hv_low | 0 | 40 | 44.0 | -0.18 | -0.026 | at 50 nA: gain_mv_fc, inl_pct, recovery_pct |
| ff_cold_hv_low | 1 | 80 | 88.0 | -0.21 | -0.026 | at 100 nA: gain_mv_fc, inl_pct, recovery_pct |
| ff_cold_hv_low | 2 | 120 | 132.0 | -0.24 | -0.026 | at 140 nA: inl_pct, recovery_pct |
| ff_cold_hv_low | 3 | 160 | 176.0 | -0.28 | -0.027 | at 180 nA: inl_pct |
