# precharge: idle current over its row after the bias gate

With the bias gate and the replica-biased charge source in place, the block drew 10.3 nA from VDDA at
fast with PRE low and EN high, against 10 nA (precharge bench, schematic). An operating point at fast
with VZ held at 0.494 V gave the leakage device by device: 2.5 nA through the charge switch and source
into VZ, 0.73 nA through the comparator's tail pair, which had been widened to two 2 um devices, and
0.67 nA through the 1 um, 0.25 um PMOS of the comparator's inverter. Splitting the switch into fifteen
0.53 um fingers raised its share to 3.7 nA, because narrow fingers leak more for their width, and a
1 um device under the diode branch with its gate high while idle added gate leakage on the latch's
output.

The tail pair is back to two 1 um devices, the inverter's PMOS has 0.5 um length, the switch is one
8 um device and the diode branch's qb switch stays 0.3 um wide. The bench now gives 9.6 nA at fast,
9.6 nA at the ff_wcs crossing and 8.3 nA at hot_low (ff, 85 C, VDDA 1.08 V).
