# Range modes

The range pins scale every feedback tail, the main cell's and the ten
copies', by 1, 2, 3 and 4. The table was written by `make modes`
(tools/modes.tcl) from `signoff sim` runs of signoff/holvane.toml at each of
the corners listed in it. The largest leakage is the last of the steps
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
| tt | 0 | 20 | 29.3 | -2.20 | at 30 nA: inl_pct |
| tt | 1 | 50 | 60.1 | -2.20 | at 60 nA: inl_pct |
| tt | 2 | 80 | 89.1 | -2.20 | at 100 nA: gain_mv_fc, inl_pct |
| tt | 3 | 120 | 120.7 | -2.20 | at 140 nA: gain_mv_fc, inl_pct, recovery_pct |
