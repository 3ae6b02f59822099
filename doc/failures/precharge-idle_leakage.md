# precharge: 54 nA from VDDA with PRE low

The first cut drew 54 nA from VDDA at the fast corner with PRE low and EN high, against 10 nA
allowed. Two causes were found with the devices' currents at the operating point.

The comparator's output was held low while idle. The pair's common source then sat at 0.46 V, a
threshold under VZ, so the V_PRE half (gate at 0 V) conducted backwards into the output's pull-down,
and the mirror copied the VZ half's leakage into the same node: 36 nA in all. The mirror now faces the
other way, so idle holds the output high (VZ below V_PRE). The V_PRE half then sees a gate-source
voltage of -0.46 V, and only the common-source switch leaks, at a drain voltage of 0.5 V.

The rest was spread over the logic. At ff and 85 C an off sg13_lv_nmos at minimum length leaks about
0.5 nA at 1.32 V whether it is 0.15 or 0.3 um wide, and a longer one leaks more, not less. Every
NMOS that is off while idle is now two devices in series (0.16 nA), and every PMOS that is off while
idle has 0.25 or 0.5 um length. The block now draws 9 nA at the fast corner, 2.7 nA of it through
the charge switch and source into VZ.
