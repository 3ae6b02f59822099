# Crossing runs

The three sign-off corners pair ss with cold, low supplies and wcs passives, and ff with hot, high
supplies and bcs passives. The specification's ranges allow other combinations, and some of them are
worse for a block: the VCO's offset follows rppd, so passives against transistors move the VCO range,
and the rail split moves the static phase offset. signoff/crossings/crossings.toml holds those cases as
corners and runs each block's shortest bench there. `make crossings` runs it, never CI.

## The run on the present circuit

`make crossings` (`signoff run signoff/crossings/crossings.toml -j 5`) on the files of commit b97f254
(top level as version 2 starts, precharge at about 300 uA, VCO with its run gate tied to run; doubler,
PFD and pump extracted, the other blocks on their schematics), with the release bench added, ended in
SIGNOFF FAIL. The specification's tie_pp is missed at ff_cold_bcs, and the release bench gave no steady
period at ff_wcs. It took 39 minutes beside two other runs.

| Figure (limit) | typ | cold_vdda_high | cold_vddd_high | hot_low | ss_bcs | ff_wcs | ss_hot_wcs | ff_cold_bcs |
|---|---|---|---|---|---|---|---|---|
| f(0.35 V), MHz (at most 87) | 17.6 | under 10 | 31.7 | 51.1 | 83.3 | under 10 | under 10 | 48.2 |
| f(0.75 V), MHz (at least 172) | 295.8 | 237.3 | 240.4 | 355.6 | 298.2 | 187.1 | 234.3 | 364.0 |
| Static phase offset, worst, ps (at most 150) | 17.3 | 28.1 | 16.4 | 39.6 | 16.8 | 39.6 | 42.1 | 20.0 |
| Doubler rise and fall path skew, ps (at most 40) | 3.4 | 7.1 | 1.2 | 12.5 | 7.1 | 11.1 | 5.4 | 8.1 |
| Precharge: VCO once charged, MHz (80 to 120) | 105.4 | 95.3 | 94.7 | 116.4 | 111.0 | 83.4 | 100.1 | 113.6 |
| Precharge: VDDA current with PRE low, nA (at most 10) | 2.3 | 1.3 | 1.2 | 8.3 | 1.2 | 9.6 | 3.0 | 2.3 |
| Output frequency error after lock, % (at most 0.1) | 0.028 | 0.027 | 0.028 | 0.029 | 0.030 | 0.026 | 0.027 | 0.031 |
| Lock time, FASTLOCK high, ns (at most 800, own row) | 444.6 | 604.6 | 636.5 | 396.6 | 284.6 | 700.5 | 604.6 | 188.3 |
| TIE p-p after lock, ps (at most 150) | 141.4 | 135.7 | 142.0 | 148.6 | 146.3 | 130.4 | 132.7 | **198.3** |
| Residue at lock, ps | 138.9 | 134.5 | 145.1 | 141.0 | 144.4 | 131.5 | 134.4 | -148.0 |
| v, phase moved in the period before lock, ps | 25.5 | 21.5 | 19.0 | 26.5 | 53.5 | 20.6 | 18.6 | 49.1 |
| VCO's frequency error at the PFD's release, % | 7.2 | 4.9 | -3.4 | -15.0 | 5.1 | -3.6 | 6.5 | 17.8 |
| Release bench: e0, first start / after a hold, ps (0 to 50) | 18.5 / 17.2 | 26.8 / 23.2 | 31.4 / 24.2 | 16.1 / 15.8 | 37.0 / 28.4 | 9.7 / 9.6, no steady period | 17.8 / 16.6 | 20.5 / 18.4 |
| Release bench: first DIV period against the steady one, ps | -404.8 | +40.8 | +48.7 | -391.4 | -55.0 | none | -201.8 | -245.6 |
| Test gate on-resistance, Ohm (at most 1000) | 214 | 200 | 581 | 198 | 581 | 123 | 200 | 220 |
| Test gate off leakage, nA (at most 1) | 0.025 | 0.006 | 0.003 | 0.37 | 0.003 | 0.53 | 0.31 | 0.047 |

At other enable instants tie_pp fails at hot_low too.

At ff_cold_bcs the loop is on its fast dynamics, as the third review found at other enable instants at
typ: the precharge leaves the VCO near 125 MHz (113.6 MHz, fraction 0.91), the first pulses close most
of the error, the phase enters the band from above with v of 49 ps and the lock comes at 188 ns, and
the phase then swings 198 ps p-p in the window (residue -148 ps). The version 2 start has no margin
against this, and its fix is the aligned, trimmed start, which waits on the held ring's first period.
The row stands in signoff/pending. The frequency error at the PFD's release is over the four CLKOUT
periods before it, with the ring already running, and is positive where the precharge's turn-off and
VCTL's settling leave the ring above its final frequency at that moment.

The release bench holds VCTL at the typ, slow or fast lock voltage chosen by VDDA alone. At ff_wcs that
is 0.534 V against the crossing's 0.655 V, so the ring ran too slowly for six DIV rises before EN fell
at 200 ns, and the steady period and the figures resting on it were void; e0 itself was measured
(9.7 and 9.6 ps). The bench has no way to take a crossing's own lock voltage yet.

## The earlier run

`make crossings` (`signoff run signoff/crossings/crossings.toml`) on the files of commit 1486f9b, with
the doubler, PFD and pump extracted from their layouts and the other blocks on their schematics, ended in
SIGNOFF PASS: every row below was met at every corner. The pll bench runs with FASTLOCK high, as in CI.
It took 26 minutes on 8 cores, shared with three other runs.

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
| Kvco, MHz/V | 735 | 654 | 586 | 828 | 608 | 582 | 630 | 839 |
| Lock voltage, V | 0.510 | 0.577 | 0.515 | 0.452 | 0.420 | 0.655 | 0.580 | 0.446 |
| Static phase offset, worst, ps (at most 150) | 17.6 | 28.1 | 16.4 | 39.8 | 16.2 | 39.5 | 42.2 | 20.1 |
| PFD reset pulse at 0.55 V, ps | 234 | 354 | 243 | 222 | 329 | 189 | 246 | 227 |
| Doubler rise and fall path skew, ps (at most 40) | 3.4 | 7.1 | 1.2 | 12.5 | 7.1 | 11.1 | 5.4 | 8.1 |
| Precharge: VCO once charged, MHz (80 to 120) | 107.1 | 99.3 | 100.1 | 116.4 | 112.4 | 87.3 | 102.1 | 114.4 |
| Precharge: V_PRE, V | 0.486 | 0.538 | 0.472 | 0.441 | 0.401 | 0.586 | 0.543 | 0.433 |
| Precharge: DONE after EN, ns | 190 | 217 | 241 | 162 | 170 | 219 | 227 | 158 |
| Precharge: switch and EN discharge both on, ps (0) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Precharge: VDDA current with PRE low, nA (at most 10) | 3.1 | 1.4 | 1.3 | 9.5 | 1.3 | 7.4 | 4.2 | 2.7 |
| Output frequency error after lock, % (at most 0.1) | 0.027 | 0.028 | 0.027 | 0.027 | 0.020 | 0.027 | 0.028 | 0.023 |
| Lock time, FASTLOCK high, ns (at most 800, own row) | 341 | 685 | 733 | 477 | 349 | 797 | 765 | 396 |
| TIE p-p after lock, ps (at most 150) | 131.6 | 142.0 | 134.0 | 144.2 | 116.9 | 137.8 | 139.5 | 137.7 |
| Residue at lock, ps | 144.1 | 143.0 | 135.4 | 137.2 | 100.8 | 138.3 | 139.8 | -116.4 |
| v, phase moved in the period before lock, ps | 21.1 | 23.2 | 19.5 | 27.9 | 68.5 | 19.5 | 19.2 | 51.3 |
| TIE p-p of the last 0.5 us, ps | 4.7 | 10.0 | 4.5 | 8.0 | 7.0 | 7.7 | 6.1 | 6.1 |
| Test gate on-resistance, Ohm (at most 1000) | 214 | 200 | 581 | 198 | 581 | 124 | 200 | 220 |
| Test gate off leakage, nA (at most 1) | 0.025 | 0.006 | 0.003 | 0.37 | 0.003 | 0.53 | 0.31 | 0.047 |

"Under 10" is the vco bench's 0 MHz reading: fewer than three edges in the window. The doubler has no
passives, so cold_vdda_high and ss_bcs give it the same case, and the test gate sees the same case at
cold_vddd_high and ss_bcs.

## What the earlier run showed

- The lock with FASTLOCK high meets the project's 800 ns row at every crossing, but by only 3.4 ns at
  ff_wcs (796.6 ns) and 35 ns at ss_hot_wcs. Both have wcs passives, where the VCO's lock voltage is
  high (0.655 and 0.580 V) and the precharge leaves the VCO furthest below 125 MHz (87.3 MHz at
  ff_wcs, a fraction of 0.70). V_PRE follows the VCO's offset through rppd, but the charge stops 69 mV
  under the lock voltage at ff_wcs and 37 mV at ss_hot_wcs, against 24 mV at typ. This row is not
  closed: a design review would want margin at ff_wcs.
- The precharge block's idle current reaches 9.5 nA at hot_low, against its 10 nA row.
- The VCO range keeps about 5% to the plan's targets at both ends: 82.4 MHz at 0.35 V with ss, cold and
  bcs passives, and 180.0 MHz at 0.75 V with ff, hot and wcs passives. Before the ring's gain went up,
  the second case gave 150.05 MHz (doc/failures/vco-offset_spread.md).
- The lock voltage leaves the plan's 0.43 to 0.63 V at the two passive crossings (0.420 and 0.655 V).
  No row reads it. The pump still holds its current there, and the lock and TIE rows are met.
- TIE is settling residue, as at the sign-off corners. The largest is 144.2 ps at hot_low, 5.8 ps under
  the limit. At ss_bcs and ff_cold_bcs the precharge starts the VCO close to 125 MHz (112 and 114 MHz),
  the loop enters the band with a larger step (v of 69 and 51 ps) and tie_pp falls to 117 and 138 ps;
  at ff_cold_bcs the lock comes from above (residue -116 ps).
- The rail splits at slow and cold move the static phase offset by about +11 and -1 ps against the slow
  corner's figure, well inside the limit.
- The PFD reset pulse reaches 354 ps at ss and cold, over the plan's 150 to 300 ps. It only multiplies
  the small current mismatch here, and the offset stays under 43 ps.

The run before the fast-lock mode (version 1's loop, commit 6287fdc) locked in 765 to 1453 ns over the
same crossings, with tie_pp from 128.0 to 144.2 ps.

## Not run

The testmode bench was not run at the crossings: the test-mode count is a count of the VCO against the
same run's VCO period, which the vco bench's range already covers, and the test gate's own figures are
in the table. The divider's upper toggle limit has its own bench (benches/div2_toggle.sp, row
div2_toggle) at the three sign-off corners (762 MHz at fast); it is not repeated at the crossings.