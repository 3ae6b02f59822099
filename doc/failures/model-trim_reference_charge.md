# model: the trim's difference form corrected twice over

In the loop model's first trim, the difference form put the reference pulse's charge on C1 during the
reference pulse itself, reversed, and the measuring pulse's charge during the measuring pulse. With the
reference taken at the first comparison after the release, its pulse is only e0 long (about 20 ps), so
the early charge went unnoticed. Once the reference was moved to the second comparison, past the held
ring's short first period, its pulse was already 2 to 3 ns long. Its charge then pulled VZ down by
about 38 mV before the measuring comparison, so the span being measured ran slow and the pass corrected
about 8% too far (a test loop at 600 MHz/V, 125 MHz, measured 2.96 ns, then -1.36 ns).

model/trim.sv now gates the current on the measuring pulse only, and gives the reference pulse's
charge, reversed, after the measuring comparison has been reset, while the ring is held for the next
alignment. The test loop then trims to within 0.03% in three passes. A trim built in transistors will
need the same order: any charge given between the two pulses it compares becomes part of the error it
reads.
