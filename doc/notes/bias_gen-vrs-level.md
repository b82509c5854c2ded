# bias_gen: VRS level over the corners

## 1. Failing case

With VRS set to 1.196 V at tt, benches/bias.sp read 1.245 V at slow_cold and 1.142 V at
fast_hot (schematic). The ramp falls 1.048 V from VRS (24 counts of lead and 1024 counts at
160 mV/us), so at fast_hot it ended near 0.09 V, below the floor of the ramp amplifier's output
stage (ramp_gen-span-bottom.md).

## 2. Cause

VRS is a resistor ratio times the Vgs of Mlevel, which sits near its zero-temperature-coefficient
point. The ratio removes the resistor corner and the bias point removes temperature, but the
Vgs follows the process (ff low, ss high), multiplied by the ratio.

## 3. Fix

The upper resistor (XRtop) is lengthened from 132.1 to 161.93, which raises VRS by 5% at every
corner. XRped and XRbot are unchanged, so the divider current and the 16 mV pedestal stay as
they were. The process spread remains.

Mlevel later became W=6 L=16 for its flicker noise (bias_gen-noise.md). Its Vgs at 4.5 uA fell
from 0.917 to 0.853 V at tt, so XRbot went to 426.0, which keeps the divider current and the
pedestal, and XRtop to 197.9, which restores 1.255 V at tt. The longer device follows the
process less. The following table gives the schematic figures of benches/bias.sp at commit
3faa0cd.

| Figure       | tt    | slow_cold | fast_hot |
|--------------|-------|-----------|----------|
| vrs_v        | 1.255 | 1.283     | 1.223    |
| ped_step_mv  | 15.89 | 16.28     | 15.46    |
| vref_v       | 0.902 | 0.934     | 0.869    |

The ramp now ends near 0.17 V at fast_hot and near 0.24 V at slow_cold. At slow_cold the ramp
starts at 1.283 V on a 1.62 V supply. The trim DAC keeps its current to within 0.1% up to
1.3 V on IRAMP at slow_cold, code 31 (a DC sweep run once, not kept). The ramp amplifier's
headroom at that start level has not been rerun here.
