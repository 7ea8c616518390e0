# Release 1 figures, sky130

Made by `reports/release1.py` from signoff/sky130_hd.toml, signoff 1.6c on 2026-12-19 with the libraries of commit f0f2383. The overall kit median error of that run is
15.21 %. A cell's kit median is the median over its table entries of
|own − kit| / |kit| in `models/reference.*.csv`. A worst error is the table value against
the nearest ngspice value of the same arcs item, over the items signoff simulated for
that cell; refined index values are the values added to the kit's grids.

| Cell | Kit median | Worst delay error | Worst slew error | Refined index values |
|---|---|---|---|---|
| sky130_fd_sc_hd__a2bb2oi_1 | 9.16 % | -1.20 % (-1.18 ps) | +1.14 % (+0.48 ps) | 29 |
| sky130_fd_sc_hd__fa_1 | 21.86 % | +2.86 % (+10.57 ps) | -3.21 % (-1.39 ps) | 32 |
| sky130_fd_sc_hd__inv_1 | 11.40 % | +0.27 % (+0.26 ps) | -0.53 % (-0.64 ps) | 21 |
| sky130_fd_sc_hd__inv_8 | 9.48 % | -0.56 % (-0.53 ps) | -0.67 % (-0.63 ps) | 25 |
| sky130_fd_sc_hd__mux2i_2 | 22.30 % | -1.24 % (-1.09 ps) | -1.07 % (-5.23 ps) | 41 |
| sky130_fd_sc_hd__nand2_1 | 7.14 % | -1.30 % (-0.15 ps) | -1.83 % (-6.80 ps) | 31 |
| sky130_fd_sc_hd__nor2_1 | 9.36 % | -2.39 % (-0.46 ps) | -1.66 % (-0.17 ps) | 32 |
| sky130_fd_sc_hd__nor4_2 | 13.63 % | -2.35 % (-0.57 ps) | +2.10 % (+0.61 ps) | 54 |
