Design review
=============

The plan was read against the specification by reviewers who had no part in it. They worked cases by
hand and with small behavioural loop calculations; no circuit was simulated in the review itself. Each
fault below is fixed in the design as built, and the last column names the bench or run that covers it
in this project, or says plainly that nothing covers it yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A VCO whose V-to-I is set by a threshold moves its lock voltage by about 0.25 V over the corners,
       so at slow (Kvco near 300 MHz/V, lock near 0.70 V) f(0.75 V) is about 140 MHz, under the 150 MHz
       of the VCO range row. Slow and cold at VDDA 1.32 V is worse, because a ring at fixed current slows
       as 1/VDDA.
     - blocks vco_high
     - The V-to-I is a degenerated pair that compares VCTL with IBVCO x rppd (about 0.3 V), so the offset
       follows the resistor, not the thresholds. Gain about 600 MHz/V at typical.
     - vco bench at every corner (rows vco_low, vco_high), and at the eight corners of
       signoff/crossings/crossings.toml against the plan's 87 and 172 MHz (make crossings, recorded in
       Crossing runs). See also R1.
   * - DR-2
     - Lock is declared when the phase comes within 150 ps of its settled value, so the 0.5 us TIE window
       opens with 100 to 150 ps still to settle, and any undershoot adds to it. Behavioural loops gave
       105 to 209 ps of TIE from settling alone.
     - blocks tie_pp as budgeted
     - TIE is budgeted as residue at lock plus undershoot plus the deterministic parts. The final approach
       must not undershoot. The window stays where the specification puts it and TIE is never detrended.
     - pll bench at every corner prints lock_residue_ps, tie_settled_pp_ps and the 25, 31.25 and 62.5 MHz
       parts beside tie_pp_ps, on the extracted core, and at the crossings (make crossings). See also R2.
   * - DR-3
     - Lock time jumps with cycle slips and with an undershoot that grazes the 150 ps band. A change of 5%
       in Icp or Kvco moved typical lock time by 17 to 18%, so a model a few percent off misses the 15%
       agreement.
     - risks model agreement
     - Loop values chosen so that typical lock time sits on a plateau. Model parameters come from block
       benches at the PLL's own loads.
     - model bench at every corner (rows model_lock_time, model_lock_time_corners and the goal
       model_lock_error_pct against the pll bench): it prints the lock time with Icp and Kvco each moved
       by 5% either way, and the spread of the five (lock_spread_pct). Its parameters come from block
       simulations at the PLL's loads with the core extracted.
   * - DR-4
     - The slew estimate used the full pump current up to lock. Once the VCO runs, the average pump output
       is about Icp x (1 - f_div / 2 f_ref) plus cycle slips, which gave 0.79 to 0.98 us at typical and
       1.2 to 1.3 us at slow.
     - degrades the 1 us stretch
     - Lock budget of 1.1 us at typical and 1.6 us at slow, computed with the real average current.
     - pll bench lock_ns at every corner, and the model bench, which prints the lock time split into
       acquisition (first 4-cycle frequency within 1%) and settling.
   * - DR-5
     - With the pump switches at the output, the node behind an open switch sits at a rail and dumps
       C x (VDDA - VCTL) into VCTL at every reset pulse, 400 to 600 ps of offset at fast, changing by
       280 to 420 ps between 0.35 and 0.75 V.
     - blocks phase_offset
     - Each switch sits between its current source and its cascode, so the cascode drain at VCTL never
       swings.
     - spo bench at 0.35, 0.55 and 0.75 V at every corner and over the 20-sample mismatch run, with the
       doubler, PFD and pump extracted (rows phase_offset, phase_offset_mismatch), and at the crossings.
       The planted fault cp_discharge_on_en (a DC path on VCTL) must fail phase_offset.
   * - DR-6
     - UPB falls and DN rises across the rail split. With VDDD at 1.08 V and VDDA at 1.32 V the VDDA
       threshold sits 0.12 V high, one edge is 14 ps late and the other 14 ps early, and the offset moves
       by 56 ps at slow, with the opposite sign for the opposite split.
     - risks phase_offset_mismatch
     - UP and DN both cross rising-active into identical VDDA driver chains. UPB is formed on VDDA after the
       crossing, with a matched pass-gate delay in the DN chain.
     - spo bench at both rail splits at slow and cold (corners cold_vdda_high and cold_vddd_high of
       make crossings, recorded in Crossing runs), with the core extracted.
   * - DR-7
     - A test-mode count window of 56 to 72 means 109 to 141 MHz at whatever voltage is forced. At 0.5 V a
       good part fails at slow and at fast, a part with 105 MHz at 0.35 V passes, and a 7-bit count wraps,
       so a 370 MHz VCO also passes.
     - degrades the test
     - The tester forces 0.35 V and then 0.75 V and names which on TM_HI. PASS needs a count of at most 51
       at 0.35 V and at least 77 at 0.75 V. The counter has 8 bits and saturates.
     - testmode bench at 0.5 V (row testmode_count), and the logic bench (tb/tm_seq_tb.sv, row
       logic_bench): counts of 51 and 52 with TM_HI low, 76 and 77 with TM_HI high, saturation at 255
       and no DIV edges. The planted fault tm_seq_pass_limit (77 read as failing) must fail logic_bench.
   * - DR-8
     - The plan did not say what starts the second test-mode measurement or when DONE and PASS clear. A
       tester that moves from 0.35 V to 0.75 V and polls DONE could read the first run's DONE and PASS at
       once and ship a part that misses 150 MHz. If PASS followed TM_HI live instead, a good part would
       read 41 against the 77 limit and be rejected.
     - degrades the test
     - Every rise of TM_EN starts one measurement, latches TM_HI and clears DONE, PASS and COUNT. DONE and
       PASS also clear when TM_EN falls. The tester pulses TM_EN between the two voltages and waits for
       DONE to fall and then rise.
     - logic bench (row logic_bench): two measurements with TM_EN pulsed between them, TM_EN falling in
       the settle time and in the count window, TM_HI changed while counting. The mode-change run
       (make mode-change) takes the whole circuit through one measurement and back.
   * - R1
     - A review of the first cut ran the benches at the crossings. At ff, 85 C, VDDA 1.32 V with wcs
       passives f(0.75 V) was 150.05 MHz and the lock voltage 0.70 V, against the plan's 172 MHz and
       0.43 to 0.63 V. rppd sits about 18% high there (wcs and its temperature rise) and the pump's IBVCO
       copy 3% above its typical 10.7 uA, so the VCO's offset rose by about a fifth.
     - blocks vco_high with margin
     - The ring's starving sources run at 1.16 times the summing diode's current, which spends the
       remaining ratio of the 87 to 172 MHz window evenly on both ends (doc/failures/vco-offset_spread.md).
     - vco bench at the eight corners of make crossings (Crossing runs).
   * - R2
     - tie_pp is the residue at the lock instant plus any undershoot. The phase relaxes on the loop's
       slow pole (about 100 ns) and moves about 11 ps an output edge near the band, so the first edge
       inside it carries 139 to 150 ps. At ss with bcs passives the final approach undershot by 18 ps,
       1.3 ps under the limit.
     - risks tie_pp
     - The VCO gain of R1 made the final approach more damped and removed the undershoot. Two attempts
       with a lower R1 gave a faster tail and brought the undershoot back, so R1 stays at 2.6 kOhm. The
       135 ps aim is missed at three of the five cases run (doc/loop_settling.md).
     - pll bench at every corner on the extracted core, and at the eight corners of make crossings.
   * - R3
     - The loop model run without the doubler (PFD on REF, divider of four, same pump and filter) locks
       in 1010 ns at typ against 1042 ns with it, and in 1225 against 1242 ns at slow. The doubled loop
       settles faster once in the 1% band, but the slew of VCTL from a discharged filter, which the
       doubler does not change, sets most of the lock time.
     - no row; questions the lock-time benefit of the doubler with this filter
     - None in this version. Turning the wider loop into lock time needs a filter or pump sized for it,
       or an acquisition aid, which is an architecture change and needs its own review.
     - model bench at every corner (lock_no_doubler_ns and acquisition_no_doubler_ns beside lock_ns and
       acquisition_ns). Not repeated on transistors.
