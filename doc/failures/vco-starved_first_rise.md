# vco: first rise after a hold follows the ring's current

In the first cut of the aligned start, the retimer copied the release path gate by gate and stood an
rppd resistor in for the gated stage's starving source. The release bench gave e0 of -265 ps at typ,
-981 ps at slow and -136 ps at fast. After a hold, R7 rises on the starving current alone, 0.79 ns from
RUN at typ and slow and 0.64 ns at fast with VCTL at the lock voltage, and the CK buffer that follows
adds 0.37 to 0.55 ns on that slow ramp. That current is set by the lock frequency, so the delay barely
moves at slow, while any copy made of gates, rppd or cap_cmim moved by 18 to 50% there. The retimer
has no bias port, so it cannot see the ring's current. Stage 6 now carries a kick stack that pulls R7
up at full strength for about 0.1 ns after RUN rises. The first CK rise is then a gate delay after
RUN, the retimer copies those gates, and e0 no longer depends on the ring's frequency at the release.
