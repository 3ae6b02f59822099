# precharge: V_PRE off by the bias switch and kicked by the charge source

In the first cut one PMOS diode biased both the V_PRE copy and the 80 um charge source. When the
charge switch turned off, its source node fell and pulled the shared gate down through the charge
source's Cgs, so V_PRE jumped from 0.52 to 0.86 V for about 20 ns. The charge source now has its own
diode and IBVCO copy.

The replica branch was then gated with two 0.3 um NMOS in series under its IBVCO copy. At the slow
corner they dropped 0.26 V at 10 uA, which left the copy at 0.19 V drain voltage in its linear
region, and V_PRE came out 7% low at both extremes. The V_PRE mirror's diode and output now share one
switched source at VDDA, so the switch's drop is common to both and does not enter the ratio, and the
copy keeps 0.35 V or more at slow.
