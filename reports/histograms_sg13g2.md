# Table error against the kit, sg13g2

Made by `reports/histograms.py` from signoff/sg13g2.toml, signoff 1.6c run of 2026-12-20 on commit c3e2094. Each entry is (own − kit) / |kit| of one table
value at one of the kit's index points, as signoff's reference check lists them in
`models/reference.*.csv`; entries whose kit value is zero are left out. Bins are 5 % wide.
The plot `histograms_sg13g2.svg` is drawn by the same script from the same counts.

![Table error against the kit, sg13g2](histograms_sg13g2.svg)

| Error | plain |
|---|---|
| below -50 % | 661 |
| -50 to -45 % | 125 |
| -45 to -40 % | 83 |
| -40 to -35 % | 77 |
| -35 to -30 % | 288 |
| -30 to -25 % | 201 |
| -25 to -20 % | 453 |
| -20 to -15 % | 1765 |
| -15 to -10 % | 4128 |
| -10 to -5 % | 10683 |
| -5 to 0 % | 27045 |
| 0 to 5 % | 8816 |
| 5 to 10 % | 5045 |
| 10 to 15 % | 3075 |
| 15 to 20 % | 1470 |
| 20 to 25 % | 390 |
| 25 to 30 % | 20 |
| 30 to 35 % | 11 |
| 35 to 40 % | 0 |
| 40 to 45 % | 0 |
| 45 to 50 % | 0 |
| 50 % and above | 0 |
| entries | 64336 |
