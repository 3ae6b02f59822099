# trim: no charge for pulses under about 100 ps

The first cut drove the source only while UP was high and DN low, and the sink only while DN was high
and UP low, so that coincident edges switched nothing. On the trim bench at typ (schematic, working
files) a DIV edge 100 ps late or early gave no charge at all, where the fitted 276 uA gives 27.6 fC.
Three things added up. The NOR that formed the UP-only pulse rose to 0.44 V before DN cut it off,
behind the TSPC node's slow tail. Once that was fixed, the switch drivers passed the pulse, but the
PMOS VZ switch only conducts with its gate below about 0.2 V, so it turns on late and off early and
ate about 80 ps of every pulse. A dead band of 100 ps is 0.3% of frequency, three times what the
trim has to reach.

The switches now follow UP and DN themselves, so both conduct through the detector's reset and every
pass carries a short pulse on both. The charge is then linear through zero delay. At typ (commit
ce33c48) it is within 1.9 fC of the fitted line at 100 ps either way, and -0.6 fC at zero delay.
