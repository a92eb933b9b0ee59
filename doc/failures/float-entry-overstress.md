# Overstress while a cell enters FLOAT

**Seen:** the first stress run at tt gave 2.15 V (P2 drain-source in a cell entering from OFF) with
plates from -0.75 V to 2.52 V. After the first fix it still gave 1.90 V.

**Causes:**
- The PRE clamps (Sa on N2's midpoint, Sb on P2's) were 1 um wide. The summing node drives about
  1 mA through C into a clamped plate, so the plate overran the clamp window.
- N1 turned off through the fast fl path before Sa was on. For one cycle the plate then followed the
  summing node below ground.
- A cell entering from OFF had P2's midpoint near vcasp + Vth (1.7 V) and the plate at 0 V.

**Fix:**
- Sa and Sb are 4 um.
- fl reaches N1's driver through two more inverters, so Sa is on before N1 turns off.
- Sb holds P2's midpoint at vdd in OFF as well as in PRE, through the second level shifter, which now
  carries hold = PRE or OFF.
- The stress bench measures each cell from the last fall of its N1 gate, the moment it stops
  switching. It prints the ON-state peak separately as on_vmax_v.

After the fix the floated-cell figure is 1.61 V at tt, 1.46 V at ss_hot and 1.56 V at ss_cold
(`signoff run` on commit d5b91ab), so the row is still just unmet at tt and stays in signoff/pending.

**Open:** the ON-state peak is 1.98 V on N2's drain-source at tt (on_vmax_v), during the rising edge
of the plate. It is outside the float_stress row but is a reliability item for the datasheet.
