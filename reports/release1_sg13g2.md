# Release 1 figures, sg13g2

Made by `reports/release1.py` from signoff/sg13g2.toml, signoff 1.6c run of 2026-12-20 on commit c3e2094. The overall kit median error of that run is
4.08 %. A cell's kit median is the median over its table entries of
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
| sg13g2_a21oi_1 | 5.13 % | -1.00 % (-4.68 ps) | -0.93 % (-2.24 ps) | 4, -0.27 % (-0.85 ps) outside | 91 |
| sg13g2_buf_8 | 5.99 % | +0.18 % (+1.03 ps) | +0.46 % (+0.37 ps) | none | 21 |
| sg13g2_inv_1 | 6.45 % | -0.21 % (-0.73 ps) | -0.66 % (-1.78 ps) | none | 49 |
| sg13g2_mux2_1 | 1.86 % | -0.76 % (-3.01 ps) | -2.50 % (-1.83 ps) | 8, -0.37 % (-0.16 ps) outside | 98 |
| sg13g2_nand2_1 | 5.62 % | -0.65 % (-2.64 ps) | -1.02 % (-3.89 ps) | none | 77 |
| sg13g2_nor2_1 | 5.42 % | -1.04 % (-2.13 ps) | -0.79 % (-0.55 ps) | none | 78 |
| sg13g2_nor3_1 | 3.94 % | -0.90 % (-3.64 ps) | -1.34 % (-4.69 ps) | none | 86 |
| sg13g2_xnor2_1 | 4.03 % | -0.71 % (-3.26 ps) | -0.71 % (-1.46 ps) | none | 42 |
