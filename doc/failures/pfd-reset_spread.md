# pfd: reset pulse spread over the corners

With the reset loop made of gates alone, the time with both outputs high spread from 88 ps at fast to 199 ps at slow, 2.3:1, which no gate sizing fits into 150 to 300 ps. An 8 kOhm rppd with 1.5 fF of cap_cmim between the NAND and the reset gate now takes about a third of the pulse. The pulse is 152 ps at fast, 205 ps at typ and 305 ps at slow, so both ends sit within a few ps of their bounds.

Drawn and extracted, the reset loop carries about 40 ps more wiring delay at slow: benches/pfd_skew.sp
gives 176, 239 and 360 ps at fast, typ and slow (make layout on commit f15edf0), and the spo bench 171 to
354 ps. The slow end is now over the 300 ps aim. The ratio of the two ends (2.05) is over the 2:1 that
the window allows, so shortening the resistor alone would push fast under 150 ps, and it stays as it
is. No row reads the pulse. It multiplies the pump's 2 to 3% current mismatch, and the static phase
offset stays under 43 ps at every corner and crossing.
