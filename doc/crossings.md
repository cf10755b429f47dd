# Crossings

The table gives each block's shortest bench at the crossings that the
specification's ranges allow, simulated once outside CI on the cells of
signoff/holvane.toml (schematic netlists, or the extracted layout where a
cell has one) with `signoff sim`. It was written by `make crossings`
(tools/crossings.tcl) on the circuit of commit d6d5ad1. A miss is marked in bold; each is kept as a row at the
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
| pulse (qin=4f, ileak=10n) | gain_mv_fc | 45 to 80 | 60.627 | 51.127 | 55.244 | 51.524 | 55.049 | 53.194 | 57.576 | 65.369 | 52.504 | 58.818 |
| pulse (qin=4f, ileak=10n) | tpeak_ns | 18 to 32 | 20.95 | 31.05 | 25.35 | 29.85 | 24.45 | 29.55 | 24.25 | 20.65 | 27.75 | 21.65 |
| recovery (qin=8f, ileak=10n) | recovery_pct | <= 2 | 0.15291 | 0.1371 | 0.15232 | 0.12272 | 0.13338 | 0.11894 | 0.13944 | 0.1765 | 0.21935 | 0.19682 |
| recovery (qin=8f, ileak=10n) | pre_undershoot_pct | printed | 0.00024577 | 0.0008799 | 0.00049651 | 0.0008753 | 0.00049297 | 0.00086856 | 0.00042801 | 0.00024231 | 0.00051016 | 0.00025652 |
| noise (cdet=5p, ileak=10n) | enc_e | <= 900 | 658.9 | 704.51 | 788.45 | 733.36 | 814.74 | 730.18 | 804.9 | 645.78 | 591.52 | 649.67 |
| loop (cdet=2p) | pm_deg | >= 70 | 78.867 | 78.956 | 83.226 | 77.102 | 80.77 | 76.483 | 80.824 | 78.751 | 77.263 | 80.218 |
| loop (cdet=10p) | pm_deg | >= 70 | 86.138 | 86.294 | 86.6 | 85.764 | 86.198 | 85.228 | 85.904 | 85.695 | 86.122 | 86.603 |
| shloop | pm_deg | >= 60 | 108.01 | 104.77 | 109.49 | 103.13 | 111.53 | 98.027 | 109.98 | 99.156 | 89.254 | 102.22 |
| boostn | pm_deg | >= 60 | 82.153 | 90.913 | 98.138 | 82.257 | 85.863 | 86.602 | 91.883 | 91.755 | 81.157 | 84.238 |
| boostp | pm_deg | >= 60 | 77.285 | 75.867 | 73.59 | 77.731 | 76.473 | 72.551 | 71.033 | 70.353 | 82.52 | 80.683 |
| linearity (ileak=10n) | inl_pct | <= 2 | 0.44516 | 0.15793 | 0.088404 | 0.098075 | 0.2032 | 0.11604 | 0.068387 | 0.10155 | **2.8896** (miss) | 1.7988 |
| recovery_range (qin=8f, ileak=10n, range=3) | recovery_pct | <= 2 | 0.13226 | 0.29925 | 0.34422 | 0.28662 | 0.27765 | 0.26412 | 0.25908 | 0.15401 | 0.23751 | 0.16105 |
| recovery_range (qin=8f, ileak=10n, range=3) | pre_undershoot_pct | printed | 0.69995 | 0.29555 | 0.94742 | 0.32411 | 1.1074 | 0.29614 | 0.94246 | 0.56308 | 0.26451 | 0.73188 |
| loop_range (cdet=10p, range=3) | pm_deg | >= 70 | 75.799 | 79.452 | 75.251 | 79.199 | 75.743 | 78.998 | 75.644 | 76.03 | 79.583 | 76.36 |
| resetloop (cdet=10p, range=3) | pm_deg | >= 60 | 71.88 | 82.467 | 66.853 | 81.161 | 65.993 | 82.482 | 67.201 | 74.697 | 86.007 | 71.431 |
| margin (ileak=0, range=3) | margin_mv | >= 50 | 66.194 | 86.118 | 86.172 | 70.326 | 70.395 | 89.786 | 89.831 | 100.42 | 72.769 | 72.83 |
| tail | tail_ratio1 | 1.9 to 2.1 | 2.0019 | 1.9917 | 1.9917 | 1.9952 | 1.9952 | 1.9944 | 1.9944 | 2.0003 | 2.002 | 2.002 |
| tail | tail_ratio2 | 2.85 to 3.15 | 3.0068 | 2.9827 | 2.9827 | 2.9904 | 2.9904 | 2.9886 | 2.9886 | 3.003 | 3.0073 | 3.0073 |
| tail | tail_ratio3 | 3.8 to 4.2 | 4.0137 | 3.9737 | 3.9737 | 3.9857 | 3.9857 | 3.9827 | 3.9827 | 4.0074 | 4.0149 | 4.0149 |
| fbcell (range=0) | degeneration | >= 2 | 3.2424 | 3.475 | 2.8409 | 3.3125 | 2.721 | 3.4183 | 2.7992 | 3.4509 | 3.9848 | 3.2212 |
| fbcell (range=0) | gf_us | printed | 0.20055 | 0.13906 | 0.16777 | 0.1453 | 0.17461 | 0.14333 | 0.17268 | 0.1952 | 0.15887 | 0.19385 |
| fbcell (range=3) | degeneration | >= 2 | 3.0057 | 3.2678 | 2.6893 | 3.1268 | 2.5861 | 3.2125 | 2.6488 | 3.1637 | 3.6631 | 2.9847 |
| fbcell (range=3) | gf_us | printed | 0.76976 | 0.53865 | 0.64676 | 0.56253 | 0.67286 | 0.55469 | 0.66501 | 0.74728 | 0.6125 | 0.74306 |
