# release: steady periods fell after EN's fall under mismatch

The release bench timed the ring's steady period from DIV's fifth to its seventh rise after the first
start. Over 20 mismatch samples at typ (`make release-mismatch`) the seventh rise of most samples came
after EN fell at 200 ns, because mismatch moves the VCO's V-to-I offset and VCTL is held at the
nominal lock voltage, so the "steady period" reached across the second start (up to 118 ns). The
window now ends on the sixth rise (commit 67a2535); e0 was never affected. Even so the first DIV
period spread from 12.1 to 22.7 ns over the samples, so the mismatch run gives e0 only.
