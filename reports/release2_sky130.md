# Threshold sensitivity of sky130

Every arc, side state and output edge of the kit's cells was simulated at every point of the kit's own index grid, once at nominal and once with each transistor's threshold moved by plus and by minus its sigma through the model's `delvto`, all in one ngspice process per deck. Each device's sigma is the one that the device threshold sigma report gives for its size. The change of device i is Δ_i = (d(+σ_i) − d(−σ_i)) / 2. The independent sigma is the root-sum-square of the Δ_i, the correlated sigma is the magnitude of their sum (every algebraic threshold moving together), and μ is the nominal delay plus the sum of the second-order shifts (d(+σ_i) + d(−σ_i)) / 2 − d_0. A ratio 3σ/μ is taken only where μ is at least 10 ps. At the decks' step the summed second-order shift can be off by a few tenths of a picosecond (the review of the sensitivity step, finding T1), so the mean shift column carries that error and no mean shift is written to the variation files.

The ocv tables carry threshold variation only, the sigma of delvto. The kit's mismatch model (switch MC_MM_SWITCH) draws delvto alone on nfet_01v8 and pfet_01v8_hvt, so the tables cover every instance parameter that it draws.

This report was written by `idelcalc sensitivity --kit kits/sky130.toml --corner tt_025C_1v80 --cell sky130_fd_sc_hd__inv_8 --cell sky130_fd_sc_hd__nor4_2 --cell sky130_fd_sc_hd__inv_1 --cell sky130_fd_sc_hd__nand2_1 --cell sky130_fd_sc_hd__nor2_1 --cell sky130_fd_sc_hd__a2bb2oi_1 --cell sky130_fd_sc_hd__mux2i_2 --points grid --gate-source -j 8 --out lib/sky130/tt_025C_1v80 --results build/sensitivity/sky130 --report reports/release2_sky130.md --commit 2258543 --cache build/cache-sens --run build/run/sensitivity` on 2026-12-20 at commit 2258543, corner tt_025C_1v80, with time steps 0.3 times those of the tables. The run held 56 arc edges, 3354 points, 176 decks, 78090 transients. Of all its decks, the truth-table decks included, ngspice ran 176, taking 18035 s of its own elapsed time, and 7 came from the simulation cache of earlier runs. This run took 2331 s of wall time at -j 8.

This run did not cover fa_1 of the kit's list. That cell has no variation tables from this run.

## Arcs

The ratios are of delay. The first two columns are at the middle of the kit grid (the middle index of both axes), for the worse of rise and fall by the independent ratio; the next two are the largest over every grid point and both edges. The largest contributor is the device of the largest |Δ_i| at the middle point of the worse edge, with its share of the independent variance. The last column gives the independent sigma of delay at the middle point through `delvto` and through gate sources in series with the gates (the specification's own model of a shift), rise and then fall.

| Cell | Arc | When | Worse edge | 3σ/μ independent | 3σ/μ correlated | Largest independent | Largest correlated | Largest contributor | Mean shift (ps) | σ by delvto and by gate source (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| inv_8 | A to Y |  | fall | 9.13 % | 26.00 % | 160.87 % | 486.72 % | X0 (nfet_01v8, 12 %) | -0.114 | 0.522 and 0.567; 1.356 and 1.276 |
| nor4_2 | A to Y | `!B&!C&!D` | fall | 13.58 % | 20.20 % | 143.03 % | 215.05 % | X7 (nfet_01v8, 50 %) | -0.048 | 2.147 and 2.143; 2.845 and 2.615 |
| nor4_2 | B to Y | `!A&!C&!D` | fall | 13.54 % | 19.98 % | 211.11 % | 317.21 % | X0 (nfet_01v8, 50 %) | -0.048 | 2.074 and 2.102; 2.823 and 2.601 |
| nor4_2 | C to Y | `!A&!B&!D` | fall | 14.04 % | 20.48 % | 462.45 % | 693.38 % | X10 (nfet_01v8, 50 %) | -0.050 | 1.970 and 2.043; 2.784 and 2.580 |
| nor4_2 | D to Y | `!A&!B&!C` | fall | 15.87 % | 22.71 % | 242.45 % | 358.82 % | X9 (nfet_01v8, 50 %) | -0.051 | 1.914 and 2.036; 2.720 and 2.542 |
| inv_1 | A to Y |  | fall | 15.01 % | 15.06 % | 239.30 % | 254.11 % | X0 (nfet_01v8, 100 %) | +0.017 | 2.335 and 2.223; 4.025 and 3.655 |
| nand2_1 | A to Y | `B` | fall | 11.85 % | 13.94 % | 827.19 % | 930.19 % | X3 (nfet_01v8, 96 %) | +0.051 | 2.321 and 2.211; 4.051 and 3.686 |
| nand2_1 | B to Y | `A` | fall | 13.04 % | 16.49 % | 407.09 % | 451.53 % | X2 (nfet_01v8, 90 %) | +0.087 | 2.531 and 2.383; 4.359 and 3.859 |
| nor2_1 | A to Y | `!B` | fall | 16.11 % | 16.46 % | 412.81 % | 443.40 % | X1 (nfet_01v8, 100 %) | +0.015 | 2.837 and 2.738; 4.013 and 3.664 |
| nor2_1 | B to Y | `!A` | fall | 17.23 % | 17.32 % | 379.38 % | 400.90 % | X2 (nfet_01v8, 100 %) | +0.017 | 2.762 and 2.790; 3.965 and 3.642 |
| a2bb2oi_1 | A1_N to Y | `!A2_N&!B1&!B2` | rise | 8.99 % | 4.03 % | 110.04 % | 112.67 % | X7 (nfet_01v8, 84 %) | +0.059 | 4.291 and 3.978; 3.123 and 2.920 |
| a2bb2oi_1 | A1_N to Y | `!A2_N&B1&!B2` | rise | 7.87 % | 1.94 % | 104.96 % | 107.22 % | X7 (nfet_01v8, 76 %) | +0.084 | 4.501 and 4.194; 3.139 and 2.933 |
| a2bb2oi_1 | A1_N to Y | `!A2_N&!B1&B2` | rise | 7.39 % | 0.59 % | 89.21 % | 89.80 % | X7 (nfet_01v8, 70 %) | +0.076 | 4.698 and 4.381; 3.148 and 2.940 |
| a2bb2oi_1 | A2_N to Y | `!A1_N&!B1&!B2` | rise | 9.34 % | 3.82 % | 166.64 % | 168.89 % | X6 (nfet_01v8, 83 %) | +0.065 | 4.177 and 3.905; 2.980 and 2.802 |
| a2bb2oi_1 | A2_N to Y | `!A1_N&B1&!B2` | rise | 8.11 % | 1.66 % | 154.17 % | 155.89 % | X6 (nfet_01v8, 75 %) | +0.093 | 4.393 and 4.126; 2.996 and 2.815 |
| a2bb2oi_1 | A2_N to Y | `!A1_N&!B1&B2` | rise | 7.59 % | 0.26 % | 119.28 % | 119.08 % | X6 (nfet_01v8, 68 %) | +0.078 | 4.596 and 4.317; 3.005 and 2.822 |
| a2bb2oi_1 | B1 to Y | `A1_N&!A2_N&B2` | fall | 14.13 % | 17.71 % | 207.48 % | 229.60 % | X1 (nfet_01v8, 93 %) | +0.081 | 3.046 and 2.926; 4.260 and 3.810 |
| a2bb2oi_1 | B1 to Y | `!A1_N&A2_N&B2` | fall | 14.13 % | 17.71 % | 207.48 % | 229.60 % | X1 (nfet_01v8, 93 %) | +0.081 | 3.046 and 2.926; 4.260 and 3.810 |
| a2bb2oi_1 | B1 to Y | `A1_N&A2_N&B2` | fall | 14.12 % | 17.71 % | 207.70 % | 229.85 % | X1 (nfet_01v8, 93 %) | +0.081 | 3.043 and 2.922; 4.260 and 3.810 |
| a2bb2oi_1 | B2 to Y | `A1_N&!A2_N&B1` | fall | 12.99 % | 15.45 % | 262.42 % | 294.17 % | X2 (nfet_01v8, 97 %) | +0.041 | 2.715 and 2.632; 4.028 and 3.695 |
| a2bb2oi_1 | B2 to Y | `!A1_N&A2_N&B1` | fall | 12.99 % | 15.45 % | 262.42 % | 294.17 % | X2 (nfet_01v8, 97 %) | +0.041 | 2.715 and 2.632; 4.028 and 3.695 |
| a2bb2oi_1 | B2 to Y | `A1_N&A2_N&B1` | fall | 13.00 % | 15.45 % | 263.10 % | 294.92 % | X2 (nfet_01v8, 97 %) | +0.041 | 2.713 and 2.628; 4.029 and 3.695 |
| mux2i_2 | A0 to Y | `!A1&!S` | fall | 10.38 % | 17.20 % | 224.25 % | 354.27 % | X2 (nfet_01v8, 49 %) | -0.049 | 1.432 and 1.485; 2.793 and 2.587 |
| mux2i_2 | A0 to Y | `A1&!S` | fall | 11.72 % | 18.10 % | 264.52 % | 391.88 % | X2 (nfet_01v8, 49 %) | -0.038 | 1.688 and 1.726; 2.747 and 2.567 |
| mux2i_2 | A1 to Y | `!A0&S` | fall | 10.38 % | 17.20 % | 224.31 % | 354.36 % | X1 (nfet_01v8, 49 %) | -0.049 | 1.434 and 1.486; 2.793 and 2.587 |
| mux2i_2 | A1 to Y | `A0&S` | fall | 11.71 % | 18.11 % | 264.51 % | 391.90 % | X1 (nfet_01v8, 49 %) | -0.038 | 1.690 and 1.728; 2.747 and 2.567 |
| mux2i_2 | S to Y | `A0&!A1` | rise | 7.07 % | 1.34 % | 70.10 % | 68.75 % | X12 (nfet_01v8, 88 %) | +0.040 | 4.187 and 3.848; 2.319 and 2.163 |
| mux2i_2 | S to Y | `!A0&A1` | fall | 11.29 % | 19.07 % | 168.59 % | 264.04 % | X8 (nfet_01v8, 48 %) | -0.022 | 1.751 and 1.713; 2.916 and 2.653 |

## Extremes

Of the independent 3σ/μ at the middle point, the worse edge of each arc and side state:

| Rank | Arc | 3σ/μ |
|---|---|---|
| largest 1 | nor2_1 B to Y when !A fall | 17.23 % |
| largest 2 | nor2_1 A to Y when !B fall | 16.11 % |
| largest 3 | nor4_2 D to Y when !A&!B&!C fall | 15.87 % |
| smallest 1 | mux2i_2 S to Y when A0&!A1 rise | 7.07 % |
| smallest 2 | a2bb2oi_1 A1_N to Y when !A2_N&!B1&B2 rise | 7.39 % |
| smallest 3 | a2bb2oi_1 A2_N to Y when !A1_N&!B1&B2 rise | 7.59 % |

## Points between grid points

At the midpoints of the intervals just above the middle index of both axes, the deck's independent sigma is compared with the interpolated table, within 5 % or 0.2 ps. Where any edge of an arc misses, that point's slew and load join the arc's sigma grid and the new unseen point is judged, for at most 3 rounds. Arcs that needed no point are not listed.

| Cell | Edge | Sigma grid | Rounds | Delay sigma, simulated and interpolated (ps) | Slew sigma, simulated and interpolated (ps) | Holds |
|---|---|---|---|---|---|---|
| inv_1 | A to Y rise | 9 x 9 | 2 | 4.4669, 4.4668 | 4.2554, 4.2559 | yes |
| inv_1 | A to Y fall | 9 x 9 | 2 | 7.3051, 7.3032 | 0.8991, 0.9921 | yes |
| nand2_1 | A to Y when `B` rise | 8 x 8 | 1 | 4.7509, 4.7511 | 4.4499, 4.4534 | yes |
| nand2_1 | A to Y when `B` fall | 8 x 8 | 1 | 8.0823, 8.3821 | 3.4032, 3.4637 | yes |
| nand2_1 | B to Y when `A` rise | 8 x 8 | 1 | 4.9569, 4.9559 | 4.6840, 4.6787 | yes |
| nand2_1 | B to Y when `A` fall | 8 x 8 | 1 | 8.5967, 8.7198 | 4.5047, 4.4781 | yes |
| nor2_1 | A to Y when `!B` rise | 8 x 8 | 1 | 5.2170, 5.2287 | 4.7869, 4.7874 | yes |
| nor2_1 | A to Y when `!B` fall | 8 x 8 | 1 | 7.8490, 7.8440 | 0.4388, 0.4819 | yes |
| nor2_1 | B to Y when `!A` rise | 8 x 8 | 1 | 5.1659, 5.1675 | 4.7574, 4.6991 | yes |
| nor2_1 | B to Y when `!A` fall | 8 x 8 | 1 | 7.7973, 7.7901 | 0.4412, 0.4519 | yes |
| a2bb2oi_1 | B2 to Y when `A1_N&!A2_N&B1` rise | 8 x 8 | 1 | 4.8276, 4.8402 | 4.1423, 4.1499 | yes |
| a2bb2oi_1 | B2 to Y when `A1_N&!A2_N&B1` fall | 8 x 8 | 1 | 7.8285, 7.8227 | 1.2824, 1.4517 | yes |
| a2bb2oi_1 | B2 to Y when `!A1_N&A2_N&B1` rise | 8 x 8 | 1 | 4.8276, 4.8402 | 4.1423, 4.1499 | yes |
| a2bb2oi_1 | B2 to Y when `!A1_N&A2_N&B1` fall | 8 x 8 | 1 | 7.8285, 7.8227 | 1.2824, 1.4517 | yes |
| a2bb2oi_1 | B2 to Y when `A1_N&A2_N&B1` rise | 8 x 8 | 1 | 4.8261, 4.8385 | 4.1410, 4.1478 | yes |
| a2bb2oi_1 | B2 to Y when `A1_N&A2_N&B1` fall | 8 x 8 | 1 | 7.8287, 7.8229 | 1.2821, 1.4511 | yes |

56 edges hold at their unseen point and 0 miss; 16 edges gained points on their sigma grid.
