# trim: 11.7 nA into VZ with TRIM low

The first cut turned both dump switches off with TRIM low, so that the idle source and sink drew no
current through them. At fast on the trim bench (schematic, working files) the source node XP then
floated up to 1.24 V on the off source's leakage. With its gate at VDDA 1.32 V, the 48 um PMOS VZ
switch had only 0.08 V of gate-source voltage and leaked 11.7 nA into VZ, against 10 nA allowed. With
XN floating too, it sank to 13 mV, the NMOS VZ switch drew about 23 nA out, and the net was -11.5 nA.

The dump switches now stay on with TRIM low. XP then sits at 0.17 V and XN at 1.05 V, both VZ switches
see their gate beyond VZ, and the leakage into VZ is 0.31 nA at fast. The price is the idle source's
and sink's own leakage from VDDA, 8.6 nA at typ and 0.47 uA at fast, 85 C.
