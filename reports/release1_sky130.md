# Release 1 figures, sky130

Made by `reports/release1.py` from signoff/sky130_hd.toml, signoff 1.6c on 2026-12-20 with the libraries of commit 55dd011. The overall kit median error of that run is
15.21 %. A cell's kit median is the median over its table entries of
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
| sky130_fd_sc_hd__a2bb2oi_1 | 9.16 % | -1.20 % (-1.18 ps) | -0.92 % (-0.34 ps) | 16, +1.14 % (+0.48 ps) outside | 29 |
| sky130_fd_sc_hd__fa_1 | 21.86 % | +2.86 % (+10.57 ps) | -3.21 % (-1.39 ps) | 36, +1.61 % (+0.73 ps) outside | 32 |
| sky130_fd_sc_hd__inv_1 | 11.40 % | +0.27 % (+0.26 ps) | -0.53 % (-0.64 ps) | none | 21 |
| sky130_fd_sc_hd__inv_8 | 9.48 % | -0.56 % (-0.53 ps) | -0.67 % (-0.63 ps) | none | 25 |
| sky130_fd_sc_hd__mux2i_2 | 22.30 % | -1.24 % (-1.09 ps) | -0.77 % (-0.95 ps) | 8, -1.07 % (-5.23 ps) outside | 41 |
| sky130_fd_sc_hd__nand2_1 | 7.14 % | -1.30 % (-0.15 ps) | -1.83 % (-6.80 ps) | none | 31 |
| sky130_fd_sc_hd__nor2_1 | 9.36 % | -2.39 % (-0.46 ps) | -1.66 % (-0.17 ps) | none | 32 |
| sky130_fd_sc_hd__nor4_2 | 13.63 % | -2.35 % (-0.57 ps) | +2.10 % (+0.61 ps) | none | 54 |
