# Table error against the kit, sky130

Made by `reports/histograms.py` from signoff/sky130_hd.toml and signoff/sky130_hd_extracted.toml, signoff 1.6c run of 2026-12-20 on commit c3e2094. Each entry is (own − kit) / |kit| of one table
value at one of the kit's index points, as signoff's reference check lists them in
`models/reference.*.csv`; entries whose kit value is zero are left out. Bins are 5 % wide.
The plot `histograms_sky130.svg` is drawn by the same script from the same counts.

![Table error against the kit, sky130](histograms_sky130.svg)

| Error | plain | extracted |
|---|---|---|
| below -50 % | 721 | 42 |
| -50 to -45 % | 537 | 4 |
| -45 to -40 % | 837 | 43 |
| -40 to -35 % | 1335 | 80 |
| -35 to -30 % | 2506 | 122 |
| -30 to -25 % | 3756 | 254 |
| -25 to -20 % | 4643 | 354 |
| -20 to -15 % | 5280 | 1571 |
| -15 to -10 % | 4914 | 1568 |
| -10 to -5 % | 5113 | 2362 |
| -5 to 0 % | 4606 | 4176 |
| 0 to 5 % | 2614 | 8920 |
| 5 to 10 % | 1847 | 7039 |
| 10 to 15 % | 886 | 4689 |
| 15 to 20 % | 589 | 1564 |
| 20 to 25 % | 323 | 893 |
| 25 to 30 % | 107 | 442 |
| 30 to 35 % | 30 | 133 |
| 35 to 40 % | 4 | 33 |
| 40 to 45 % | 0 | 17 |
| 45 to 50 % | 0 | 15 |
| 50 % and above | 0 | 63 |
| entries | 40648 | 34384 |
