# Crossings

The table gives each block's shortest bench at the crossings that the
specification's ranges allow, simulated once outside CI on the cells of
signoff/holvane.toml (schematic netlists, or the extracted layout where a
cell has one) with `signoff sim`. It was written by `make crossings`
(tools/crossings.tcl) on the circuit of commit 9fdb393. A miss is marked in bold; each is kept as a row at the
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
| pulse (qin=4f, ileak=10n) | gain_mv_fc | 45 to 80 | 61.999 | 51.77 | 56.658 | 52.197 | 56.476 | 53.862 | 59.096 | 66.825 | 52.928 | 59.99 |
| pulse (qin=4f, ileak=10n) | tpeak_ns | 18 to 32 | 20.65 | 30.55 | 25.05 | 29.35 | 24.15 | 28.95 | 23.95 | 20.25 | 27.55 | 21.35 |
| recovery (qin=8f, ileak=10n) | recovery_pct | <= 2 | 0.14344 | 0.13426 | 0.14246 | 0.11691 | 0.12399 | 0.1166 | 0.12982 | 0.16651 | 0.21316 | 0.18756 |
| recovery (qin=8f, ileak=10n) | pre_undershoot_pct | printed | 0.00036607 | 0.0010342 | 0.00055458 | 0.0011081 | 0.00055066 | 0.0010203 | 0.00054607 | 0.00024028 | 0.00068014 | 0.00031967 |
| noise (cdet=5p, ileak=10n) | enc_e | <= 900 | 664.63 | 709.51 | 794.84 | 738.84 | 821.71 | 736.09 | 811.98 | 651.66 | 595.71 | 655.63 |
| loop (cdet=2p) | pm_deg | >= 70 | 75.99 | 76.143 | 81.267 | 73.977 | 78.416 | 73.294 | 78.492 | 75.887 | 74.06 | 77.639 |
| loop (cdet=10p) | pm_deg | >= 70 | 85.158 | 85.17 | 85.979 | 84.55 | 85.39 | 83.901 | 85.07 | 84.587 | 84.905 | 85.733 |
| shloop | pm_deg | >= 60 | 107.6 | 104.48 | 109.01 | 102.88 | 111.17 | 97.854 | 109.48 | 98.914 | 89.218 | 101.85 |
| boostn | pm_deg | >= 60 | 83.446 | 92.085 | 99.8 | 83.23 | 87.168 | 87.763 | 93.545 | 93.608 | 82.016 | 85.504 |
| boostp | pm_deg | >= 60 | 79.865 | 78 | 75.46 | 80.097 | 78.864 | 74.706 | 72.991 | 72.191 | 84.681 | 83.286 |
| linearity (ileak=10n) | inl_pct | <= 2 | 0.58474 | 0.13952 | 0.069837 | 0.13836 | 0.24722 | 0.10864 | 0.045563 | 0.087854 | **3.0456** (miss) | 1.9913 |
| recovery_range (qin=8f, ileak=10n, range=3) | recovery_pct | <= 2 | 0.12392 | 0.27193 | 0.3032 | 0.26058 | 0.24438 | 0.24001 | 0.22928 | 0.14361 | 0.22198 | 0.15175 |
| recovery_range (qin=8f, ileak=10n, range=3) | pre_undershoot_pct | printed | 0.68171 | 0.29055 | 0.91237 | 0.31843 | 1.0561 | 0.29072 | 0.90694 | 0.54852 | 0.26184 | 0.71587 |
| loop_range (cdet=10p, range=3) | pm_deg | >= 70 | 75.585 | 78.917 | 75.44 | 78.535 | 75.653 | 78.246 | 75.542 | 75.743 | 78.98 | 76.204 |
| resetloop (cdet=10p, range=3) | pm_deg | >= 60 | 72.519 | 82.865 | 67.546 | 81.554 | 66.67 | 82.879 | 67.897 | 75.349 | 86.344 | 72.039 |
| margin (ileak=0, range=3) | margin_mv | >= 50 | 66.194 | 86.117 | 86.172 | 70.325 | 70.394 | 89.785 | 89.831 | 100.42 | 72.768 | 72.83 |
| tail | tail_ratio1 | 1.9 to 2.1 | 2.0019 | 1.9917 | 1.9917 | 1.9952 | 1.9952 | 1.9944 | 1.9944 | 2.0003 | 2.002 | 2.002 |
| tail | tail_ratio2 | 2.85 to 3.15 | 3.0068 | 2.9827 | 2.9827 | 2.9904 | 2.9904 | 2.9886 | 2.9886 | 3.003 | 3.0073 | 3.0073 |
| tail | tail_ratio3 | 3.8 to 4.2 | 4.0137 | 3.9737 | 3.9737 | 3.9857 | 3.9857 | 3.9827 | 3.9827 | 4.0074 | 4.0149 | 4.0149 |
| fbcell (range=0) | degeneration | >= 2 | 3.2424 | 3.475 | 2.8409 | 3.3125 | 2.721 | 3.4183 | 2.7992 | 3.4509 | 3.9848 | 3.2212 |
| fbcell (range=0) | gf_us | printed | 0.20055 | 0.13906 | 0.16777 | 0.1453 | 0.17461 | 0.14333 | 0.17268 | 0.1952 | 0.15887 | 0.19385 |
| fbcell (range=3) | degeneration | >= 2 | 3.0057 | 3.2678 | 2.6893 | 3.1268 | 2.5861 | 3.2125 | 2.6488 | 3.1637 | 3.6631 | 2.9847 |
| fbcell (range=3) | gf_us | printed | 0.76976 | 0.53865 | 0.64676 | 0.56253 | 0.67286 | 0.55469 | 0.66501 | 0.74728 | 0.6125 | 0.74306 |
