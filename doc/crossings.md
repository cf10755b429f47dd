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
| pulse (qin=4f, ileak=10n) | gain_mv_fc | 45 to 80 | 69.073 | 56.404 | 62.963 | 56.9 | 63.616 | 58.334 | 65.985 | 73.774 | 56.115 | 65.68 |
| pulse (qin=4f, ileak=10n) | tpeak_ns | 18 to 32 | 19.75 | 30.05 | 24.35 | 28.55 | 23.15 | 28.45 | 23.15 | 19.65 | 27.15 | 20.55 |
| recovery (qin=8f, ileak=10n) | recovery_pct | <= 2 | 0.017639 | 0.050165 | 0.094699 | 0.0075027 | 0.031614 | 0.013244 | 0.050093 | 0.12207 | 0.18165 | 0.070716 |
| recovery (qin=8f, ileak=10n) | pre_undershoot_pct | printed | 2.5653 | 21.509 | 24.858 | 0.0009181 | 0.00052037 | 8.5248 | 14.059 | 25.019 | 8.9828 | 13.196 |
| noise (cdet=5p, ileak=10n) | enc_e | <= 900 | 643.64 | 688.52 | 772.33 | 703.46 | 799.48 | 706.75 | 791.45 | 636.86 | 568.93 | 643.3 |
| loop (cdet=2p) | pm_deg | >= 70 | 77.15 | 77.158 | 81.556 | 75.293 | 78.788 | 74.515 | 78.945 | 76.561 | 78.087 | 79.293 |
| loop (cdet=10p) | pm_deg | >= 70 | 85.499 | 85.376 | 87.545 | 84.326 | 85.98 | 83.833 | 85.942 | 85.003 | 86.186 | 86.669 |
| shloop | pm_deg | >= 60 | 87.754 | 90.418 | 93.481 | 88.817 | 96.12 | 79.678 | 92.293 | 80.302 | 71.072 | 82.639 |
| boostn | pm_deg | >= 60 | 83.458 | 90.883 | 99.145 | 82.733 | 87.427 | 86.589 | 93.108 | 92.371 | 80.338 | 84.688 |
| boostp | pm_deg | >= 60 | 78.723 | 76.718 | 76.207 | 76.005 | 77.273 | 73.459 | 73.82 | 73.102 | 82.289 | 82.757 |
| linearity (ileak=10n) | inl_pct | <= 2 | 0.55238 | 0.11253 | 0.096404 | 0.19614 | 0.32158 | 0.08115 | 0.038407 | 0.075631 | 1.7989 | 1.6034 |
