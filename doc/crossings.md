# Crossing runs

The three sign-off corners pair ss with cold, low supplies and wcs passives, and ff with hot, high
supplies and bcs passives. The specification's ranges allow other combinations, and some of them are
worse for a block: the VCO's offset follows rppd, so passives against transistors move the VCO range,
and the rail split moves the static phase offset. signoff/crossings/crossings.toml holds those cases as
corners and runs each block's shortest bench there. `make crossings` runs it, never CI.

## The run

`make crossings` (`signoff run signoff/crossings/crossings.toml`) on the files of commit 6287fdc, with
the doubler, PFD and pump extracted from their layouts and the other blocks on their schematics, ended in
SIGNOFF PASS: every row below was met at every corner. It took 23 minutes on 8 cores, beside the
project's own sign-off run.

| Corner | Process | Temp | VDDD / VDDA | Passives |
|---|---|---|---|---|
| typ | tt | 25 C | 1.2 / 1.2 V | typical |
| cold_vdda_high | ss | -20 C | 1.08 / 1.32 V | wcs |
| cold_vddd_high | ss | -20 C | 1.32 / 1.08 V | wcs |
| hot_low | ff | 85 C | 1.08 / 1.08 V | bcs |
| ss_bcs | ss | -20 C | 1.08 / 1.08 V | bcs |
| ff_wcs | ff | 85 C | 1.32 / 1.32 V | wcs |
| ss_hot_wcs | ss | 85 C | 1.32 / 1.32 V | wcs |
| ff_cold_bcs | ff | -20 C | 1.08 / 1.08 V | bcs |

The VCO rows hold the plan's targets (87 and 172 MHz), which leave 15% to the specification's 100 and
150 MHz. The other rows hold the specification's limits or, for the doubler and the test gate, the
plan's budgets.

| Figure (limit) | typ | cold_vdda_high | cold_vddd_high | hot_low | ss_bcs | ff_wcs | ss_hot_wcs | ff_cold_bcs |
|---|---|---|---|---|---|---|---|---|
| f(0.35 V), MHz (at most 87) | 16.4 | under 10 | 30.3 | 49.2 | 82.4 | under 10 | under 10 | 44.9 |
| f(0.75 V), MHz (at least 172) | 298.5 | 236.6 | 253.7 | 362.5 | 321.9 | 180.0 | 231.8 | 373.8 |
| Kvco, MHz/V | 735 | 655 | 586 | 828 | 608 | 582 | 630 | 839 |
| Lock voltage, V | 0.510 | 0.577 | 0.515 | 0.452 | 0.420 | 0.656 | 0.580 | 0.446 |
| Static phase offset, worst, ps (at most 150) | 17.5 | 28.4 | 16.5 | 39.8 | 16.3 | 39.6 | 42.2 | 20.1 |
| PFD reset pulse at 0.55 V, ps | 234 | 354 | 243 | 222 | 329 | 189 | 246 | 227 |
| Doubler rise and fall path skew, ps (at most 40) | 3.4 | 7.1 | 1.2 | 12.5 | 7.1 | 11.1 | 5.4 | 8.1 |
| Output frequency error after lock, % (at most 0.1) | 0.028 | 0.028 | 0.028 | 0.027 | 0.029 | 0.028 | 0.028 | 0.024 |
| Lock time, ns (at most 2000) | 1069 | 1325 | 1277 | 861 | 765 | 1453 | 1373 | 861 |
| TIE p-p after lock, ps (at most 150) | 143.4 | 143.4 | 139.5 | 138.7 | 141.9 | 144.2 | 139.6 | 128.0 |
| Residue at lock, ps | 139.5 | 144.8 | 142.4 | 135.2 | 140.5 | 145.2 | 140.7 | 122.3 |
| TIE p-p of the last 0.5 us, ps | 4.4 | 9.5 | 2.9 | 7.2 | 6.9 | 4.4 | 4.7 | 6.2 |
| Test gate on-resistance, Ohm (at most 1000) | 214 | 200 | 581 | 198 | 581 | 124 | 200 | 220 |
| Test gate off leakage, nA (at most 1) | 0.025 | 0.006 | 0.003 | 0.37 | 0.003 | 0.53 | 0.31 | 0.047 |

"Under 10" is the vco bench's 0 MHz reading: fewer than three edges in the window. The doubler has no
passives, so cold_vdda_high and ss_bcs give it the same case, and the test gate sees the same case at
cold_vddd_high and ss_bcs.

## What the run shows

- The VCO range keeps about 5% to the plan's targets at both ends: 82.4 MHz at 0.35 V with ss, cold and
  bcs passives, and 180.0 MHz at 0.75 V with ff, hot and wcs passives. Before the ring's gain went up,
  the second case gave 150.05 MHz (doc/failures/vco-offset_spread.md).
- The lock voltage leaves the plan's 0.43 to 0.63 V at the two passive crossings (0.420 and 0.656 V).
  No row reads it. The pump still holds its current there, and the lock and TIE rows are met.
- TIE is settling residue, as at the sign-off corners. The largest is 144.2 ps at ff_wcs, 5.8 ps under
  the limit. No case undershoots: every residue is positive, and tie_pp exceeds it by at most 5.7 ps, about
  the settled phase's own p-p. The plan's aim of 135 ps is missed at seven of the eight corners
  (doc/loop_settling.md).
- The rail splits at slow and cold move the static phase offset by about +11 and -1 ps against the slow
  corner's figure, well inside the limit.
- The PFD reset pulse reaches 354 ps at ss and cold, over the plan's 150 to 300 ps. It only multiplies
  the small current mismatch here, and the offset stays under 43 ps.

## Not run

The testmode bench was not run at the crossings: the test-mode count is a count of the VCO against the
same run's VCO period, which the vco bench's range already covers, and the test gate's own figures are in
the table. The divider has no bench of its own. The pll bench's lock at every crossing shows that it
toggles there, up to the VCO's frequency while the loop slews, but its upper toggle limit (1.5 times the
VCO at VCTL = VDDA at fast) was not run.
