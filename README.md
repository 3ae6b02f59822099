# thistle-lock

thistle-lock is a 125 MHz pixel-readout clock multiplier for image sensors on IHP SG13G2. It multiplies a
31.25 MHz reference by four, and its headline figure is lock time. The reference is XORed with a copy of
itself delayed by about 1 ns, so the phase-frequency detector sees a rising edge at every reference edge
and compares at 62.5 MHz. The feedback divider is then only two, and the loop can be about twice as wide
as a conventional one (about 6 MHz crossover at typical, against about 3 MHz for the same filter at a
31.25 MHz comparison, by hand calculation). A test sequencer lets a
production tester open the loop, force the control voltage and count the VCO.

```
            VDDD (1.08-1.32 V)                                VDDA (1.08-1.32 V)
 REF --> [doubler] --REF2X--> [pfd] --UP, DN--> [cp] --+--VCTL--+--> [vco] --CK--+--> CLKOUT
            |                  ^  ^          IBIAS, EN  |        |     ^ IBVCO   |
          REFBUF               |  OPEN, EN    IBVCO ----|--------|-----+         |
            |                  |                      [lpf]   [tgate] <-- VCTL_PIN
            |                  +---------- DIV <-- [div2] <--------|-------------+
            v                                                      | TG_ON
         [tm_seq: SystemVerilog, d_cosim in ngspice] <-- DIV       |
            TM_EN, TM_HI, EN --> OPEN, TG_ON ----------------------+
                             --> COUNT[7:0], DONE, PASS
```

## Results

The doubler, PFD and charge pump are drawn (layout/), and every bench simulates them extracted from their
layouts, capacitance only. The other blocks (filter, VCO, divider, test gate, precharge) are simulated on
their schematics with estimated wire loads, and so are the wires between blocks
(cells/thistle_lock.spice). The Source column says which: "extracted core" means the core extracted and
the rest on the schematic.

With FASTLOCK high (the pll bench's setting, and CI's), every rise of EN precharges the loop filter to a
replica of the VCO's offset before the PFD is released, so the loop no longer slews VCTL up from 0 V:
it locks in 444.6 ns at typ, against 1052.6 ns with FASTLOCK low (doc/fast_lock.md, doc/datasheet.md).
The pll bench runs at two enable instants, EN at 50 ns and 16 ns later, and every pll row of the
specification holds at both; the project's 600 ns budget is missed at slow. The specification's tie_pp
fails at some enable instants, at fast and at the crossing hot_low among them: at both instants the
phase enters the 150 ps band on the loop's slow tail, tie_pp sits 9 to 21 ps under 150 ps, and at fast
the edge before the lock edge lies 150.00 ps from the settled phase, so a change of the settled phase
by a fraction of a ps would read 152 ps. The loop model's sweep of 16 instants gives at most 149.5 ps. At the crossings (`make crossings` on
commit b97f254, outside CI) the specification's tie_pp is missed at ff_cold_bcs with 198.3 ps: there
the precharge leaves the VCO at 0.91 of 125 MHz, the phase enters the band fast and swings through it
(doc/crossings.md), and the row stands in signoff/pending.
The aligned start that is meant to fix this is built as blocks but not wired in, because on transistors
it did no better (tie_pp 129.2 to 150.03 ps, `make aligned`). The trim that it needs is now built as a
block (cells/trim.spice, trim bench), but the loop model shows that a trimmed release holds tie_pp only
with the held ring's first DIV period within about 50 ps of its steady one, and the ring's is 405 ps
short at typ and 688 ps at fast (doc/fast_lock.md, "Trim passes in the loop model").

The figures come from `bash .ci/run` in a fresh clone of commit 5804447 (docs since), with an empty
HOME and nothing beside the clone: the three block configurations ended in SIGNOFF PASS and the
project's in SIGNOFF OPEN, on the rows in signoff/pending only. 175 pytest tests passed, the rules
script found no violation, and the six planted faults were caught. It took 48.4 minutes on 8 cores,
over the 30 minutes that CI aims at (see "CI time" below). The clean-clone run of commit e454e0d, on a
slower machine, ended the same way with the same figures in 88.1 minutes. The circuit's cells are those of commit
b2bb4de, whose own clean-clone run also ended with exit 0 (56.5 minutes, beside other simulations).
Corners: typ (tt, 1.2 V, 25 C), slow (ss, 1.08 V,
-20 C, wcs passives), fast (ff, 1.32 V, 85 C, bcs passives).

| Row | Limit | typ | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| Output frequency error after lock (locks_typ, locks) | at most 0.1% | 0.028% | 0.028% | 0.026% | extracted core | met |
| Lock time, FASTLOCK high (lock_time) | at most 2000 ns | 444.6 ns | 684.6 ns | 428.5 ns | extracted core | met |
| Peak-to-peak TIE after lock, 20 mV ripple on VDDD (tie_pp) | at most 150 ps | 141.4 ps | 136.9 ps | 132.4 ps | extracted core | met at the bench's two instants, fails at some others (see above), pending |
| VCO at VCTL 0.35 V (vco_low) | at most 100 MHz | 17.6 MHz | 31.7 MHz | 20.1 MHz | schematic (IBVCO from the extracted pump) | met |
| VCO at VCTL 0.75 V (vco_high) | at least 150 MHz | 295.8 MHz | 240.7 MHz | 282.9 MHz | schematic (IBVCO from the extracted pump) | met |
| Static phase offset, worst of 0.35, 0.55, 0.75 V (phase_offset) | at most 150 ps | 17.3 ps | 22.1 ps | 24.2 ps | extracted core | met |
| Static phase offset, 20 mismatch samples at typ (phase_offset_mismatch) | at most 150 ps | 35.4 ps worst | | | extracted core | met |
| Test-mode count error at VCTL_PIN 0.5 V (testmode_count) | at most 1 count | 0.16 (63 counts) | 0.24 (59) | 0.95 (51) | extracted core, logic by d_cosim | met; at fast the expected count is 51.95, and a count window can only give whole counts |
| Power, locked (power) | at most 0.8 mW | 0.228 mW | | | extracted core | met |
| Model lock time, FASTLOCK high (model_lock_time) | reported | 426.2 ns | | | model, parameters from the extracted core | measured |
| Model against transistors at typ (goal model_lock_error_pct) | at most 15% | 4.1% | | | model and extracted core | met |
| Model lock time at every corner (model_lock_time_corners, own row) | at most 2000 ns | 426.2 ns | 682.3 ns | 410.2 ns | model | met |
| Model pump table, up against down, 0.35 to 0.75 V (model_pump_match, own row) | at most 10% | 3.0% | 7.0% | 3.4% | model bench's block simulation, extracted core | met |
| Lock time with FASTLOCK high (lock_time_800ns, own row) | at most 800 ns | 444.6 ns | 684.6 ns | 428.5 ns | extracted core | met |
| Lock time with FASTLOCK high (lock_time_600ns, own row) | at most 600 ns | 444.6 ns | 684.6 ns | 428.5 ns | extracted core | missed at slow, pending |
| The pll rows with EN 16 ns later: frequency error, lock, tie_pp (*_second_instant, own rows) | as above | 0.027%, 444.6 ns, 140.8 ps | 0.027%, 684.6 ns, 135.4 ps | 0.025%, 428.5 ns, 129.2 ps | extracted core | met, but the 600 ns row missed at slow, pending |
| Model's worst lock over 16 EN instants (model_lock_worst, own row) | at most 600 ns | 500.2 ns | 682.3 ns | 436.2 ns | model | missed at slow, pending |
| Model's worst tie_pp over 16 EN instants (model_tie_worst, own row) | at most 150 ps | 147.9 ps | 147.9 ps | 149.5 ps | model | met, 0.5 ps to spare at fast |
| DIV's first rise after the aligned start's release, less its REF2X edge (release_e0, own row) | 0 to 50 ps | 18.5 ps | 40.2 ps | 9.2 ps | release bench, core extracted | met |
| The same after EN fell during a hold (release_e0_second, own row) | 0 to 50 ps | 17.2 ps | 32.7 ps | 9.2 ps | release bench, core extracted | met |
| The same two over 20 mismatch samples at typ (make release-mismatch, outside CI) | 0 to 50 ps | 5.7 to 34.3 ps, 4.0 to 31.9 ps | | | release bench, core extracted | met |
| Share of the frequency error one trim pass removes, DIV late / early (trim_gain_up, trim_gain_dn, own rows) | 0.7 to 1.3 | 1.000 / 1.005 | 0.635 / 0.613 | 1.035 / 1.074 | trim bench, schematic | missed at slow, pending |
| Trim charge with edge N+2 and DIV's third rise coincident (trim_offset, own row) | within 5 fC | -0.63 fC | +3.80 fC | -1.49 fC | trim bench, schematic | met |
| Trim charge from a pulse pair outside its window (trim_outside, own row) | within 1 fC | 0.19 fC | 0.55 fC | 0.11 fC | trim bench, schematic | met |
| Trim current into the filter with TRIM low (trim_idle, own row) | within 10 nA | 0.013 nA | 0.002 nA | 0.31 nA | trim bench, schematic | met |
| VCO once the precharge has ended (precharge_start, own row) | 80 to 120 MHz | 105.4 MHz | 94.4 MHz | 90.7 MHz | schematic, pump extracted | met |
| Precharge switch and pump's EN discharge both on (precharge_overlap, own row) | 0 ps | 0 ps | 0 ps | 0 ps | schematic, pump extracted | met |
| Precharge block's VDDA current with PRE low (precharge_idle, own row) | at most 10 nA | 2.3 nA | 1.2 nA | 9.6 nA | schematic | met, 0.4 nA to spare at fast |
| div2 at 1.5 times the VCO's top frequency, and at 10 MHz (div2_toggle, own row) | 0% error | 0% at 628 MHz | 0% at 436 MHz | 0% at 754 MHz | schematic | met |
| Logic bench failures, sequencer and fast-lock controller (logic_bench) | 0 | 0 of 702 checks | | | Icarus, RTL and model | met |
| Logic outputs unknown after reset (logic_reset) | 0 | 0 | | | Icarus, RTL | met |
| Routing and antenna violations (flow_violations) | 0 | 0 | | | stock OpenROAD flow | met |
| Setup and hold slack, slow Liberty, 5% derate (setup_slack_slow, hold_slack_slow) | at least 0 ns | 1.259 / 0.281 ns | | | OpenSTA, routed | met |
| Setup and hold slack, fast Liberty, 5% derate (setup_slack_fast, hold_slack_fast) | at least 0 ns | 2.280 / 0.118 ns | | | OpenSTA, routed | met |
| Lock time at typical (lock_time_1us, stretch) | at most 1000 ns | 444.6 ns | | | extracted core | met |
| TIE (tie_pp_75ps, stretch) | at most 75 ps | 141.4 ps | 136.9 ps | 132.4 ps | extracted core | missed, gates nothing |
| Reference pin to output delay (ref_to_out, reported) | | 2427 ps | 2476 ps | 2391 ps | extracted core | reported |
| Drawn area: doubler, PFD, charge pump (area_doubler, area_pfd, area_cp, reported) | | 412 / 311 / 3549 um2 | | | layout | reported |
| Doubler rise and fall path skew (signoff/doubler.toml) | at most 40 ps | 3.4 ps | 7.1 ps | 11.1 ps | extraction | met |
| The same over 20 mismatch samples at typ | at most 40 ps | 11.9 ps worst | | | extraction | met |
| PFD UP and DN skew, coincident inputs (signoff/pfd.toml) | at most 20 ps | 2.5 ps | 5.5 ps | 1.0 ps | extraction | met |
| Pump up and down current mismatch, VCTL 0.35 to 0.75 V (signoff/cp.toml) | at most 10% | 2.4% | 2.9% | 3.4% | extraction | met |

The planted faults are all caught: a filter-discharge switch gated by EN fails phase_offset, one of the
pump's four up-source units left out fails model_pump_match (30.1 to 34.2%), 77 counts read as failing
at TM_HI high fails logic_bench, a fast-lock time-out that never ends the aid fails logic_bench (12
failures), a precharge replica resistor drawn too long fails precharge_start (159.9 to 198.3 MHz), a
retimer whose run flip-flop takes its clock phases the wrong way round fails release_e0 (1296 to 2094
ps), and a dropped via in the doubler fails the doubler's LVS. signoff/pending holds the five rows
missed at slow (the 600 ns budget at both instants, the model's worst lock over 16 instants, and the
trim's gain on DIV late and early), three rows of the crossings run (tie_pp at ff_cold_bcs, and the
release bench's e0 rows, void at ff_wcs), and three parts not built or not yet wired: the aligned start
in the top level, the trim in the top level with the controller's passes, and a held ring whose first
period matches its steady one.

FASTLOCK low is version 1's loop. `make sim CORNER=typ FASTLOCK=0` on the files of commit c4ad6af gave
lock 1052.6 ns, tie_pp 139.8 ps, v 26.5 ps, power 0.228 mW (1069 ns on commit 1486f9b, before the VCO's
run gate). It misses lock_time_800ns, lock_time_600ns and lock_time_1us, as the loop without the aid
does, and the stretch tie_pp_75ps, as every run does; its other rows are met.

Margins that a design review would not call closed yet:

- tie_pp is settling residue: the window opens at the lock instant, when the phase has just come
  within 150 ps of its settled value on the loop's slow tail (doc/loop_settling.md). The edge before
  the lock edge lies 150.0 to 164.5 ps from the settled phase over the corners and instants, and at fast
  150.00 ps, so the row holds there by what the measurement resolves. In the loop model's sweep of 16 EN instants the worst
  is 149.5 ps at fast and 3.1% of the 32 runs with V_PRE moved 20 mV pass 150 ps at typ.
- The 600 ns budget is missed at slow (684.6 ns at both instants), and the 800 ns row holds there with
  115 ns to spare.
- The precharge block draws 9.6 nA idle at fast and 9.58 nA at the crossing ff_wcs, against its 10 nA
  row, and its charge current is 220 uA at slow against the 300 uA aim.
- The test-mode count error is 0.95 counts at fast against 1 count.

The project's own rows come with the model bench and the fast-lock mode. The model is held to the
transistors at typical only, and model_lock_time_corners shows that its parameters follow the slow and
fast corners too (682.3 against 684.6 ns at slow, 410.2 against 428.5 ns at fast). To agree on the aided lock
the model needed the ring's start from standstill, the divider's power-up state and the bias kick that
the precharge block's turn-off leaves on the VCO (doc/failures/model-aided_lock_phase.md).

`make compare-doubler` runs the pll bench without the doubler (REF buffered into the PFD, two div2 in
series, same pump and filter) at typ in both modes. On the circuit of commit 1486f9b, with the
precharge the doubler took the lock from 588 to 341 ns and tie_pp from 192.5 to 131.6 ps, and in
version 1 the loop without the doubler locked slightly sooner (1004 against 1069 ns). This settles R3
of doc/design_review.rst on transistors. It has not been rerun on the present circuit.

The crossings (supplies split and at their ends, hot and cold, passives against transistors) are run by
`make crossings` and recorded in doc/crossings.md: on the circuit of commit 1486f9b every row there was
met, the lock with FASTLOCK high from 341 to 797 ns and tie_pp from 116.9 to 144.2 ps. On the present
circuit only the precharge bench has been rerun there. doc/datasheet.md has the electrical table over
the corners and crossings, the loop model's comparison and sweeps, the mode-change run and the plots.

### CI time

The clean-clone run of commit e454e0d took 88.1 minutes on 8 cores and 533 core-minutes of user time
(`/usr/bin/time bash .ci/run`): 52.0 minutes of rows and 33.8 of planted faults in the project's
configuration, and about 2.3 minutes for the build, the tests and the three block configurations.
Its machine (2.0 GHz) runs the benches at about half the speed of the one behind the records below.
A pll run took 19 to 28 minutes a corner with every core busy, against about 10 before, and a
testmode run 34 to 36 (21.2 alone on the idle machine, 40 to 42 in the run of commit cf85a67). With
the former 30-minute time-out the testmode bench gave no value at any corner (clean-clone run of
commit d226593, exit 2 after 89.1 minutes), so the long benches' time-outs are now 1.4 to 2 times their
longest run with every core busy: testmode 60, pll 45, model 40 and precharge 45 minutes. The run of
commit cf85a67 with those time-outs took 105.6 minutes, its planted faults beside other simulations.
Two cuts followed. The model bench's release deck runs only for `make aligned-study` (about 210 s of
a 1061 s model run at typ in the run of commit cf85a67), and the testmode run ends at 2.45 us, 93 ns
after DONE, instead of 2.6 us. The project's own rows start with the longest benches, because
signoff starts the runs in the order of the rows.

In the run of commit e454e0d signoff ran the planted faults side by side and the three corners of
each fault one after another, so the faults took as long as the precharge fault's three precharge
runs (about 34 minutes). The rows are limited by the pll, testmode and model benches.

On the earlier machine the clean-clone run of commit 5804447 took 48.4 minutes and 292 core-minutes,
that of commit c4ad6af 42.6 minutes and 250, and the record before the fast-lock mode was about 140
core-minutes. The growth since is the trim bench (about 2 minutes a corner); before it, the pll bench's
second enable instant (three more runs), the model bench's sweep of 16 instants, and the release bench
with its planted fault. The pll run keeps its 1.8 us, because ending it at 1.4 to 1.6 us moved tie_pp
by 20 ps at fast through the settled phase. CI is therefore over its 30-minute aim (signoff/pending,
ci_time).

Step ceilings tried in the testmode bench and not adopted: 40 ps on commit c4ad6af (636 to 693 s of
user time a corner against 941 s at typ, but the VCO's period moved by up to 0.1%, the expected count
with it, and the count at fast from 51 to 52), and 50 and 100 ps at typ on commit d226593 (20.2 and
17.2 minutes against 21.2, the expected count 63.07 and 62.86 against 63.16), so the run is held by
the circuit's own edges rather than by the ceiling. reltol 1e-3 in the testmode run and KLU in the pll
run stopped with a time step too small.

![Locking at the typical corner with FASTLOCK high, transistors and loop model](doc/lock_typ.png)

The lock plot is the pll bench at typ with FASTLOCK high (make compare-doubler's run, transistors on
the files of commit 1486f9b), with the loop model's phase error drawn over it (model bench on commit
160fbd3; doc/plot_lock.py).

![The drawn core: doubler, PFD and charge pump](doc/layout_core.png)

The layout picture is drawn from the three GDS files by doc/plot_layout.py.

## Using it

The commands below build what they need from source on a fresh machine.

| Command | What it does |
|---|---|
| `make sim CORNER=typ [FASTLOCK=1] [EN_AT=50n]` | The whole PLL locking in ngspice (transistors, core extracted, logic through d_cosim), 20 mV of 25 MHz ripple on VDDD, FASTLOCK high by default; prints every figure (lock time, TIE, v, residue, power) with the blocks that were extracted and those on their schematics |
| `make sim CORNER=typ FASTLOCK=0` | The same with version 1's loop, from a discharged filter |
| `make testmode VCTL=0.5 TM_HI=0 [CORNER=typ]` | Opens the loop, forces VCTL from the tester pin, and prints COUNT, DONE and PASS beside the count error; `VCTL=0.75 TM_HI=1` is the tester's second measurement |
| `make test` | The measurement code's and the rules script's pytest suite, the rules script on the drawn core, then `signoff run` on each configuration in signoff/, then the pending list |
| `make layout` | Draws the core in Magic, runs signoff on each block's configuration (DRC, LVS with netgen, extraction, its row), the rules script, and prints the areas |
| `make crossings` | Each block's shortest bench and the pll bench at the eight crossings, outside CI (26 minutes on 8 cores) |
| `make compare-doubler` | The pll bench with and without the doubler at typ in both modes, beside the loop model's lock times, outside CI |
| `make model-compare` | The model bench and the pll bench at one corner (CORNER=typ by default), then both lock times with their sources and the difference in percent |
| `make mode-change` | The whole circuit at typ through a test-mode measurement at 0.75 V and the relock, outside CI |
| `make release-mismatch` | The aligned start's release bench (retimer, gated ring and divider) over 20 mismatch samples at typ, outside CI |
| `make aligned` | The pll bench with the aligned start wired into the top level (benches/pll_aligned.sp), at three corners and two enable instants, outside CI |
| `make aligned-study` | The model bench at three corners, then the loop model's study of the aligned start, trim and damping (doc/fast_lock.md), outside CI |

`make sim` and `make testmode` exit non-zero when a row of the run is missed (the 800 ns row with
FASTLOCK=0, for one), after printing the figures.

The project needs `signoff`, the sign-off command installed on the machine, along with ngspice 45 (with
XSPICE d_cosim and the ivlng library), Icarus Verilog, Magic, Netgen, KLayout (and its Python module in
`$PYTHON_EXE`), Yosys and OpenROAD, OpenROAD-flow-scripts with the ihp-sg13g2 platform under
`$FLOW_HOME`, and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS
is signed off. A row standing in signoff/pending would make the verdict SIGNOFF OPEN. CI (`.ci/run`)
checks for these tools, installs the Python packages it needs, draws the core, builds everything and runs
`make test`. The plot scripts in doc/ also need matplotlib, which CI does not install.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block, and thistle_lock.spice, which wires them |
| rtl/ | The test sequencer (tm_seq.sv), the fast-lock controller (fast_lock.sv), the two wired together (thistle_logic.sv), and their build for d_cosim |
| model/ | The real-number SystemVerilog loop model, one module a block, and its lock testbench |
| tb/ | The sequencer's and the controller's self-checking benches, the reset test of the logic, and their runner |
| flow/ | The stock OpenROAD flow and OpenSTA run on the sequencer |
| benches/ | ngspice decks: pll, pll_no_doubler, pll_aligned, vco, spo, testmode, tgate, precharge, release, div2_toggle, mode_change, and the drawn blocks' own benches |
| measure/ | Python that turns the benches' raw files into lock time, phase error, TIE and counts, and the model bench, which simulates the blocks, writes the model's parameters and runs it |
| tests/ | pytest suite of the measurement code and the rules script (cases/ writes their inputs), and the planted faults (faults/) |
| layout/ | Magic scripts of the drawn core, the EXTBlock step for rppd, and rules.py (LU.b and the wide-line spacing rules) |
| signoff/ | The sign-off configurations (the project's, one for each drawn block, crossings/ and runs/ for the runs outside CI), the locked limits and the pending list |
| doc/ | Design review, datasheet and notes on design failures met |
