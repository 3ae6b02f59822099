# vco: copies of the start kick slowed the ring

The start kick was first placed on all seven stages, live on stage 6 and held off on the others, to
keep the stages alike. Each copy added a 2 um PMOS drain to its stage's output, and the release bench
showed a DIV period of 18.8 ns with VCTL at the old lock voltage, a ring 15% slower, which would have
moved the precharge's start frequency out of its row at slow. Stage 6 alone now carries the kick, with
1 um devices. The vco bench gives 17.9 and 299.8 MHz at 0.35 and 0.75 V at typ (16.4 and 298.5 MHz
before the run gate).
