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

## Floating midpoints after PRE

**Seen:** with the break-before-make drive and the three-inductor lattice, float_stress is 1.90 V at tt
(N2's gate-drain in a cell entering PRE from OFF, plate at -0.53 V) and 2.03 V at ff_cold (P2's
drain-source 1.2 ns after PRE ends), in `signoff sim signoff/pauflo.toml stress` on the circuits of
commit 7de9a80 with the LO driver at 1.5 times its size.

**Cause:** this was first read as both cascode midpoints floating once PRE ends and each cascode then
holding nearly the whole swing. The runs on the drawn array below show that only P2's midpoint is left
high, and that the largest figure comes from cells entering from OFF.

**Attempts on the floated cells (stress, schematic):**

| Attempt | Change | tt | ff_cold | Run |
|---|---|---|---|---|
| 1 | PRE clamps 4 um, N1 released after the clamp, P2's midpoint held in OFF | 1.61 V | not run | `signoff run` on commit d5b91ab |
| 2 | cascode taps 0.55 and 0.45 of vdd2 (for the ON cells) | 1.90 V | 2.04 V | doc/failures/on-cell-overstress.md |
| 3 | PRE clamps 8 um (Sa, Sb) | 1.77 V (P2's drain-source after PRE, plate from -0.22 V) | 2.00 V (P2's drain-source after PRE) | commit 7de9a80's circuits with both clamps at 8 um, uncommitted copy |

A wider clamp stops the plate's dip below ground while a cell enters from OFF, but the figure after PRE
then sets the row, and it stays above the rating. Attempt 3 is not kept.

On the extracted array (stress through `signoff sim signoff/pa_array.toml` at tt, commit 992ba2c) the
floated-cell figure was 2.03 V, on P2's drain-source in a cell entering PRE from ON, and the ON-cell
figure 1.93 V at full scale, before the cells' drivers of N1 and P1 were resized for the drawn wiring.

## Mechanisms on the drawn array

**Seen:** with the deck that runs every change of state the decoder makes (entries from ON at both LO
phases and from OFF at code 62 and at code 32, exits to ON and to OFF, scratch runs on branch stress on
the extracted array), vmax_v is 1.69 V at tt, 1.46 V at ss_hot and 1.86 V at ff_cold. The CI run on commit e9b22a9,
whose deck entered cells 8 to 10 from OFF at a lower swing and ran no exits, gave 1.72 V and 1.79 V.

**Causes:**
- Entry from OFF. N1's gate stays high for about 0.9 ns after the enables move to PRE at tt, while the
  level shifters flip, so the cell is still OFF and its plate keeps the OFF dip (doc/failures/off-cell-overstress.md).
  Cell b0 entering at code 62 reaches 1.69 V on N2's gate-drain 0.43 ns into PRE at tt, with the plate at
  -0.33 V (1.86 V 0.12 ns into PRE at ff_cold, plate at -0.35 V). Once N1 is off, no device of a cell in PRE exceeds 1.50 V at tt or 1.53 V at ff_cold.
- After PRE. In PRE the clamps hold both midpoints at vdd and the plate swings from 0.47 V to 1.90 V at tt
  (cell 14 of side n). Within a nanosecond of PRE's end the plate's swing moves down to -0.10 V to 1.79 V.
  P2 conducts on the plate's peaks and charges its midpoint b to 1.5 V to 1.7 V, and b cannot follow the
  plate back down, so P2's drain-source reaches 1.59 V at tt 1.8 ns after PRE (1.79 V at ff_cold, with b at 1.59 V and the plate at -0.20 V).
  N2's midpoint follows the trough and N2 holds only 0.95 V. The keeper re-centres the plate only slowly
  (a time constant of about 35 ns, review of the drawn array R5-4).
- Exits. A cell that leaves FLOAT for OFF keeps b near 1.5 V for about a nanosecond, and one that leaves
  for ON meets the ON cells' turn-on edge. Both count in the row of the new state (off_vmax_v and
  on_vmax_v), at 1.57 V and 1.82 V at tt.

A float bias on the cascode gates, the remedy named before, would leave one gate-drain voltage near
1.6 V and does nothing for the entry from OFF. The candidates for the cell's next version are the keeper
switched low for one clk period as PRE ends, cascode gates that follow the plate's swing through a
capacitor, and a third device in each stack (Next version of the cell, in the plan). float_stress and
array_float_stress stay in signoff/pending until then.

**CI run on commit 94596e6:** with ground code 56 added ahead of the F_MIN entry, so that cells enter
FLOAT from ON at both LO phases there as well and m14 enters from OFF after a large swing, vmax_v is
1.84 V at tt, 1.48 V at ss_hot, 1.64 V at ss_cold and 1.86 V at ff_cold (the same in
signoff/pa_array.toml). At tt the worst is N2's gate-drain in m14 of side n 0.97 ns after its entry
from OFF, the same mechanism as the entry from OFF above. At ss_cold the worst is P2's drain-source in
m8 of side n 1.6 ns after it entered PRE from ON after code 56 (1.64 V).
