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
replica of the VCO's offset before the PFD is released, so the loop no longer slews VCTL up from 0 V
and the doubled comparison rate shows in the lock time: 341 ns at typ against 1069 ns with FASTLOCK low,
and against 588 ns for the same precharged loop without the doubler (doc/fast_lock.md,
doc/datasheet.md).

The figures come from `bash .ci/run` in a fresh clone of commit 160fbd3, with an empty HOME and nothing
beside the clone: the four configurations in signoff/ each ended in SIGNOFF PASS, 140 pytest tests
passed, the rules script found no violation, and the five planted faults were caught. It took 41.4
minutes on 8 cores, over the 30 minutes that CI aims at; the same check on commits 9ac5b90 and 52496b1
(docs since) gave the same figures in 39.6 and 36.7 minutes (see "CI time" below). Corners: typ (tt, 1.2 V, 25 C), slow (ss, 1.08 V,
-20 C, wcs passives), fast (ff, 1.32 V, 85 C, bcs passives).

| Row | Limit | typ | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| Output frequency error after lock (locks_typ, locks) | at most 0.1% | 0.027% | 0.028% | 0.028% | extracted core | met |
| Lock time, FASTLOCK high (lock_time) | at most 2000 ns | 341 ns | 717 ns | 493 ns | extracted core | met |
| Peak-to-peak TIE after lock, 20 mV ripple on VDDD (tie_pp) | at most 150 ps | 131.6 ps | 138.7 ps | 147.5 ps | extracted core | met, 2.5 ps to spare at fast |
| VCO at VCTL 0.35 V (vco_low) | at most 100 MHz | 16.4 MHz | 30.3 MHz | 20.3 MHz | schematic (IBVCO from the extracted pump) | met |
| VCO at VCTL 0.75 V (vco_high) | at least 150 MHz | 298.5 MHz | 253.7 MHz | 274.3 MHz | schematic (IBVCO from the extracted pump) | met |
| Static phase offset, worst of 0.35, 0.55, 0.75 V (phase_offset) | at most 150 ps | 17.6 ps | 21.9 ps | 24.2 ps | extracted core | met |
| Static phase offset, 20 mismatch samples at typ (phase_offset_mismatch) | at most 150 ps | 46.7 ps worst | | | extracted core | met |
| Test-mode count error at VCTL_PIN 0.5 V (testmode_count) | at most 1 count | 0.13 (60 counts) | 0.50 (59) | 0.38 (50) | extracted core, logic by d_cosim | met |
| Power, locked (power) | at most 0.8 mW | 0.228 mW | | | extracted core | met |
| Model lock time, FASTLOCK high (model_lock_time) | reported | 378 ns | | | model, parameters from the extracted core | measured |
| Model against transistors at typ (goal model_lock_error_pct) | at most 15% | 11.0% | | | model and extracted core | met |
| Model lock time at every corner (model_lock_time_corners, own row) | at most 2000 ns | 378 ns | 730 ns | 490 ns | model | met |
| Model pump table, up against down, 0.35 to 0.75 V (model_pump_match, own row) | at most 10% | 3.0% | 7.0% | 3.5% | model bench's block simulation, extracted core | met |
| Lock time with FASTLOCK high (lock_time_800ns, own row) | at most 800 ns | 341 ns | 717 ns | 493 ns | extracted core | met |
| VCO once the precharge has ended (precharge_start, own row) | 80 to 120 MHz | 107.1 MHz | 100.1 MHz | 93.4 MHz | schematic, pump extracted | met |
| Precharge switch and pump's EN discharge both on (precharge_overlap, own row) | 0 ps | 0 ps | 0 ps | 0 ps | schematic, pump extracted | met |
| Precharge block's VDDA current with PRE low (precharge_idle, own row) | at most 10 nA | 3.1 nA | 1.3 nA | 8.8 nA | schematic | met |
| div2 at 1.5 times the VCO's top frequency, and at 10 MHz (div2_toggle, own row) | 0% error | 0% at 657 MHz | 0% at 469 MHz | 0% at 762 MHz | schematic | met |
| Logic bench failures, sequencer and fast-lock controller (logic_bench) | 0 | 0 of 576 checks | | | Icarus, RTL and model | met |
| Logic outputs unknown after reset (logic_reset) | 0 | 0 | | | Icarus, RTL | met |
| Routing and antenna violations (flow_violations) | 0 | 0 | | | stock OpenROAD flow | met |
| Setup and hold slack, slow Liberty, 5% derate (setup_slack_slow, hold_slack_slow) | at least 0 ns | 1.252 / 0.273 ns | | | OpenSTA, routed | met |
| Setup and hold slack, fast Liberty, 5% derate (setup_slack_fast, hold_slack_fast) | at least 0 ns | 2.279 / 0.116 ns | | | OpenSTA, routed | met |
| Lock time at typical (lock_time_1us, stretch) | at most 1000 ns | 341 ns | | | extracted core | met |
| TIE (tie_pp_75ps, stretch) | at most 75 ps | 131.6 ps | 138.7 ps | 147.5 ps | extracted core | missed, gates nothing |
| Reference pin to output delay (ref_to_out, reported) | | 2529 ps | 2601 ps | 2440 ps | extracted core | reported |
| Drawn area: doubler, PFD, charge pump (area_doubler, area_pfd, area_cp, reported) | | 412 / 311 / 3549 um2 | | | layout | reported |
| Doubler rise and fall path skew (signoff/doubler.toml) | at most 40 ps | 3.4 ps | 7.1 ps | 11.1 ps | extraction | met |
| The same over 20 mismatch samples at typ | at most 40 ps | 11.9 ps worst | | | extraction | met |
| PFD UP and DN skew, coincident inputs (signoff/pfd.toml) | at most 20 ps | 2.5 ps | 5.5 ps | 1.0 ps | extraction | met |
| Pump up and down current mismatch, VCTL 0.35 to 0.75 V (signoff/cp.toml) | at most 10% | 2.4% | 2.9% | 3.4% | extraction | met |

The planted faults are all caught: a filter-discharge switch gated by EN fails phase_offset, one of the
pump's four up-source units left out fails model_pump_match (30.1 to 34.1%), 77 counts read as failing
at TM_HI high fails logic_bench, a fast-lock time-out that never ends the aid fails logic_bench (12
failures), a precharge replica resistor drawn too long fails precharge_start (158.6 to 184.7 MHz), and a
dropped via in the doubler fails the doubler's LVS. signoff/pending holds nothing.

FASTLOCK low is version 1's loop, run by `make sim CORNER=typ FASTLOCK=0` on the files of commit 1486f9b
(the circuit of the run above): lock 1069 ns, tie_pp 143.7 ps, v 23.4 ps, power 0.228 mW. It misses
lock_time_800ns and lock_time_1us, as the loop without the aid does, and the stretch tie_pp_75ps, as
every run does; its other rows are met.

Margins that a design review would not call closed yet:

- tie_pp is 147.5 ps at fast. TIE is settling residue: the window opens at the lock instant, when the
  phase has just come within 150 ps of its settled value (doc/loop_settling.md). In the loop model 12.5%
  of EN instants and V_PRE offsets at typ pass 150 ps, over the 10% aim (doc/fast_lock.md).
- The 800 ns row holds at the pll bench's EN instant with 83 ns to spare at slow, but over the EN
  instants the model's worst at slow is 798 ns, and at the crossing ff_wcs the pll bench locks in
  796.6 ns (doc/crossings.md). The corrected loop model suggests a larger precharge current as the next
  step.
- The precharge block draws 9.5 nA idle at hot_low, against its 10 nA row.

The project's own rows come with the model bench and the fast-lock mode. The model is held to the
transistors at typical only, and model_lock_time_corners shows that its parameters follow the slow and
fast corners too (730 against 717 ns at slow, 490 against 493 ns at fast). To agree on the aided lock
the model needed the ring's start from standstill, the divider's power-up state and the bias kick that
the precharge block's turn-off leaves on the VCO (doc/failures/model-aided_lock_phase.md).

`make compare-doubler` runs the pll bench without the doubler (REF buffered into the PFD, two div2 in
series, same pump and filter) at typ in both modes: with the precharge the doubler takes the lock from
588 to 341 ns and tie_pp from 192.5 to 131.6 ps, and in version 1 the loop without the doubler locks
slightly sooner (1004 against 1069 ns). This settles R3 of doc/design_review.rst on transistors.

The crossings (supplies split and at their ends, hot and cold, passives against transistors) are run by
`make crossings` and recorded in doc/crossings.md: every row there was met, the lock with FASTLOCK high
from 341 to 797 ns and tie_pp from 116.9 to 144.2 ps. doc/datasheet.md has the electrical table over
the corners and crossings, the loop model's comparison and sweeps, the mode-change run and the plots.

### CI time

The clean-clone run took 41.4 minutes: 21.5 minutes of rows and 18.5 of planted faults in the project's
configuration, and 1.4 for the build, the tests and the three block configurations. The rows are limited
by throughput (about 155 job-minutes on 8 slots, 47 of them the testmode bench's 2.6 us at three
corners), and the faults by the model bench and the precharge bench of two faults (the specification
wants one circuit fault to move a model figure), which ran their three corners in two or three waves.
After the model bench was made to run its precharge deck beside its VCO deck, the same check took 39.6
minutes on commit 9ac5b90 (21.7 of rows, 16.6 of faults) and 36.7 minutes on commit 52496b1 (21.2 of
rows, 14.3 of faults), with every figure the same. signoff was seen to start the benches in the order of
the rows in the locked limits, so the testmode bench, the longest at 15 minutes a corner, starts only
after the pll and spo runs, and the rows cannot end much before 21 minutes on 8 cores. CI is therefore
over its 30-minute aim by seven to ten minutes; cutting the testmode, precharge or model benches' work
would change their figures and has not been done.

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
| `make sim CORNER=typ [FASTLOCK=1]` | The whole PLL locking in ngspice (transistors, core extracted, logic through d_cosim), 20 mV of 25 MHz ripple on VDDD, FASTLOCK high by default; prints every figure (lock time, TIE, v, residue, power) with the blocks that were extracted and those on their schematics |
| `make sim CORNER=typ FASTLOCK=0` | The same with version 1's loop, from a discharged filter |
| `make testmode VCTL=0.5 TM_HI=0 [CORNER=typ]` | Opens the loop, forces VCTL from the tester pin, and prints COUNT, DONE and PASS beside the count error; `VCTL=0.75 TM_HI=1` is the tester's second measurement |
| `make test` | The measurement code's and the rules script's pytest suite, the rules script on the drawn core, then `signoff run` on each configuration in signoff/, then the pending list |
| `make layout` | Draws the core in Magic, runs signoff on each block's configuration (DRC, LVS with netgen, extraction, its row), the rules script, and prints the areas |
| `make crossings` | Each block's shortest bench and the pll bench at the eight crossings, outside CI (26 minutes on 8 cores) |
| `make compare-doubler` | The pll bench with and without the doubler at typ in both modes, beside the loop model's lock times, outside CI |
| `make model-compare` | The model bench and the pll bench at one corner (CORNER=typ by default), then both lock times with their sources and the difference in percent |
| `make mode-change` | The whole circuit at typ through a test-mode measurement at 0.75 V and the relock, outside CI |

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
| benches/ | ngspice decks: pll, pll_no_doubler, vco, spo, testmode, tgate, precharge, div2_toggle, mode_change, and the drawn blocks' own benches |
| measure/ | Python that turns the benches' raw files into lock time, phase error, TIE and counts, and the model bench, which simulates the blocks, writes the model's parameters and runs it |
| tests/ | pytest suite of the measurement code and the rules script (cases/ writes their inputs), and the planted faults (faults/) |
| layout/ | Magic scripts of the drawn core, the EXTBlock step for rppd, and rules.py (LU.b and the wide-line spacing rules) |
| signoff/ | The sign-off configurations (the project's, one for each drawn block, crossings/ and runs/ for the runs outside CI), the locked limits and the pending list |
| doc/ | Design review, datasheet and notes on design failures met |
