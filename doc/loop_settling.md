# Loop settling and the TIE window

Lock is the first CLKOUT edge after which the phase stays within 150 ps of its settled value, and the
0.5 us TIE window opens at that edge. So tie_pp is the residue at that edge, plus any undershoot past
the settled phase, plus the deterministic parts (ripple, doubled-edge spacing and reference feedthrough,
under 6 ps p-p together). The specification's limit is 150 ps. We aimed for at most 135 ps at every corner
and crossing, so that the drawn core would have room.

## What sets the residue

The pump catches the frequency with about 3.3 ns of phase error left. The filter's C1 is then short of
its final charge by about Icp x R1 x 3.3 ns / 16 ns, and the phase relaxes as C1 fills, on the closed loop's
slow pole near the zero, 1 / (wz (1 + wz / wc)). With R1 = 2.6 kOhm and C1 = 49 pF that is about 104 ns
at typical, read off the pll bench's phase trajectory. Near the band the phase then moves about 11 ps per
8 ns output edge, so the first edge inside the band carries a residue between about 139 and 150 ps. The
residue can only come down if the tail is faster, and the tail only gets faster if wz / wc rises, which
brings undershoot.

## Attempts

Each attempt ran the pll bench at five cases: typ, and the crossings ss_bcs, ff_wcs, hot_low and
cold_vdda_high of signoff/crossings/crossings.toml. The runs used scratch copies of that configuration
with the blocks on their schematics. The core's own wire estimates had already been taken out of those
schematics for the layout. Figures are tie_pp in ps, with the residue at lock in brackets. A negative
residue means the phase came through the settled value and approached from the other side.

| Attempt | typ | ss_bcs | ff_wcs | hot_low | cold_vdda_high |
|---|---|---|---|---|---|
| Before (first cut d236f0b; typ from its sign-off run, the crossings from the review of that commit) | 144.0 | 148.7 (-129.9) | 143.2 (145.2) | 135.2 (133.3) | 130.0 (130.2) |
| 1. VCO gain up by 16% (the VCO range fix), R1 2.6 kOhm | 140.1 (137.9) | 131.8 (130.7) | 133.8 (135.9) | 138.0 (136.2) | 141.6 (139.2) |
| 2. As 1, R1 2.3 kOhm (wc / wz about 3.9) | 137.4 (137.4) | 150.7 (-120.3) | 134.4 (135.0) | 142.4 (137.7) | 144.5 (142.9) |
| 3. As 1, R1 2.0 kOhm (wc / wz about 3.0) | 144.7 (146.2) | 167.0 (-104.6) | 138.5 (141.6) | 157.0 (-113.3) | 140.1 (140.3) |

Attempt 1 removed the undershoot at ss_bcs. The higher Kvco raised wc / wz from about 4 to about 5 and
made the final approach more damped. Attempts 2 and 3 gave the tail its speed back, and the phase went
through the settled value at ss_bcs and hot_low, which is worse than the slow tail. Lock time in attempt
1 ran from 765 ns (ss_bcs) to 1469 ns (ff_wcs).

We kept attempt 1 and R1 at 2.6 kOhm. In the runs above the 135 ps aim is missed at typ, hot_low and
cold_vdda_high. On the extracted core the drawn doubler's extra delay moved every edge, so the first
in-band edge fell elsewhere: the sign-off corners give 143.4, 147.8 and 129.6 ps at typ, slow and fast
(README), and the crossings 128.0 to 144.2 ps (doc/crossings.md). The aim is missed at every case but
fast and ff_cold_bcs. Only the specification's 150 ps gates, and slow meets it with 2.2 ps to spare,
because its first in-band edge fell at 149.4 ps. That margin comes from where an edge lands, not from
the loop, so it can move either way with any change to the core. A faster slow pole without
undershoot would need a different filter order or a frequency-acquisition aid, and that is an
architecture change with its own review.
