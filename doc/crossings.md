# Crossings

Since commit 2c09a0d the circuit has changed only in its drawings: the xschem sheets were redrawn with wires at commit 70abaa2, and their netlists are identical to the old ones (sorted comparison of all six cells); spice/ and layout/ are unchanged. These figures were not rerun; CI's run of 70abaa2 gave the same worst figure in every row of signoff/holvane.toml.

The table gives each block's shortest bench at the crossings that the
specification's ranges allow, simulated once outside CI on the cells of
signoff/holvane.toml (schematic netlists, or the extracted layout where a
cell has one) with `signoff sim`. It was written by `make crossings`
(tools/crossings.tcl) on the circuit of commit 2c09a0d. A miss is marked in bold; each is kept as a row at the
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
| pulse (qin=4f, ileak=10n) | gain_mv_fc | 45 to 80 | 63.799 | 52.911 | 57.747 | 53.355 | 57.63 | 54.958 | 60.18 | 68.641 | 55.612 | 62.362 |
| pulse (qin=4f, ileak=10n) | tpeak_ns | 18 to 32 | 20.95 | 30.85 | 25.45 | 29.65 | 24.45 | 29.35 | 24.25 | 20.65 | 27.25 | 21.65 |
| recovery (qin=8f, ileak=10n) | recovery_pct | <= 2 | 0.28055 | 0.33341 | 0.39627 | 0.3051 | 0.36568 | 0.306 | 0.36239 | 0.22085 | 0.37089 | 0.36891 |
| recovery (qin=8f, ileak=10n) | pre_undershoot_pct | printed | 0.093672 | 0.00096876 | 0.09115 | 0.0011228 | 0.16563 | 0.00095328 | 0.11845 | 0.020892 | 0.00067749 | 0.087494 |
| noise (cdet=5p, ileak=10n) | enc_e | <= 900 | 667.31 | 725.14 | 791.56 | 752.79 | 821.94 | 750.73 | 810.81 | 655.55 | 606.62 | 655.57 |
| loop (cdet=2p) | pm_deg | >= 70 | 76.579 | 76.541 | 81.826 | 74.345 | 78.946 | 73.672 | 79.041 | 76.504 | 74.467 | 78.222 |
| loop (cdet=10p) | pm_deg | >= 70 | 83.401 | 84.657 | 83.136 | 84.211 | 83.124 | 83.683 | 82.844 | 83.19 | 84.671 | 83.862 |
| shloop | pm_deg | >= 60 | 107.57 | 104.69 | 108.97 | 102.89 | 111.11 | 97.854 | 109.44 | 98.895 | 89.24 | 101.82 |
| boostn | pm_deg | >= 60 | 83.397 | 92.047 | 99.756 | 83.194 | 87.129 | 87.722 | 93.495 | 93.536 | 81.971 | 85.454 |
| boostp | pm_deg | >= 60 | 79.799 | 77.958 | 75.428 | 80.051 | 78.812 | 74.665 | 72.958 | 72.157 | 84.642 | 83.214 |
| linearity (ileak=10n) | inl_pct | <= 2 | 0.18985 | 0.41266 | 0.40826 | 0.2739 | 0.15754 | 0.38001 | 0.37811 | 0.61004 | 0.75177 | 0.7669 |
| recovery_range (qin=8f, ileak=10n, range=3) | recovery_pct | <= 2 | 0.082104 | 0.15593 | 0.072806 | 0.13831 | 0.054116 | 0.13424 | 0.061793 | 0.10862 | 0.11629 | 0.10434 |
| recovery_range (qin=8f, ileak=10n, range=3) | pre_undershoot_pct | printed | 0.39518 | 0.21194 | 0.46575 | 0.22681 | 0.51038 | 0.20939 | 0.45713 | 0.33719 | 0.19587 | 0.41397 |
| resetloop (cdet=10p, range=3) | pm_deg | >= 60 | 65.959 | 80.853 | **59.449** (miss) | 79.147 | **58.64** (miss) | 80.981 | 60.1 | 69.552 | 85.331 | 65.376 |
| margin (ileak=0, range=3) | margin_mv | >= 50 | 66.194 | 78.707 | 86.172 | 70.325 | 70.394 | 89.785 | 89.831 | 95.712 | 72.768 | 72.83 |
| tail | tail_ratio1 | 1.9 to 2.1 | 2.0019 | 1.9917 | 1.9917 | 1.9952 | 1.9952 | 1.9944 | 1.9944 | 2.0003 | 2.002 | 2.002 |
| tail | tail_ratio2 | 2.85 to 3.15 | 3.0068 | 2.9827 | 2.9827 | 2.9904 | 2.9904 | 2.9886 | 2.9886 | 3.003 | 3.0073 | 3.0073 |
| tail | tail_ratio3 | 3.8 to 4.2 | 4.0137 | 3.9737 | 3.9737 | 3.9857 | 3.9857 | 3.9827 | 3.9827 | 4.0074 | 4.0149 | 4.0149 |
| fbcell (range=0) | degeneration | >= 2 | 3.2412 | 3.4734 | 2.8396 | 3.311 | 2.7199 | 3.4166 | 2.798 | 3.4493 | 3.9832 | 3.2199 |
| fbcell (range=0) | gf_us | printed | 0.40054 | 0.27759 | 0.33487 | 0.29004 | 0.34855 | 0.28608 | 0.34465 | 0.38967 | 0.31727 | 0.38713 |
| fbcell (range=3) | degeneration | >= 2 | 3.0048 | 3.2674 | 2.689 | 3.1265 | 2.5859 | 3.2118 | 2.6484 | 3.1618 | 3.6617 | 2.9836 |
| fbcell (range=3) | gf_us | printed | 1.5372 | 1.0755 | 1.2913 | 1.1231 | 1.3435 | 1.1074 | 1.3276 | 1.4918 | 1.2231 | 1.4838 |
