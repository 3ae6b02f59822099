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
       by 5% either way, and the spread of the five (lock_gain_spread_pct). Its parameters come from block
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
     - None in version 1. Turning the wider loop into lock time needs a filter or pump sized for it,
       or an acquisition aid, which is an architecture change and needs its own review. The fast-lock
       mode is that aid: on transistors at typ the doubled loop locks in 341 ns with the precharge
       against 588 ns without the doubler, and in 1069 against 1004 ns in version 1 (make
       compare-doubler).
     - model bench at every corner (lock_no_doubler_ns and acquisition_no_doubler_ns beside lock_v1_ns).
       Repeated on transistors at typ in both modes by make compare-doubler (datasheet, "Without the
       doubler"). The fast-lock mode below is the acquisition aid.

Second review: fast lock
------------------------

The fast-lock plan (a precharge of the filter, a gear shift, or both, chosen with the loop model) was
read by one reviewer across the whole design, by hand and with a small behavioural loop. Five faults
were shown. The precharge was built and the gear was not (doc/fast_lock.md), which settles FL-2 and
FL-3 by construction. R4 to R6 come from the review of the previous landing.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FL-1
     - An aid that ends before the lock instant still lets the phase enter the 150 ps band on version
       1's slow pole, moving about 13 ps an edge, so the first edge inside the band carries 137 to
       150 ps whatever the aid did. An edge within the settled excursion of 150 ps fails.
     - risks tie_pp
     - tie_pp is carried at risk, with no tighter budget. The phase step into the band (v, printed as
       lock_step_ps) and the residue are printed at every corner and crossing, and the model sweeps
       the EN instant. On transistors v is 19 to 69 ps over the crossings and tie_pp 117 to 144 ps
       (doc/crossings.md). In the model bench 12.5% of the EN instants and V_PRE offsets pass 150 ps
       at typ, 4.2% at slow and 8.3% at fast, so the 10% aim is missed at typ. Still open as a risk.
     - pll bench at every corner (tie_pp_ps, lock_step_ps, lock_residue_ps) and at the eight crossings
       (make crossings); model bench at every corner (tie_fail_pct over 8 EN instants times V_PRE
       -20, 0 and +20 mV).
   * - FL-2
     - A gear ended by a count cannot end before lock at every corner, and a count long enough for
       the slow corner ends after lock at the others. During acquisition UP is on at every DIV fall,
       so switching at a DIV fall is not idle either.
     - blocks the lock budget
     - No gear is built. The precharge ends on a detector, its own comparator at V_PRE, and a count
       of 12 reference cycles serves only as a time-out. The charge switch changes state only while
       the controller holds the PFD reset, so both pump switches are off, and never while EN is low.
     - logic bench (tb/fast_lock_tb.sv, row logic_bench): the detector, the time-out, EN low and TM_EN
       during the precharge, FASTLOCK low, and open high whenever pre is high and pre_done low. The
       planted fault fast_lock_timeout_width (a time-out that never ends the aid) must fail
       logic_bench. pll bench at every corner and crossing.
   * - FL-3
     - R1 scaled by 1/sqrt(K) keeps the damping but not the margin, because the PFD's 8 ns sampling
       delay stays. At Kvco 839 MHz/V the margin falls to 36 degrees at K = 2.
     - risks tie_pp
     - No gear is built. The model shows that version 1 itself has only 39 to 43 degrees at 839 MHz/V
       with the pumps of 42 to 46 uA, so no K above 1 keeps 40 degrees there with R1 alone
       (doc/fast_lock.md). The precharge does not change the loop's gain or filter.
     - model bench at every corner (v1_margin_deg and gear_margin_deg, the PFD's half-period delay
       counted).
   * - FL-4
     - The aided lock time jumps by one cycle slip as the precharge voltage moves, 16% over 5 mV at
       typ, so the 15% model agreement hangs on a few mV.
     - risks model_lock_time
     - The precharge fraction 0.85 sits on a plateau at typ and fast: from 0.80 to 0.90 the worst lock
       over the EN instants moves by under 30 ns. At slow the worst lock steps by about 70 ns between
       0.825 and 0.85, and the block lands at 0.80 there, on the long side (doc/fast_lock.md). V_PRE,
       the charge current and the release delay come from a block simulation of the precharge cell at
       each corner, and so do the three parts that set the VCO's phase at the release (the ring's start
       from standstill, the divider's power-up state and the precharge's bias kick on the VCO); with
       them the model agrees with the transistors within 11.0% at typ (378 against 341 ns), where it
       missed by 62.7% without them (doc/failures/model-aided_lock_phase.md). Met, with little margin
       at slow over the EN instants (model worst 798 ns against the 800 ns row).
     - model bench at every corner (lock_worst_ns, lock_spread_pct over 8 EN instants times V_PRE -20,
       0 and +20 mV), and the goal model_lock_error_pct at typ; make compare-doubler at typ.
   * - FL-5
     - A FASTLOCK-low pll run at each corner plus the divider bench and the controller's bench push CI
       past its 30-minute aim.
     - degrades the CI budget
     - Only FASTLOCK high runs in CI, and the pll run ends at 1.8 us (lock, the 0.5 us window, the
       settled tail). FASTLOCK low is `make sim FASTLOCK=0`, recorded in the datasheet. The model bench
       runs its precharge deck beside its VCO deck. Still open: CI took 36.7 to 39.6 minutes on 8
       cores in a clean clone (README, "CI time").
     - .ci/run timed in a clean clone (README).
   * - R4
     - Nothing checked the divider's upper toggle limit, and an aid that overshoots the VCO past it
       stalls the loop.
     - risks lock
     - None needed: div2 toggles at 1.5 times the VCO's frequency with VCTL at VDDA at every corner.
     - div2 bench (benches/div2_toggle.sp, row div2_toggle) at every corner, also at 10 MHz.
   * - R5
     - `make sim` printed signoff's "met on the schematic" for every row while the core was simulated
       extracted, and the post's source line never reached the console.
     - degrades the record
     - `make sim` and `make testmode` print every figure of the run again, then one line naming the
       blocks that were extracted and those on their schematics (measure/show.py), also when a row is
       missed (FASTLOCK=0), and still exit with signoff's status.
     - tests/test_show.py and tests/test_post.py.
   * - R6
     - `make testmode` had no TM_HI, so the tester's second measurement (0.75 V, PASS at 77 counts)
       could not be run from make.
     - degrades the test
     - `make testmode VCTL=0.75 TM_HI=1` runs it, and the testmode post prints COUNT, DONE and PASS
       beside the count error.
     - make testmode VCTL=0.75 TM_HI=1 at typ: count 153 against 153.10, DONE 1, PASS 1.

Third review: aligned start
---------------------------

The plan for version 3 (an aligned start: the ring held and the divider reset while the filter charges,
released on a REF2X edge by a transistor retimer, with a trim and more damping as further means) was
read by one reviewer with a behavioural doubled loop. Five faults were shown, and the pll bench rerun at
other enable instants showed a sixth. The retimer, the ring's gated stage and the divider's reset are
built and benched. The loop model's study and the pll bench with the aligned start in the top level
(doc/fast_lock.md, "Aligned start") show that those alone leave tie_pp on the slow tail at 150 ps, so
the aligned start has not joined the top level. The trim is built as a block, but the held ring's
first period keeps it out of the top level too. R7 to R10 come from the review of the previous landing.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - AS-1
     - A start within 3% with DIV aligned still gives tie_pp of 124 to 152 ps, because only charge on C1
       removes a frequency error, and its phase returns on the slow tail. A release within about 0.2%
       and 50 ps stays inside the band from the first edge, where the measurement used to stop.
     - blocks the 140 ps budget; risks tie_pp
     - measure/pll.py takes a lock at the first edge when the phase is inside the band from there, and
       prints v as unknown. The pll bench prints v, the residue, e0 and the frequency error at the
       release. Still open: on transistors the aligned start leaves the VCO 5 to 10% slow, tie_pp reads
       129.2 to 150.03 ps (make aligned), and moves by 27 ps with a 3 ps change of the settled phase. The model's study needs
       the trim and a first period within 100 ps of the steady one for 0 of 144 instants over 150 ps.
     - tests/test_pll.py (synthetic edges inside the band from the first edge, and one edge out) and
       tests/test_post.py (unknown v printed); pll bench at every corner and two instants; make aligned;
       make aligned-study.
   * - AS-2
     - A release clocked by REFBUF comes after REF2X edge N, which the TSPC PFD then loses, and DIV's
       first edge opens a 15 ns DN pulse. RTL and bridge delays would hide it.
     - blocks the lock budget
     - The controller only raises ARM. cells/retimer.spice releases the PFD (EN_PFD) on the fall of
       REF2X_PFD after ARM, 13 to 14 ns before edge N, and the ring and the divider (RUN) on edge N
       itself. REF2X_PFD is REF2X through a replica of the path from edge N to DIV, with a designed
       offset, so e0 is 18.5, 40.2 and 9.2 ps at typ, slow and fast, and 17.2, 32.7 and 9.2 ps after a
       hold. Not in the top level yet (see AS-1).
     - release bench at every corner (rows release_e0, release_e0_second, 0 to 50 ps), and over 20
       mismatch samples at typ (make release-mismatch: 5.7 to 34.3 ps, and 4.0 to 31.9 ps after a
       hold); the planted
       fault retimer_run_clock_phase (RUN on REF2X's fall) must fail release_e0 (1296 to 2094 ps over the corners).
   * - AS-3
     - A one-shot trim sized f C1 / (Kvco 16 ns) leaves 0.7 to 3.4% and reads e0, the reset pulse and
       the R1 kick as frequency.
     - risks the trim's band
     - Studied in the model (model/trim.sv): the difference of the second and third pulses after each
       aligned start, bipolar, two to six passes, leaves at most 0.14%. The first pulse must be passed
       over, because it holds the ring's short first period. Built as a block in the form that needs
       no stored pulse: cells/trim.spice reads the pulse at the second comparison after each start in
       its own windowed detector and steers about 275 uA into or out of C1, linear through zero (no
       UP xor DN dead band); in the model, four such passes as the controller would run them keep 0 of
       144 instants over 150 ps with the first period 50 ps short (94.3 ps worst) and 48 over with
       100 ps, and lock in 448 to 506 ns if the passes are armed at DONE. Still open: a pass removes only 0.61 to 0.64 of the error at slow (trim_gain rows
       pending), and neither the block nor the controller's passes are in the top level until the
       first period is within about 50 ps. A held-bias ring gave +16.8, +41.3 and -43.3 ps but
       moved the top level's self-started ring (doc/failures/vco-held_bias_charge.md), so it is not
       in the cells.
     - trim bench at every corner (rows trim_gain_up, trim_gain_dn, trim_offset, trim_outside,
       trim_idle); make aligned-study (doc/fast_lock.md, "The means compared" and "Trim passes in the
       loop model"); tests/test_loop_model.py and tests/test_fast_lock_study.py.
   * - AS-4
     - A TSPC divider keeps no state across EN's fall, so after EN falls in the middle of the aid DIV
       rises on the first or the second CK edge after release, and e0 is off by 8 to 9 ns.
     - blocks the lock budget
     - div2 has a static reset (RUN low holds QB high), and the release bench starts twice, the second
       time after EN fell in a hold and rose again. The controller samples FASTLOCK at EN's rise and
       keeps ARM low while EN is low.
     - release bench (e0_second_ps at every corner); logic bench (tb/fast_lock_tb.sv, the mode-change
       task and the ARM monitors).
   * - AS-5
     - Clean-clone CI took 36.7 to 41.4 minutes, and version 3 adds benches, mismatch samples and a
       wider model sweep.
     - degrades the CI budget
     - The release bench is 430 ns a corner; its 20 mismatch samples are `make release-mismatch`; the
       wide study is `make aligned-study`; the aligned pll runs are `make aligned`. The pll bench now runs
       at two instants, and the model bench sweeps 16 instants, so CI's work grows (README, "CI time").
     - .ci/run timed in a clean clone (README).
   * - EI-1
     - Moved to other enable instants within one reference period, version 2 gave tie_pp of 108 to 242
       ps at typ (two of six over 150 ps), 124 to 149.7 ps at fast, and 777 to 820 ns of lock at the
       ff_wcs crossing: the pll bench's own instant hid it.
     - blocks tie_pp at other instants
     - Every pll row also runs with EN 16 ns later, half a reference period, at every corner, and the
       model bench sweeps 16 instants (rows model_lock_worst, model_tie_worst). Still open: the
       approach into the band depends on where DIV stands at the PFD's release, the second instant
       shows 129.2 to 140.8 ps, and the model's sweep has instants over 150 ps. make crossings on the
       present start found the same fast-dynamics case at a crossing: 198.3 ps at ff_cold_bcs, where
       the precharge leaves the VCO at 0.91 of 125 MHz (row pending). At some other instants tie_pp
       fails 150 ps at fast and at the crossing hot_low (row tie_pp_enable_instants pending).
     - pll bench at 50 and 66 ns at every corner (rows *_second_instant); model bench at every corner;
       make crossings (doc/crossings.md).
   * - R7
     - The precharge's turn-off kicked IBVCO in the lock's tail (VREF -1.8 mV on the pll bench, the VCO
       0.5 MHz fast for 100 ns).
     - risks tie_pp
     - The block's IBVCO copies take their gate from a node of their own, joined to IBVCO through a pass
       pair driven by PRE, and grounded after the turn-off (doc/failures/precharge-turn_off_kick.md). The
       precharge bench gives 0.21, 0.40 and 0.11 mV. The pll bench's VREF still moves by 0.5 to 1.2 mV in
       the 300 ns after PRE falls, with the pump's pulses in that window, and the two were not separated.
     - precharge bench (kick_mv) and pll bench (kick_mv) at every corner.
   * - R8
     - The charge transistor's comment said 200 to 250 uA while the block gave 117 to 158 uA.
     - degrades the record
     - The charge bias's diode sits behind a replica of the source switch, so the switch's drop enters
       both, and the comment gives 290 uA at typ and 215 to 320 uA, which the bench shows (287, 220 and
       317 uA at typ, slow and fast, 215 to 320 uA over the crossings). Slow is short of 300 uA because
       the copy's switch leaves it 0.1 V of headroom.
     - precharge bench (i_charge_ua) at every corner and crossing.
   * - R9
     - FASTLOCK reached the controller through gates only, so a change while EN was high started or ended
       a precharge in the middle of a lock.
     - risks lock
     - FASTLOCK is taken at every REFBUF edge while EN is low and held from EN's rise on.
     - logic bench (tb/fast_lock_tb.sv, mode_change task: FASTLOCK changed while EN is high, with no
       change of pre, hold or ARM); flow rows (the new flop timed).
   * - R10
     - The landing's CI ran 38.6 minutes against the specification's 30.
     - degrades the CI budget
     - The new bench is short and the wide runs are make targets (AS-5). The pll run keeps its 1.8 us:
       ending it at 1.4 to 1.6 us moved tie_pp by 20 ps at one corner through the settled phase. The
       model bench's release deck runs only for the study, and the testmode run ends after DONE. Still
       open: 88.1 minutes on a slower machine, with its causes in the README (pending row ci_time).
     - .ci/run timed in a clean clone (README, "CI time").
