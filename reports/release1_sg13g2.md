# Release 1 figures, sg13g2

Made by `reports/release1.py` from signoff/sg13g2.toml, signoff 1.6c on 2026-12-20 with the libraries of commit 55dd011. The overall kit median error of that run is
4.09 %. A cell's kit median is the median over its table entries of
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
| sg13g2_a21oi_1 | 5.14 % | -0.97 % (-4.53 ps) | -1.09 % (-2.62 ps) | 4, -0.39 % (-1.23 ps) outside | 91 |
| sg13g2_buf_8 | 5.98 % | -0.19 % (-0.22 ps) | -0.48 % (-2.13 ps) | none | 22 |
| sg13g2_inv_1 | 6.48 % | -0.20 % (-0.70 ps) | -0.80 % (-2.17 ps) | none | 49 |
| sg13g2_mux2_1 | 1.90 % | -0.76 % (-3.00 ps) | -2.56 % (-1.87 ps) | 8, -0.40 % (-0.17 ps) outside | 98 |
| sg13g2_nand2_1 | 5.65 % | -0.63 % (-2.53 ps) | -1.14 % (-4.35 ps) | none | 77 |
| sg13g2_nor2_1 | 5.43 % | -1.02 % (-2.10 ps) | -0.83 % (-1.89 ps) | none | 78 |
| sg13g2_nor3_1 | 3.99 % | -0.85 % (-3.45 ps) | -1.47 % (-5.16 ps) | none | 86 |
| sg13g2_xnor2_1 | 4.04 % | -0.68 % (-3.13 ps) | -0.87 % (-1.77 ps) | none | 42 |
