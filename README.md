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

Figures for the project's rows come from `bash .ci/run` in a fresh clone of commit de094ee with an empty
HOME and nothing beside the clone (exit 0 in 18.7 minutes on 8 cores, SIGNOFF OPEN on the pending items
only, each pll and testmode corner 9 to 10 minutes on one thread). An earlier whole run of commit 6287fdc
gave the same figures at typ and slow. The block rows come from the same CI run and from `make layout`
on commit f15edf0, which gave the same figures. Corners:
typ (tt, 1.2 V, 25 C), slow (ss, 1.08 V, -20 C, wcs passives), fast (ff, 1.32 V, 85 C, bcs passives).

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
| Lock time at typical (lock_time_1us, stretch) | at most 1000 ns | 1069 ns | | | extracted core | missed, gates nothing |
| TIE (tie_pp_75ps, stretch) | at most 75 ps | 143.4 ps | 147.8 ps | 129.6 ps | extracted core | missed, gates nothing |
| Reference pin to output delay (reported) | | 2530 ps | 2600 ps | 2441 ps | extracted core | reported |
| Doubler rise and fall path skew (signoff/doubler.toml) | at most 40 ps | 3.4 ps | 7.1 ps | 11.1 ps | extraction | met |
| The same over 20 mismatch samples at typ | at most 40 ps | 11.9 ps worst | | | extraction | met |
| PFD UP and DN skew, coincident inputs (signoff/pfd.toml) | at most 20 ps | 2.5 ps | 5.5 ps | 1.0 ps | extraction | met |
| Pump up and down current mismatch, VCTL 0.35 to 0.75 V (signoff/cp.toml) | at most 10% | 2.4% | 2.9% | 3.4% | extraction | met |
| Drawn area: doubler, PFD, charge pump (reported) | | 412 / 311 / 3549 um2 | | | layout | reported |
| Model lock time and its agreement, logic bench, reset test, flow | | | | | | not built, in signoff/pending |

The three block configurations each end in SIGNOFF PASS (zero DRC errors with the kit's KLayout deck,
LVS match, their row met). The limits of the block rows come from the plan's budgets: 20 ps of doubler
skew at typical and 40 ps at the corners, a third of the 60 ps static-offset budget for the PFD's path
skew, and 10% of pump mismatch, which at a 300 ps reset pulse is 30 ps of offset.

TIE is settling residue. The TIE window opens at the lock instant, when the phase has just come within
150 ps of its settled value, and the phase then relaxes on a tail of about 100 ns that moves it 11 ps an
output edge. So tie_pp lands a little under 150 ps, wherever the first in-band edge happens to fall: from
129.6 ps at fast to 147.8 ps at slow, where that edge fell at 149.4 ps. Three attempts at a faster tail are recorded in
doc/loop_settling.md, and the two that sped it up brought undershoot, which is worse. The deterministic
parts of the settled phase stay small: 0.8 to 2.6 ps at 25 MHz (ripple), 0.9 to 3.1 ps at 31.25 MHz
(doubled-edge spacing) and under 0.9 ps at 62.5 MHz (reference feedthrough).

The crossings (supplies split and at their ends, hot and cold, passives against transistors) are run by
`make crossings` and recorded in doc/crossings.md: every row there was met, with the VCO range at least
5% inside the plan's 87 and 172 MHz.

![Locking at the typical corner](doc/lock_typ.png)

The lock plot comes from the first cut's typical pll run (schematic, commit 0f85f48), drawn by
doc/plot_lock.py, and has not been redrawn for the extracted core.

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

`make sim CORNER=slow RIPPLE=20mV` runs the same case at the slow corner, and `make testmode VCTL=0.5
[CORNER=typ]` opens the loop, forces VCTL from the tester pin and reports the VCO count. `make
model-compare` is not built yet and says so.

The project needs `signoff`, the sign-off command installed on the machine, along with ngspice 45 (with
XSPICE d_cosim and the ivlng library), Icarus Verilog, Magic, Netgen, KLayout (and its Python module in
`$PYTHON_EXE`) and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS
is signed off. While rows stand in signoff/pending the verdict of the project's configuration is SIGNOFF
OPEN. CI (`.ci/run`) checks for these tools, installs the Python packages it needs, draws the core, builds
everything and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block, and thistle_lock.spice, which wires them |
| rtl/ | The test sequencer (tm_seq.sv) and its build for d_cosim |
| benches/ | ngspice decks: pll, vco, spo, testmode, tgate, and the drawn blocks' own benches |
| measure/ | Python that turns the benches' raw files into lock time, phase error, TIE and counts |
| tests/ | pytest suite of the measurement code and the rules script (cases/ writes their inputs), and the planted faults (faults/) |
| layout/ | Magic scripts of the drawn core, the EXTBlock step for rppd, and rules.py (LU.b and the wide-line spacing rules) |
| signoff/ | The sign-off configurations (the project's, one for each drawn block, and crossings/), the locked limits and the pending list |
| doc/ | Design review, datasheet and notes on design failures met |
