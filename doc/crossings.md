# Crossings

The table gives each block's shortest bench at the crossings that the
specification's ranges allow, simulated once outside CI on the cells of
signoff/holvane.toml (schematic netlists, or the extracted layout where a
cell has one) with `signoff sim`. It was written by `make crossings`
(tools/crossings.tcl) on the circuit of commit d74cd80. A miss is marked in bold; each is kept as a row at the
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
| pulse (qin=4f, ileak=10n) | gain_mv_fc | 45 to 80 | 64.385 | 53.771 | 58.724 | 54.301 | 58.709 | 55.904 | 61.232 | 69.109 | 56.188 | 62.989 |
| pulse (qin=4f, ileak=10n) | tpeak_ns | 18 to 32 | 20.95 | 31.05 | 25.55 | 29.85 | 24.55 | 29.55 | 24.35 | 20.55 | 27.25 | 21.55 |
| recovery (qin=8f, ileak=10n) | recovery_pct | <= 2 | 0.4054 | 0.24852 | 0.4593 | 0.23731 | 0.43275 | 0.2326 | 0.41986 | 0.38916 | 0.31704 | 0.45768 |
| recovery (qin=8f, ileak=10n) | pre_undershoot_pct | printed | 8.2236 | 1.3701 | 10.331 | 1.8907 | 11.669 | 1.4807 | 10.597 | 6.2459 | 0.89028 | 8.7795 |
| noise (cdet=5p, ileak=10n) | enc_e | <= 900 | 668.55 | 717.15 | 790.64 | 746.07 | 820.67 | 743.79 | 809.58 | 656.52 | 602.24 | 656.58 |
| loop (cdet=2p) | pm_deg | >= 70 | 76.489 | 76.411 | 81.781 | 74.185 | 78.865 | 73.504 | 78.947 | 76.399 | 74.361 | 78.147 |
| loop (cdet=10p) | pm_deg | >= 70 | 85.262 | 85.392 | 86.129 | 84.8 | 85.438 | 84.181 | 85.145 | 84.785 | 85.192 | 85.802 |
| shloop | pm_deg | >= 60 | 111.67 | 108.4 | 112.07 | 106.65 | 112.89 | 101.49 | 112.44 | 103.01 | 92.791 | 106.14 |
| boostn | pm_deg | >= 60 | 83.376 | 91.952 | 99.623 | 83.165 | 87.099 | 87.659 | 93.414 | 93.445 | 81.919 | 85.421 |
| boostp | pm_deg | >= 60 | 79.83 | 77.989 | 75.485 | 80.059 | 78.862 | 74.697 | 73.01 | 72.184 | 84.597 | 83.241 |
| linearity (ileak=10n) | inl_pct | <= 2 | 0.67231 | 0.14325 | 0.063518 | 0.074169 | 0.29817 | 0.065337 | 0.077467 | 0.10889 | 1.4019 | 1.5474 |
| recovery_range (qin=8f, ileak=10n, range=3) | recovery_pct | <= 2 | 0.20062 | 0.28221 | 0.37585 | 0.27919 | 0.33165 | 0.25389 | 0.31764 | 0.20454 | 0.27395 | 0.24494 |
| margin (ileak=0, range=3) | margin_mv | >= 50 | 66.193 | 83.079 | 86.172 | 70.325 | 70.394 | 89.786 | 89.831 | 100.42 | 72.767 | 72.829 |
| tail | tail_ratio1 | 1.9 to 2.1 | 2.0019 | 1.9917 | 1.9917 | 1.9952 | 1.9952 | 1.9944 | 1.9944 | 2.0003 | 2.002 | 2.002 |
| tail | tail_ratio2 | 2.85 to 3.15 | 3.0068 | 2.9827 | 2.9827 | 2.9904 | 2.9904 | 2.9886 | 2.9886 | 3.003 | 3.0073 | 3.0073 |
| tail | tail_ratio3 | 3.8 to 4.2 | 4.0137 | 3.9737 | 3.9737 | 3.9857 | 3.9857 | 3.9827 | 3.9827 | 4.0074 | 4.0149 | 4.0149 |
| fbcell (range=0) | degeneration | >= 2 | 3.2338 | 3.466 | 2.8343 | 3.3042 | 2.715 | 3.41 | 2.7931 | 3.4424 | 3.9729 | 3.2126 |
| fbcell (range=0) | gf_us | printed | 0.4006 | 0.27764 | 0.33488 | 0.29011 | 0.34856 | 0.28611 | 0.34464 | 0.38973 | 0.31735 | 0.38717 |
