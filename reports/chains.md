# Chain cases against ngspice

Written on 2026-12-19 22:54 UTC by the command below, on the merged libraries of commit 3355df5 (`build/lib/sky130/tt_025C_1v80/sky130_fd_sc_hd.lib`, `build/lib/sg13g2/typ_1p20V_25C/sg13g2_stdcell.lib`).

```
idelcalc chains build/lib/sky130/tt_025C_1v80/sky130_fd_sc_hd.lib build/lib/sg13g2/typ_1p20V_25C/sg13g2_stdcell.lib tests/cases/chains/sg13g2_aoi.chain tests/cases/chains/sg13g2_buffers.chain tests/cases/chains/sg13g2_gates.chain tests/cases/chains/sg13g2_mixed.chain tests/cases/chains/sg13g2_mux.chain tests/cases/chains/sg13g2_xnor.chain tests/cases/chains/sky130_aoi.chain tests/cases/chains/sky130_carry.chain tests/cases/chains/sky130_gates.chain tests/cases/chains/sky130_inverters.chain tests/cases/chains/sky130_mux.chain tests/cases/chains/sky130_states.chain tests/cases/chains/sky130_sum.chain tests/cases/chains_spice/sky130_short.chain tests/cases/chains_spice/sg13g2_short.chain tests/cases/chains_spice/two_stages.chain -j 2 --run build/run/chains --quiet --report reports/chains.md --commit 3355df5
```

Each case was simulated at transistor level in ngspice-45, one deck a case with both input edges, from `decks/chain.sp`: the kit's subckts, one instance a stage, each stage's lumped load as a capacitor and the next stage's transistors as the only pin load, the side pins at their levels and an ideal ramp at the chain input whose time between the library's slew thresholds is the case's slew times the slew derate. The step is that of the arc decks, and the sharpest stage output of a run decides its finer rerun. The calculator's path delay and last output slew are compared with ngspice's, and a case and edge passes when both differ by at most 10.00 % of the ngspice path delay, the specification's bound. The slew table also gives the slew error relative to ngspice's slew, which is not bounded. OpenSTA's figures are from `report_checks` on the same library and chain. Errors are signed and relative to ngspice. The 16 decks took 126.0 s of ngspice time; 0 of them were read from the cache, which holds the output of an earlier run of the same deck text.

32 of 32 case edges pass.

## Path delay

| Case | Input | Output | ngspice (ps) | Calculator (ps) | OpenSTA (ps) | Calculator error | OpenSTA error | Within bound |
|---|---|---|---|---|---|---|---|---|
| sg13g2_aoi | rise | fall | 1277.07 | 1371.39 | 1371.39 | +7.39 % | +7.39 % | yes |
| sg13g2_aoi | fall | rise | 2484.57 | 2532.49 | 2532.49 | +1.93 % | +1.93 % | yes |
| sg13g2_buffers | rise | rise | 1883.37 | 1891.35 | 1891.35 | +0.42 % | +0.42 % | yes |
| sg13g2_buffers | fall | fall | 2332.65 | 2344.50 | 2344.50 | +0.51 % | +0.51 % | yes |
| sg13g2_gates | rise | fall | 3200.28 | 3217.59 | 3217.59 | +0.54 % | +0.54 % | yes |
| sg13g2_gates | fall | rise | 1984.14 | 1938.32 | 1938.32 | -2.31 % | -2.31 % | yes |
| sg13g2_mixed | rise | fall | 1634.44 | 1619.95 | 1619.95 | -0.89 % | -0.89 % | yes |
| sg13g2_mixed | fall | rise | 1545.00 | 1545.91 | 1545.91 | +0.06 % | +0.06 % | yes |
| sg13g2_mux | rise | fall | 1830.43 | 1842.83 | 1842.83 | +0.68 % | +0.68 % | yes |
| sg13g2_mux | fall | rise | 1963.23 | 1970.52 | 1970.52 | +0.37 % | +0.37 % | yes |
| sg13g2_xnor | rise | fall | 3075.78 | 3123.33 | 3123.33 | +1.55 % | +1.55 % | yes |
| sg13g2_xnor | fall | rise | 2321.97 | 2402.72 | 2402.72 | +3.48 % | +3.48 % | yes |
| sky130_aoi | rise | fall | 1707.27 | 1778.45 | 1778.45 | +4.17 % | +4.17 % | yes |
| sky130_aoi | fall | rise | 3944.20 | 3974.34 | 3974.34 | +0.76 % | +0.76 % | yes |
| sky130_carry | rise | rise | 845.00 | 838.98 | 838.98 | -0.71 % | -0.71 % | yes |
| sky130_carry | fall | fall | 2200.44 | 2201.90 | 2201.90 | +0.07 % | +0.07 % | yes |
| sky130_gates | rise | fall | 1255.48 | 1216.84 | 1216.84 | -3.08 % | -3.08 % | yes |
| sky130_gates | fall | rise | 1583.30 | 1586.27 | 1586.27 | +0.19 % | +0.19 % | yes |
| sky130_inverters | rise | rise | 2758.45 | 2778.02 | 2778.02 | +0.71 % | +0.71 % | yes |
| sky130_inverters | fall | fall | 2008.43 | 2010.39 | 2010.39 | +0.10 % | +0.10 % | yes |
| sky130_mux | rise | rise | 1377.89 | 1399.12 | 1399.12 | +1.54 % | +1.54 % | yes |
| sky130_mux | fall | fall | 871.07 | 874.08 | 874.08 | +0.35 % | +0.35 % | yes |
| sky130_states | rise | rise | 1218.37 | 1240.71 | 1240.71 | +1.83 % | +1.83 % | yes |
| sky130_states | fall | fall | 1620.03 | 1628.53 | 1628.53 | +0.52 % | +0.52 % | yes |
| sky130_sum | rise | rise | 1412.05 | 1438.61 | 1438.61 | +1.88 % | +1.88 % | yes |
| sky130_sum | fall | fall | 2429.26 | 2433.13 | 2433.13 | +0.16 % | +0.16 % | yes |
| sky130_short | rise | fall | 311.34 | 314.08 | 314.08 | +0.88 % | +0.88 % | yes |
| sky130_short | fall | rise | 170.11 | 166.84 | 166.84 | -1.92 % | -1.92 % | yes |
| sg13g2_short | rise | fall | 222.85 | 221.02 | 221.02 | -0.82 % | -0.82 % | yes |
| sg13g2_short | fall | rise | 400.28 | 410.73 | 410.73 | +2.61 % | +2.61 % | yes |
| two_stages | rise | rise | 62.97 | 64.11 | 64.11 | +1.81 % | +1.81 % | yes |
| two_stages | fall | fall | 83.17 | 84.00 | 84.00 | +0.99 % | +0.99 % | yes |

## Output slew

| Case | Input | Output | ngspice (ps) | Calculator (ps) | OpenSTA (ps) | Calculator error | OpenSTA error | Of the path delay | Within bound |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_aoi | rise | fall | 39.32 | 68.16 | 68.16 | +73.35 % | +73.35 % | 2.26 % | yes |
| sg13g2_aoi | fall | rise | 65.52 | 76.89 | 76.89 | +17.36 % | +17.36 % | 0.46 % | yes |
| sg13g2_buffers | rise | rise | 97.96 | 104.92 | 104.92 | +7.10 % | +7.10 % | 0.37 % | yes |
| sg13g2_buffers | fall | fall | 114.68 | 124.60 | 124.60 | +8.65 % | +8.65 % | 0.43 % | yes |
| sg13g2_gates | rise | fall | 273.56 | 284.35 | 284.35 | +3.94 % | +3.94 % | 0.34 % | yes |
| sg13g2_gates | fall | rise | 154.13 | 155.93 | 155.93 | +1.17 % | +1.17 % | 0.09 % | yes |
| sg13g2_mixed | rise | fall | 844.19 | 836.58 | 836.58 | -0.90 % | -0.90 % | 0.47 % | yes |
| sg13g2_mixed | fall | rise | 1223.01 | 1232.57 | 1232.57 | +0.78 % | +0.78 % | 0.62 % | yes |
| sg13g2_mux | rise | fall | 56.00 | 58.44 | 58.44 | +4.37 % | +4.37 % | 0.13 % | yes |
| sg13g2_mux | fall | rise | 44.54 | 63.02 | 63.02 | +41.48 % | +41.48 % | 0.94 % | yes |
| sg13g2_xnor | rise | fall | 328.06 | 333.87 | 333.87 | +1.77 % | +1.77 % | 0.19 % | yes |
| sg13g2_xnor | fall | rise | 253.34 | 257.48 | 257.48 | +1.64 % | +1.64 % | 0.18 % | yes |
| sky130_aoi | rise | fall | 300.08 | 284.67 | 284.67 | -5.14 % | -5.14 % | 0.90 % | yes |
| sky130_aoi | fall | rise | 1542.18 | 1541.47 | 1541.47 | -0.05 % | -0.05 % | 0.02 % | yes |
| sky130_carry | rise | rise | 59.37 | 58.70 | 58.70 | -1.13 % | -1.13 % | 0.08 % | yes |
| sky130_carry | fall | fall | 137.63 | 144.97 | 144.97 | +5.33 % | +5.33 % | 0.33 % | yes |
| sky130_gates | rise | fall | 44.05 | 46.42 | 46.42 | +5.38 % | +5.38 % | 0.19 % | yes |
| sky130_gates | fall | rise | 38.75 | 41.19 | 41.19 | +6.31 % | +6.31 % | 0.15 % | yes |
| sky130_inverters | rise | rise | 2107.60 | 2113.99 | 2113.99 | +0.30 % | +0.30 % | 0.23 % | yes |
| sky130_inverters | fall | fall | 1439.07 | 1437.41 | 1437.41 | -0.12 % | -0.12 % | 0.08 % | yes |
| sky130_mux | rise | rise | 25.09 | 35.25 | 35.25 | +40.49 % | +40.49 % | 0.74 % | yes |
| sky130_mux | fall | fall | 22.73 | 24.42 | 24.42 | +7.43 % | +7.43 % | 0.19 % | yes |
| sky130_states | rise | rise | 470.07 | 468.95 | 468.95 | -0.24 % | -0.24 % | 0.09 % | yes |
| sky130_states | fall | fall | 225.15 | 215.50 | 215.50 | -4.29 % | -4.29 % | 0.60 % | yes |
| sky130_sum | rise | rise | 63.65 | 66.98 | 66.98 | +5.22 % | +5.22 % | 0.24 % | yes |
| sky130_sum | fall | fall | 103.98 | 114.27 | 114.27 | +9.90 % | +9.90 % | 0.42 % | yes |
| sky130_short | rise | fall | 50.39 | 51.46 | 51.46 | +2.13 % | +2.13 % | 0.34 % | yes |
| sky130_short | fall | rise | 38.96 | 37.57 | 37.57 | -3.56 % | -3.56 % | 0.82 % | yes |
| sg13g2_short | rise | fall | 15.09 | 13.54 | 13.54 | -10.28 % | -10.28 % | 0.70 % | yes |
| sg13g2_short | fall | rise | 24.77 | 20.70 | 20.70 | -16.42 % | -16.42 % | 1.02 % | yes |
| two_stages | rise | rise | 18.33 | 16.65 | 16.65 | -9.16 % | -9.16 % | 2.67 % | yes |
| two_stages | fall | fall | 14.17 | 13.30 | 13.30 | -6.13 % | -6.13 % | 1.04 % | yes |

The largest path delay error is 7.39 % (sg13g2_aoi, input rise) and the largest output slew error 2.67 % of the path delay (two_stages, input rise).
