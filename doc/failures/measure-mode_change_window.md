# measure: first lock of the mode-change run cut off by the test mode

The first `make mode-change` run (24 minutes) ended in an error: the first lock came at 1.10 us, and its
measurement window ran only to TM_EN's rise at 1.6 us, 497 ns after lock, so the lock code refused it
for lacking 500 ns. The loop is still closed for two to three reference cycles after TM_EN rises, because
OPEN follows it through the sequencer's synchroniser. The first lock is now measured on the edges up to
two reference cycles after TM_EN's rise, and the rerun ended in SIGNOFF PASS. The relock and the count
were not affected.
