# Release 1 figures, sg13g2

Made by `reports/release1.py` from signoff/sg13g2.toml, signoff 1.6c on 2026-12-19 with the libraries of commit f0f2383. The overall kit median error of that run is
4.09 %. A cell's kit median is the median over its table entries of
|own − kit| / |kit| in `models/reference.*.csv`. A worst error is the table value against
the nearest ngspice value of the same arcs item, over the items signoff simulated for
that cell; refined index values are the values added to the kit's grids.

| Cell | Kit median | Worst delay error | Worst slew error | Refined index values |
|---|---|---|---|---|
| sg13g2_a21oi_1 | 5.14 % | -0.97 % (-4.53 ps) | -1.09 % (-2.62 ps) | 91 |
| sg13g2_buf_8 | 5.98 % | -0.19 % (-0.22 ps) | -0.48 % (-2.13 ps) | 22 |
| sg13g2_inv_1 | 6.48 % | -0.20 % (-0.70 ps) | -0.80 % (-2.17 ps) | 49 |
| sg13g2_mux2_1 | 1.90 % | -0.76 % (-3.00 ps) | -2.56 % (-1.87 ps) | 98 |
| sg13g2_nand2_1 | 5.65 % | -0.63 % (-2.53 ps) | -1.14 % (-4.35 ps) | 77 |
| sg13g2_nor2_1 | 5.43 % | -1.02 % (-2.10 ps) | -0.83 % (-1.89 ps) | 78 |
| sg13g2_nor3_1 | 3.99 % | -0.85 % (-3.45 ps) | -1.47 % (-5.16 ps) | 86 |
| sg13g2_xnor2_1 | 4.04 % | -0.68 % (-3.13 ps) | -0.87 % (-1.77 ps) | 42 |
