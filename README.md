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
layouts, capacitance only. The other blocks (filter, VCO, divider, test gate) are simulated on their
schematics with estimated wire loads, and so are the wires between blocks (cells/thistle_lock.spice). The
Source column says which: "extracted core" means the core extracted and the rest on the schematic.

The figures of the project's configuration come from `signoff run signoff/thistle_lock.toml` on the files
of commit ccaef50 (8 cores, 20 minutes with its three planted faults), which ended in SIGNOFF PASS.
`bash .ci/run` in a fresh clone of commit fe79b5e, with an empty HOME and nothing beside the clone, then
passed in 22.9 minutes on 8 cores with the same figures: the four configurations in signoff/ each ended
in SIGNOFF PASS, 111 pytest tests passed and the rules script found no violation. The same check on
commit be7cdc1 (a comment and the docs changed) passed with the same verdicts in 26.7 minutes, so CI
sits within the 30 minutes it aims at with little to spare. The
block rows come from that CI run, and `make layout` on commit f15edf0 gave the same figures. Corners: typ (tt, 1.2 V, 25 C), slow (ss, 1.08 V, -20 C, wcs
passives), fast (ff, 1.32 V, 85 C, bcs passives).

| Row | Limit | typ | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| Output frequency error after lock (locks_typ, locks) | at most 0.1% | 0.028% | 0.029% | 0.025% | extracted core | met |
| Lock time (lock_time) | at most 2000 ns | 1069 ns | 1269 ns | 925 ns | extracted core | met |
| Peak-to-peak TIE after lock, 20 mV ripple on VDDD (tie_pp) | at most 150 ps | 143.4 ps | 147.8 ps | 129.6 ps | extracted core | met |
| VCO at VCTL 0.35 V (vco_low) | at most 100 MHz | 16.4 MHz | 30.3 MHz | 20.3 MHz | schematic (IBVCO from the extracted pump) | met |
| VCO at VCTL 0.75 V (vco_high) | at least 150 MHz | 298.5 MHz | 253.7 MHz | 274.3 MHz | schematic (IBVCO from the extracted pump) | met |
| Static phase offset, worst of 0.35, 0.55, 0.75 V (phase_offset) | at most 150 ps | 17.5 ps | 21.9 ps | 24.2 ps | extracted core | met |
| Static phase offset, 20 mismatch samples at typ (phase_offset_mismatch) | at most 150 ps | 48.9 ps worst | | | extracted core | met |
| Test-mode count error at VCTL_PIN 0.5 V (testmode_count) | at most 1 count | 0.13 (60 counts) | 0.50 (59) | 0.38 (50) | extracted core, sequencer by d_cosim | met |
| Power, locked (power) | at most 0.8 mW | 0.228 mW | | | extracted core | met |
| Model lock time (model_lock_time) | reported | 1042 ns | | | model, parameters from the extracted core | measured |
| Model against transistors at typ (goal model_lock_error_pct) | at most 15% | 2.47% | | | model and extracted core | met |
| Model lock time at every corner (model_lock_time_corners, own row) | at most 2000 ns | 1042 ns | 1242 ns | 882 ns | model | met |
| Model pump table, up against down, 0.35 to 0.75 V (model_pump_match, own row) | at most 10% | 3.0% | 7.0% | 3.5% | model bench's block simulation, extracted core | met |
| Sequencer bench failures (logic_bench) | 0 | 0 of 294 checks | | | Icarus, RTL and model | met |
| Sequencer outputs unknown after reset (logic_reset) | 0 | 0 | | | Icarus, RTL | met |
| Routing and antenna violations (flow_violations) | 0 | 0 | | | stock OpenROAD flow | met |
| Setup and hold slack, slow Liberty, 5% derate (setup_slack_slow, hold_slack_slow) | at least 0 ns | 1.326 / 0.268 ns | | | OpenSTA, routed | met |
| Setup and hold slack, fast Liberty, 5% derate (setup_slack_fast, hold_slack_fast) | at least 0 ns | 2.314 / 0.114 ns | | | OpenSTA, routed | met |
| Lock time at typical (lock_time_1us, stretch) | at most 1000 ns | 1069 ns | | | extracted core | missed, gates nothing |
| TIE (tie_pp_75ps, stretch) | at most 75 ps | 143.4 ps | 147.8 ps | 129.6 ps | extracted core | missed, gates nothing |
| Reference pin to output delay (ref_to_out, reported) | | 2530 ps | 2600 ps | 2441 ps | extracted core | reported |
| Drawn area: doubler, PFD, charge pump (area_doubler, area_pfd, area_cp, reported) | | 412 / 311 / 3549 um2 | | | layout | reported |
| Doubler rise and fall path skew (signoff/doubler.toml) | at most 40 ps | 3.4 ps | 7.1 ps | 11.1 ps | extraction | met |
| The same over 20 mismatch samples at typ | at most 40 ps | 11.9 ps worst | | | extraction | met |
| PFD UP and DN skew, coincident inputs (signoff/pfd.toml) | at most 20 ps | 2.5 ps | 5.5 ps | 1.0 ps | extraction | met |
| Pump up and down current mismatch, VCTL 0.35 to 0.75 V (signoff/cp.toml) | at most 10% | 2.4% | 2.9% | 3.4% | extraction | met |

The planted faults are all caught: a filter-discharge switch gated by EN fails phase_offset, one of the
pump's four up-source units left out fails model_pump_match (31.5% at typ), 77 counts read as failing at
TM_HI high fails logic_bench, and a dropped via in the doubler fails the doubler's LVS. signoff/pending
holds nothing.

The project's own rows come with the model bench. The specification holds the model to the transistors
at typical only, and model_lock_time_corners shows that its parameters follow the slow and fast corners
too. model_pump_match holds the pump table that the model uses to the 10% that the pump's own
configuration allows. It is 7.0% at slow, where VDDA at 1.08 V leaves the up source little headroom at
0.75 V.

The loop model also runs the same loop without the doubler (PFD on REF, divider of four, same filter).
It locks in 1010 ns at typ against 1042 ns with the doubler: the doubled loop settles faster once near
lock, but the slew of VCTL from a discharged filter sets most of the lock time. This is entered as R3 in
doc/design_review.rst, and it was not repeated on transistors.

TIE is settling residue. The TIE window opens at the lock instant, when the phase has just come within
150 ps of its settled value, and the phase then relaxes on a tail of about 100 ns that moves it 11 ps an
output edge. So tie_pp lands a little under 150 ps, wherever the first in-band edge happens to fall: from
129.6 ps at fast to 147.8 ps at slow, where that edge fell at 149.4 ps. Three attempts at a faster tail
are recorded in doc/loop_settling.md, and the two that sped it up brought undershoot, which is worse.

The crossings (supplies split and at their ends, hot and cold, passives against transistors) are run by
`make crossings` and recorded in doc/crossings.md: every row there was met, with the VCO range at least
5% inside the plan's 87 and 172 MHz. doc/datasheet.md has the electrical table over the corners and
crossings, the loop model's comparison and sweeps, the mode-change run and the plots.

![Locking at the typical corner, transistors and loop model](doc/lock_typ.png)

The lock plot is the pll bench at typ of the run above, with the loop model's phase error drawn over
it (doc/plot_lock.py).

![The drawn core: doubler, PFD and charge pump](doc/layout_core.png)

The layout picture is drawn from the three GDS files by doc/plot_layout.py.

## Using it

The commands below build what they need from source on a fresh machine.

| Command | What it does |
|---|---|
| `make sim CORNER=typ` | The whole PLL locking from a discharged filter in ngspice (transistors, core extracted, sequencer through d_cosim), 20 mV of 25 MHz ripple on VDDD; prints lock time, TIE and power |
| `make test` | The measurement code's and the rules script's pytest suite, the rules script on the drawn core, then `signoff run` on each configuration in signoff/, then the pending list |
| `make layout` | Draws the core in Magic, runs signoff on each block's configuration (DRC, LVS with netgen, extraction, its row), the rules script, and prints the areas |
| `make crossings` | Each block's shortest bench at the crossings, outside CI (about 25 minutes on 8 cores) |
| `make model-compare` | The model bench and the pll bench at one corner (CORNER=typ by default), then both lock times with their sources and the difference in percent (15 minutes at typ on one thread a run; it printed 1042.2 ns for the model, 1068.7 ns for the transistors with the core extracted, 2.47%) |
| `make mode-change` | The whole circuit at typ through a test-mode measurement at 0.75 V and the relock, outside CI (about 22 minutes on one thread) |

`make sim CORNER=slow RIPPLE=20mV` runs the same case at the slow corner, and `make testmode VCTL=0.5
[CORNER=typ]` opens the loop, forces VCTL from the tester pin and reports the VCO count.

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
| rtl/ | The test sequencer (tm_seq.sv) and its build for d_cosim |
| model/ | The real-number SystemVerilog loop model, one module a block, and its lock testbench |
| tb/ | The sequencer's self-checking bench and reset test, and their runner |
| flow/ | The stock OpenROAD flow and OpenSTA run on the sequencer |
| benches/ | ngspice decks: pll, vco, spo, testmode, tgate, mode_change, and the drawn blocks' own benches |
| measure/ | Python that turns the benches' raw files into lock time, phase error, TIE and counts, and the model bench, which simulates the blocks, writes the model's parameters and runs it |
| tests/ | pytest suite of the measurement code and the rules script (cases/ writes their inputs), and the planted faults (faults/) |
| layout/ | Magic scripts of the drawn core, the EXTBlock step for rppd, and rules.py (LU.b and the wide-line spacing rules) |
| signoff/ | The sign-off configurations (the project's, one for each drawn block, crossings/ and runs/ for the runs outside CI), the locked limits and the pending list |
| doc/ | Design review, datasheet and notes on design failures met |
