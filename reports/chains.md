# Chain cases against ngspice

Written on 2026-12-20 10:28 UTC by the command below, on the merged libraries of commit f54376c (`build/lib/sky130/tt_025C_1v80/sky130_fd_sc_hd.lib`, `build/lib/sg13g2/typ_1p20V_25C/sg13g2_stdcell.lib`).

```
idelcalc chains build/lib/sky130/tt_025C_1v80/sky130_fd_sc_hd.lib build/lib/sg13g2/typ_1p20V_25C/sg13g2_stdcell.lib tests/cases/chains/sg13g2_aoi.chain tests/cases/chains/sg13g2_aoi_slow.chain tests/cases/chains/sg13g2_buffers.chain tests/cases/chains/sg13g2_gates.chain tests/cases/chains/sg13g2_mixed.chain tests/cases/chains/sg13g2_mux.chain tests/cases/chains/sg13g2_mux_slow.chain tests/cases/chains/sg13g2_xnor.chain tests/cases/chains/sg13g2_xnor_a_slow.chain tests/cases/chains/sg13g2_xnor_slow.chain tests/cases/chains/sky130_aoi.chain tests/cases/chains/sky130_aoi_slow.chain tests/cases/chains/sky130_carry.chain tests/cases/chains/sky130_carry_slow.chain tests/cases/chains/sky130_gates.chain tests/cases/chains/sky130_inverters.chain tests/cases/chains/sky130_mux.chain tests/cases/chains/sky130_mux_data_slow.chain tests/cases/chains/sky130_mux_slow.chain tests/cases/chains/sky130_states.chain tests/cases/chains/sky130_sum.chain tests/cases/chains/sky130_sum_slow.chain tests/cases/chains_spice/sky130_short.chain tests/cases/chains_spice/sg13g2_short.chain tests/cases/chains_spice/two_stages.chain -j 2 --run build/run/chains --quiet --report reports/chains.md --commit f54376c
```

Each case was simulated at transistor level in ngspice-45, one deck a case with both input edges, from `decks/chain.sp`: the kit's subckts, one instance a stage, each stage's lumped load as a capacitor and the next stage's transistors as the only pin load, the side pins at their levels and an ideal ramp at the chain input whose time between the library's slew thresholds is the case's slew times the slew derate. The step is that of the arc decks, and the sharpest stage output of a run decides its finer rerun.

The calculator timed each case in both slew modes. In the arc mode the slew that leaves a stage is the chosen timing group's own. In the opensta mode it is the largest slew of every arc into the pin, as OpenSTA 3.1 carries it. A case and edge passes when the path delay of the arc mode differs from ngspice's by at most 10.00 % of the ngspice path delay, the specification's bound. The opensta mode's error is given beside it and decides nothing. The output slew is the last stage's, and its error is relative to ngspice's slew. Slews are reported and not bounded. OpenSTA's figures are from `report_checks` on the same library and chain. Errors are signed and relative to ngspice. The 25 decks took 280.6 s of ngspice time; 1 of them were read from the cache, which holds the output of an earlier run of the same deck text.

49 of 50 case edges pass.

## Path delay

| Case | Input | Output | ngspice (ps) | Arc mode (ps) | Arc mode error | OpenSTA mode (ps) | OpenSTA mode error | OpenSTA (ps) | Within bound |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_aoi | rise | rise | 1330.98 | 1341.95 | +0.82 % | 1445.91 | +8.64 % | 1445.91 | yes |
| sg13g2_aoi | fall | fall | 2563.84 | 2608.16 | +1.73 % | 2628.98 | +2.54 % | 2628.98 | yes |
| sg13g2_aoi_slow | rise | fall | 379.30 | 402.21 | +6.04 % | 409.62 | +7.99 % | 409.62 | yes |
| sg13g2_aoi_slow | fall | rise | 405.15 | 426.07 | +5.16 % | 431.21 | +6.43 % | 431.21 | yes |
| sg13g2_buffers | rise | fall | 2002.09 | 2017.67 | +0.78 % | 2017.67 | +0.78 % | 2017.67 | yes |
| sg13g2_buffers | fall | rise | 2458.40 | 2480.82 | +0.91 % | 2480.82 | +0.91 % | 2480.82 | yes |
| sg13g2_gates | rise | rise | 3373.90 | 3413.68 | +1.18 % | 3413.68 | +1.18 % | 3413.68 | yes |
| sg13g2_gates | fall | fall | 2100.66 | 2067.49 | -1.58 % | 2067.86 | -1.56 % | 2067.86 | yes |
| sg13g2_mixed | rise | rise | 1749.14 | 1713.43 | -2.04 % | 1736.42 | -0.73 % | 1736.42 | yes |
| sg13g2_mixed | fall | fall | 1694.88 | 1680.20 | -0.87 % | 1699.81 | +0.29 % | 1699.81 | yes |
| sg13g2_mux | rise | rise | 1900.28 | 1912.24 | +0.63 % | 1917.20 | +0.89 % | 1917.20 | yes |
| sg13g2_mux | fall | fall | 2022.98 | 2031.31 | +0.41 % | 2038.32 | +0.76 % | 2038.32 | yes |
| sg13g2_mux_slow | rise | fall | 484.00 | 486.96 | +0.61 % | 504.51 | +4.24 % | 504.51 | yes |
| sg13g2_mux_slow | fall | rise | 413.80 | 415.28 | +0.36 % | 434.10 | +4.91 % | 434.10 | yes |
| sg13g2_xnor | rise | rise | 3229.30 | 3278.01 | +1.51 % | 3291.62 | +1.93 % | 3291.62 | yes |
| sg13g2_xnor | fall | fall | 2455.68 | 2487.94 | +1.31 % | 2548.11 | +3.76 % | 2548.11 | yes |
| sg13g2_xnor_a_slow | rise | rise | 488.65 | 498.30 | +1.97 % | 564.22 | +15.47 % | 564.22 | yes |
| sg13g2_xnor_a_slow | fall | fall | 507.33 | 518.12 | +2.13 % | 571.02 | +12.55 % | 571.02 | yes |
| sg13g2_xnor_slow | rise | rise | 431.13 | 441.18 | +2.33 % | 503.75 | +16.85 % | 503.75 | yes |
| sg13g2_xnor_slow | fall | fall | 409.73 | 421.44 | +2.86 % | 472.50 | +15.32 % | 472.50 | yes |
| sky130_aoi | rise | rise | 1829.26 | 1806.66 | -1.24 % | 1907.23 | +4.26 % | 1907.23 | yes |
| sky130_aoi | fall | fall | 3980.68 | 3995.57 | +0.37 % | 4002.80 | +0.56 % | 4002.80 | yes |
| sky130_aoi_slow | rise | rise | 172.48 | 174.78 | +1.33 % | 182.29 | +5.69 % | 182.29 | yes |
| sky130_aoi_slow | fall | fall | 466.59 | 470.73 | +0.89 % | 475.10 | +1.82 % | 475.10 | yes |
| sky130_carry | rise | rise | 845.00 | 838.70 | -0.75 % | 839.30 | -0.67 % | 839.30 | yes |
| sky130_carry | fall | fall | 2200.44 | 2198.34 | -0.10 % | 2202.15 | +0.08 % | 2202.15 | yes |
| sky130_carry_slow | rise | rise | 327.13 | 330.71 | +1.09 % | 333.29 | +1.88 % | 333.29 | yes |
| sky130_carry_slow | fall | fall | 780.61 | 788.52 | +1.01 % | 788.52 | +1.01 % | 788.52 | yes |
| sky130_gates | rise | rise | 1370.32 | 1338.55 | -2.32 % | 1338.61 | -2.31 % | 1338.61 | yes |
| sky130_gates | fall | fall | 1674.58 | 1678.12 | +0.21 % | 1678.15 | +0.21 % | 1678.15 | yes |
| sky130_inverters | rise | fall | 2744.33 | 2757.23 | +0.47 % | 2756.77 | +0.45 % | 2756.77 | yes |
| sky130_inverters | fall | rise | 2327.63 | 2337.99 | +0.45 % | 2338.05 | +0.45 % | 2338.05 | yes |
| sky130_mux | rise | fall | 1428.96 | 1449.26 | +1.42 % | 1466.12 | +2.60 % | 1466.12 | yes |
| sky130_mux | fall | rise | 942.62 | 942.63 | +0.00 % | 948.06 | +0.58 % | 948.06 | yes |
| sky130_mux_data_slow | rise | fall | 179.03 | 204.51 | +14.23 % | 220.19 | +22.99 % | 220.19 | no |
| sky130_mux_data_slow | fall | rise | 442.89 | 448.04 | +1.16 % | 448.04 | +1.16 % | 448.04 | yes |
| sky130_mux_slow | rise | rise | 255.30 | 258.62 | +1.30 % | 284.79 | +11.55 % | 284.79 | yes |
| sky130_mux_slow | fall | fall | 530.77 | 532.67 | +0.36 % | 578.14 | +8.93 % | 578.14 | yes |
| sky130_states | rise | fall | 1297.71 | 1290.10 | -0.59 % | 1319.94 | +1.71 % | 1319.94 | yes |
| sky130_states | fall | rise | 1742.84 | 1740.49 | -0.14 % | 1756.03 | +0.76 % | 1756.03 | yes |
| sky130_sum | rise | fall | 1531.79 | 1549.91 | +1.18 % | 1557.03 | +1.65 % | 1557.03 | yes |
| sky130_sum | fall | rise | 2602.86 | 2623.31 | +0.79 % | 2623.84 | +0.81 % | 2623.84 | yes |
| sky130_sum_slow | rise | fall | 459.81 | 462.15 | +0.51 % | 478.19 | +4.00 % | 478.19 | yes |
| sky130_sum_slow | fall | rise | 834.22 | 833.47 | -0.09 % | 839.63 | +0.65 % | 839.63 | yes |
| sky130_short | rise | fall | 311.34 | 314.22 | +0.93 % | 314.23 | +0.93 % | 314.23 | yes |
| sky130_short | fall | rise | 170.11 | 166.20 | -2.29 % | 166.87 | -1.90 % | 166.87 | yes |
| sg13g2_short | rise | rise | 246.80 | 242.13 | -1.89 % | 243.85 | -1.19 % | 243.85 | yes |
| sg13g2_short | fall | fall | 426.92 | 435.23 | +1.95 % | 435.23 | +1.95 % | 435.23 | yes |
| two_stages | rise | rise | 62.97 | 64.12 | +1.81 % | 64.12 | +1.81 % | 64.12 | yes |
| two_stages | fall | fall | 83.17 | 84.02 | +1.02 % | 84.02 | +1.02 % | 84.02 | yes |

## Output slew

Slews are reported and not bounded.

| Case | Input | Output | ngspice (ps) | Arc mode (ps) | Arc mode error | OpenSTA mode (ps) | OpenSTA mode error | OpenSTA (ps) |
|---|---|---|---|---|---|---|---|---|
| sg13g2_aoi | rise | rise | 23.14 | 21.78 | -5.85 % | 28.02 | +21.09 % | 28.02 |
| sg13g2_aoi | fall | fall | 29.58 | 28.20 | -4.67 % | 29.21 | -1.25 % | 29.21 |
| sg13g2_aoi_slow | rise | fall | 28.35 | 25.51 | -10.02 % | 27.00 | -4.74 % | 27.00 |
| sg13g2_aoi_slow | fall | rise | 32.20 | 29.62 | -8.03 % | 30.72 | -4.60 % | 30.72 |
| sg13g2_buffers | rise | fall | 41.77 | 36.27 | -13.17 % | 36.27 | -13.17 % | 36.27 |
| sg13g2_buffers | fall | rise | 50.51 | 45.43 | -10.05 % | 45.43 | -10.05 % | 45.43 |
| sg13g2_gates | rise | rise | 82.34 | 76.52 | -7.06 % | 76.52 | -7.06 % | 76.52 |
| sg13g2_gates | fall | fall | 48.84 | 47.96 | -1.80 % | 48.03 | -1.66 % | 48.03 |
| sg13g2_mixed | rise | rise | 121.15 | 120.52 | -0.52 % | 120.52 | -0.52 % | 120.52 |
| sg13g2_mixed | fall | fall | 146.31 | 147.05 | +0.51 % | 147.86 | +1.06 % | 147.86 |
| sg13g2_mux | rise | rise | 27.15 | 26.40 | -2.75 % | 26.41 | -2.74 % | 26.41 |
| sg13g2_mux | fall | fall | 21.66 | 19.24 | -11.17 % | 23.10 | +6.65 % | 23.10 |
| sg13g2_mux_slow | rise | fall | 16.39 | 12.15 | -25.88 % | 13.60 | -17.06 % | 13.60 |
| sg13g2_mux_slow | fall | rise | 17.98 | 15.04 | -16.33 % | 16.12 | -10.36 % | 16.12 |
| sg13g2_xnor | rise | rise | 85.51 | 81.67 | -4.50 % | 81.67 | -4.50 % | 81.67 |
| sg13g2_xnor | fall | fall | 64.72 | 62.09 | -4.07 % | 62.22 | -3.87 % | 62.22 |
| sg13g2_xnor_a_slow | rise | rise | 19.87 | 18.14 | -8.68 % | 29.79 | +49.96 % | 29.79 |
| sg13g2_xnor_a_slow | fall | fall | 18.98 | 16.25 | -14.37 % | 25.64 | +35.09 % | 25.64 |
| sg13g2_xnor_slow | rise | rise | 22.75 | 20.14 | -11.47 % | 30.18 | +32.64 % | 30.18 |
| sg13g2_xnor_slow | fall | fall | 20.57 | 16.53 | -19.63 % | 25.23 | +22.66 % | 25.23 |
| sky130_aoi | rise | rise | 67.86 | 70.79 | +4.33 % | 71.23 | +4.98 % | 71.23 |
| sky130_aoi | fall | fall | 156.35 | 163.73 | +4.71 % | 163.76 | +4.73 % | 163.76 |
| sky130_aoi_slow | rise | rise | 28.36 | 27.06 | -4.58 % | 27.18 | -4.15 % | 27.18 |
| sky130_aoi_slow | fall | fall | 17.11 | 15.02 | -12.22 % | 15.17 | -11.38 % | 15.17 |
| sky130_carry | rise | rise | 59.37 | 58.73 | -1.08 % | 58.73 | -1.08 % | 58.73 |
| sky130_carry | fall | fall | 137.63 | 145.07 | +5.41 % | 145.07 | +5.41 % | 145.07 |
| sky130_carry_slow | rise | rise | 38.44 | 37.57 | -2.27 % | 37.57 | -2.27 % | 37.57 |
| sky130_carry_slow | fall | fall | 20.60 | 18.10 | -12.13 % | 18.10 | -12.13 % | 18.10 |
| sky130_gates | rise | rise | 42.72 | 42.09 | -1.47 % | 42.09 | -1.47 % | 42.09 |
| sky130_gates | fall | fall | 25.27 | 26.15 | +3.49 % | 26.15 | +3.49 % | 26.15 |
| sky130_inverters | rise | fall | 191.03 | 204.26 | +6.93 % | 204.84 | +7.23 % | 204.84 |
| sky130_inverters | fall | rise | 184.99 | 185.76 | +0.41 % | 185.79 | +0.43 % | 185.79 |
| sky130_mux | rise | fall | 16.74 | 17.66 | +5.51 % | 19.09 | +14.05 % | 19.09 |
| sky130_mux | fall | rise | 31.65 | 28.15 | -11.05 % | 28.15 | -11.05 % | 28.15 |
| sky130_mux_data_slow | rise | fall | 21.99 | 22.19 | +0.89 % | 23.90 | +8.68 % | 23.90 |
| sky130_mux_data_slow | fall | rise | 41.17 | 38.92 | -5.46 % | 38.92 | -5.46 % | 38.92 |
| sky130_mux_slow | rise | rise | 28.43 | 27.11 | -4.65 % | 28.48 | +0.15 % | 28.48 |
| sky130_mux_slow | fall | fall | 17.17 | 14.97 | -12.78 % | 18.28 | +6.47 % | 18.28 |
| sky130_states | rise | fall | 80.47 | 83.82 | +4.16 % | 83.83 | +4.18 % | 83.83 |
| sky130_states | fall | rise | 71.16 | 68.65 | -3.53 % | 70.17 | -1.39 % | 70.17 |
| sky130_sum | rise | fall | 30.42 | 29.82 | -1.99 % | 29.95 | -1.57 % | 29.95 |
| sky130_sum | fall | rise | 50.44 | 52.54 | +4.15 % | 52.54 | +4.16 % | 52.54 |
| sky130_sum_slow | rise | fall | 17.07 | 14.93 | -12.53 % | 15.57 | -8.79 % | 15.57 |
| sky130_sum_slow | fall | rise | 28.13 | 27.06 | -3.80 % | 27.06 | -3.80 % | 27.06 |
| sky130_short | rise | fall | 50.39 | 51.48 | +2.16 % | 51.49 | +2.18 % | 51.49 |
| sky130_short | fall | rise | 38.96 | 37.57 | -3.56 % | 37.57 | -3.56 % | 37.57 |
| sg13g2_short | rise | rise | 15.79 | 14.37 | -9.01 % | 14.37 | -9.00 % | 14.37 |
| sg13g2_short | fall | fall | 13.73 | 11.54 | -15.93 % | 11.54 | -15.93 % | 11.54 |
| two_stages | rise | rise | 18.33 | 16.66 | -9.14 % | 16.66 | -9.14 % | 16.66 |
| two_stages | fall | fall | 14.17 | 13.29 | -6.18 % | 13.29 | -6.18 % | 13.29 |

The largest path delay error is 14.23 % in the arc mode (sky130_mux_data_slow, input rise) and 22.99 % in the opensta mode (sky130_mux_data_slow, input rise). The largest output slew error of the arc mode is 25.88 % of ngspice's slew (sg13g2_mux_slow, input rise).

## Failures

- sky130_mux_data_slow, input rise: path delay off by 14.23 % in the arc slew mode, deck kept as `build/run/chains/failed/chain_sky130_mux_data_slow.sp`

## Stages past the bound

Every case edge whose path delay misses the bound in either mode is listed stage by stage. The slew of a mode is the one it carries to the next stage. The last column names the pin, edge and line in the merged library of the group that set the opensta mode's slew.

### sg13g2_xnor_a_slow, input rise

| Stage | Cell | Arc | ngspice delay (ps) | Arc mode delay (ps) | OpenSTA mode delay (ps) | ngspice slew (ps) | Arc mode slew (ps) | OpenSTA mode slew (ps) | Slew from |
|---|---|---|---|---|---|---|---|---|---|
| 1 | sg13g2_xnor2_1 | A rise to Y rise | 404.52 | 407.52 | 407.52 | 116.15 | 113.55 | 419.09 | A fall, line 6084 |
| 2 | sg13g2_inv_1 | A rise to Y fall | 54.43 | 61.13 | 113.40 | 36.91 | 37.14 | 87.89 | A rise, line 1703 |
| 3 | sg13g2_inv_1 | A fall to Y rise | 29.70 | 29.65 | 43.30 | 19.87 | 18.14 | 29.79 | A fall, line 1703 |

### sg13g2_xnor_a_slow, input fall

| Stage | Cell | Arc | ngspice delay (ps) | Arc mode delay (ps) | OpenSTA mode delay (ps) | ngspice slew (ps) | Arc mode slew (ps) | OpenSTA mode slew (ps) | Slew from |
|---|---|---|---|---|---|---|---|---|---|
| 1 | sg13g2_xnor2_1 | A fall to Y fall | 416.80 | 420.98 | 420.98 | 123.48 | 122.17 | 377.69 | A rise, line 6084 |
| 2 | sg13g2_inv_1 | A fall to Y rise | 58.94 | 66.14 | 107.21 | 47.48 | 46.49 | 92.04 | A fall, line 1703 |
| 3 | sg13g2_inv_1 | A rise to Y fall | 31.59 | 31.00 | 42.83 | 18.98 | 16.25 | 25.64 | A rise, line 1703 |

### sg13g2_xnor_slow, input rise

| Stage | Cell | Arc | ngspice delay (ps) | Arc mode delay (ps) | OpenSTA mode delay (ps) | ngspice slew (ps) | Arc mode slew (ps) | OpenSTA mode slew (ps) | Slew from |
|---|---|---|---|---|---|---|---|---|---|
| 1 | sg13g2_xnor2_1 | B rise to Y rise | 348.98 | 355.97 | 355.97 | 95.17 | 89.92 | 333.36 | B fall, line 6492 |
| 2 | sg13g2_inv_1 | A rise to Y fall | 50.19 | 54.44 | 102.19 | 32.97 | 31.84 | 75.70 | A rise, line 1703 |
| 3 | sg13g2_inv_1 | A fall to Y rise | 31.96 | 30.78 | 45.59 | 22.75 | 20.14 | 30.18 | A fall, line 1703 |

### sg13g2_xnor_slow, input fall

| Stage | Cell | Arc | ngspice delay (ps) | Arc mode delay (ps) | OpenSTA mode delay (ps) | ngspice slew (ps) | Arc mode slew (ps) | OpenSTA mode slew (ps) | Slew from |
|---|---|---|---|---|---|---|---|---|---|
| 1 | sg13g2_xnor2_1 | B fall to Y fall | 325.27 | 333.25 | 333.25 | 91.21 | 88.60 | 282.89 | B rise, line 6492 |
| 2 | sg13g2_inv_1 | A fall to Y rise | 51.66 | 57.05 | 95.32 | 39.15 | 38.35 | 77.33 | A fall, line 1703 |
| 3 | sg13g2_inv_1 | A rise to Y fall | 32.80 | 31.14 | 43.92 | 20.57 | 16.53 | 25.23 | A rise, line 1703 |

### sky130_mux_data_slow, input rise

| Stage | Cell | Arc | ngspice delay (ps) | Arc mode delay (ps) | OpenSTA mode delay (ps) | ngspice slew (ps) | Arc mode slew (ps) | OpenSTA mode slew (ps) | Slew from |
|---|---|---|---|---|---|---|---|---|---|
| 1 | sky130_fd_sc_hd__mux2i_2 | A0 rise to Y fall | 66.63 | 73.05 | 73.05 | 151.64 | 152.52 | 192.64 | A0 rise, line 3198 |
| 2 | sky130_fd_sc_hd__inv_1 | A fall to Y rise | 80.49 | 97.33 | 111.27 | 49.03 | 56.90 | 65.20 | A fall, line 2853 |
| 3 | sky130_fd_sc_hd__inv_1 | A rise to Y fall | 31.91 | 34.14 | 35.87 | 21.99 | 22.19 | 23.90 | A rise, line 2853 |

### sky130_mux_slow, input rise

| Stage | Cell | Arc | ngspice delay (ps) | Arc mode delay (ps) | OpenSTA mode delay (ps) | ngspice slew (ps) | Arc mode slew (ps) | OpenSTA mode slew (ps) | Slew from |
|---|---|---|---|---|---|---|---|---|---|
| 1 | sky130_fd_sc_hd__mux2i_2 | S rise to Y rise | 185.01 | 185.71 | 185.71 | 70.10 | 69.88 | 194.77 | S fall, line 3632 |
| 2 | sky130_fd_sc_hd__inv_1 | A rise to Y fall | 33.17 | 37.13 | 53.52 | 24.82 | 25.05 | 46.72 | A rise, line 2853 |
| 3 | sky130_fd_sc_hd__inv_1 | A fall to Y rise | 37.13 | 35.78 | 45.57 | 28.43 | 27.11 | 28.48 | A fall, line 2853 |
