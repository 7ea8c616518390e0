# Table error against the kit, sky130

Made by `reports/histograms.py` from signoff/sky130_hd.toml and signoff/sky130_hd_extracted.toml, signoff 1.6c on 2026-12-20 with the libraries of commit 55dd011. Each entry is (own − kit) / |kit| of one table
value at one of the kit's index points, as signoff's reference check lists them in
`models/reference.*.csv`; entries whose kit value is zero are left out. Bins are 5 % wide.
The plot `histograms_sky130.svg` is drawn by the same script from the same counts.

![Table error against the kit, sky130](histograms_sky130.svg)

| Error | plain | extracted |
|---|---|---|
| below -50 % | 684 | 42 |
| -50 to -45 % | 508 | 4 |
| -45 to -40 % | 809 | 45 |
| -40 to -35 % | 1297 | 78 |
| -35 to -30 % | 2476 | 124 |
| -30 to -25 % | 3708 | 253 |
| -25 to -20 % | 4603 | 353 |
| -20 to -15 % | 5271 | 1569 |
| -15 to -10 % | 4931 | 1595 |
| -10 to -5 % | 5095 | 2353 |
| -5 to 0 % | 4598 | 4241 |
| 0 to 5 % | 2592 | 8880 |
| 5 to 10 % | 1841 | 7019 |
| 10 to 15 % | 867 | 4676 |
| 15 to 20 % | 600 | 1572 |
| 20 to 25 % | 315 | 894 |
| 25 to 30 % | 107 | 428 |
| 30 to 35 % | 30 | 130 |
| 35 to 40 % | 4 | 33 |
| 40 to 45 % | 0 | 17 |
| 45 to 50 % | 0 | 15 |
| 50 % and above | 0 | 63 |
| entries | 40336 | 34384 |
