# precharge: turn-off kicked the VCO's bias

The block's two IBVCO copies (the V_PRE mirror's NMOS and the charge bias's) had their gates on IBVCO
itself and were switched off at their drains when PRE fell. The drains swung by most of VDDA and
coupled through Cgd into IBVCO, and the VCO's 55 ns bias filters turned that into an offset on the
ring's input in the lock's tail. With the current VCO the precharge bench at typ gave 1.40 mV peak on
the VCO's VREF after PRE fell, and the pll bench -1.8 mV, which ran the VCO up to 0.5 MHz fast for
about 100 ns.

The copies now take their gate from a node of their own (BG). A pass pair joins BG to IBVCO, and its
first device is driven by PRE itself, so it opens before any drain of the copies moves. BG is grounded
after that. At the start a copy of the VCO's diode pre-biases BG, so joining it takes only a residue of
charge from IBVCO. Two smaller kicks into VZ turned up on the way and were removed too: cleared by PRE
directly, the latch let the switch gate dip to 0.4 V for a few hundred ps (about 15 fC each), and the
charge bias released at PRE's fall put 19 fC into VZ through the source's Cgd. The latch is now cleared
once the start is withdrawn, and the bias is released when the latch sets.

The bench prints the peak change of VREF after PRE falls (kick_mv): 0.21 mV at typ, 0.40 mV at slow and
0.11 mV at fast, and at most 0.45 mV (ff_wcs) over the crossings run (precharge bench, schematic). The
pll bench was not rerun on this block.
