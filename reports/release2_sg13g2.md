# Threshold sensitivity of sg13g2

Every arc, side state and output edge of the kit's cells was simulated at every point of the kit's own index grid, once at nominal and once with each transistor's threshold moved by plus and by minus its sigma through the model's `delvto`, all in one ngspice process per deck. Each device's sigma is the one that the device threshold sigma report gives for its size. The change of device i is Δ_i = (d(+σ_i) − d(−σ_i)) / 2. The independent sigma is the root-sum-square of the Δ_i, the correlated sigma is the magnitude of their sum (every algebraic threshold moving together), and μ is the nominal delay plus the sum of the second-order shifts (d(+σ_i) + d(−σ_i)) / 2 − d_0. A ratio 3σ/μ is taken only where μ is at least 10 ps. At the decks' step the summed second-order shift can be off by a few tenths of a picosecond (the review of the sensitivity step, finding T1), so the mean shift column carries that error and no mean shift is written to the variation files.

The ocv tables carry threshold variation only, the sigma of delvto. The kit's mismatch model (switch mm_ok) also draws, per instance, w, l and factuo on lv_nmos and w, l and factuo on lv_pmos. The tables leave those out, so they are not the kit's full local variation. The last section sets a Monte Carlo of the kit's full mismatch model beside the written sigma on a few arcs.

This report was written by `idelcalc sensitivity --kit kits/sg13g2.toml --corner typ_1p20V_25C --points grid --gate-source -j 2 --out lib/sg13g2/typ_1p20V_25C --results build/sensitivity/sg13g2 --report reports/release2_sg13g2.md --full-mismatch reports/full_mismatch_sg13g2.md --commit 2258543 --cache build/cache-sens --run build/run/sensitivity-regen --quiet` on 2026-12-20 at commit 2258543, corner typ_1p20V_25C, with time steps 0.3 times those of the tables. The run held 48 arc edges, 2910 points, 134 decks, 45710 transients. Of all its decks, the truth-table decks included, ngspice ran 0, taking 0 s of its own elapsed time, and 142 came from the simulation cache of earlier runs. This run took 71 s of wall time at -j 2.

## Arcs

The ratios are of delay. The first two columns are at the middle of the kit grid (the middle index of both axes), for the worse of rise and fall by the independent ratio; the next two are the largest over every grid point and both edges. The largest contributor is the device of the largest |Δ_i| at the middle point of the worse edge, with its share of the independent variance. The last column gives the independent sigma of delay at the middle point through `delvto` and through gate sources in series with the gates (the specification's own model of a shift), rise and then fall.

| Cell | Arc | When | Worse edge | 3σ/μ independent | 3σ/μ correlated | Largest independent | Largest correlated | Largest contributor | Mean shift (ps) | σ by delvto and by gate source (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| a21oi_1 | A1 to Y | `A2&!B1` | fall | 6.48 % | 8.14 % | 34.64 % | 49.56 % | XN1 (lv_nmos, 91 %) | +0.228 | 4.827 and 4.780; 9.200 and 9.194 |
| a21oi_1 | A2 to Y | `A1&!B1` | fall | 6.33 % | 8.82 % | 32.36 % | 39.82 % | XN2 (lv_nmos, 68 %) | +0.228 | 4.923 and 4.876; 8.916 and 8.910 |
| a21oi_1 | B1 to Y | `!A1&!A2` | fall | 6.39 % | 6.41 % | 58.18 % | 70.41 % | XN0 (lv_nmos, 100 %) | +0.101 | 4.114 and 4.077; 6.455 and 6.451 |
| a21oi_1 | B1 to Y | `A1&!A2` | fall | 6.40 % | 6.36 % | 60.32 % | 67.19 % | XN0 (lv_nmos, 100 %) | +0.107 | 5.061 and 5.015; 6.484 and 6.480 |
| a21oi_1 | B1 to Y | `!A1&A2` | fall | 6.40 % | 6.41 % | 64.77 % | 77.46 % | XN0 (lv_nmos, 100 %) | +0.101 | 4.948 and 4.903; 6.466 and 6.463 |
| mux2_1 | A0 to X | `!A1&!S` | rise | 4.93 % | 2.94 % | 26.11 % | 29.17 % | XN1 (lv_nmos, 81 %) | +0.056 | 5.906 and 5.882; 6.035 and 6.007 |
| mux2_1 | A0 to X | `A1&!S` | rise | 4.95 % | 2.55 % | 27.84 % | 25.82 % | XN1 (lv_nmos, 79 %) | +0.062 | 5.882 and 5.858; 5.725 and 5.698 |
| mux2_1 | A1 to X | `!A0&S` | rise | 4.93 % | 2.93 % | 26.11 % | 29.17 % | XN3 (lv_nmos, 81 %) | +0.056 | 5.906 and 5.883; 6.035 and 6.007 |
| mux2_1 | A1 to X | `A0&S` | rise | 4.95 % | 2.55 % | 27.84 % | 25.83 % | XN3 (lv_nmos, 79 %) | +0.062 | 5.882 and 5.858; 5.727 and 5.699 |
| mux2_1 | S to X | `A0&!A1` | fall | 6.16 % | 7.44 % | 25.21 % | 28.88 % | XN0 (lv_nmos, 58 %) | +0.180 | 4.179 and 4.135; 7.824 and 7.804 |
| mux2_1 | S to X | `!A0&A1` | rise | 5.24 % | 3.23 % | 25.91 % | 29.42 % | XN4 (lv_nmos, 83 %) | +0.059 | 6.284 and 6.263; 5.829 and 5.802 |
| xnor2_1 | A to Y | `!B` | fall | 6.31 % | 8.82 % | 32.91 % | 40.49 % | XN2 (lv_nmos, 68 %) | +0.221 | 4.935 and 4.887; 8.945 and 8.938 |
| xnor2_1 | A to Y | `B` | rise | 5.73 % | 3.48 % | 29.08 % | 33.55 % | XN1 (lv_nmos, 85 %) | +0.074 | 6.601 and 6.577; 7.722 and 7.697 |
| xnor2_1 | B to Y | `!A` | fall | 6.30 % | 8.78 % | 43.94 % | 53.89 % | XN4 (lv_nmos, 68 %) | +0.213 | 5.108 and 5.061; 8.771 and 8.764 |
| xnor2_1 | B to Y | `A` | fall | 5.55 % | 4.38 % | 28.12 % | 32.70 % | XN3 (lv_nmos, 72 %) | +0.279 | 6.093 and 6.067; 7.771 and 7.745 |
| nor3_1 | A to Y | `!B&!C` | fall | 6.34 % | 6.38 % | 38.29 % | 44.91 % | XN0 (lv_nmos, 100 %) | +0.100 | 6.118 and 6.057; 6.472 and 6.468 |
| nor3_1 | B to Y | `!A&!C` | fall | 6.29 % | 6.32 % | 47.75 % | 55.72 % | XN1 (lv_nmos, 100 %) | +0.096 | 6.106 and 6.045; 6.355 and 6.352 |
| nor3_1 | C to Y | `!A&!B` | fall | 6.25 % | 6.27 % | 71.79 % | 83.78 % | XN2 (lv_nmos, 100 %) | +0.094 | 6.280 and 6.222; 6.223 and 6.220 |
| buf_8 | A to X |  | rise | 2.89 % | 2.07 % | 16.19 % | 18.08 % | XN0 (lv_nmos, 92 %) | +0.015 | 3.169 and 3.162; 2.186 and 2.170 |
| inv_1 | A to Y |  | fall | 6.38 % | 6.39 % | 64.10 % | 88.11 % | XN0 (lv_nmos, 100 %) | +0.100 | 3.273 and 3.244; 6.401 and 6.398 |
| nand2_1 | A to Y | `B` | fall | 6.44 % | 8.04 % | 55.41 % | 78.15 % | XN0 (lv_nmos, 92 %) | +0.219 | 3.312 and 3.282; 8.889 and 8.884 |
| nand2_1 | B to Y | `A` | fall | 6.32 % | 8.76 % | 38.48 % | 52.56 % | XN1 (lv_nmos, 69 %) | +0.219 | 3.371 and 3.341; 8.654 and 8.648 |
| nor2_1 | A to Y | `!B` | fall | 6.44 % | 6.47 % | 42.83 % | 51.34 % | XN0 (lv_nmos, 100 %) | +0.104 | 4.792 and 4.746; 6.602 and 6.599 |
| nor2_1 | B to Y | `!A` | fall | 6.40 % | 6.41 % | 64.76 % | 77.45 % | XN1 (lv_nmos, 100 %) | +0.101 | 4.946 and 4.901; 6.466 and 6.463 |

## Extremes

Of the independent 3σ/μ at the middle point, the worse edge of each arc and side state:

| Rank | Arc | 3σ/μ |
|---|---|---|
| largest 1 | a21oi_1 A1 to Y when A2&!B1 fall | 6.48 % |
| largest 2 | nor2_1 A to Y when !B fall | 6.44 % |
| largest 3 | nand2_1 A to Y when B fall | 6.44 % |
| smallest 1 | buf_8 A to X rise | 2.89 % |
| smallest 2 | mux2_1 A0 to X when !A1&!S rise | 4.93 % |
| smallest 3 | mux2_1 A1 to X when !A0&S rise | 4.93 % |

## Points between grid points

At the midpoints of the intervals just above the middle index of both axes, the deck's independent sigma is compared with the interpolated table, within 5 % or 0.2 ps. Where any edge of an arc misses, that point's slew and load join the arc's sigma grid and the new unseen point is judged, for at most 3 rounds. Arcs that needed no point are not listed.

| Cell | Edge | Sigma grid | Rounds | Delay sigma, simulated and interpolated (ps) | Slew sigma, simulated and interpolated (ps) | Holds |
|---|---|---|---|---|---|---|
| a21oi_1 | B1 to Y when `!A1&!A2` rise | 8 x 8 | 1 | 6.3125, 6.3128 | 4.5497, 4.5507 | yes |
| a21oi_1 | B1 to Y when `!A1&!A2` fall | 8 x 8 | 1 | 10.0348, 10.3333 | 4.4391, 4.4539 | yes |
| a21oi_1 | B1 to Y when `A1&!A2` rise | 8 x 8 | 1 | 7.6470, 7.6493 | 6.5668, 6.5141 | yes |
| a21oi_1 | B1 to Y when `A1&!A2` fall | 8 x 8 | 1 | 10.0681, 10.3606 | 4.5941, 4.6044 | yes |
| a21oi_1 | B1 to Y when `!A1&A2` rise | 8 x 8 | 1 | 7.5361, 7.5351 | 6.4239, 6.3944 | yes |
| a21oi_1 | B1 to Y when `!A1&A2` fall | 8 x 8 | 1 | 10.0487, 10.3455 | 4.4383, 4.4553 | yes |
| nor3_1 | A to Y when `!B&!C` rise | 8 x 8 | 1 | 9.1041, 9.1190 | 8.6788, 8.6527 | yes |
| nor3_1 | A to Y when `!B&!C` fall | 8 x 8 | 1 | 9.9128, 10.1868 | 4.3022, 4.3080 | yes |
| nor3_1 | B to Y when `!A&!C` rise | 8 x 8 | 1 | 9.1240, 9.1330 | 8.6720, 8.6551 | yes |
| nor3_1 | B to Y when `!A&!C` fall | 8 x 8 | 1 | 9.8038, 10.1052 | 4.1510, 4.1627 | yes |
| nor3_1 | C to Y when `!A&!B` rise | 8 x 8 | 1 | 9.4792, 9.4813 | 8.6777, 8.6640 | yes |
| nor3_1 | C to Y when `!A&!B` fall | 8 x 8 | 1 | 9.6945, 10.0201 | 4.0002, 4.0091 | yes |
| inv_1 | A to Y rise | 8 x 8 | 1 | 5.0776, 5.1127 | 2.8271, 2.8367 | yes |
| inv_1 | A to Y fall | 8 x 8 | 1 | 9.9792, 10.2907 | 4.3699, 4.3803 | yes |
| nor2_1 | A to Y when `!B` rise | 8 x 8 | 1 | 7.2646, 7.2804 | 6.5415, 6.5364 | yes |
| nor2_1 | A to Y when `!B` fall | 8 x 8 | 1 | 10.1918, 10.4456 | 4.6126, 4.6164 | yes |
| nor2_1 | B to Y when `!A` rise | 8 x 8 | 1 | 7.5357, 7.5346 | 6.4166, 6.3943 | yes |
| nor2_1 | B to Y when `!A` fall | 8 x 8 | 1 | 10.0488, 10.3456 | 4.4382, 4.4552 | yes |

48 edges hold at their unseen point and 0 miss; 18 edges gained points on their sigma grid.

## Full mismatch model

The ocv tables carry threshold variation only, the sigma of delvto. The kit's mismatch model (switch mm_ok) also draws, per instance, w, l and factuo on lv_nmos and w, l and factuo on lv_pmos. The tables leave those out, so they are not the kit's full local variation.

The table sets the written sigma beside a Monte Carlo of the kit's full mismatch model on a fixed list of arc edges, at the middle of the kit grid (the middle index of both axes) and at the last slew with the first load. Each edge ran 100 samples in one ngspice process with one thread, under the kit's mismatch section `.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_tt_mismatch` and with `mm_ok=1` on every instance. Before each sample ngspice's `mc_source` draws every device of the cell afresh, and one `setseed 1` in each deck fixes the draws. The delay is measured at the thresholds of the tables' decks with time steps 0.3 times the tables', as in the sensitivity decks. The full-model sigma is the standard deviation of the samples with the n − 1 divisor, which scatters by about 7 % at this count. The written sigma is the independent sigma of delay read from `build/lib/sg13g2/typ_1p20V_25C/sg13g2_stdcell.lib` by cell, pins, `when` and index values at the same slew and load. No bound is set on their ratio, which shows how much of the kit's local variation the tables leave out.

| Arc | Point | Slew (ps) | Load (fF) | Mean delay (ps) | Full-model σ (ps) | Written σ (ps) | Ratio |
|---|---|---|---|---|---|---|---|
| buf_8 A to X rise | middle | 329.4 | 518.4 | 328.485 | 6.293 | 3.169 | 1.986 |
| buf_8 A to X rise | last slew, first load | 2507 | 1 | 333.865 | 20.751 | 17.926 | 1.158 |
| a21oi_1 A1 to Y when `A2&!B1` fall | middle | 329.4 | 64.8 | 426.182 | 10.398 | 9.200 | 1.130 |
| a21oi_1 A1 to Y when `A2&!B1` fall | last slew, first load | 2507 | 1 | 281.867 | 31.953 | 29.754 | 1.074 |
| nor3_1 A to Y when `!B&!C` fall | middle | 329.4 | 64.8 | 306.426 | 6.603 | 6.472 | 1.020 |
| nor3_1 A to Y when `!B&!C` fall | last slew, first load | 2507 | 1 | 251.895 | 30.959 | 32.148 | 0.963 |

This section was written by `idelcalc full-mismatch --kit kits/sg13g2.toml --corner typ_1p20V_25C --library build/lib/sg13g2/typ_1p20V_25C/sg13g2_stdcell.lib --arc sg13g2_buf_8:A:rise --arc sg13g2_a21oi_1:A1:fall:A2&!B1 --arc sg13g2_nor3_1:A:fall --figures reports/full_mismatch_sg13g2.md --report reports/release2_sg13g2.md --commit 2258543 -j 2 --cache build/cache --run build/run/full-mismatch --quiet` on 2026-12-20 at commit 2258543, kit sg13g2, corner typ_1p20V_25C, with ngspice-45. The run held 3 decks of 600 transients. Of all its decks, the truth-table decks included, 0 came from the simulation cache, and the others took ngspice 349 s of its own elapsed time.
