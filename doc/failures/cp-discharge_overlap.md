# cp: EN discharge on while the precharge switch turns off

The precharge block charges C1 (node VZ) at every rise of EN, and its charge switch must never
conduct while the pump's discharge NMOS xdis pulls VCTL to VSS. At EN's rise the switch turns on
about 5 ns after xdis is off. When EN fell in the middle of a precharge, though, the two were on
together. The pump's discharge inverter (xen1, xen0) raised enb past 0.1 V at most 130 ps after
EN's fall, while the switch gate, driven from EN through one wide stage in the precharge block, had not
yet come within 0.1 V of VDDA. The precharge bench counts a device as conducting while its |Vgs| is
past 0.1 V, and its overlap_ps read 80 ps at typ and slow, 60 ps at fast and 120 ps at the crossing
cold_vdda_high (ss, -20 C, VDDD 1.08 V, VDDA 1.32 V, wcs passives).

The pull-up of the discharge inverter is now weak: xen1 went from w=1u l=0.13u to w=0.5u l=1u,
drawn in place. enb still starts to rise as EN falls, but it ramps slowly and reaches 0.1 V
0.28 to 0.56 ns after EN's fall, at least 200 ps after the switch is off. It reaches 90% of VDDA
within 2 ns at slow, and xdis is as strong as before, so the filter discharges with EN low as it did.
The turn-off on EN's rise still goes through xen0 and became 17 to 56 ps slower, well inside the
5 ns that the precharge waits.

The delays below were measured on the bench's second copy (EN falls at 70 ns while the filter
charges) with a 2 ps step, on the extracted pump. The delays are from EN at half of VDDD to enb at
0.1 V, and the gap is from the switch gate at VDDA - 0.1 V to enb at 0.1 V.

| Corner | Delay on EN's fall | Delay on EN's rise | Gap | overlap_ps before | overlap_ps now |
|---|---|---|---|---|---|
| typ | 370 ps | 252 ps | 251 ps | 80 | 0 |
| slow | 556 ps | 378 ps | 342 ps | 80 | 0 |
| fast | 278 ps | 194 ps | 204 ps | 60 | 0 |
| cold_vdda_high | 341 ps | 456 ps | 245 ps | 120 | 0 |
| cold_vddd_high | 492 ps | 205 ps | 320 ps | 60 | 0 |
| hot_low | 401 ps | 260 ps | 291 ps | 80 | 0 |
| ss_bcs | 556 ps | 378 ps | 342 ps | 80 | 0 |
| ff_wcs | 278 ps | 194 ps | 204 ps | 60 | 0 |
| ss_hot_wcs | 381 ps | 267 ps | 256 ps | 80 | 0 |
| ff_cold_bcs | 369 ps | 248 ps | 250 ps | 80 | 0 |

overlap_ps comes from `signoff sim` of the precharge bench at typ, slow and fast and at the seven
crossings, with the pump extracted from its redrawn layout and the other blocks as schematics. The
pump's own sign-off (DRC, LVS, extraction and the current-match row) still passes, with the
mismatch unchanged at 2.40, 2.86 and 3.35% (typ, slow, fast), and the spo bench's static phase
offset at typ is 17.6 ps, as it was before.
