# Threshold DAC LSB spread over corners

## What failed

With the unit current mirrored from nbias (1.4 uA per source fin), the `dac` bench met the dac_lsb row at ss but spread more than four times over corners.

| corner | lsb_mv | min_step_mv | thr_mv_0 to thr_mv_31 |
|---|---|---|---|
| ss | 10.32 | 6.25 | -169 to +151 mV |
| tt | 4.01 | 1.88 | -65 to +59 mV |
| ff | 2.38 | 0.63 | -39 to +35 mV |

At tt the top code stayed inside the read eye (about +-75 mV at the sampler input), so the monitor map could not cover the eye.

## Cause

Most of the threshold is the DC drop of the DAC current across the thp and thn precharge pmos devices, not the current difference during integration. At code 0 and tt that drop is 140 mV differential and 70 mV common. The on-resistance of a 4-fin precharge pmos is 1.8 kohm at tt, 2.7 kohm at ss and 1.3 kohm at ff, while the bias cell current is nearly flat (11.1, 11.2 and 12.8 uA). The common drop also shortens integration, so the threshold grows about as the cube of the unit current.

## Fix

The DAC reference is now a stack of three 1-fin pmos_slvt devices with their gates at vss, run from en into a 6-fin diode. Its current is 0.65 times the tt value at ss and 1.44 times at ff, which follows the inverse on-resistance of the precharge pmos, so the DC drop per code holds. The strongarm cell is unchanged. The nbias port of threshold_dac is kept but no longer used.

The threshold is steep in the unit current, so the sizing went through a few steps (tt / ss / ff LSB from the quick four-code search):

- three pmos_lvt into 6 fins gave 8.5 / 7.0 / 9.5 mV, below the row at ss
- three pmos_lvt into 5 fins gave 15.5 / 11.5 / 18.9 mV, above the window at tt and ff
- three pmos_slvt into 6 fins, with the tap matching of the tap-charge note, gave the figures below

The results are from `signoff sim signoff/kayem.toml dac --corner C`.

| corner | lsb_mv | min_step_mv | max_step_mv | thr_mv_16 | thr_mv_0 to thr_mv_31 |
|---|---|---|---|---|---|
| ss | 8.79 | 7.50 | 10.63 | -1.6 mV | -145 to +128 mV |
| tt | 10.81 | 8.75 | 14.38 | -1.6 mV | -178 to +157 mV |
| ff | 11.59 | 9.38 | 16.25 | -1.6 mV | -192 to +167 mV |

The LSB at ss is still 0.81 times the tt value, so the margin to the 7.5 mV limit at ss is 1.3 mV. The largest steps are at the ends of the range (code 0 to 1 and 30 to 31).
