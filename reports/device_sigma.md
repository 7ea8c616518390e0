# Device threshold sigma

Every transistor of the characterised cells takes a threshold sigma from its kit's own mismatch expression, evaluated at its W, L and m from the parameter values in the kit's model files. One area-law coefficient A_vt per kit and device kind, in sigma = A_vt / sqrt(W L m) with W and L in micrometres, is fitted over the sizes of the kit's cells by least squares on the ratio of fitted to kit sigma, each size counted once. A size uses the fitted sigma where it lies within 10 % of the kit's, and the kit's otherwise.

The sigma used at each size is then compared with the spread of 300 devices drawn by ngspice from the kit's own mismatch models at one fixed seed per size. The spread is the standard deviation, about the sample mean, of the delvto that ngspice prints for each drawn device, which is the very parameter that carries the kit's threshold draw. The check fails where the used sigma lies more than 15 % from the spread.

This report was written by `idelcalc device-sigma --kit kits/sky130.toml --corner tt_025C_1v80 --kit kits/sg13g2.toml --corner typ_1p20V_25C -j 2 --cache build/cache --quiet --larger-sample 1200 --report reports/device_sigma.md --commit 7082097` on 2026-12-20 at commit 7082097. The samples took 31.3 ngspice seconds, and the larger samples 570.9.

## sky130, corner tt_025C_1v80

The mismatch models are `.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt_mm`. W and L on the cells' device lines are in units of 1e-06 m.

| Device | Model | Coefficient | Value | Mismatch expression | Fitted A_vt (mV um) |
|---|---|---|---|---|---|
| nfet_01v8 | sky130_fd_pr__nfet_01v8 | `sw_mm_vth0_sky130_fd_pr__nfet_01v8` ($PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice:63) | 0.003356 | `delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}` ($PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice:10047) | 11.38 |
| pfet_01v8_hvt | sky130_fd_pr__pfet_01v8_hvt | `sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt` ($PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice:70) | 0.0055 | `delvto = {(sw_vth0_sky130_fd_pr__pfet_01v8_hvt+sw_vth0_sky130_fd_pr__pfet_01v8_hvt_mc)*(0.023*8/l+0.977)*(0.024*7/w+0.976)*(0.00055*56/(w*l)+0.99945)-0.0025/l+4e-4/(l*w)+sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}` ($PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice:21823) | 5.50 |

### sky130 nfet_01v8

| W (um) | L (um) | m | Devices | Kit sigma (mV) | Fitted sigma (mV) | Fit residual | Used | Used sigma (mV) | Sample spread (mV) | Error | Seed |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.65 | 0.15 | 1 | 37 | 32.19 | 36.44 | +13.2 % | kit | 32.19 | 31.53 | +2.1 % | 111130998 |
| 0.42 | 0.15 | 1 | 12 | 55.45 | 45.33 | -18.2 % | kit | 55.45 | 56.90 | -2.6 % | 2092002984 |

The area law does not hold for sky130 nfet_01v8: the kit's own sigma implies A_vt of 10.05 mV um at W 0.65 L 0.15 m 1, 13.92 mV um at W 0.42 L 0.15 m 1. The fitted 11.38 mV um misses the kit's value by more than 10 % at 2 of 2 sizes, which take the kit's value. No single coefficient lies within 10 % of the kit at every size.

### sky130 pfet_01v8_hvt

| W (um) | L (um) | m | Devices | Kit sigma (mV) | Fitted sigma (mV) | Fit residual | Used | Used sigma (mV) | Sample spread (mV) | Error | Seed |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.15 | 1 | 37 | 14.20 | 14.20 | 0.0 % | fitted | 14.20 | 14.10 | +0.7 % | 255892565 |
| 0.42 | 0.15 | 1 | 12 | 21.91 | 21.91 | 0.0 % | fitted | 21.91 | 21.77 | +0.6 % | 1778467170 |

## sg13g2, corner typ_1p20V_25C

The mismatch models are `.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_tt_mismatch`. W and L on the cells' device lines are in units of 1 m.

| Device | Model | Coefficient | Value | Mismatch expression | Fitted A_vt (mV um) |
|---|---|---|---|---|---|
| lv_nmos | sg13_lv_nmos | `sg13g2_lv_nmos_delvto_mm` ($PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib:20) | 0.0039 | `delvto = 'agauss(0, sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'` ($PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mod_mismatch.lib:87) | 3.90 |
| lv_pmos | sg13_lv_pmos | `sg13g2_lv_pmos_delvto_mm` ($PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib:25) | 0.0022 | `delvto = 'agauss(0, sg13g2_lv_pmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'` ($PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mod_mismatch.lib:173) | 2.20 |

### sg13g2 lv_nmos

| W (um) | L (um) | m | Devices | Kit sigma (mV) | Fitted sigma (mV) | Fit residual | Used | Used sigma (mV) | Sample spread (mV) | Error | Seed |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.74 | 0.13 | 1 | 16 | 12.57 | 12.57 | 0.0 % | fitted | 12.57 | 13.99 | -10.1 % | 1462396557 |
| 0.55 | 0.13 | 1 | 1 | 14.59 | 14.59 | 0.0 % | fitted | 14.59 | 15.00 | -2.8 % | 435301899 |
| 0.64 | 0.13 | 1 | 2 | 13.52 | 13.52 | 0.0 % | fitted | 13.52 | 13.80 | -2.0 % | 1403815693 |
| 0.77 | 0.13 | 1 | 3 | 12.33 | 12.33 | 0.0 % | fitted | 12.33 | 12.68 | -2.8 % | 1697413768 |
| 2.22 | 0.13 | 1 | 1 | 7.26 | 7.26 | 0.0 % | fitted | 7.26 | 7.70 | -5.7 % | 926681539 |
| 5.92 | 0.13 | 1 | 1 | 4.45 | 4.45 | 0.0 % | fitted | 4.45 | 4.39 | +1.4 % | 492443668 |

### sg13g2 lv_pmos

| W (um) | L (um) | m | Devices | Kit sigma (mV) | Fitted sigma (mV) | Fit residual | Used | Used sigma (mV) | Sample spread (mV) | Error | Seed |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.12 | 0.13 | 1 | 15 | 5.77 | 5.77 | 0.0 % | fitted | 5.77 | 5.58 | +3.2 % | 760249036 |
| 1 | 0.13 | 1 | 4 | 6.10 | 6.10 | 0.0 % | fitted | 6.10 | 6.03 | +1.2 % | 340931725 |
| 0.84 | 0.13 | 1 | 3 | 6.66 | 6.66 | 0.0 % | fitted | 6.66 | 7.08 | -5.9 % | 271689936 |
| 8.96 | 0.13 | 1 | 1 | 2.04 | 2.04 | 0.0 % | fitted | 2.04 | 1.98 | +2.8 % | 511358366 |
| 3.36 | 0.13 | 1 | 1 | 3.33 | 3.33 | 0.0 % | fitted | 3.33 | 3.31 | +0.5 % | 1752331868 |

## Larger samples

Every sampled size was also drawn with 1200 devices, once at the check's seed and once at a second seed of the same size. The first 300 devices at the check's seed repeat the check's own draws, which this run confirmed value for value, so that column extends the check's sample. The second seed is independent of it. One 1200-device spread scatters by 2.0 % and one 300-device spread by 4.1 %. These figures come from the run named above and are reported only, so they pass or fail nothing.

| Kit | Device | W (um) | L (um) | m | Used sigma (mV) | 300 at the check's seed (mV) | Error | 1200 at the check's seed (mV) | Error | Second seed | 1200 at the second seed (mV) | Error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130 | nfet_01v8 | 0.65 | 0.15 | 1 | 32.19 | 31.53 | +2.1 % | 30.52 | +5.5 % | 1407761912 | 32.52 | -1.0 % |
| sky130 | nfet_01v8 | 0.42 | 0.15 | 1 | 55.45 | 56.90 | -2.6 % | 56.23 | -1.4 % | 698041862 | 55.76 | -0.6 % |
| sky130 | pfet_01v8_hvt | 1 | 0.15 | 1 | 14.20 | 14.10 | +0.7 % | 14.30 | -0.7 % | 1922029744 | 14.45 | -1.7 % |
| sky130 | pfet_01v8_hvt | 0.42 | 0.15 | 1 | 21.91 | 21.77 | +0.6 % | 21.51 | +1.9 % | 1959073694 | 22.56 | -2.9 % |
| sg13g2 | lv_nmos | 0.74 | 0.13 | 1 | 12.57 | 13.99 | -10.1 % | 13.68 | -8.1 % | 941858481 | 12.67 | -0.8 % |
| sg13g2 | lv_nmos | 0.55 | 0.13 | 1 | 14.59 | 15.00 | -2.8 % | 14.67 | -0.6 % | 2135457707 | 15.00 | -2.7 % |
| sg13g2 | lv_nmos | 0.64 | 0.13 | 1 | 13.52 | 13.80 | -2.0 % | 13.83 | -2.2 % | 377499523 | 14.00 | -3.4 % |
| sg13g2 | lv_nmos | 0.77 | 0.13 | 1 | 12.33 | 12.68 | -2.8 % | 12.17 | +1.2 % | 164364857 | 12.38 | -0.4 % |
| sg13g2 | lv_nmos | 2.22 | 0.13 | 1 | 7.26 | 7.70 | -5.7 % | 7.29 | -0.5 % | 43434665 | 7.37 | -1.4 % |
| sg13g2 | lv_nmos | 5.92 | 0.13 | 1 | 4.45 | 4.39 | +1.4 % | 4.52 | -1.6 % | 1518717244 | 4.37 | +1.8 % |
| sg13g2 | lv_pmos | 1.12 | 0.13 | 1 | 5.77 | 5.58 | +3.2 % | 5.63 | +2.4 % | 1741442086 | 5.67 | +1.6 % |
| sg13g2 | lv_pmos | 1 | 0.13 | 1 | 6.10 | 6.03 | +1.2 % | 6.19 | -1.5 % | 360859907 | 6.08 | +0.4 % |
| sg13g2 | lv_pmos | 0.84 | 0.13 | 1 | 6.66 | 7.08 | -5.9 % | 6.73 | -1.1 % | 1055891016 | 6.71 | -0.8 % |
| sg13g2 | lv_pmos | 8.96 | 0.13 | 1 | 2.04 | 1.98 | +2.8 % | 2.03 | +0.3 % | 1518315310 | 2.05 | -0.7 % |
| sg13g2 | lv_pmos | 3.36 | 0.13 | 1 | 3.33 | 3.31 | +0.5 % | 3.36 | -0.8 % | 4226245 | 3.34 | -0.2 % |
