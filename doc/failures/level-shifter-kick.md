# Level-shifter kick lost to the latch

**Seen:** after the enables switched on, the `on` latch stayed OFF (1 um latch devices) or took
2 ns to creep across (0.3/0.5 um). P1's bias resistor stayed on vdd2, and the output crept up for
tens of ns.

**Cause:** the kick came from the `on` node itself, which also drives both AOI21 gates. Its edge
took about 300 ps, long enough for a strong latch to restore. A weak latch flipped, but regenerated
slowly against the 25 fF of kick capacitance on each node.

**Fix:** a separate inverter pair (`onb`, `on2`) drives the kick MIMs with fast edges. The latch
uses 0.5/0.13 um devices, and the kick MIMs are 38 fF. In a single-cell run the latch now crosses
within 0.3 ns of the enable.
