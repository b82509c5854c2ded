# col_sink: the other lines' levels on the sink biases and grounds

## Failing case

The kickback bench at commit ec7150d (schematic, tt) moved a victim at 64 mV by 0.23 LSB when 64
aggressor lines went from 0 to 0.8 V, with no aggressor firing before it. The reset step of the
bright lines at count 512 coupled through every sink cascode into the shared VCAS (+0.68 mV) and
VBN (-0.21 mV), and the victim's sink current and COL followed. A frame of 255 lines stepping
1.0 V would have moved a dark column by about 1.1 LSB, against the 1 LSB limit on the frame_line
row, and the term depends on the image.

## Cause and fixes

Three changes were made in turn, each measured by benches/frame.sp (dark victim, the other 255
lines stepping 0.1 V against 1.0 V at the reset, scaled to 1.0 V) at tt on the schematic.

| Attempt | Circuit | frame_line_lsb | What was left |
|---|---|---|---|
| 1 | source gate held per column from count 200 (SNK) | 1.59 | The shared VCAS stepped 11.6 mV and moved each held source gate through the source's Cgd (about 2 % of the held node). |
| 2 | both gates held per column | 0.59 | The far AVSS rose 0.3 mV after the reset step, because each bright column's own step raised its own held gates and so its current (about 70 uA for the frame). Every held VREFH, stored on AVSS, rose with it. |
| 3 | as 2, the sinks returning their current on a ground of their own (SVSS) | 0.0098 | |

A review of the change found that the first rows after power-up failed with 0.5 pF on each held
gate. VBN and VCAS then had to charge 256 hold caps, the VCAS boost let go about 0.1 V below its
level, and at slow_cold the held sinks carried 0.05 uA in row 1 and 4.8 uA in row 2. VBN is now held
on the source's own 0.55 pF of gate and VCAS on 0.1 pF, and a scratch deck of 256 held sinks from
power-up then gives 19.6, 16.3 and 15.8 uA in rows 1 to 3 at slow_cold (schematic, commit 45d6ef4).

The held gates freeze their kT/C and switch charge at count 200. COL follows within the line's
0.36 us time constant, well before AZ opens at count 504, so double sampling removes them. The
VCAS branch now charges 256 hold caps at power-up, so bias_gen has a start-up boost on VCAS as it
has on VBN. The column's own reset step still raises its own sink current slightly, which is a
gain term of the column and is trimmed with the ramp.

## Results

The kickback benches (benches/kickback.sp with the comparator biases held, and
benches/kickback_shared.sp with SMP held on) give the following terms at tt on the schematic, in
LSB, from aggressors at 0, 0.4 and 0.8 V, on the tree of commit fb57941.

| Term | Held comparator bias | Shared comparator bias |
|---|---|---|
| victim shift (row victim_shift) | 0.010 | 0.134 |
| firing | -0.029 | 0.144 |
| line level, 64 lines at 0.8 V | -0.039 | 0.009 |

The sampled comparator bias cuts the firing term by a factor of five, and the held sink gates
with their own ground keep the line term under 0.04 LSB. The frame bench gives 0.0098 LSB at tt
(attempt 3 above). The other corners are in the sign-off run that the README names.
