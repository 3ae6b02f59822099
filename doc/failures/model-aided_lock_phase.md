# model: the aided lock missed the transistors by 62%

With the precharge, the loop model locked in 554 ns at typ against 341 ns on the pll bench, with the
core extracted, so model_lock_error_pct read 62% against its 15%. Version 1 still agreed within 2.5%.
After the PFD's release the aided lock hangs on a few comparisons, and those depend on where DIV stands
against REF2X at the release. Three things the model left out moved DIV there and in the tail. Each was
found by comparing the model's edges with a pll bench run at typ that also saved UP, DN, VZ, CK and the
VCO's bias nodes:

- The ring starts from standstill. It gives its first CK edge only at VCTL 0.409 V, about 168 ns after
  EN. The model had run the ring from the VCO table's first point, 0.30 V, where the table was taken with
  the ring already running.
- The divider's cell comes up with DIV high, so DIV first rises on the second CK edge, not the first.
- When the controller drops PRE, three REF edges after DONE, the precharge block's turn-off couples a
  few fC into IBVCO. The VCO's 55 ns bias filters carry that as an offset of up to 0.8 mV on the
  ring's input for about 200 ns, right in the lock's tail. On the pll bench VREF moved by -1.8 mV there.

With the first two put in, the model's DIV edges fell within 0.31 ns of the transistors' through the
whole lock, and the UP pulses of the first eight comparisons agreed within 0.32 ns. The lock still came
out at 426 ns (25%), because the transistors' phase error then fell from 470 to 100 ps in four
comparisons while the model's only fell from 450 to 330 ps. That gap was the bias kick: the ring ran up
to 0.5 MHz fast for about 100 ns after PRE fell.

The model bench now takes all three from the precharge block's own simulation at the corner, which
has the VCO and the divider attached. It reads the VCTL of the ring's first CK edge (V_RING_START), which
CK edge first raises DIV (DIV_START), and, with PRE dropped 400 ns after EN, the VCO's frequency at a
steady VCTL turned into an input offset against time (kick.table). model/vco.sv holds the ring still
until V_RING_START, model/div2.sv starts from DIV_START, and model/bias_kick.sv adds the offset from the
third REF edge after DONE. The block deck gives a smaller kick than the pll bench shows, because it has
no pump pulses disturbing IBVCO at the same time, so the model stays a little slow.

The bias kick is a property of the circuit as well as a gap in the model: the precharge block's
turn-off moves the VCO's frequency by up to 0.5 MHz for about 100 ns while the loop settles. It has been
measured and modelled here, not removed; doc/fast_lock.md, "Model against transistors", gives its
size.
