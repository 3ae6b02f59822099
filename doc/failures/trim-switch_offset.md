# trim: -21 fC for coincident edges

With UP and DN both driving their switches through the reset, coincident edges at N+2 and d2 put
-21.3 fC into VZ at typ (trim bench, schematic, working files), against about 5 fC allowed. The 48 um
PMOS VZ switch took its gate through a pass gate and turns on only late in its gate's fall, while the
NMOS VZ switch was fast, so every pass gave the sink about 77 ps more than the source.

The PMOS VZ gate now has its own 16 um inverter, DN's start is held back by two gates (dn_late into a
NAND), and DN's end is stretched by a 1 um pull-down on the NMOS VZ gate. Both delays are gates, so
they follow the corner as the PMOS switch's lag does. The charge for coincident edges is now -0.6,
+3.8 and -1.5 fC at typ, slow and fast (commit ce33c48).
