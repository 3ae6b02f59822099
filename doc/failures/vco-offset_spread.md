# vco: f(0.75 V) near 150 MHz at ff, 85 C, VDDA 1.32 V with wcs passives

At that crossing the vco bench gave f(0.75 V) = 150.05 MHz and a lock voltage of 0.70 V, against the
plan's 172 MHz and 0.43 to 0.63 V. We probed the bench there and at typ (scratch copy of benches/vco.sp
with a 0 V source in IBVCO). The pump's IBVCO copy read 11.08 uA (10.73 uA at typ, 10.41 uA at ss, -20 C
with bcs passives), and VREF read 0.756 V against 0.621 V at typ. So rppd sat about 18% high (wcs plus its
rise with temperature), IBVCO 3% above its typical value, and the offset IBVCO x rppd rose by about a
fifth while the degenerated gain fell. Over the crossings the offset runs from 0.23 V (ss, -20 C, bcs) to
0.44 V (ff, 85 C, wcs). The architecture had allowed for rppd's corner spread only.

IBVCO's excess over 10 uA comes from three mirror stages of 1.5 to 3% each, the largest being
channel-length modulation in xp1. Lengthening xpin and xp1 to 2 um cut IBVCO to 10.72 uA at the bad
crossing, which raised f(0.75 V) only to 155 MHz. That change was not kept. The spread of rppd dominates,
and it cannot be removed without a reference that does not follow rppd.

Fix: what the window needs is the ratio of the worst f(0.75 V) to the worst f(0.35 V), which was
150.05 / 68.9 MHz = 2.18 against 172 / 87 = 1.98. The ring's starving sources now run at 1.16 times the
summing diode's current, and the offset stays as it was. Over the eight crossings of
signoff/crossings/crossings.toml the vco bench now gives at most 83 MHz at 0.35 V (ss, -20 C, bcs) and at
least 180 MHz at 0.75 V (ff, 85 C, wcs). Typical Kvco rose from 612 to about 730 MHz/V.
