# Crossings

The table gives each block's shortest bench at the crossings that the
specification's ranges allow, simulated once outside CI on the cells of
signoff/holvane.toml (schematic netlists, or the extracted layout where a
cell has one) with `signoff sim`. It was written by `make crossings`
(tools/crossings.tcl). A miss is marked in bold; each is kept as a row at the
project's corners or listed in signoff/pending.

The crossings are named in the following table.

| crossing | process, temperature, supply, passives |
|---|---|
| ss_cold_lv_low | ss, -30 C, 1.62 V, passives low |
| ff_hot_lv_high | ff, 70 C, 1.62 V, passives high |
| ff_hot_lv_low | ff, 70 C, 1.62 V, passives low |
| ss_hot_lv_high | ss, 70 C, 1.62 V, passives high |
| ss_hot_lv_low | ss, 70 C, 1.62 V, passives low |
| tt_hot_high | tt, 70 C, 1.8 V, passives high |
| tt_hot_low | tt, 70 C, 1.8 V, passives low |
| ff_cold_hv_low | ff, -30 C, 1.98 V, passives low |
| fs_cold_lv_high | fs, -30 C, 1.62 V, passives high |
| fs_cold_lv_low | fs, -30 C, 1.62 V, passives low |

The figures at each crossing are given in the following table.

| bench | figure | limit | ss_cold_lv_low | ff_hot_lv_high | ff_hot_lv_low | ss_hot_lv_high | ss_hot_lv_low | tt_hot_high | tt_hot_low | ff_cold_hv_low | fs_cold_lv_high | fs_cold_lv_low |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| pulse (qin=4f, ileak=10n) | gain_mv_fc | 45 to 80 | 66.318 | 54.703 | 60.812 | 55.243 | 61.087 | 56.653 | 63.326 | 70.839 | 56.31 | 64.283 |
| pulse (qin=4f, ileak=10n) | tpeak_ns | 18 to 32 | 21.25 | 31.65 | 25.85 | 30.25 | 24.75 | 30.05 | 24.65 | 20.85 | 28.15 | 21.95 |
| recovery (qin=8f, ileak=10n) | recovery_pct | <= 2 | 0.3147 | 0.26706 | 0.33473 | 0.25588 | 0.30828 | 0.25062 | 0.30784 | 0.30636 | 0.36134 | 0.33796 |
| recovery (qin=8f, ileak=10n) | pre_undershoot_pct | printed | 7.3938 | 3.6524 | 7.4896 | 3.8917 | 7.7692 | 3.6273 | 7.4191 | 6.5908 | 3.8759 | 7.5962 |
| noise (cdet=5p, ileak=10n) | enc_e | <= 900 | 657.86 | 717.45 | 776.02 | 737.73 | 806.43 | 737.96 | 796.4 | 650.25 | 601.94 | 651.51 |
| loop (cdet=2p) | pm_deg | >= 70 | 76.639 | 76.723 | 81.923 | 74.539 | 78.645 | 73.938 | 79.019 | 76.357 | 75.989 | 78.542 |
| loop (cdet=10p) | pm_deg | >= 70 | 86.294 | 85.64 | 88.353 | 84.61 | 86.644 | 84.127 | 86.636 | 85.726 | 85.842 | 87.244 |
| shloop | pm_deg | >= 60 | 107.26 | 96.981 | 108.12 | 93.383 | 112.75 | 84.631 | 108.82 | 94.31 | 66.835 | 99.411 |
| boostn | pm_deg | >= 60 | 84.078 | 91.62 | 100.58 | 83.199 | 87.884 | 87.107 | 93.853 | 93.023 | 81.427 | 85.517 |
| boostp | pm_deg | >= 60 | 78.552 | 76.598 | 75.791 | 76.08 | 77.232 | 73.586 | 73.795 | 73.096 | 81.067 | 81.961 |
| linearity (ileak=10n) | inl_pct | <= 2 | 1.0407 | 0.12271 | 0.10737 | 0.10532 | 0.39799 | 0.07107 | 0.074481 | 0.13716 | 1.6396 | 1.9789 |
| recovery_range (qin=8f, ileak=10n, range=3) | recovery_pct | <= 2 | 0.21006 | 0.52714 | 0.81553 | 0.4797 | 0.45151 | 0.41484 | 0.34528 | 0.11259 | 0.1127 | 0.3049 |
| margin (ileak=0, range=3) | margin_mv | >= 50 | **43.61** (miss) | 78.287 | 79.545 | 87.931 | 69.125 | 91.332 | 78.68 | 97.106 | 91.309 | 77.051 |
| tail | tail_ratio1 | 1.9 to 2.1 | 2.0019 | 1.9917 | 1.9917 | 1.9952 | 1.9952 | 1.9944 | 1.9944 | 2.0003 | 2.002 | 2.002 |
| tail | tail_ratio2 | 2.85 to 3.15 | 3.0068 | 2.9827 | 2.9827 | 2.9904 | 2.9904 | 2.9886 | 2.9886 | 3.003 | 3.0073 | 3.0073 |
| tail | tail_ratio3 | 3.8 to 4.2 | 4.0137 | 3.9737 | 3.9737 | 3.9857 | 3.9857 | 3.9827 | 3.9827 | 4.0074 | 4.0149 | 4.0149 |
