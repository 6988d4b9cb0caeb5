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

The vref loop of the trim DAC was mended on the way. At ff_hot_low its OTA input pair (MIA) had
only 31.7 mV of Vds - Vdsat, and the loop's phase margin was 40 to 44 degrees at every crossing.
MF's larger W/L lowers og and leaves MIA 104 mV, and a larger CC gives 60 degrees or more at every
crossing (the trim DAC's block note and its failure notes have the details).

Two rows of the whole multiplier miss at a crossing. Neither moves with the DAC: both figures are the
same with the first cut's DAC (`signoff sim build/crossings/crossings.toml ac dc --corner
ff_hot_low,ss_cold_rclow`).

- nonlinearity at ss_cold_rclow: 3.48 % FS against 3 %. The constant-overdrive line sets
  Vov0 = Vov(MW) + (Iref/2) RB with a fixed external Iref, so Vov0 follows res_high_po. With low
  passives and cold it falls to 105 mV (bias_probe), against 134 to 170 mV at the locked corners, and
  the squarers compress. ff_cold_high (nominal passives, Vov0 126 mV) is close at 2.94 %. Raising
  Vov0 everywhere buys it with squarer current (IT goes as Vov0 squared, about 45 uA for 10 %),
  which the power row cannot carry. The fix is a bias current that goes as a Vgs over a res_high_po,
  so that Vov0 becomes a ratio of like resistors, as the DAC's vref is.
- bandwidth at ff_hot_low: 95.0 MHz against 100 (a/b pole 116 MHz). It does not depend on the
  supply (94.9 to 95.0 MHz from 1.62 to 1.98 V, `--at vdd=1.8,1.98`), and the locked ff_hot, the
  same transistors with low passives, gives 103.5 MHz at 1.62 V as at 1.98 V. The passives at
  their nominal values (the load's RL above all) are the difference, so this case belongs with the transconductor and load sizing now under way.

Both are open items until the blocks that own them are resized; `make crossings` is then run again.

## Results

Written by `make crossings` (benches/crossings.py); every figure is schematic. "no row" marks a figure that no row judges.

| crossing | bench | figure | result | met | command |
|---|---|---|---|---|---|
| ss_cold_rclow | dc | nonlin_pct | 3.4751 | nonlinearity: missed on the schematic | `signoff sim build/crossings/crossings.toml dc --corner ss_cold_rclow -j 1` |
| ss_cold_rclow | dc | fs_mv | 44.053 | no row | `signoff sim build/crossings/crossings.toml dc --corner ss_cold_rclow -j 1` |
| ss_cold_rclow | headroom | vds_margin_mv | 70 | headroom: met on the schematic | `signoff sim build/crossings/crossings.toml headroom --corner ss_cold_rclow -j 1` |
| ss_cold_rclow | headroom | load_steer_pct | 70.9 | load_swing: met on the schematic | `signoff sim build/crossings/crossings.toml headroom --corner ss_cold_rclow -j 1` |
| ss_cold_rclow | ac | bw_mhz | 117.66 | bandwidth: met on the schematic | `signoff sim build/crossings/crossings.toml ac --corner ss_cold_rclow -j 1` |
| ss_cold_rclow | ac | ab_pole_mhz | 133.48 | no row | `signoff sim build/crossings/crossings.toml ac --corner ss_cold_rclow -j 1` |
| ss_cold_rclow | stability | pm_deg | 62.001 | vref_loop_stable: met on the schematic | `signoff sim build/crossings/crossings.toml stability --corner ss_cold_rclow -j 1` |
| ss_cold_rclow | stability | ugf_mhz | 2.4842 | no row | `signoff sim build/crossings/crossings.toml stability --corner ss_cold_rclow -j 1` |
| ss_cold_rclow | startup | startup_vout_err_mv | 1.0845e-05 | startup: met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ss_cold_rclow -j 1` |
| ss_cold_rclow | power | power_mw | 1.3183 | no row | `signoff sim build/crossings/crossings.toml power --corner ss_cold_rclow -j 1` |
| ss_cold_rclow | bias_probe | vov0 | 0.10533 | no row | `signoff sim build/crossings/crossings.toml bias_probe --corner ss_cold_rclow -j 1` |
| ss_cold_rclow | bias_probe | it | 7.9074e-05 | no row | `signoff sim build/crossings/crossings.toml bias_probe --corner ss_cold_rclow -j 1` |
| ss_cold_rclow | bias_probe | itail | 0.00012497 | no row | `signoff sim build/crossings/crossings.toml bias_probe --corner ss_cold_rclow -j 1` |
| ss_cold_rclow | dac_probe | lsb_pct_fs | 0.35363 | no row | `signoff sim build/crossings/crossings.toml dac_probe --corner ss_cold_rclow -j 1` |
| ss_cold_rclow | dac_probe | step_max_pct_fs | 0.35371 | no row | `signoff sim build/crossings/crossings.toml dac_probe --corner ss_cold_rclow -j 1` |
| ss_cold_rclow | dac_probe | step_min_na | 77.25 | crossing_dac_monotonic: met on the schematic | `signoff sim build/crossings/crossings.toml dac_probe --corner ss_cold_rclow -j 1` |
| ff_hot_low | dc | nonlin_pct | 1.3813 | nonlinearity: met on the schematic | `signoff sim build/crossings/crossings.toml dc --corner ff_hot_low -j 1` |
| ff_hot_low | dc | fs_mv | 36.851 | no row | `signoff sim build/crossings/crossings.toml dc --corner ff_hot_low -j 1` |
| ff_hot_low | headroom | vds_margin_mv | 101.1 | headroom: met on the schematic | `signoff sim build/crossings/crossings.toml headroom --corner ff_hot_low -j 1` |
| ff_hot_low | headroom | load_steer_pct | 57.3 | load_swing: met on the schematic | `signoff sim build/crossings/crossings.toml headroom --corner ff_hot_low -j 1` |
| ff_hot_low | ac | bw_mhz | 95.009 | bandwidth: missed on the schematic | `signoff sim build/crossings/crossings.toml ac --corner ff_hot_low -j 1` |
| ff_hot_low | ac | ab_pole_mhz | 115.98 | no row | `signoff sim build/crossings/crossings.toml ac --corner ff_hot_low -j 1` |
| ff_hot_low | stability | pm_deg | 60.868 | vref_loop_stable: met on the schematic | `signoff sim build/crossings/crossings.toml stability --corner ff_hot_low -j 1` |
| ff_hot_low | stability | ugf_mhz | 1.569 | no row | `signoff sim build/crossings/crossings.toml stability --corner ff_hot_low -j 1` |
| ff_hot_low | startup | startup_vout_err_mv | 6e-11 | startup: met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ff_hot_low -j 1` |
| ff_hot_low | power | power_mw | 1.3302 | no row | `signoff sim build/crossings/crossings.toml power --corner ff_hot_low -j 1` |
| ff_hot_low | bias_probe | vov0 | 0.15577 | no row | `signoff sim build/crossings/crossings.toml bias_probe --corner ff_hot_low -j 1` |
| ff_hot_low | bias_probe | it | 7.9066e-05 | no row | `signoff sim build/crossings/crossings.toml bias_probe --corner ff_hot_low -j 1` |
| ff_hot_low | bias_probe | itail | 0.0001203 | no row | `signoff sim build/crossings/crossings.toml bias_probe --corner ff_hot_low -j 1` |
| ff_hot_low | dac_probe | lsb_pct_fs | 0.34246 | no row | `signoff sim build/crossings/crossings.toml dac_probe --corner ff_hot_low -j 1` |
| ff_hot_low | dac_probe | step_max_pct_fs | 0.34289 | no row | `signoff sim build/crossings/crossings.toml dac_probe --corner ff_hot_low -j 1` |
| ff_hot_low | dac_probe | step_min_na | 44.177 | crossing_dac_monotonic: met on the schematic | `signoff sim build/crossings/crossings.toml dac_probe --corner ff_hot_low -j 1` |
| ff_cold_high | dc | nonlin_pct | 2.9407 | nonlinearity: met on the schematic | `signoff sim build/crossings/crossings.toml dc --corner ff_cold_high -j 1` |
| ff_cold_high | dc | fs_mv | 67.242 | no row | `signoff sim build/crossings/crossings.toml dc --corner ff_cold_high -j 1` |
| ff_cold_high | headroom | vds_margin_mv | 124.1 | headroom: met on the schematic | `signoff sim build/crossings/crossings.toml headroom --corner ff_cold_high -j 1` |
| ff_cold_high | headroom | load_steer_pct | 71.9 | load_swing: met on the schematic | `signoff sim build/crossings/crossings.toml headroom --corner ff_cold_high -j 1` |
| ff_cold_high | ac | bw_mhz | 103.22 | bandwidth: met on the schematic | `signoff sim build/crossings/crossings.toml ac --corner ff_cold_high -j 1` |
| ff_cold_high | ac | ab_pole_mhz | 124.49 | no row | `signoff sim build/crossings/crossings.toml ac --corner ff_cold_high -j 1` |
| ff_cold_high | stability | pm_deg | 59.965 | vref_loop_stable: met on the schematic | `signoff sim build/crossings/crossings.toml stability --corner ff_cold_high -j 1` |
| ff_cold_high | stability | ugf_mhz | 2.2444 | no row | `signoff sim build/crossings/crossings.toml stability --corner ff_cold_high -j 1` |
| ff_cold_high | startup | startup_vout_err_mv | 7.1921e-06 | startup: met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ff_cold_high -j 1` |
| ff_cold_high | power | power_mw | 1.7543 | no row | `signoff sim build/crossings/crossings.toml power --corner ff_cold_high -j 1` |
| ff_cold_high | bias_probe | vov0 | 0.12635 | no row | `signoff sim build/crossings/crossings.toml bias_probe --corner ff_cold_high -j 1` |
| ff_cold_high | bias_probe | it | 0.00010609 | no row | `signoff sim build/crossings/crossings.toml bias_probe --corner ff_cold_high -j 1` |
| ff_cold_high | bias_probe | itail | 0.00012131 | no row | `signoff sim build/crossings/crossings.toml bias_probe --corner ff_cold_high -j 1` |
| ff_cold_high | dac_probe | lsb_pct_fs | 0.3337 | no row | `signoff sim build/crossings/crossings.toml dac_probe --corner ff_cold_high -j 1` |
| ff_cold_high | dac_probe | step_max_pct_fs | 0.33381 | no row | `signoff sim build/crossings/crossings.toml dac_probe --corner ff_cold_high -j 1` |
| ff_cold_high | dac_probe | step_min_na | 74.101 | crossing_dac_monotonic: met on the schematic | `signoff sim build/crossings/crossings.toml dac_probe --corner ff_cold_high -j 1` |
| ss_hot_rclow | dc | nonlin_pct | 1.8161 | nonlinearity: met on the schematic | `signoff sim build/crossings/crossings.toml dc --corner ss_hot_rclow -j 1` |
| ss_hot_rclow | dc | fs_mv | 25.324 | no row | `signoff sim build/crossings/crossings.toml dc --corner ss_hot_rclow -j 1` |
| ss_hot_rclow | headroom | vds_margin_mv | 67.6 | headroom: met on the schematic | `signoff sim build/crossings/crossings.toml headroom --corner ss_hot_rclow -j 1` |
| ss_hot_rclow | headroom | load_steer_pct | 56.2 | load_swing: met on the schematic | `signoff sim build/crossings/crossings.toml headroom --corner ss_hot_rclow -j 1` |
| ss_hot_rclow | ac | bw_mhz | 108.05 | bandwidth: met on the schematic | `signoff sim build/crossings/crossings.toml ac --corner ss_hot_rclow -j 1` |
| ss_hot_rclow | ac | ab_pole_mhz | 124.65 | no row | `signoff sim build/crossings/crossings.toml ac --corner ss_hot_rclow -j 1` |
| ss_hot_rclow | stability | pm_deg | 60.655 | vref_loop_stable: met on the schematic | `signoff sim build/crossings/crossings.toml stability --corner ss_hot_rclow -j 1` |
| ss_hot_rclow | stability | ugf_mhz | 1.8515 | no row | `signoff sim build/crossings/crossings.toml stability --corner ss_hot_rclow -j 1` |
| ss_hot_rclow | startup | startup_vout_err_mv | 7.4205e-06 | startup: met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ss_hot_rclow -j 1` |
| ss_hot_rclow | power | power_mw | 1.2689 | no row | `signoff sim build/crossings/crossings.toml power --corner ss_hot_rclow -j 1` |
| ss_hot_rclow | bias_probe | vov0 | 0.13514 | no row | `signoff sim build/crossings/crossings.toml bias_probe --corner ss_hot_rclow -j 1` |
| ss_hot_rclow | bias_probe | it | 6.1267e-05 | no row | `signoff sim build/crossings/crossings.toml bias_probe --corner ss_hot_rclow -j 1` |
| ss_hot_rclow | bias_probe | itail | 0.00012388 | no row | `signoff sim build/crossings/crossings.toml bias_probe --corner ss_hot_rclow -j 1` |
| ss_hot_rclow | dac_probe | lsb_pct_fs | 0.36402 | no row | `signoff sim build/crossings/crossings.toml dac_probe --corner ss_hot_rclow -j 1` |
| ss_hot_rclow | dac_probe | step_max_pct_fs | 0.36446 | no row | `signoff sim build/crossings/crossings.toml dac_probe --corner ss_hot_rclow -j 1` |
| ss_hot_rclow | dac_probe | step_min_na | 45.947 | crossing_dac_monotonic: met on the schematic | `signoff sim build/crossings/crossings.toml dac_probe --corner ss_hot_rclow -j 1` |
| tt_low | dc | nonlin_pct | 1.8678 | nonlinearity: met on the schematic | `signoff sim build/crossings/crossings.toml dc --corner tt_low -j 1` |
| tt_low | dc | fs_mv | 46.024 | no row | `signoff sim build/crossings/crossings.toml dc --corner tt_low -j 1` |
| tt_low | headroom | vds_margin_mv | 109.7 | headroom: met on the schematic | `signoff sim build/crossings/crossings.toml headroom --corner tt_low -j 1` |
| tt_low | headroom | load_steer_pct | 65 | load_swing: met on the schematic | `signoff sim build/crossings/crossings.toml headroom --corner tt_low -j 1` |
| tt_low | ac | bw_mhz | 102.3 | bandwidth: met on the schematic | `signoff sim build/crossings/crossings.toml ac --corner tt_low -j 1` |
| tt_low | ac | ab_pole_mhz | 124.22 | no row | `signoff sim build/crossings/crossings.toml ac --corner tt_low -j 1` |
| tt_low | stability | pm_deg | 60.806 | vref_loop_stable: met on the schematic | `signoff sim build/crossings/crossings.toml stability --corner tt_low -j 1` |
| tt_low | stability | ugf_mhz | 1.9098 | no row | `signoff sim build/crossings/crossings.toml stability --corner tt_low -j 1` |
| tt_low | startup | startup_vout_err_mv | 1.3044e-05 | startup: met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner tt_low -j 1` |
| tt_low | power | power_mw | 1.3606 | no row | `signoff sim build/crossings/crossings.toml power --corner tt_low -j 1` |
| tt_low | bias_probe | vov0 | 0.1335 | no row | `signoff sim build/crossings/crossings.toml bias_probe --corner tt_low -j 1` |
| tt_low | bias_probe | it | 8.8867e-05 | no row | `signoff sim build/crossings/crossings.toml bias_probe --corner tt_low -j 1` |
| tt_low | bias_probe | itail | 0.00012209 | no row | `signoff sim build/crossings/crossings.toml bias_probe --corner tt_low -j 1` |
| tt_low | dac_probe | lsb_pct_fs | 0.34898 | no row | `signoff sim build/crossings/crossings.toml dac_probe --corner tt_low -j 1` |
| tt_low | dac_probe | step_max_pct_fs | 0.34909 | no row | `signoff sim build/crossings/crossings.toml dac_probe --corner tt_low -j 1` |
| tt_low | dac_probe | step_min_na | 59.921 | crossing_dac_monotonic: met on the schematic | `signoff sim build/crossings/crossings.toml dac_probe --corner tt_low -j 1` |
| tt_high | dc | nonlin_pct | 1.7865 | nonlinearity: met on the schematic | `signoff sim build/crossings/crossings.toml dc --corner tt_high -j 1` |
| tt_high | dc | fs_mv | 46.397 | no row | `signoff sim build/crossings/crossings.toml dc --corner tt_high -j 1` |
| tt_high | headroom | vds_margin_mv | 111.4 | headroom: met on the schematic | `signoff sim build/crossings/crossings.toml headroom --corner tt_high -j 1` |
| tt_high | headroom | load_steer_pct | 65.1 | load_swing: met on the schematic | `signoff sim build/crossings/crossings.toml headroom --corner tt_high -j 1` |
| tt_high | ac | bw_mhz | 102.21 | bandwidth: met on the schematic | `signoff sim build/crossings/crossings.toml ac --corner tt_high -j 1` |
| tt_high | ac | ab_pole_mhz | 124.6 | no row | `signoff sim build/crossings/crossings.toml ac --corner tt_high -j 1` |
| tt_high | stability | pm_deg | 60.203 | vref_loop_stable: met on the schematic | `signoff sim build/crossings/crossings.toml stability --corner tt_high -j 1` |
| tt_high | stability | ugf_mhz | 2.0396 | no row | `signoff sim build/crossings/crossings.toml stability --corner tt_high -j 1` |
| tt_high | startup | startup_vout_err_mv | 1.1145e-05 | startup: met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner tt_high -j 1` |
| tt_high | power | power_mw | 1.679 | no row | `signoff sim build/crossings/crossings.toml power --corner tt_high -j 1` |
| tt_high | bias_probe | vov0 | 0.13456 | no row | `signoff sim build/crossings/crossings.toml bias_probe --corner tt_high -j 1` |
| tt_high | bias_probe | it | 9.003e-05 | no row | `signoff sim build/crossings/crossings.toml bias_probe --corner tt_high -j 1` |
| tt_high | bias_probe | itail | 0.00012209 | no row | `signoff sim build/crossings/crossings.toml bias_probe --corner tt_high -j 1` |
| tt_high | dac_probe | lsb_pct_fs | 0.35222 | no row | `signoff sim build/crossings/crossings.toml dac_probe --corner tt_high -j 1` |
| tt_high | dac_probe | step_max_pct_fs | 0.35236 | no row | `signoff sim build/crossings/crossings.toml dac_probe --corner tt_high -j 1` |
| tt_high | dac_probe | step_min_na | 60.476 | crossing_dac_monotonic: met on the schematic | `signoff sim build/crossings/crossings.toml dac_probe --corner tt_high -j 1` |
