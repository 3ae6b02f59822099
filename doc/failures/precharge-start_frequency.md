# precharge: VCO start above its row at hot_low

After the charge current was raised, the precharge bench at the hot_low crossing (ff, 85 C, 1.08 V,
bcs) left the VCO at 123.6 MHz once charged, against at most 120 MHz. VZ itself had not moved: it
settled at 0.441 V, as in the crossings of the last recorded run, where the VCO ran at 116.4 MHz. The
VCO now runs faster at the same VCTL. The committed precharge block on the current VCO gave 114.5 MHz
at typ in the same bench, against 107.1 MHz recorded, so the whole spread had moved up by about 7 MHz.

RPRE is now 15.9 um (42 kOhm) in place of 16.7 um, which lowers V_PRE by about 4.5%. The bench now
gives 105.4, 94.4 and 90.7 MHz at typ, slow and fast, 116.4 MHz at hot_low and 83.4 MHz at ff_wcs, the
two ends of the crossings run (schematic, pump extracted). The window is almost full, with about
3.5 MHz to spare at either end.

V_PRE read at DONE had made the overshoot look like 17 to 50 mV. The switch and latch edges pull V_PRE
down by 30 to 50 mV until DONE, and read 2 ns before the switch turns off it gives 15 mV at typ and 10
to 34 mV over the corners and crossings run.
