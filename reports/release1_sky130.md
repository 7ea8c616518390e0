# Release 1 figures, sky130

Made by `reports/release1.py` from signoff/sky130_hd.toml, signoff 1.6c run of 2026-12-20 on commit c3e2094. The overall kit median error of that run is
15.27 %. A cell's kit median is the median over its table entries of
|own − kit| / |kit| in `models/reference.*.csv`. Refined index values are the values added
to the kit's grids.

The worst errors are taken over the delay and slew items of signoff's arcs check for that
cell. Each item is one point of one table, and signoff gives the least and greatest ngspice
value at that point over the side states the item allows. A delay is compared with the
greatest, the slowest state, as the arcs check requires. A slew of one side state is
compared with its one value. A slew over several side states is that of the state with the
slowest delay, which signoff does not name, so such items are counted apart with the
largest distance of a table value outside the range. The error against that state is at
least as large.

| Cell | Kit median | Worst delay error | Worst slew error, one state | Slews over several states | Refined index values |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__a2bb2oi_1 | 9.16 % | -1.20 % (-1.18 ps) | -0.91 % (-0.74 ps) | 16, +1.14 % (+0.48 ps) outside | 29 |
| sky130_fd_sc_hd__fa_1 | 21.84 % | +2.87 % (+10.59 ps) | -3.12 % (-1.35 ps) | 36, +1.62 % (+0.74 ps) outside | 32 |
| sky130_fd_sc_hd__inv_1 | 11.39 % | +0.25 % (+0.24 ps) | -0.54 % (-0.65 ps) | none | 21 |
| sky130_fd_sc_hd__inv_8 | 9.42 % | -0.56 % (-0.53 ps) | -0.67 % (-0.64 ps) | none | 25 |
| sky130_fd_sc_hd__mux2i_2 | 22.71 % | -1.24 % (-1.09 ps) | -0.90 % (-2.62 ps) | 8, -0.84 % (-0.52 ps) outside | 43 |
| sky130_fd_sc_hd__nand2_1 | 7.13 % | -1.37 % (-0.16 ps) | -1.64 % (-6.09 ps) | none | 31 |
| sky130_fd_sc_hd__nor2_1 | 9.35 % | -2.39 % (-0.46 ps) | -1.72 % (-0.18 ps) | none | 32 |
| sky130_fd_sc_hd__nor4_2 | 13.62 % | -2.40 % (-0.59 ps) | +2.09 % (+0.61 ps) | none | 54 |
