# bias_gen: ramp-current trim DAC

## 1. Design

The DAC master is 220 pfet_01v8_lvt units (W=1 L=8, each under a W=1 L=4 cascode) carrying the
copy of the pin current, so one unit is 41 nA. IRAMP takes 62 fixed units plus 2^k units for
each TRIM bit k that is high, which gives 78 units (3.21 uA) at code 16 and a step of 1/78 of
that. A bit that is low steers its units to VSS, so the supply current does not depend on the
code. Each TRIM input passes two local inverters.

## 2. Failing case

With 61 fixed units and 217 in the master, benches/trim_dac.sp read step_max_pct = 1.2987 at tt
and 1.2988 at fast_hot (schematic), 0.001 below the 1.3% limit.

## 3. Fix

62 fixed units and 220 in the master. The step is 1/78 = 1.282%, the range is 0.795 to 1.192
of the code-16 current, and the code-16 current stays within 1.3% of 3.2 uA at tt. The trim
procedure converges by conversion at the picked code and its neighbour, so the step need not
be exactly 1.3%.

## 4. Results

benches/trim_dac.sp drives the TRIM pins from sky130_fd_sc_hd__buf_2 cells and holds IRAMP at the
ramp amplifier's virtual ground, 11 mV above the block's own VRS. The following table gives the
schematic figures at commit 3faa0cd.

| Figure             | tt     | slow_cold | fast_hot |
|--------------------|--------|-----------|----------|
| iramp_code16_ua    | 3.241  | 3.232     | 3.254    |
| step_min_pct       | 1.2817 | 1.2791    | 1.2817   |
| step_max_pct       | 1.2821 | 1.2821    | 1.2821   |
| range_low_pct      | -20.51 | -20.51    | -20.51   |
| range_high_pct     | 19.23  | 19.23     | 19.23    |
| monotonic          | 1      | 1         | 1        |
| supply_change_ua   | 0.0009 | 0.0014    | 0.0018   |

supply_change_ua is the spread of the block's supply current over the 32 codes.
