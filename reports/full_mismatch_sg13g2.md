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
