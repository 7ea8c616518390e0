# Chain cases against ngspice

Written on 2026-12-20 03:23 UTC by the command below, on the merged libraries of commit b1e64ab (`build/lib/sky130/tt_025C_1v80/sky130_fd_sc_hd.lib`, `build/lib/sg13g2/typ_1p20V_25C/sg13g2_stdcell.lib`).

```
idelcalc chains build/lib/sky130/tt_025C_1v80/sky130_fd_sc_hd.lib build/lib/sg13g2/typ_1p20V_25C/sg13g2_stdcell.lib tests/cases/chains/sg13g2_aoi.chain tests/cases/chains/sg13g2_aoi_slow.chain tests/cases/chains/sg13g2_buffers.chain tests/cases/chains/sg13g2_gates.chain tests/cases/chains/sg13g2_mixed.chain tests/cases/chains/sg13g2_mux.chain tests/cases/chains/sg13g2_mux_slow.chain tests/cases/chains/sg13g2_xnor.chain tests/cases/chains/sg13g2_xnor_a_slow.chain tests/cases/chains/sg13g2_xnor_slow.chain tests/cases/chains/sky130_aoi.chain tests/cases/chains/sky130_aoi_slow.chain tests/cases/chains/sky130_carry.chain tests/cases/chains/sky130_carry_slow.chain tests/cases/chains/sky130_gates.chain tests/cases/chains/sky130_inverters.chain tests/cases/chains/sky130_mux.chain tests/cases/chains/sky130_mux_data_slow.chain tests/cases/chains/sky130_mux_slow.chain tests/cases/chains/sky130_states.chain tests/cases/chains/sky130_sum.chain tests/cases/chains/sky130_sum_slow.chain tests/cases/chains_spice/sky130_short.chain tests/cases/chains_spice/sg13g2_short.chain tests/cases/chains_spice/two_stages.chain -j 2 --run build/run/chains --quiet --report reports/chains.md --commit b1e64ab
```

Each case was simulated at transistor level in ngspice-45, one deck a case with both input edges, from `decks/chain.sp`: the kit's subckts, one instance a stage, each stage's lumped load as a capacitor and the next stage's transistors as the only pin load, the side pins at their levels and an ideal ramp at the chain input whose time between the library's slew thresholds is the case's slew times the slew derate. The step is that of the arc decks, and the sharpest stage output of a run decides its finer rerun.

The calculator timed each case in both slew modes. In the arc mode the slew that leaves a stage is the chosen timing group's own. In the opensta mode it is the largest slew of every arc into the pin, as OpenSTA 3.1 carries it. A case and edge passes when the path delay of the arc mode differs from ngspice's by at most 10.00 % of the ngspice path delay, the specification's bound. The opensta mode's error is given beside it and decides nothing. The output slew is the last stage's, and its error is relative to ngspice's slew. Slews are reported and not bounded. OpenSTA's figures are from `report_checks` on the same library and chain. Errors are signed and relative to ngspice. The 25 decks took 383.8 s of ngspice time; 25 of them were read from the cache, which holds the output of an earlier run of the same deck text.

49 of 50 case edges pass.

## Path delay

| Case | Input | Output | ngspice (ps) | Arc mode (ps) | Arc mode error | OpenSTA mode (ps) | OpenSTA mode error | OpenSTA (ps) | Within bound |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_aoi | rise | rise | 1330.98 | 1341.62 | +0.80 % | 1445.85 | +8.63 % | 1445.85 | yes |
| sg13g2_aoi | fall | fall | 2563.84 | 2608.06 | +1.72 % | 2629.02 | +2.54 % | 2629.02 | yes |
| sg13g2_aoi_slow | rise | fall | 379.30 | 402.21 | +6.04 % | 409.61 | +7.99 % | 409.61 | yes |
| sg13g2_aoi_slow | fall | rise | 405.15 | 426.04 | +5.15 % | 431.17 | +6.42 % | 431.17 | yes |
| sg13g2_buffers | rise | fall | 2002.09 | 2016.47 | +0.72 % | 2016.47 | +0.72 % | 2016.47 | yes |
| sg13g2_buffers | fall | rise | 2458.40 | 2479.11 | +0.84 % | 2479.11 | +0.84 % | 2479.12 | yes |
| sg13g2_gates | rise | rise | 3373.90 | 3413.83 | +1.18 % | 3413.83 | +1.18 % | 3413.83 | yes |
| sg13g2_gates | fall | fall | 2100.66 | 2067.84 | -1.56 % | 2068.22 | -1.54 % | 2068.22 | yes |
| sg13g2_mixed | rise | rise | 1749.14 | 1712.96 | -2.07 % | 1736.15 | -0.74 % | 1736.15 | yes |
| sg13g2_mixed | fall | fall | 1694.88 | 1679.82 | -0.89 % | 1699.35 | +0.26 % | 1699.35 | yes |
| sg13g2_mux | rise | rise | 1900.28 | 1911.88 | +0.61 % | 1916.81 | +0.87 % | 1916.81 | yes |
| sg13g2_mux | fall | fall | 2022.98 | 2030.87 | +0.39 % | 2037.84 | +0.73 % | 2037.84 | yes |
| sg13g2_mux_slow | rise | fall | 484.00 | 486.95 | +0.61 % | 504.51 | +4.24 % | 504.51 | yes |
| sg13g2_mux_slow | fall | rise | 413.80 | 415.26 | +0.35 % | 434.08 | +4.90 % | 434.08 | yes |
| sg13g2_xnor | rise | rise | 3229.30 | 3277.96 | +1.51 % | 3291.55 | +1.93 % | 3291.55 | yes |
| sg13g2_xnor | fall | fall | 2455.68 | 2487.80 | +1.31 % | 2548.10 | +3.76 % | 2548.10 | yes |
| sg13g2_xnor_a_slow | rise | rise | 488.65 | 498.28 | +1.97 % | 564.10 | +15.44 % | 564.10 | yes |
| sg13g2_xnor_a_slow | fall | fall | 507.33 | 518.08 | +2.12 % | 570.92 | +12.53 % | 570.92 | yes |
| sg13g2_xnor_slow | rise | rise | 431.13 | 441.19 | +2.33 % | 503.67 | +16.83 % | 503.67 | yes |
| sg13g2_xnor_slow | fall | fall | 409.73 | 421.42 | +2.85 % | 472.45 | +15.31 % | 472.45 | yes |
| sky130_aoi | rise | rise | 1829.26 | 1805.90 | -1.28 % | 1906.25 | +4.21 % | 1906.25 | yes |
| sky130_aoi | fall | fall | 3980.68 | 3995.32 | +0.37 % | 4002.63 | +0.55 % | 4002.63 | yes |
| sky130_aoi_slow | rise | rise | 172.48 | 174.75 | +1.32 % | 182.28 | +5.68 % | 182.28 | yes |
| sky130_aoi_slow | fall | fall | 466.59 | 470.72 | +0.88 % | 475.10 | +1.82 % | 475.10 | yes |
| sky130_carry | rise | rise | 845.00 | 838.41 | -0.78 % | 838.98 | -0.71 % | 838.98 | yes |
| sky130_carry | fall | fall | 2200.44 | 2198.14 | -0.10 % | 2201.90 | +0.07 % | 2201.90 | yes |
| sky130_carry_slow | rise | rise | 327.13 | 330.67 | +1.08 % | 333.25 | +1.87 % | 333.25 | yes |
| sky130_carry_slow | fall | fall | 780.61 | 788.52 | +1.01 % | 788.52 | +1.01 % | 788.52 | yes |
| sky130_gates | rise | rise | 1370.32 | 1338.51 | -2.32 % | 1338.51 | -2.32 % | 1338.51 | yes |
| sky130_gates | fall | fall | 1674.58 | 1678.05 | +0.21 % | 1678.08 | +0.21 % | 1678.08 | yes |
| sky130_inverters | rise | fall | 2744.33 | 2757.26 | +0.47 % | 2756.81 | +0.45 % | 2756.81 | yes |
| sky130_inverters | fall | rise | 2327.63 | 2337.89 | +0.44 % | 2337.89 | +0.44 % | 2337.89 | yes |
| sky130_mux | rise | fall | 1428.96 | 1449.10 | +1.41 % | 1465.92 | +2.59 % | 1465.92 | yes |
| sky130_mux | fall | rise | 942.62 | 942.44 | -0.02 % | 947.83 | +0.55 % | 947.83 | yes |
| sky130_mux_data_slow | rise | fall | 179.03 | 204.56 | +14.26 % | 220.22 | +23.00 % | 220.22 | no |
| sky130_mux_data_slow | fall | rise | 442.89 | 447.99 | +1.15 % | 447.99 | +1.15 % | 447.99 | yes |
| sky130_mux_slow | rise | rise | 255.30 | 258.62 | +1.30 % | 284.77 | +11.54 % | 284.77 | yes |
| sky130_mux_slow | fall | fall | 530.77 | 532.66 | +0.36 % | 578.12 | +8.92 % | 578.12 | yes |
| sky130_states | rise | fall | 1297.71 | 1289.77 | -0.61 % | 1319.61 | +1.69 % | 1319.61 | yes |
| sky130_states | fall | rise | 1742.84 | 1739.82 | -0.17 % | 1755.19 | +0.71 % | 1755.19 | yes |
| sky130_sum | rise | fall | 1531.79 | 1549.22 | +1.14 % | 1556.33 | +1.60 % | 1556.33 | yes |
| sky130_sum | fall | rise | 2602.86 | 2622.79 | +0.77 % | 2623.33 | +0.79 % | 2623.33 | yes |
| sky130_sum_slow | rise | fall | 459.81 | 462.13 | +0.51 % | 478.18 | +4.00 % | 478.18 | yes |
| sky130_sum_slow | fall | rise | 834.22 | 833.43 | -0.09 % | 839.59 | +0.64 % | 839.59 | yes |
| sky130_short | rise | fall | 311.34 | 314.08 | +0.88 % | 314.08 | +0.88 % | 314.08 | yes |
| sky130_short | fall | rise | 170.11 | 166.17 | -2.31 % | 166.84 | -1.92 % | 166.84 | yes |
| sg13g2_short | rise | rise | 246.80 | 242.04 | -1.93 % | 243.76 | -1.23 % | 243.76 | yes |
| sg13g2_short | fall | fall | 426.92 | 435.03 | +1.90 % | 435.03 | +1.90 % | 435.03 | yes |
| two_stages | rise | rise | 62.97 | 64.11 | +1.81 % | 64.11 | +1.81 % | 64.11 | yes |
| two_stages | fall | fall | 83.17 | 84.00 | +0.99 % | 84.00 | +0.99 % | 84.00 | yes |

## Output slew

Slews are reported and not bounded.

| Case | Input | Output | ngspice (ps) | Arc mode (ps) | Arc mode error | OpenSTA mode (ps) | OpenSTA mode error | OpenSTA (ps) |
|---|---|---|---|---|---|---|---|---|
| sg13g2_aoi | rise | rise | 23.14 | 21.78 | -5.88 % | 28.00 | +21.01 % | 28.00 |
| sg13g2_aoi | fall | fall | 29.58 | 28.19 | -4.70 % | 29.20 | -1.30 % | 29.20 |
| sg13g2_aoi_slow | rise | fall | 28.35 | 25.50 | -10.05 % | 27.00 | -4.74 % | 27.00 |
| sg13g2_aoi_slow | fall | rise | 32.20 | 29.61 | -8.06 % | 30.71 | -4.65 % | 30.71 |
| sg13g2_buffers | rise | fall | 41.77 | 36.24 | -13.25 % | 36.24 | -13.25 % | 36.24 |
| sg13g2_buffers | fall | rise | 50.51 | 45.40 | -10.11 % | 45.40 | -10.11 % | 45.40 |
| sg13g2_gates | rise | rise | 82.34 | 76.47 | -7.13 % | 76.47 | -7.13 % | 76.47 |
| sg13g2_gates | fall | fall | 48.84 | 47.90 | -1.93 % | 47.98 | -1.77 % | 47.98 |
| sg13g2_mixed | rise | rise | 121.15 | 120.36 | -0.65 % | 120.36 | -0.65 % | 120.36 |
| sg13g2_mixed | fall | fall | 146.31 | 146.88 | +0.39 % | 147.68 | +0.94 % | 147.68 |
| sg13g2_mux | rise | rise | 27.15 | 26.41 | -2.74 % | 26.41 | -2.72 % | 26.41 |
| sg13g2_mux | fall | fall | 21.66 | 19.23 | -11.20 % | 23.09 | +6.60 % | 23.09 |
| sg13g2_mux_slow | rise | fall | 16.39 | 12.15 | -25.88 % | 13.60 | -17.04 % | 13.60 |
| sg13g2_mux_slow | fall | rise | 17.98 | 15.04 | -16.36 % | 16.11 | -10.38 % | 16.11 |
| sg13g2_xnor | rise | rise | 85.51 | 81.62 | -4.55 % | 81.62 | -4.55 % | 81.62 |
| sg13g2_xnor | fall | fall | 64.72 | 62.02 | -4.18 % | 62.15 | -3.98 % | 62.15 |
| sg13g2_xnor_a_slow | rise | rise | 19.87 | 18.15 | -8.65 % | 29.79 | +49.94 % | 29.79 |
| sg13g2_xnor_a_slow | fall | fall | 18.98 | 16.26 | -14.35 % | 25.63 | +35.06 % | 25.63 |
| sg13g2_xnor_slow | rise | rise | 22.75 | 20.14 | -11.46 % | 30.17 | +32.57 % | 30.17 |
| sg13g2_xnor_slow | fall | fall | 20.57 | 16.53 | -19.62 % | 25.22 | +22.64 % | 25.22 |
| sky130_aoi | rise | rise | 67.86 | 70.76 | +4.29 % | 71.21 | +4.94 % | 71.21 |
| sky130_aoi | fall | fall | 156.35 | 163.57 | +4.61 % | 163.57 | +4.61 % | 163.57 |
| sky130_aoi_slow | rise | rise | 28.36 | 27.06 | -4.58 % | 27.18 | -4.15 % | 27.18 |
| sky130_aoi_slow | fall | fall | 17.11 | 15.02 | -12.21 % | 15.17 | -11.37 % | 15.17 |
| sky130_carry | rise | rise | 59.37 | 58.70 | -1.13 % | 58.70 | -1.13 % | 58.70 |
| sky130_carry | fall | fall | 137.63 | 144.97 | +5.33 % | 144.97 | +5.33 % | 144.97 |
| sky130_carry_slow | rise | rise | 38.44 | 37.57 | -2.27 % | 37.57 | -2.27 % | 37.57 |
| sky130_carry_slow | fall | fall | 20.60 | 18.10 | -12.11 % | 18.10 | -12.11 % | 18.10 |
| sky130_gates | rise | rise | 42.72 | 42.06 | -1.53 % | 42.06 | -1.53 % | 42.06 |
| sky130_gates | fall | fall | 25.27 | 26.14 | +3.45 % | 26.14 | +3.45 % | 26.14 |
| sky130_inverters | rise | fall | 191.03 | 204.02 | +6.80 % | 204.58 | +7.09 % | 204.58 |
| sky130_inverters | fall | rise | 184.99 | 185.51 | +0.28 % | 185.51 | +0.28 % | 185.51 |
| sky130_mux | rise | fall | 16.74 | 17.66 | +5.54 % | 19.09 | +14.08 % | 19.09 |
| sky130_mux | fall | rise | 31.65 | 28.15 | -11.06 % | 28.15 | -11.06 % | 28.15 |
| sky130_mux_data_slow | rise | fall | 21.99 | 22.18 | +0.86 % | 23.89 | +8.63 % | 23.89 |
| sky130_mux_data_slow | fall | rise | 41.17 | 38.91 | -5.51 % | 38.91 | -5.51 % | 38.91 |
| sky130_mux_slow | rise | rise | 28.43 | 27.11 | -4.65 % | 28.48 | +0.15 % | 28.48 |
| sky130_mux_slow | fall | fall | 17.17 | 14.97 | -12.77 % | 18.29 | +6.53 % | 18.29 |
| sky130_states | rise | fall | 80.47 | 83.79 | +4.12 % | 83.79 | +4.13 % | 83.79 |
| sky130_states | fall | rise | 71.16 | 68.55 | -3.67 % | 70.08 | -1.53 % | 70.08 |
| sky130_sum | rise | fall | 30.42 | 29.80 | -2.05 % | 29.93 | -1.62 % | 29.93 |
| sky130_sum | fall | rise | 50.44 | 52.52 | +4.12 % | 52.52 | +4.12 % | 52.52 |
| sky130_sum_slow | rise | fall | 17.07 | 14.93 | -12.51 % | 15.57 | -8.78 % | 15.57 |
| sky130_sum_slow | fall | rise | 28.13 | 27.06 | -3.80 % | 27.06 | -3.80 % | 27.06 |
| sky130_short | rise | fall | 50.39 | 51.46 | +2.13 % | 51.46 | +2.13 % | 51.46 |
| sky130_short | fall | rise | 38.96 | 37.57 | -3.56 % | 37.57 | -3.56 % | 37.57 |
| sg13g2_short | rise | rise | 15.79 | 14.36 | -9.04 % | 14.37 | -9.03 % | 14.37 |
| sg13g2_short | fall | fall | 13.73 | 11.54 | -15.94 % | 11.54 | -15.94 % | 11.54 |
| two_stages | rise | rise | 18.33 | 16.65 | -9.16 % | 16.65 | -9.16 % | 16.65 |
| two_stages | fall | fall | 14.17 | 13.30 | -6.13 % | 13.30 | -6.13 % | 13.30 |

The largest path delay error is 14.26 % in the arc mode (sky130_mux_data_slow, input rise) and 23.00 % in the opensta mode (sky130_mux_data_slow, input rise). The largest output slew error of the arc mode is 25.88 % of ngspice's slew (sg13g2_mux_slow, input rise).

## Failures

- sky130_mux_data_slow, input rise: path delay off by 14.26 % in the arc slew mode, deck kept as `build/run/chains/failed/chain_sky130_mux_data_slow.sp`

## Stages past the bound

Every case edge whose path delay misses the bound in either mode is listed stage by stage. The slew of a mode is the one it carries to the next stage. The last column names the pin, edge and line in the merged library of the group that set the opensta mode's slew.

### sg13g2_xnor_a_slow, input rise

| Stage | Cell | Arc | ngspice delay (ps) | Arc mode delay (ps) | OpenSTA mode delay (ps) | ngspice slew (ps) | Arc mode slew (ps) | OpenSTA mode slew (ps) | Slew from |
|---|---|---|---|---|---|---|---|---|---|
| 1 | sg13g2_xnor2_1 | A rise to Y rise | 404.52 | 407.53 | 407.53 | 116.15 | 113.49 | 418.20 | A fall, line 6087 |
| 2 | sg13g2_inv_1 | A rise to Y fall | 54.43 | 61.11 | 113.29 | 36.91 | 37.13 | 87.79 | A rise, line 1706 |
| 3 | sg13g2_inv_1 | A fall to Y rise | 29.70 | 29.65 | 43.28 | 19.87 | 18.15 | 29.79 | A fall, line 1706 |

### sg13g2_xnor_a_slow, input fall

| Stage | Cell | Arc | ngspice delay (ps) | Arc mode delay (ps) | OpenSTA mode delay (ps) | ngspice slew (ps) | Arc mode slew (ps) | OpenSTA mode slew (ps) | Slew from |
|---|---|---|---|---|---|---|---|---|---|
| 1 | sg13g2_xnor2_1 | A fall to Y fall | 416.80 | 420.98 | 420.98 | 123.48 | 122.02 | 377.00 | A rise, line 6087 |
| 2 | sg13g2_inv_1 | A fall to Y rise | 58.94 | 66.10 | 107.13 | 47.48 | 46.47 | 91.95 | A fall, line 1706 |
| 3 | sg13g2_inv_1 | A rise to Y fall | 31.59 | 31.00 | 42.81 | 18.98 | 16.26 | 25.63 | A rise, line 1706 |

### sg13g2_xnor_slow, input rise

| Stage | Cell | Arc | ngspice delay (ps) | Arc mode delay (ps) | OpenSTA mode delay (ps) | ngspice slew (ps) | Arc mode slew (ps) | OpenSTA mode slew (ps) | Slew from |
|---|---|---|---|---|---|---|---|---|---|
| 1 | sg13g2_xnor2_1 | B rise to Y rise | 348.98 | 355.97 | 355.97 | 95.17 | 89.92 | 332.87 | B fall, line 6495 |
| 2 | sg13g2_inv_1 | A rise to Y fall | 50.19 | 54.44 | 102.12 | 32.97 | 31.85 | 75.62 | A rise, line 1706 |
| 3 | sg13g2_inv_1 | A fall to Y rise | 31.96 | 30.78 | 45.57 | 22.75 | 20.14 | 30.17 | A fall, line 1706 |

### sg13g2_xnor_slow, input fall

| Stage | Cell | Arc | ngspice delay (ps) | Arc mode delay (ps) | OpenSTA mode delay (ps) | ngspice slew (ps) | Arc mode slew (ps) | OpenSTA mode slew (ps) | Slew from |
|---|---|---|---|---|---|---|---|---|---|
| 1 | sg13g2_xnor2_1 | B fall to Y fall | 325.27 | 333.26 | 333.26 | 91.21 | 88.52 | 282.54 | B rise, line 6495 |
| 2 | sg13g2_inv_1 | A fall to Y rise | 51.66 | 57.03 | 95.27 | 39.15 | 38.34 | 77.30 | A fall, line 1706 |
| 3 | sg13g2_inv_1 | A rise to Y fall | 32.80 | 31.13 | 43.92 | 20.57 | 16.53 | 25.22 | A rise, line 1706 |

### sky130_mux_data_slow, input rise

| Stage | Cell | Arc | ngspice delay (ps) | Arc mode delay (ps) | OpenSTA mode delay (ps) | ngspice slew (ps) | Arc mode slew (ps) | OpenSTA mode slew (ps) | Slew from |
|---|---|---|---|---|---|---|---|---|---|
| 1 | sky130_fd_sc_hd__mux2i_2 | A0 rise to Y fall | 66.63 | 73.14 | 73.14 | 151.64 | 152.41 | 192.48 | A0 rise, line 3161 |
| 2 | sky130_fd_sc_hd__inv_1 | A fall to Y rise | 80.49 | 97.29 | 111.22 | 49.03 | 56.88 | 65.15 | A fall, line 2816 |
| 3 | sky130_fd_sc_hd__inv_1 | A rise to Y fall | 31.91 | 34.13 | 35.86 | 21.99 | 22.18 | 23.89 | A rise, line 2816 |

### sky130_mux_slow, input rise

| Stage | Cell | Arc | ngspice delay (ps) | Arc mode delay (ps) | OpenSTA mode delay (ps) | ngspice slew (ps) | Arc mode slew (ps) | OpenSTA mode slew (ps) | Slew from |
|---|---|---|---|---|---|---|---|---|---|
| 1 | sky130_fd_sc_hd__mux2i_2 | S rise to Y rise | 185.01 | 185.72 | 185.72 | 70.10 | 69.85 | 194.55 | S fall, line 3595 |
| 2 | sky130_fd_sc_hd__inv_1 | A rise to Y fall | 33.17 | 37.13 | 53.50 | 24.82 | 25.05 | 46.68 | A rise, line 2816 |
| 3 | sky130_fd_sc_hd__inv_1 | A fall to Y rise | 37.13 | 35.76 | 45.55 | 28.43 | 27.11 | 28.48 | A fall, line 2816 |
