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

**Cause:** at state C the summing node swings so far that a floated plate runs from -0.2 V to 1.9 V at tt.
Once PRE ends, both cascode midpoints float. Each cascode conducts whenever the plate passes its gate
less a threshold, so P2's midpoint charges to the plate's peak (1.89 V) and N2's midpoint discharges to
its trough (-0.22 V), and each cascode then holds nearly the whole swing on the opposite half-cycle.

**Attempts on the floated cells (stress, schematic):**

| Attempt | Change | tt | ff_cold | Run |
|---|---|---|---|---|
| 1 | PRE clamps 4 um, N1 released after the clamp, P2's midpoint held in OFF | 1.61 V | not run | `signoff run` on commit d5b91ab |
| 2 | cascode taps 0.55 and 0.45 of vdd2 (for the ON cells) | 1.90 V | 2.04 V | doc/failures/on-cell-overstress.md |
| 3 | PRE clamps 8 um (Sa, Sb) | 1.77 V (P2's drain-source after PRE, plate from -0.22 V) | 2.00 V (P2's drain-source after PRE) | commit 7de9a80's circuits with both clamps at 8 um, uncommitted copy |

A wider clamp stops the plate's dip below ground while a cell enters from OFF, but the floating
midpoints after PRE then set the figure, and it stays above the rating. Attempt 3 is not kept. Holding
the midpoints at vdd in FLOAT would clamp the plate and lose the float, so the remedy is a cell whose
cascode gates move to a float bias that keeps both cascodes off over the plate's whole swing, with the
midpoints held. That changes the cell's plan and comes with the next design review; float_stress stays
in signoff/pending until then.

On the extracted array (stress through `signoff sim signoff/pa_array.toml` at tt, commit 992ba2c) the
floated-cell figure is 2.03 V, on P2's drain-source in a cell entering PRE from ON, and the ON-cell
figure 1.93 V at full scale. The extracted gate wiring slows the cells' own drivers of N1 and P1
(fullscale overlaps them for 0.44% of the cycle there), so they are resized before these figures are
taken as the design's.
