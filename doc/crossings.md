# Crossings of the supply, temperature and passive ranges

The five locked corners pair slow transistors with cold or hot and high-corner passives, and fast
transistors with hot, high supply and low-corner passives. The specification's ranges allow other
pairings, and before the corners count as closed we run each block's short benches once at six of
them. They are not locked corners, so `make crossings` writes its own configuration
(build/crossings/crossings.toml: the project's benches and rows, the locked limits, these six
corners and no faults) and runs every bench at every crossing with `signoff sim`. CI does not run it.

| crossing | process | supply | temperature | res_high_po, MIM |
|---|---|---|---|---|
| ss_cold_rclow | ss | 1.62 V | -20 C | low |
| ff_hot_low | ff | 1.62 V | 100 C | nominal |
| ff_cold_high | ff | 1.98 V | -20 C | nominal |
| ss_hot_rclow | ss | 1.62 V | 100 C | low |
| tt_low | tt | 1.62 V | 27 C | nominal |
| tt_high | tt | 1.98 V | 27 C | nominal |

Every row that holds at every corner is judged at the crossings as signoff judges it. Rows kept to
typical (power, typical_multiplies) are not, so the power bench's figure there is printed only.
The configuration adds one row of its own, crossing_dac_monotonic: the DAC alone must keep a
positive step between every pair of adjacent codes. The project's headroom row, kept to the cold
low-supply corners in the sign-off, holds at every crossing here.

## What the crossings found

Three blocks were mended at the crossings, and after the repairs every row holds at all six of them
with the core extracted (`make crossings` at the commit that follows the core's final draw).

- Trim DAC vref loop: at ff_hot_low the OTA input pair (MIA) kept only 31.7 mV of Vds - Vdsat, and
  the loop's phase margin was 40 to 44 degrees at every crossing. MF's larger W/L lowers og and
  leaves MIA about 100 mV, and a larger CC gives 60 degrees or more everywhere (design failures 13
  and 14).
- Bias: nonlinearity was 3.48 % FS at ss_cold_rclow, because the squarers' rest overdrive Vov0 came
  from the fixed external reference through a res_high_po and fell to 105 mV with low passives. The
  Vgs multiplier now makes Vov0 a ratio of like resistors, 134 to 148 mV at all eleven corners, and
  the worst crossing (ff_cold_high) reads 2.57 % FS (design failures 16 to 18). Its loop is a new
  row, vbsq_loop_stable, with about 90 degrees everywhere.
- Transconductors and load: bandwidth was 95.0 MHz at ff_hot_low, where the passives are nominal.
  With the smaller input pairs and RL of 2.03 kOhm it reads 104.1 MHz there (design failures 9
  and 10). The least bandwidth of all corners and crossings is still the locked ss_hot.

The crossings were run again after the tap capacitor fell to 1.07 pF and the trim DAC gained its
bandgap and replica transconductor (`make crossings` at 87ec070, core extracted). Every row still
holds at all six, bandwidth_margin included (120.8 MHz at ff_hot_low is the least). The headroom is
the thin figure now: 6.2 mV at ss_hot_rclow, on a tail unit of the DAC's replica transconductor
(MTYR0), whose input common mode follows the bandgap's VBE, and 12.4 mV at ss_cold_rclow.

## Results

Written by `make crossings` (benches/crossings.py). The core is its extracted layout and the other blocks are schematic. "no row" marks a figure that no row judges.

| crossing | bench | figure | result | met | command |
|---|---|---|---|---|---|
| ss_cold_rclow | dc | nonlin_pct | 1.8749 | nonlinearity: met on the schematic | `signoff sim build/crossings/crossings.toml dc --corner ss_cold_rclow -j 1` |
| ss_cold_rclow | dc | fs_mv | 34.783 | no row | `signoff sim build/crossings/crossings.toml dc --corner ss_cold_rclow -j 1` |
| ss_cold_rclow | headroom | vds_margin_mv | 12.4 | headroom: met on the schematic | `signoff sim build/crossings/crossings.toml headroom --corner ss_cold_rclow -j 1` |
| ss_cold_rclow | headroom | load_steer_pct | 71.2 | load_swing: met on the schematic | `signoff sim build/crossings/crossings.toml headroom --corner ss_cold_rclow -j 1` |
| ss_cold_rclow | ac | bw_mhz | 139.22 | bandwidth: met on the schematic; bandwidth_margin: met on the schematic | `signoff sim build/crossings/crossings.toml ac --corner ss_cold_rclow -j 1` |
| ss_cold_rclow | ac | ab_pole_mhz | 150.06 | no row | `signoff sim build/crossings/crossings.toml ac --corner ss_cold_rclow -j 1` |
| ss_cold_rclow | stability | pm_deg | 61.959 | vref_loop_stable: met on the schematic | `signoff sim build/crossings/crossings.toml stability --corner ss_cold_rclow -j 1` |
| ss_cold_rclow | stability | ugf_mhz | 0.2125 | no row | `signoff sim build/crossings/crossings.toml stability --corner ss_cold_rclow -j 1` |
| ss_cold_rclow | stability | pm_vbsq_deg | 92.301 | vbsq_loop_stable: met on the schematic | `signoff sim build/crossings/crossings.toml stability --corner ss_cold_rclow -j 1` |
| ss_cold_rclow | startup | startup_vout_err_mv | 7.8795e-06 | startup: met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ss_cold_rclow -j 1` |
| ss_cold_rclow | power | power_mw | 1.429 | no row | `signoff sim build/crossings/crossings.toml power --corner ss_cold_rclow -j 1` |
| ss_cold_rclow | bias_probe | vov0 | 0.14115 | no row | `signoff sim build/crossings/crossings.toml bias_probe --corner ss_cold_rclow -j 1` |
| ss_cold_rclow | bias_probe | it | 0.00012613 | no row | `signoff sim build/crossings/crossings.toml bias_probe --corner ss_cold_rclow -j 1` |
| ss_cold_rclow | bias_probe | itail | 0.00012497 | no row | `signoff sim build/crossings/crossings.toml bias_probe --corner ss_cold_rclow -j 1` |
| ss_cold_rclow | dac_probe | lsb_pct_fs | 0.46253 | no row | `signoff sim build/crossings/crossings.toml dac_probe --corner ss_cold_rclow -j 1` |
| ss_cold_rclow | dac_probe | step_max_pct_fs | 0.46269 | no row | `signoff sim build/crossings/crossings.toml dac_probe --corner ss_cold_rclow -j 1` |
| ss_cold_rclow | dac_probe | step_min_na | 87.578 | crossing_dac_monotonic: met on the schematic | `signoff sim build/crossings/crossings.toml dac_probe --corner ss_cold_rclow -j 1` |
| ff_hot_low | dc | nonlin_pct | 2.1152 | nonlinearity: met on the schematic | `signoff sim build/crossings/crossings.toml dc --corner ff_hot_low -j 1` |
| ff_hot_low | dc | fs_mv | 26.337 | no row | `signoff sim build/crossings/crossings.toml dc --corner ff_hot_low -j 1` |
| ff_hot_low | headroom | vds_margin_mv | 41.3 | headroom: met on the schematic | `signoff sim build/crossings/crossings.toml headroom --corner ff_hot_low -j 1` |
| ff_hot_low | headroom | load_steer_pct | 57.5 | load_swing: met on the schematic | `signoff sim build/crossings/crossings.toml headroom --corner ff_hot_low -j 1` |
| ff_hot_low | ac | bw_mhz | 120.75 | bandwidth: met on the schematic; bandwidth_margin: met on the schematic | `signoff sim build/crossings/crossings.toml ac --corner ff_hot_low -j 1` |
| ff_hot_low | ac | ab_pole_mhz | 123.98 | no row | `signoff sim build/crossings/crossings.toml ac --corner ff_hot_low -j 1` |
| ff_hot_low | stability | pm_deg | 62.199 | vref_loop_stable: met on the schematic | `signoff sim build/crossings/crossings.toml stability --corner ff_hot_low -j 1` |
| ff_hot_low | stability | ugf_mhz | 0.1613 | no row | `signoff sim build/crossings/crossings.toml stability --corner ff_hot_low -j 1` |
| ff_hot_low | stability | pm_vbsq_deg | 91.746 | vbsq_loop_stable: met on the schematic | `signoff sim build/crossings/crossings.toml stability --corner ff_hot_low -j 1` |
| ff_hot_low | startup | startup_vout_err_mv | 3.1364e-06 | startup: met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ff_hot_low -j 1` |
| ff_hot_low | power | power_mw | 1.2721 | no row | `signoff sim build/crossings/crossings.toml power --corner ff_hot_low -j 1` |
| ff_hot_low | bias_probe | vov0 | 0.13736 | no row | `signoff sim build/crossings/crossings.toml bias_probe --corner ff_hot_low -j 1` |
| ff_hot_low | bias_probe | it | 6.3822e-05 | no row | `signoff sim build/crossings/crossings.toml bias_probe --corner ff_hot_low -j 1` |
| ff_hot_low | bias_probe | itail | 0.0001203 | no row | `signoff sim build/crossings/crossings.toml bias_probe --corner ff_hot_low -j 1` |
| ff_hot_low | dac_probe | lsb_pct_fs | 0.44558 | no row | `signoff sim build/crossings/crossings.toml dac_probe --corner ff_hot_low -j 1` |
| ff_hot_low | dac_probe | step_max_pct_fs | 0.446 | no row | `signoff sim build/crossings/crossings.toml dac_probe --corner ff_hot_low -j 1` |
| ff_hot_low | dac_probe | step_min_na | 58.112 | crossing_dac_monotonic: met on the schematic | `signoff sim build/crossings/crossings.toml dac_probe --corner ff_hot_low -j 1` |
| ff_cold_high | dc | nonlin_pct | 2.5702 | nonlinearity: met on the schematic | `signoff sim build/crossings/crossings.toml dc --corner ff_cold_high -j 1` |
| ff_cold_high | dc | fs_mv | 50.53 | no row | `signoff sim build/crossings/crossings.toml dc --corner ff_cold_high -j 1` |
| ff_cold_high | headroom | vds_margin_mv | 121 | headroom: met on the schematic | `signoff sim build/crossings/crossings.toml headroom --corner ff_cold_high -j 1` |
| ff_cold_high | headroom | load_steer_pct | 72.3 | load_swing: met on the schematic | `signoff sim build/crossings/crossings.toml headroom --corner ff_cold_high -j 1` |
| ff_cold_high | ac | bw_mhz | 128.89 | bandwidth: met on the schematic; bandwidth_margin: met on the schematic | `signoff sim build/crossings/crossings.toml ac --corner ff_cold_high -j 1` |
| ff_cold_high | ac | ab_pole_mhz | 139.06 | no row | `signoff sim build/crossings/crossings.toml ac --corner ff_cold_high -j 1` |
| ff_cold_high | stability | pm_deg | 56.344 | vref_loop_stable: met on the schematic | `signoff sim build/crossings/crossings.toml stability --corner ff_cold_high -j 1` |
| ff_cold_high | stability | ugf_mhz | 0.2361 | no row | `signoff sim build/crossings/crossings.toml stability --corner ff_cold_high -j 1` |
| ff_cold_high | stability | pm_vbsq_deg | 91.125 | vbsq_loop_stable: met on the schematic | `signoff sim build/crossings/crossings.toml stability --corner ff_cold_high -j 1` |
| ff_cold_high | startup | startup_vout_err_mv | 5.3473e-06 | startup: met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ff_cold_high -j 1` |
| ff_cold_high | power | power_mw | 1.8164 | no row | `signoff sim build/crossings/crossings.toml power --corner ff_cold_high -j 1` |
| ff_cold_high | bias_probe | vov0 | 0.13515 | no row | `signoff sim build/crossings/crossings.toml bias_probe --corner ff_cold_high -j 1` |
| ff_cold_high | bias_probe | it | 0.00011862 | no row | `signoff sim build/crossings/crossings.toml bias_probe --corner ff_cold_high -j 1` |
| ff_cold_high | bias_probe | itail | 0.00012131 | no row | `signoff sim build/crossings/crossings.toml bias_probe --corner ff_cold_high -j 1` |
| ff_cold_high | dac_probe | lsb_pct_fs | 0.45818 | no row | `signoff sim build/crossings/crossings.toml dac_probe --corner ff_cold_high -j 1` |
| ff_cold_high | dac_probe | step_max_pct_fs | 0.4583 | no row | `signoff sim build/crossings/crossings.toml dac_probe --corner ff_cold_high -j 1` |
| ff_cold_high | dac_probe | step_min_na | 109.93 | crossing_dac_monotonic: met on the schematic | `signoff sim build/crossings/crossings.toml dac_probe --corner ff_cold_high -j 1` |
| ss_hot_rclow | dc | nonlin_pct | 1.48 | nonlinearity: met on the schematic | `signoff sim build/crossings/crossings.toml dc --corner ss_hot_rclow -j 1` |
| ss_hot_rclow | dc | fs_mv | 18.787 | no row | `signoff sim build/crossings/crossings.toml dc --corner ss_hot_rclow -j 1` |
| ss_hot_rclow | headroom | vds_margin_mv | 6.2 | headroom: met on the schematic | `signoff sim build/crossings/crossings.toml headroom --corner ss_hot_rclow -j 1` |
| ss_hot_rclow | headroom | load_steer_pct | 56.4 | load_swing: met on the schematic | `signoff sim build/crossings/crossings.toml headroom --corner ss_hot_rclow -j 1` |
| ss_hot_rclow | ac | bw_mhz | 135.94 | bandwidth: met on the schematic; bandwidth_margin: met on the schematic | `signoff sim build/crossings/crossings.toml ac --corner ss_hot_rclow -j 1` |
| ss_hot_rclow | ac | ab_pole_mhz | 133.28 | no row | `signoff sim build/crossings/crossings.toml ac --corner ss_hot_rclow -j 1` |
| ss_hot_rclow | stability | pm_deg | 65.944 | vref_loop_stable: met on the schematic | `signoff sim build/crossings/crossings.toml stability --corner ss_hot_rclow -j 1` |
| ss_hot_rclow | stability | ugf_mhz | 0.1471 | no row | `signoff sim build/crossings/crossings.toml stability --corner ss_hot_rclow -j 1` |
| ss_hot_rclow | stability | pm_vbsq_deg | 91.697 | vbsq_loop_stable: met on the schematic | `signoff sim build/crossings/crossings.toml stability --corner ss_hot_rclow -j 1` |
| ss_hot_rclow | startup | startup_vout_err_mv | 5.6195e-06 | startup: met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ss_hot_rclow -j 1` |
| ss_hot_rclow | power | power_mw | 1.2841 | no row | `signoff sim build/crossings/crossings.toml power --corner ss_hot_rclow -j 1` |
| ss_hot_rclow | bias_probe | vov0 | 0.14446 | no row | `signoff sim build/crossings/crossings.toml bias_probe --corner ss_hot_rclow -j 1` |
| ss_hot_rclow | bias_probe | it | 6.8241e-05 | no row | `signoff sim build/crossings/crossings.toml bias_probe --corner ss_hot_rclow -j 1` |
| ss_hot_rclow | bias_probe | itail | 0.00012388 | no row | `signoff sim build/crossings/crossings.toml bias_probe --corner ss_hot_rclow -j 1` |
| ss_hot_rclow | dac_probe | lsb_pct_fs | 0.45259 | no row | `signoff sim build/crossings/crossings.toml dac_probe --corner ss_hot_rclow -j 1` |
| ss_hot_rclow | dac_probe | step_max_pct_fs | 0.45309 | no row | `signoff sim build/crossings/crossings.toml dac_probe --corner ss_hot_rclow -j 1` |
| ss_hot_rclow | dac_probe | step_min_na | 47.683 | crossing_dac_monotonic: met on the schematic | `signoff sim build/crossings/crossings.toml dac_probe --corner ss_hot_rclow -j 1` |
| tt_low | dc | nonlin_pct | 1.7219 | nonlinearity: met on the schematic | `signoff sim build/crossings/crossings.toml dc --corner tt_low -j 1` |
| tt_low | dc | fs_mv | 34.109 | no row | `signoff sim build/crossings/crossings.toml dc --corner tt_low -j 1` |
| tt_low | headroom | vds_margin_mv | 104.8 | headroom: met on the schematic | `signoff sim build/crossings/crossings.toml headroom --corner tt_low -j 1` |
| tt_low | headroom | load_steer_pct | 65.3 | load_swing: met on the schematic | `signoff sim build/crossings/crossings.toml headroom --corner tt_low -j 1` |
| tt_low | ac | bw_mhz | 128.65 | bandwidth: met on the schematic; bandwidth_margin: met on the schematic | `signoff sim build/crossings/crossings.toml ac --corner tt_low -j 1` |
| tt_low | ac | ab_pole_mhz | 136.37 | no row | `signoff sim build/crossings/crossings.toml ac --corner tt_low -j 1` |
| tt_low | stability | pm_deg | 60.383 | vref_loop_stable: met on the schematic | `signoff sim build/crossings/crossings.toml stability --corner tt_low -j 1` |
| tt_low | stability | ugf_mhz | 0.1945 | no row | `signoff sim build/crossings/crossings.toml stability --corner tt_low -j 1` |
| tt_low | stability | pm_vbsq_deg | 92.269 | vbsq_loop_stable: met on the schematic | `signoff sim build/crossings/crossings.toml stability --corner tt_low -j 1` |
| tt_low | startup | startup_vout_err_mv | 1.0271e-05 | startup: met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner tt_low -j 1` |
| tt_low | power | power_mw | 1.3734 | no row | `signoff sim build/crossings/crossings.toml power --corner tt_low -j 1` |
| tt_low | bias_probe | vov0 | 0.13776 | no row | `signoff sim build/crossings/crossings.toml bias_probe --corner tt_low -j 1` |
| tt_low | bias_probe | it | 9.3419e-05 | no row | `signoff sim build/crossings/crossings.toml bias_probe --corner tt_low -j 1` |
| tt_low | bias_probe | itail | 0.00012209 | no row | `signoff sim build/crossings/crossings.toml bias_probe --corner tt_low -j 1` |
| tt_low | dac_probe | lsb_pct_fs | 0.45818 | no row | `signoff sim build/crossings/crossings.toml dac_probe --corner tt_low -j 1` |
| tt_low | dac_probe | step_max_pct_fs | 0.45826 | no row | `signoff sim build/crossings/crossings.toml dac_probe --corner tt_low -j 1` |
| tt_low | dac_probe | step_min_na | 75.003 | crossing_dac_monotonic: met on the schematic | `signoff sim build/crossings/crossings.toml dac_probe --corner tt_low -j 1` |
| tt_high | dc | nonlin_pct | 1.681 | nonlinearity: met on the schematic | `signoff sim build/crossings/crossings.toml dc --corner tt_high -j 1` |
| tt_high | dc | fs_mv | 34.385 | no row | `signoff sim build/crossings/crossings.toml dc --corner tt_high -j 1` |
| tt_high | headroom | vds_margin_mv | 106.9 | headroom: met on the schematic | `signoff sim build/crossings/crossings.toml headroom --corner tt_high -j 1` |
| tt_high | headroom | load_steer_pct | 65.5 | load_swing: met on the schematic | `signoff sim build/crossings/crossings.toml headroom --corner tt_high -j 1` |
| tt_high | ac | bw_mhz | 128.22 | bandwidth: met on the schematic; bandwidth_margin: met on the schematic | `signoff sim build/crossings/crossings.toml ac --corner tt_high -j 1` |
| tt_high | ac | ab_pole_mhz | 136.69 | no row | `signoff sim build/crossings/crossings.toml ac --corner tt_high -j 1` |
| tt_high | stability | pm_deg | 60.233 | vref_loop_stable: met on the schematic | `signoff sim build/crossings/crossings.toml stability --corner tt_high -j 1` |
| tt_high | stability | ugf_mhz | 0.1962 | no row | `signoff sim build/crossings/crossings.toml stability --corner tt_high -j 1` |
| tt_high | stability | pm_vbsq_deg | 91.39 | vbsq_loop_stable: met on the schematic | `signoff sim build/crossings/crossings.toml stability --corner tt_high -j 1` |
| tt_high | startup | startup_vout_err_mv | 8.3615e-06 | startup: met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner tt_high -j 1` |
| tt_high | power | power_mw | 1.692 | no row | `signoff sim build/crossings/crossings.toml power --corner tt_high -j 1` |
| tt_high | bias_probe | vov0 | 0.13817 | no row | `signoff sim build/crossings/crossings.toml bias_probe --corner tt_high -j 1` |
| tt_high | bias_probe | it | 9.3881e-05 | no row | `signoff sim build/crossings/crossings.toml bias_probe --corner tt_high -j 1` |
| tt_high | bias_probe | itail | 0.00012209 | no row | `signoff sim build/crossings/crossings.toml bias_probe --corner tt_high -j 1` |
| tt_high | dac_probe | lsb_pct_fs | 0.46106 | no row | `signoff sim build/crossings/crossings.toml dac_probe --corner tt_high -j 1` |
| tt_high | dac_probe | step_max_pct_fs | 0.46116 | no row | `signoff sim build/crossings/crossings.toml dac_probe --corner tt_high -j 1` |
| tt_high | dac_probe | step_min_na | 75.592 | crossing_dac_monotonic: met on the schematic | `signoff sim build/crossings/crossings.toml dac_probe --corner tt_high -j 1` |
