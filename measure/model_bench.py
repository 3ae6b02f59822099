"""model bench: block simulations at the corner, the loop model's parameters, and its runs."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import MeasureError, edges, model_params, pll, post, raw

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = ["doubler.sv", "pfd.sv", "cp.sv", "lpf.sv", "vco.sv", "div2.sv", "precharge.sv", "gear.sv", "bias_kick.sv",
                 "aligned_start.sv", "trim.sv", "thistle_loop.sv", "lock_tb.sv"]

COMPARISON = 16e-9
PUMP_LEVELS = [0.05, 0.2, 0.35, 0.45, 0.55, 0.65, 0.75, 0.9]
PUMP_SKEWS = [-2e-9, 0.0, 2e-9]
SETTLE_COMPARISONS = 1
LEVEL_SETTLE_COMPARISONS = 3
MEASURED_COMPARISONS = 2
START_COMPARISONS = 3
MIDDLE_LEVEL = 0.55
MATCH_RANGE = (0.35, 0.75)

# VCTL levels of the VCO deck and how long each is held; the slow points need long windows.
# Around the lock voltages (0.51 to 0.54 V over the corners) the points are 25 mV apart, since a
# millivolt of VCTL there moves the phase by about 50 ps a period.
VCO_LEVELS = [(0.30, 250e-9), (0.35, 250e-9), (0.40, 150e-9), (0.45, 80e-9), (0.475, 80e-9),
              (0.50, 80e-9), (0.525, 80e-9), (0.55, 80e-9), (0.575, 80e-9), (0.60, 80e-9), (0.65, 80e-9),
              (0.75, 80e-9), (0.90, 80e-9),
              (1.05, 80e-9), ("vdda", 80e-9)]
VCO_SETTLE = 20e-9
STEP_FROM, STEP_TO, STEP_HOLD = 0.50, 0.55, 100e-9

LOCK_END_NS = 4000.0
AIDED_END_NS = 2500.0
STEP_AT_NS = 3000.0
STEP_END_NS = 6000.0
NO_DOUBLER_END_NS = 8000.0
MODEL_JOBS = 3

# Fast lock
# EN instants over one reference period: sixteen 2 ns apart, and eight for the V_PRE offsets. The
# doubled loop repeats every 16 ns, so the eight are offset by 2 ns in the second half to give
# eight distinct phases of the comparison.
EN_NS = 50.05
EN_OFFSETS_NS = [0, 4, 8, 12, 18, 22, 26, 30]
ENABLE_OFFSETS_NS = list(range(0, 32, 2))
PRECHARGE_OFFSETS = [-0.02, 0.0, 0.02]
TIE_LIMIT_PS = 150.0

# Until the precharge block is a cell of the bench, its voltage comes from the VCO table at the
# chosen fraction of 125 MHz, with the block's design current and release time.
PRECHARGE_FRACTION = 0.85
PRECHARGE_CURRENT = 300e-6
PRECHARGE_START_NS = 0.2
PRECHARGE_RELEASE_NS = 1.0
PRECHARGE_EN = 20e-9
# The request falls 400 ns after EN, when the filter has long been charged at every corner (DONE
# comes 150 to 250 ns after EN), and the run goes on until the VCO's bias has settled again.
PRECHARGE_FALL = 420e-9
PRECHARGE_STOP = 780e-9

# Phase margins: the gear of the study, the PFD's half-period sampling delay, and the highest Kvco
GEAR_K = 2.0
COMPARISON_DELAY = 8e-9
DIVIDE = 2

# Shared circuit text of the pump decks: the doubler and div2 drive the PFD, the pump works into
# VCTL held by a source, with the wires of the top level.
PUMP_CIRCUIT = """\
.include {header}
.include {netlist}

vddd vddd 0 {{vdd}}
vdda vdda 0 {{vdda}}

vref refsrc 0 pulse(0 {{vdd}} 2n 100p 100p 15.9n 32n)
rref refsrc ref 50
xdbl ref ref2x refbuf vddd 0 doubler
xlbp refload refbuf vddd vddd sg13_lv_pmos w=1u l=0.13u
xlbn refload refbuf 0 0 sg13_lv_nmos w=0.5u l=0.13u

vck cksrc 0 {clock}
rck cksrc ck 200
xdiv ck vddd div vddd 0 div2

ven ensrc 0 {{vdd}}
ren ensrc en 1k
vopen opensrc 0 pwl(0 {{vdd}} 5n {{vdd}} 5.2n 0)
ropen opensrc open 1k

xpfd ref2x div en open up dn vddd 0 pfd
xcp up dn en ibias ibvco vctl vdda 0 cp

xcw1 ref2x 0 cparasitic c=4f
xcw2 refbuf 0 cparasitic c=8f
xcw3 up 0 cparasitic c=5f
xcw4 dn 0 cparasitic c=5f
xcw5 vctl 0 cparasitic c=10f
xcw6 ibvco 0 cparasitic c=5f

ib ibias 0 10u
xrvco ibvco 0 0 rppd w=0.5u l=57u

vhold hold 0 {hold}
rhold hold vctl 100
"""

VCO_DECK = """\
* model bench: vco f(VCTL) table, V-to-I step response and divider delay
.include {header}
.include {netlist}

vdda vdda 0 {{vdda}}
vddd vddd 0 {{vdd}}
vhold hold 0 pwl({hold})
rhold hold vctl 100
xcw5 vctl 0 cparasitic c=10f

vidle idle 0 0
ven en 0 {{vdd}}
vpump pump 0 0.55
ib ibias 0 10u
xcp idle idle en ibias ibvco pump vdda 0 cp
xcw6 ibvco 0 cparasitic c=5f

xvco vctl ibvco vdda ck clkout vdda 0 vco
xdiv ck vddd div vddd 0 div2
xpfdp vddd div vddd vddd sg13_lv_pmos w=1u l=0.13u
xpfdn 0 div 0 0 sg13_lv_nmos w=1u l=0.13u
cout clkout 0 50f

.save v(ck) v(div) v(clkout)
.control
set filetype=binary
tran 20p {stop}
write vco.raw time v(ck) v(div) v(clkout)
.endc
.end
"""

FILTER_DECK = """\
* model bench: admittance of the VCTL node, filter with the pump, vco and tgate on it
.include {header}
.include {netlist}

vdda vdda 0 {{vdda}}
vddd vddd 0 {{vdd}}
vidle idle 0 0
ven en 0 {{vdd}}
ib ibias 0 10u
xcp idle idle en ibias ibvco vctl vdda 0 cp
xlpf vctl vz 0 lpf
xvco vctl ibvco vdda ck clkout vdda 0 vco
xtg pin vctl tgoff vdda 0 tgate
vtg tgoff 0 0
vpin pin 0 0.5
xcw5 vctl 0 cparasitic c=10f
xcw6 ibvco 0 cparasitic c=5f
cout clkout 0 50f

* 1 GOhm sets the operating point and adds nothing that the fit sees
rbias vctl vb 1g
vb vb 0 0.5
iac 0 vctl dc 0 ac 1

.control
ac lin 1 10k 10k
let y = 1/v(vctl)
let low_g = real(y)
let low_b = imag(y)
echo "low_g = $&low_g"
echo "low_b = $&low_b"
ac lin 1 100meg 100meg
let y = 1/v(vctl)
let high_g = real(y)
let high_b = imag(y)
echo "high_g = $&high_g"
echo "high_b = $&high_b"
.endc
.end
"""


PRECHARGE_DECK = """\
* model bench: precharge of the filter from EN, with the pump, filter, vco and divider attached. The
* ring starts here from standstill as it does in the pll bench, so the deck also gives the VCTL of its
* first edge and the divider's state at power-up. PRE then falls, as the controller drops it after
* DONE, and the VCO's frequency at a steady VCTL gives the kick that the block's turn-off leaves on
* the VCO's bias.
.include {header}
.include {netlist}

vdda vdda 0 {{vdda}}
vddd vddd 0 {{vdd}}
vidle idle 0 0
ven ensrc 0 pwl(0 0 {en:.4e} 0 {en_top:.4e} {{vdd}})
ren ensrc en 1k
vpre presrc 0 pwl(0 0 {pre:.4e} 0 {pre_top:.4e} {{vdd}} {fall:.4e} {{vdd}} {fall_end:.4e} 0)
rpre presrc pre 1k
ib ibias 0 10u
xcp idle idle en ibias ibvco vctl vdda 0 cp
xlpf vctl vz 0 lpf
xvco vctl ibvco vdda ck clkout vdda 0 vco
xpre pre en ibvco vz done vddd vdda 0 precharge
xdiv2 ck vddd div vddd 0 div2
xcw5 vctl 0 cparasitic c=10f
xcw6 ibvco 0 cparasitic c=5f
xcw7 vz 0 cparasitic c=10f
xcw8 done 0 cparasitic c=5f
xcw9 div 0 cparasitic c=5f
cout clkout 0 50f

.save v(en) v(done) v(vz) v(vctl) v(ck) v(div)
.control
set filetype=binary
tran 20p {stop:.4e}
write precharge.raw time v(en) v(done) v(vz) v(vctl) v(ck) v(div)
.endc
.end
"""


# The aligned start's block deck. EN rises first and ARM a little later, as the controller arms
# the release once the precharge is done. The PFD is released on the next REF2X fall and the ring on
# the REF2X rise after it, and DIV's seventh rise ends the run. ARM comes mid-way between REF2X
# edges, because at 20 ns it raced the REF2X fall at fast and lost a comparison. The deck steps at
# 10 ps, because e0 is a few tens of ps and a 20 ps step moved it by 3 ps at typ.
RELEASE_EN = 10e-9
RELEASE_ARM = 12e-9
RELEASE_DIV_RISES = 7
RELEASE_STOP = 140e-9

RELEASE_DECK = """\
* model bench: aligned start, with the doubler, retimer, PFD, pump, vco and divider and VCTL held at
* the lock voltage; DIV's first rise against REF2X edge N at the PFD, and the ring's first period
.include {header}
.include {netlist}

vddd vddd 0 {{vdd}}
vdda vdda 0 {{vdda}}

vref refsrc 0 pulse(0 {{vdd}} 2n 100p 100p 15.9n 32n)
rref refsrc ref 50

* EN and ARM through inverters, as the logic drives them
ven ensrc 0 pwl(0 0 {en:.4e} 0 {en_top:.4e} {{vdd}})
varm armsrc 0 pwl(0 0 {arm:.4e} 0 {arm_top:.4e} {{vdd}})
xbe1 ensrc enn vddd 0 bench_inv
xbe2 enn en vddd 0 bench_inv
xba1 armsrc armn vddd 0 bench_inv
xba2 armn arm vddd 0 bench_inv

xdbl ref ref2x refbuf vddd 0 doubler
xret ref2x arm en ref2x_pfd en_pfd run run_a vddd vdda 0 retimer
xpfd ref2x_pfd div en_pfd 0 up dn vddd 0 pfd
xcp up dn en ibias ibvco vctl vdda 0 cp
xvco vctl ibvco run_a ck clkout vdda 0 vco
xdiv ck run div vddd 0 div2
ib ibias 0 10u

* loads: the sequencer's clock inputs and the output pad
xlr refbuf refbufn vddd 0 bench_inv
xld div divn vddd 0 bench_inv
cout clkout 0 50f

xcw1 ref2x 0 cparasitic c=4f
xcw2 refbuf 0 cparasitic c=8f
xcw3 up 0 cparasitic c=5f
xcw4 dn 0 cparasitic c=5f
xcw5 vctl 0 cparasitic c=10f
xcw6 ibvco 0 cparasitic c=5f
xcw7 ref2x_pfd 0 cparasitic c=4f
xcw8 en_pfd 0 cparasitic c=3f
xcw9 run 0 cparasitic c=6f
xcw10 run_a 0 cparasitic c=6f
xcw11 arm 0 cparasitic c=5f

* VCTL held at the lock voltage, the pump's pulses flow into the source
vhold hold 0 {vlock:.5f}
rhold hold vctl 100

.subckt bench_inv A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends bench_inv

.save v(ref2x_pfd) v(div) v(en_pfd)
.control
set filetype=binary
tran 10p {stop:.4e}
write release.raw time v(ref2x_pfd) v(div) v(en_pfd)
.endc
.end
"""


class Bench:
    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vdda = float(os.environ["SIGNOFF_VDDA"])
        except KeyError as missing:
            raise MeasureError(f"{missing.args[0]} is not set; the model bench runs under signoff") from None
        except ValueError as error:
            raise MeasureError(f"unreadable supply: {error}") from None
        self.folder.mkdir(parents=True, exist_ok=True)
        self._spiceinit()

    # ngspice reads .spiceinit from its working folder, which is where the kit's OSDI models load.
    def _spiceinit(self):
        osdi = sorted(Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
        if not osdi:
            raise MeasureError("no OSDI models under $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi")
        lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def spice(self, name, text):
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        log = self.folder / f"{name}.log"
        with open(log, "w") as out:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=out, stderr=subprocess.STDOUT)
        content = log.read_text(errors="replace")
        if result.returncode != 0 or re.search(r"(?im)^\s*error|simulation interrupted|timestep too small", content):
            raise MeasureError(f"ngspice failed on {deck.name}; see {log}")
        return content

    def echoed(self, content, name):
        found = re.findall(rf"(?m)^{name} = (\S+)", content)
        if len(found) != 1:
            raise MeasureError(f"the deck printed {name} {len(found)} times")
        return float(found[0])

    # pump

    def pump_deck(self, title, clock, hold, stop, vectors):
        circuit = PUMP_CIRCUIT.format(header=self.header, netlist=self.netlist, clock=clock, hold=hold)
        saved = " ".join("vhold#branch" if name == "ihold" else f"v({name})" for name in vectors)
        lets = "let ihold = vhold#branch\n" if "ihold" in vectors else ""
        written = " ".join(name if name == "ihold" else f"v({name})" for name in vectors)
        return (f"* model bench: {title}\n{circuit}\n.save {saved}\n"
                f".control\nset filetype=binary\ntran 20p {stop}\n{lets}write {title}.raw time {written}\n.endc\n.end\n")

    def align(self):
        """CK's offset that puts a DIV rise on each REF2X rise, and the first REF2X rise."""
        deck = self.pump_deck("align", "pulse(0 {vdda} 2n 60p 60p 3.94n 8n)", "0.55", "60n", ["ref2x", "div"])
        self.spice("align", deck)
        data = raw.read(self.folder / "align.raw")
        ref2x = edges.rising(data.time, data.vector("ref2x"), self.vdd / 2)
        div = edges.rising(data.time, data.vector("div"), self.vdd / 2)
        if len(ref2x) < 3:
            raise MeasureError(f"align: REF2X rose {len(ref2x)} times in 60 ns")
        tr = ref2x[2]
        td = model_params.following([tr - COMPARISON / 2], div, "align DIV")[0]
        base = 2e-9 - (td - tr)
        base = base % COMPARISON
        if base < 0.5e-9:
            base += COMPARISON
        return base, ref2x[0]

    def pump(self):
        base, first = self.align()
        segments = [(level, skew) for index, level in enumerate(PUMP_LEVELS)
                    for skew in (PUMP_SKEWS if index % 2 == 0 else PUMP_SKEWS[::-1])]
        # A new VCTL level gets more comparisons to settle after its step than a new skew does.
        starts, measured, comparison = [], [], START_COMPARISONS
        for position, (level, skew) in enumerate(segments):
            settle = LEVEL_SETTLE_COMPARISONS if position % len(PUMP_SKEWS) == 0 else SETTLE_COMPARISONS
            starts.append(comparison)
            measured.append(comparison + settle)
            comparison += settle + MEASURED_COMPARISONS
        stop = first + comparison * COMPARISON

        def segment_of(comparison):
            index = int(np.searchsorted(starts, comparison, side="right")) - 1
            return segments[min(max(index, 0), len(segments) - 1)]

        # CK: 8 ns cycles, each moved by the skew of the comparison that its DIV edge serves
        points, k = [], 0
        while True:
            nominal = base + 8e-9 * k
            if nominal > stop:
                break
            comparison = int(round((nominal - first) / COMPARISON))
            t = nominal + segment_of(comparison)[1]
            if t > 0:
                points += [(t, 0.0), (t + 60e-12, self.vdda), (t + 4e-9, self.vdda), (t + 4.06e-9, 0.0)]
            k += 1
        clock = "pwl(0 0 " + " ".join(f"{t:.5e} {v:.4g}" for t, v in points) + ")"

        # VCTL: each level from one comparison ahead of its first
        hold = [(0.0, PUMP_LEVELS[0])]
        for index, level in enumerate(PUMP_LEVELS[1:], start=1):
            t = first + starts[index * len(PUMP_SKEWS)] * COMPARISON - COMPARISON / 2
            hold += [(t, PUMP_LEVELS[index - 1]), (t + 1e-9, level)]
        hold_text = "pwl(" + " ".join(f"{t:.5e} {v:.4g}" for t, v in hold) + ")"

        vectors = ["ref", "ref2x", "div", "up", "dn", "ihold"]
        self.spice("pump", self.pump_deck("pump", clock, hold_text, f"{stop + 4e-9:.5e}", vectors))
        data = raw.read(self.folder / "pump.raw")
        time = data.time
        mid = self.vdd / 2
        ref2x_rise = edges.rising(time, data.vector("ref2x"), mid)
        div_rise = edges.rising(time, data.vector("div"), mid)
        current = data.vector("i(ihold)")

        table, timing = [], None
        for index, level in enumerate(PUMP_LEVELS):
            skews, charges = [], []
            for skew in PUMP_SKEWS:
                position = segments.index((level, skew))
                first_measured = measured[position]
                dts, qs = [], []
                for comparison in range(first_measured, first_measured + MEASURED_COMPARISONS):
                    near = first + comparison * COMPARISON
                    tr = ref2x_rise[np.argmin(np.abs(ref2x_rise - near))]
                    if abs(tr - near) > 2e-9:
                        raise MeasureError(f"pump: no REF2X rise near {near * 1e9:.1f} ns")
                    td = model_params.following([tr - COMPARISON / 2], div_rise, "pump DIV")[0]
                    dts.append(td - tr)
                    qs.append(model_params.integral(time, current, tr - COMPARISON / 4, tr + 3 * COMPARISON / 4))
                skews.append(np.mean(dts))
                charges.append(np.mean(qs))
                if level == MIDDLE_LEVEL and skew == 0.0:
                    timing = self.pump_timing(data, first_measured, first)
            i_up, i_dn, q_zero = model_params.pump_point(skews, charges)
            table.append((level, i_up, i_dn, q_zero))
        if timing is None:
            raise MeasureError(f"pump: no aligned segment at {MIDDLE_LEVEL} V")
        return table, timing

    def pump_timing(self, data, first_measured, first):
        """Doubler path delays and pulse width, PFD clock to UP, and the reset overlap, at zero skew."""
        time, mid = data.time, self.vdd / 2
        start = first + (first_measured - 1) * COMPARISON
        stop = first + (first_measured + MEASURED_COMPARISONS) * COMPARISON
        ref_rise = edges.rising(time, data.vector("ref"), mid)
        ref_fall = edges.falling(time, data.vector("ref"), mid)
        ref2x_rise = edges.rising(time, data.vector("ref2x"), mid)
        ref2x_fall = edges.falling(time, data.vector("ref2x"), mid)
        up_rise = edges.rising(time, data.vector("up"), mid)
        up_fall = edges.falling(time, data.vector("up"), mid)
        dn_rise = edges.rising(time, data.vector("dn"), mid)
        dn_fall = edges.falling(time, data.vector("dn"), mid)

        def within(values):
            return values[(values >= start) & (values <= stop)]

        rises = within(ref2x_rise)
        if len(rises) < 2:
            raise MeasureError("pump: too few REF2X rises in the aligned segment")
        after_rise = model_params.following(within(ref_rise), ref2x_rise, "REF2X after REF rise")
        after_fall = model_params.following(within(ref_fall), ref2x_rise, "REF2X after REF fall")
        t_rise = float(np.mean(after_rise - within(ref_rise)))
        t_fall = float(np.mean(after_fall - within(ref_fall)))
        width = float(np.mean(model_params.following(rises, ref2x_fall, "REF2X fall") - rises))
        ups = model_params.following(rises, up_rise, "UP rise")
        t_cq = float(np.mean(ups - rises))
        downs = model_params.following(ups - 1e-9, dn_rise, "DN rise")
        clears = np.minimum(model_params.following(ups, up_fall, "UP fall"),
                            model_params.following(downs, dn_fall, "DN fall"))
        t_rst = float(np.mean(clears - np.maximum(ups, downs)))
        if not (t_rise > 0 and t_fall > 0 and width > 0 and t_cq > 0 and t_rst > 0):
            raise MeasureError("pump: a delay of the doubler or the PFD is not positive")
        return {"T_RISE_NS": t_rise * 1e9, "T_FALL_NS": t_fall * 1e9, "WIDTH_NS": width * 1e9,
                "T_CQ_NS": t_cq * 1e9, "T_RST_NS": t_rst * 1e9}

    # vco

    def vco(self):
        hold, windows, t = [], [], 0.0
        for level, length in VCO_LEVELS:
            volts = self.vdda if level == "vdda" else level
            if hold:
                hold.append((t + 1e-9, volts))
            else:
                hold.append((0.0, volts))
            windows.append((volts, t + (50e-9 if not windows else VCO_SETTLE), t + length))
            t += length
            hold.append((t, volts))
        hold += [(t + 1e-9, STEP_FROM), (t + 80e-9, STEP_FROM)]
        step_time = t + 80e-9
        hold += [(step_time + 10e-12, STEP_TO), (step_time + STEP_HOLD, STEP_TO)]
        stop = step_time + STEP_HOLD
        text = VCO_DECK.format(header=self.header, netlist=self.netlist, stop=f"{stop:.5e}",
                               hold=" ".join(f"{a:.5e} {b:.4g}" for a, b in hold))
        self.spice("vco", text)
        data = raw.read(self.folder / "vco.raw")
        time, clkout = data.time, data.vector("clkout")
        table = [(volts, model_params.frequency(time, clkout, start, stop_at)) for volts, start, stop_at in windows]
        if any(b[0] <= a[0] for a, b in zip(table, table[1:])):
            raise MeasureError("vco: table volts not rising (VDDA below 1.05 V?)")

        rises = edges.rising(time, clkout, hysteresis=edges.swing_hysteresis(clkout), name="clkout")
        tau = model_params.lag_tau(rises[rises > step_time - 60e-9], step_time, step_time + 0.4 * STEP_HOLD)

        ck_rise = edges.rising(time, data.vector("ck"), self.vdda / 2)
        div_rise = edges.rising(time, data.vector("div"), self.vdd / 2)
        div_rise = div_rise[div_rise > step_time - 60e-9]
        previous = ck_rise[np.searchsorted(ck_rise, div_rise) - 1]
        t_div = float(np.mean(div_rise - previous))
        return table, tau, t_div

    # precharge

    def has_cell(self, name):
        return re.search(rf"(?im)^\s*\.subckt\s+{name}\s", Path(self.netlist).read_text()) is not None

    def precharge(self, c1, c2):
        """V_PRE, the charge current, and the delays from EN to the charge and from its end to DONE;
        the VCTL of the ring's first edge and the divider's state at power-up."""
        text = PRECHARGE_DECK.format(header=self.header, netlist=self.netlist, en=PRECHARGE_EN,
                                     en_top=PRECHARGE_EN + 100e-12, pre=PRECHARGE_EN + 0.5e-9,
                                     pre_top=PRECHARGE_EN + 0.6e-9, fall=PRECHARGE_FALL,
                                     fall_end=PRECHARGE_FALL + 100e-12, stop=PRECHARGE_STOP)
        self.spice("precharge", text)
        data = raw.read(self.folder / "precharge.raw")
        time, vctl = data.time, data.vector("vctl")
        values = model_params.precharge_values(time, data.vector("en"), data.vector("done"),
                                               data.vector("vz"), vctl, c1, c2, self.vdd / 2)
        values.update(model_params.ring_start(time, data.vector("en"), data.vector("ck"), data.vector("div"),
                                              vctl, self.vdda / 2, self.vdd / 2))
        if values["release_ns"] * 1e-9 + PRECHARGE_EN > PRECHARGE_FALL - 100e-9:
            raise MeasureError("precharge: DONE comes less than 100 ns before the request falls")
        return values

    def kick(self, vco_table):
        """The table of the bias kick that the precharge's turn-off leaves on the VCO's input, from
        the precharge deck's run, with the VCO's slope at the settled VCTL."""
        data = raw.read(self.folder / "precharge.raw")
        vctl = data.vector("vctl")
        return model_params.bias_kick(data.time, data.vector("ck"), vctl, PRECHARGE_FALL,
                                      slope_at(vco_table, float(vctl[-1])), self.vdda / 2)

    # aligned start

    def release(self, v_lock):
        """e0 (DIV's first rise less REF2X edge N at the PFD's inputs), the ring's first period's
        shortfall against its steady period, and the PFD's release ahead of edge N, all in ns."""
        text = RELEASE_DECK.format(header=self.header, netlist=self.netlist, vlock=v_lock, en=RELEASE_EN,
                                   en_top=RELEASE_EN + 100e-12, arm=RELEASE_ARM, arm_top=RELEASE_ARM + 100e-12,
                                   stop=RELEASE_STOP)
        self.spice("release", text)
        data = raw.read(self.folder / "release.raw")
        return release_values(data.time, data.vector("en_pfd"), data.vector("ref2x_pfd"), data.vector("div"),
                              RELEASE_ARM, self.vdd / 2)

    # filter

    def filter(self):
        content = self.spice("filter", FILTER_DECK.format(header=self.header, netlist=self.netlist))
        low = complex(self.echoed(content, "low_g"), self.echoed(content, "low_b"))
        high = complex(self.echoed(content, "high_g"), self.echoed(content, "high_b"))
        return model_params.filter_values(2 * np.pi * 1e4, low, 2 * np.pi * 1e8, high)


class Model:
    def __init__(self, folder, params=None):
        self.folder = Path(folder).resolve()
        if params is None:
            params = read_params(self.folder / "loop_params.svh")
        else:
            (self.folder / "loop_params.svh").write_text(
                "// Generated by measure/model_bench.py from this corner's block simulations\n"
                + "".join(f"localparam real {name} = {value:.9g};\n" for name, value in params.items()))
        self.params = params
        self.builds = {}

    def build(self, icp=1.0, kvco=1.0, doubled=1):
        key = (icp, kvco, doubled)
        if key not in self.builds:
            target = self.folder / f"loop_{len(self.builds)}.vvp"
            command = ["iverilog", "-g2012", "-I", str(self.folder), "-s", "lock_tb", "-o", str(target),
                       f"-Plock_tb.ICP_SCALE={icp}", f"-Plock_tb.KVCO_SCALE={kvco}", f"-Plock_tb.DOUBLED={doubled}"]
            command += [str(ROOT / "model" / name) for name in MODEL_SOURCES]
            result = subprocess.run(command, capture_output=True, text=True)
            if result.returncode != 0:
                raise MeasureError(f"iverilog failed: {result.stderr.strip()[:400]}")
            self.builds[key] = target
        return self.builds[key]

    def run(self, name, icp=1.0, kvco=1.0, doubled=1, **plusargs):
        target = self.build(icp, kvco, doubled)
        edges_file = self.folder / f"{name}.edges"
        command = ["vvp", "-n", str(target), f"+edges={edges_file}", "+pump_table=pump.table",
                   "+vco_table=vco.table", "+kick_table=kick.table"]
        command += [f"+{key}={value}" for key, value in plusargs.items()]
        result = subprocess.run(command, cwd=self.folder, capture_output=True, text=True)
        if result.returncode != 0 or "FATAL" in result.stdout.upper() or not edges_file.exists():
            raise MeasureError(f"the loop model failed on {name}: {(result.stdout + result.stderr).strip()[-400:]}")
        return read_edges(edges_file)

    def runs(self, jobs):
        """Each (name, options) of jobs run, at most MODEL_JOBS at a time; their edges in order."""
        for _, options in jobs:
            self.build(options.get("icp", 1.0), options.get("kvco", 1.0), options.get("doubled", 1))
        with ThreadPoolExecutor(max_workers=MODEL_JOBS) as pool:
            futures = [pool.submit(self.run, name, **options) for name, options in jobs]
            return [future.result() for future in futures]


def read_params(path):
    """The loop_params.svh that a model bench run wrote, as a dict."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    params = {}
    for line in text.splitlines():
        if line.startswith("//") or not line.strip():
            continue
        found = re.fullmatch(r"localparam real (\w+) = (\S+);", line.strip())
        if found is None:
            raise MeasureError(f"{path}: unreadable line {line!r}")
        params[found[1]] = float(found[2])
    missing = {"T_RISE_NS", "T_FALL_NS", "WIDTH_NS", "T_CQ_NS", "T_RST_NS", "T_DIV_NS", "R1", "C1", "C2",
               "TAU_VCO_NS", "V_RING_START", "DIV_START"} - set(params)
    if missing:
        raise MeasureError(f"{path}: no {', '.join(sorted(missing))}")
    return params


def read_table(path, columns):
    """Rows of a pump or VCO table as tuples of floats."""
    try:
        rows = [tuple(float(field) for field in line.split()) for line in Path(path).read_text().splitlines()
                if line.strip()]
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if len(rows) < 2 or any(len(row) != columns for row in rows):
        raise MeasureError(f"{path}: not a table of {columns} columns")
    return rows


def read_edges(path):
    """ref, out, en, end and step times, and the ends of the aids (seconds), from a model run's edges file.
    The release into the closed loop adds the VCO's period there, the first UP and DN rises, the
    aligned start's final release (start), and the number of trim passes where there were any."""
    found = {"ref": [], "out": [], "pass": []}
    singles = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2 or fields[0] not in ("ref", "out", "en", "end", "step", "release", "gear_off", "period",
                                                 "first_up", "first_dn", "start", "pass"):
            raise MeasureError(f"{path}:{number}: unreadable line {line!r}")
        try:
            value = float(fields[1]) * 1e-9
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable time {fields[1]!r}") from None
        if fields[0] in found:
            found[fields[0]].append(value)
        elif fields[0] in singles:
            raise MeasureError(f"{path}:{number}: a second {fields[0]} line")
        else:
            singles[fields[0]] = value
    for key in ("en", "end"):
        if key not in singles:
            raise MeasureError(f"{path}: no {key} line")
    if found["pass"]:
        singles["passes"] = len(found["pass"])
    return np.asarray(found["ref"]), np.asarray(found["out"]), singles


def lock_figures(ref, out, singles):
    return pll.figures(ref, out, singles["en"], singles["end"])


def aligned_lock_figures(ref, out, singles):
    """Lock figures of a run with the aligned start, taken on the CLKOUT edges from the ring's final
    release (the trim's passes run the ring before it), with the VCO's frequency error (%) and e0
    (ps) at the release into the closed loop and the number of trim passes. A run without the
    aligned start is measured on all its edges."""
    if "start" in singles:
        out = out[out >= singles["start"] - 1e-12]
    values = lock_figures(ref, out, singles)
    values["release_error_pct"] = (8e-9 / singles["period"] - 1) * 100 if "period" in singles else float("nan")
    if "first_up" in singles and "first_dn" in singles:
        values["e0_ps"] = (singles["first_dn"] - singles["first_up"]) * 1e12
    else:
        values["e0_ps"] = float("nan")
    values["passes"] = singles.get("passes", 0)
    return values


def step_response(ref, out, singles):
    """Settling time (ns) from a reference step to lock on the new reference, and the largest
    phase excursion (ps) from the newly settled phase after the step."""
    step, end = singles["step"], singles["end"]
    ref, out = ref[ref >= step], out[out >= step]
    grid = pll.reference_grid(ref)
    error = pll.phase_error(out, grid, pll.phase_centre(out, grid, end))
    settled = error[out >= end - pll.WINDOW].mean()
    # A small step may leave every edge in the band, so this is the lock instant alone, without
    # the step into the band that the pll figures need.
    t_settle = out[pll.lock_index(out, error, settled, grid.f_out)]
    if end - t_settle < pll.WINDOW:
        raise MeasureError(f"the run ends {(end - t_settle) * 1e9:.1f} ns after the step settles")
    return (t_settle - step) * 1e9, float(np.max(np.abs(error - settled))) * 1e12


def acquisition_ns(out, en, grid_step):
    """First time after enable that the 4-cycle mean CLKOUT frequency is within 1% of 4 x REF."""
    span = out[pll.MULTIPLY:] - out[:-pll.MULTIPLY]
    good = np.flatnonzero(np.abs(pll.MULTIPLY / span * grid_step - 1) <= pll.FREQUENCY_TOLERANCE)
    if len(good) == 0:
        raise MeasureError("CLKOUT never comes within 1% of 4 x REF")
    return (out[good[0] + pll.MULTIPLY] - en) * 1e9


def kvco_at(table, target=125e6):
    """Gain (Hz/V) and voltage of the segment of the VCO table that holds target."""
    for (v0, f0), (v1, f1) in zip(table, table[1:]):
        if f0 <= target <= f1 and v1 > v0:
            slope = (f1 - f0) / (v1 - v0)
            return slope, v0 + (target - f0) / slope
    raise MeasureError(f"the VCO table never reaches {target / 1e6:.0f} MHz")


def voltage_at(table, target):
    """VCTL at which the VCO table first reaches target (Hz)."""
    for (v0, f0), (v1, f1) in zip(table, table[1:]):
        if f0 <= target <= f1 and f1 > f0:
            return v0 + (v1 - v0) * (target - f0) / (f1 - f0)
    raise MeasureError(f"the VCO table never reaches {target / 1e6:.1f} MHz")


def slope_at(table, volts):
    """Slope (Hz/V) of the VCO table's segment that holds volts."""
    volts_list = [row[0] for row in table]
    index = int(np.clip(np.searchsorted(volts_list, volts) - 1, 0, len(table) - 2))
    (v0, f0), (v1, f1) = table[index], table[index + 1]
    return (f1 - f0) / (v1 - v0)


def frequency_at(table, volts):
    volts_column, hertz = zip(*table)
    return float(np.interp(volts, volts_column, hertz))


def pump_current(table, volts):
    """Mean of the up and down currents of the pump table at volts."""
    levels, up, down = zip(*[row[:3] for row in table])
    return float((np.interp(volts, levels, up) + np.interp(volts, levels, down)) / 2)


def margin(pump_table, vco_table, params, k=1.0, kvco=None, doubled=True, c2_scale=1.0, lag=False):
    """Crossover (Hz) and phase margin (degrees) of the loop in a gear of K, at the lock voltage,
    with the PFD's sampling delay; kvco (Hz/V) in place of the table's slope if given, and the
    VCO's V-to-I lag if asked for."""
    slope, v_lock = kvco_at(vco_table)
    divide, delay = (DIVIDE, COMPARISON_DELAY) if doubled else (2 * DIVIDE, 2 * COMPARISON_DELAY)
    return model_params.phase_margin(k * pump_current(pump_table, v_lock), kvco or slope, params["R1"] / np.sqrt(k),
                                     params["C1"], params["C2"] * c2_scale, divide, delay,
                                     params["TAU_VCO_NS"] * 1e-9 if lag else 0.0)


PRECHARGE_KEYS = ["v_pre", "i_pre", "t_start_ns", "t_release_ns"]


def table_precharge(vco_table, fraction=PRECHARGE_FRACTION, block=None):
    """The precharge at a fraction of 125 MHz on the VCO table, with the current and delays of the
    block where given."""
    values = {"i_pre": PRECHARGE_CURRENT, "t_start_ns": PRECHARGE_START_NS, "t_release_ns": PRECHARGE_RELEASE_NS}
    if block is not None:
        values = {name: block[name] for name in PRECHARGE_KEYS[1:]}
    values["v_pre"] = voltage_at(vco_table, fraction * 125e6)
    return values


def read_precharge(path):
    """The precharge.txt that a model bench run wrote, as a dict."""
    try:
        pairs = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
        values = {name: float(value) for name, value in pairs}
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if sorted(values) != sorted(PRECHARGE_KEYS):
        raise MeasureError(f"{path}: not the precharge's {', '.join(PRECHARGE_KEYS)}")
    return values


def aid_plusargs(precharge, offset=0.0):
    return {"v_pre": f"{precharge['v_pre'] + offset:.6f}", "i_pre": f"{precharge['i_pre']:.6e}",
            "t_start_ns": f"{precharge['t_start_ns']:.4f}", "t_release_ns": f"{precharge['t_release_ns']:.4f}"}


# Aligned start
# The release comes from a block simulation of the retimer, the gated ring and the divider: e0
# (DIV's first rise less REF2X edge N at the PFD's inputs) directly, or as the retimer's delay from
# edge N to RUN and the held ring's delay from RUN to its first CK rise, and optionally how much
# shorter the ring's first period after RUN is than its steady one. Unset, the loop is version 2's.
RELEASE_KEYS = ["e0_ns", "run_delay_ns", "ring_first_ns", "ring_short_ns"]


def read_release(path):
    """A release.txt of "name value" lines, each name one of RELEASE_KEYS, as a dict."""
    try:
        pairs = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
        values = {name: float(value) for name, value in pairs}
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    unknown = set(values) - set(RELEASE_KEYS)
    if unknown:
        raise MeasureError(f"{path}: no release value {', '.join(sorted(unknown))}")
    if "e0_ns" not in values and "ring_first_ns" not in values:
        raise MeasureError(f"{path}: neither e0_ns nor ring_first_ns")
    return values


def release_values(time, en_pfd, ref2x_pfd, div, arm, threshold):
    """e0, the first period's shortfall and the PFD's lead on edge N (ns) of an aligned start: DIV's
    first rise after ARM less the REF2X rise at the PFD that it pairs with (the first within 8 ns
    before it, or after it), and the steady period over the fifth to seventh DIV rises."""
    div_rises = edges.rising(time, div, threshold, name="DIV")
    div_rises = div_rises[div_rises > arm]
    if len(div_rises) < RELEASE_DIV_RISES:
        raise MeasureError(f"release: DIV rose {len(div_rises)} times after ARM, not {RELEASE_DIV_RISES}")
    first = div_rises[0]
    edge_n = model_params.following([first - COMPARISON / 2], edges.rising(time, ref2x_pfd, threshold, name="REF2X"),
                                    "release REF2X")[0]
    if abs(first - edge_n) > 2e-9:
        raise MeasureError(f"release: DIV's first rise is {(first - edge_n) * 1e9:.2f} ns from its REF2X edge")
    pfd_on = edges.rising(time, en_pfd, threshold, name="EN_PFD")
    if len(pfd_on) != 1 or not 0 < edge_n - pfd_on[0] < COMPARISON:
        raise MeasureError("release: the PFD is not released in the REF2X gap before edge N")
    steady = (div_rises[6] - div_rises[4]) / 2
    return {"e0_ns": (first - edge_n) * 1e9, "ring_short_ns": (steady - (div_rises[1] - first)) * 1e9,
            "pfd_lead_ns": (edge_n - pfd_on[0]) * 1e9}


def release_plusargs(release):
    """Plusargs of the aligned start from the release's block values."""
    options = {"aligned": 1}
    for name in RELEASE_KEYS:
        if name in release:
            options[name] = f"{release[name]:.4f}"
    return options


def trim_plusargs(form, current, k=1, band_pct=0.2, passes=6, skip=0):
    """Plusargs of the trim: form 1 the difference of two successive pulses, 2 the pulse after k
    comparisons with the pump off; current in amperes; the band on the measured error, the passes
    before the time-out, and the comparisons passed over after each release (the pulse of the
    last one passed over is then subtracted in either form)."""
    if form not in (1, 2):
        raise MeasureError(f"no trim form {form}")
    return {"trim": form, "trim_k": k, "trim_i": f"{current:.6e}", "trim_band_pct": band_pct, "trim_passes": passes,
            "trim_skip": skip}


def sweep_figures(reference_lock, results):
    """Worst lock, its spread against the reference lock, and the share of tie_pp over the limit,
    from the figures of each run of a sweep."""
    if not results:
        raise MeasureError("an empty sweep")
    locks = [result["lock_ns"] for result in results]
    failing = sum(result["tie_pp_ps"] > TIE_LIMIT_PS for result in results)
    return {"lock_worst_ns": max(locks), "lock_spread_pct": (max(locks) - min(locks)) / reference_lock * 100,
            "tie_fail_pct": failing / len(results) * 100}


def enable_figures(results):
    """Worst lock and tie_pp over the runs of an EN sweep, and how many runs pass the TIE limit."""
    if not results:
        raise MeasureError("an empty sweep")
    return {"lock_worst_ns": max(result["lock_ns"] for result in results),
            "tie_worst_ps": max(result["tie_pp_ps"] for result in results),
            "tie_over_150": sum(result["tie_pp_ps"] > TIE_LIMIT_PS for result in results)}


def loop_values(model, pump_table, vco_table, precharge):
    """Every figure of the loop model's runs at the corner, and the phase margins."""
    # Every run of the loop. The lock case and its sweeps run as the top level is wired with
    # FASTLOCK high: the precharge, then the PFD released at DONE with the ring running. The aligned
    # start is not in the top level yet, so only the fast-lock study runs it (make aligned-study).
    aid = aid_plusargs(precharge)
    jobs = [("lock", dict(end_ns=LOCK_END_NS, **aid))]
    gains = [("icp_m5", 0.95, 1.0), ("icp_p5", 1.05, 1.0), ("kvco_m5", 1.0, 0.95), ("kvco_p5", 1.0, 1.05)]
    jobs += [(name, dict(icp=icp, kvco=kvco, end_ns=LOCK_END_NS, **aid)) for name, icp, kvco in gains]
    steps = [("phase_p1ns", {"phase_step_ns": 1.0}), ("phase_m1ns", {"phase_step_ns": -1.0}),
             ("freq_p05pct", {"frequency_step_pct": 0.5}), ("freq_m05pct", {"frequency_step_pct": -0.5})]
    jobs += [(name, dict(end_ns=STEP_END_NS, step_at_ns=STEP_AT_NS, **aid, **step)) for name, step in steps]
    jobs += [("v1", dict(end_ns=LOCK_END_NS)), ("no_doubler", dict(doubled=0, end_ns=NO_DOUBLER_END_NS)),
             ("no_doubler_fast", dict(doubled=0, end_ns=LOCK_END_NS, **aid))]

    # EN sweep: sixteen instants over one reference period, the lock case the first
    enable = [(f"en_{en}ns", dict(end_ns=AIDED_END_NS, en_ns=f"{EN_NS + en:.2f}", **aid))
              for en in ENABLE_OFFSETS_NS[1:]]
    # FL-4 plateau: V_PRE 20 mV either way at eight of the instants
    offsets = [(f"sweep_{offset * 1e3:+.0f}mv_{en}ns",
                dict(end_ns=AIDED_END_NS, en_ns=f"{EN_NS + en:.2f}", **aid_plusargs(precharge, offset)))
               for offset in PRECHARGE_OFFSETS if offset != 0.0 for en in EN_OFFSETS_NS]
    jobs += enable + offsets
    results = dict(zip([name for name, _ in jobs], model.runs(jobs)))

    values = {}
    ref, out, singles = results["lock"]
    main_figures = aligned_lock_figures(ref, out, singles)
    for key in ("lock_ns", "lock_residue_ps", "tie_pp_ps", "lock_step_ps", "fout_error_pct", "settled_phase_ps"):
        values[key] = main_figures[key]
    values["acquisition_ns"] = acquisition_ns(out, singles["en"], pll.reference_grid(ref).step)
    values["settling_ns"] = values["lock_ns"] - values["acquisition_ns"]
    values["release_error_pct"] = main_figures["release_error_pct"]
    values["release_model_e0_ps"] = main_figures["e0_ps"]

    # DR-3 plateau: Icp and Kvco each 5% either way
    locks = [values["lock_ns"]]
    for name, _, _ in gains:
        values[f"lock_{name}_ns"] = aligned_lock_figures(*results[name])["lock_ns"]
        locks.append(values[f"lock_{name}_ns"])
    values["lock_gain_spread_pct"] = (max(locks) - min(locks)) / values["lock_ns"] * 100

    swept = [main_figures] + [aligned_lock_figures(*results[name]) for name, _ in enable]
    values.update(enable_figures(swept))
    plateau = swept + [aligned_lock_figures(*results[name]) for name, _ in offsets]
    plateau_figures = sweep_figures(values["lock_ns"], plateau)
    values["lock_offsets_worst_ns"] = plateau_figures["lock_worst_ns"]
    values["lock_spread_pct"] = plateau_figures["lock_spread_pct"]
    values["tie_fail_pct"] = plateau_figures["tie_fail_pct"]

    for name, _ in steps:
        values[f"settle_{name}_ns"], values[f"peak_{name}_ps"] = step_response(*results[name])

    # version 1, and the loop without the doubler in both modes
    values["lock_v1_ns"] = lock_figures(*results["v1"])["lock_ns"]
    ref, out, singles = results["no_doubler"]
    values["lock_no_doubler_ns"] = lock_figures(ref, out, singles)["lock_ns"]
    values["acquisition_no_doubler_ns"] = acquisition_ns(out, singles["en"], pll.reference_grid(ref).step)
    values["lock_no_doubler_fast_ns"] = lock_figures(*results["no_doubler_fast"])["lock_ns"]

    # phase margins with the PFD's sampling delay
    values["v1_margin_deg"] = margin(pump_table, vco_table, model.params)[1]
    values["gear_margin_deg"] = margin(pump_table, vco_table, model.params, k=GEAR_K)[1]

    return values


def main():
    bench = Bench()
    folder = bench.folder
    for cell, what in (("precharge", "the precharge"), ("retimer", "the aligned start")):
        if not bench.has_cell(cell):
            raise MeasureError(f"the netlist has no {cell} cell, so {what} has no block simulation")

    # The VCO and release decks, and the filter and precharge decks, run beside the pump's, one
    # ngspice thread each. The release deck holds VCTL at the VCO table's lock voltage. Only the
    # aligned start's study reads it, so it runs only when that asks (--at release=1).
    with_release = float(os.environ.get("SIGNOFF_RELEASE", "0")) > 0.5

    def vco_and_release():
        vco_values = bench.vco()
        return vco_values, bench.release(kvco_at(vco_values[0])[1]) if with_release else None

    def filter_and_precharge():
        filter_values = bench.filter()
        return filter_values, bench.precharge(filter_values[1], filter_values[2])

    with ThreadPoolExecutor(max_workers=2) as pool:
        vco_job = pool.submit(vco_and_release)
        precharge_job = pool.submit(filter_and_precharge)
        pump_table, timing = bench.pump()
        (vco_table, tau, t_div), release = vco_job.result()
        (r1, c1, c2), precharge = precharge_job.result()
    kick = bench.kick(vco_table)

    (folder / "precharge.txt").write_text("".join(f"{name} {precharge[name]:.6g}\n" for name in PRECHARGE_KEYS))
    if release is not None:
        (folder / "release.txt").write_text(f"e0_ns {release['e0_ns']:.6g}\nring_short_ns {release['ring_short_ns']:.6g}\n")
    (folder / "pump.table").write_text("".join(f"{v:.4f} {a:.6e} {b:.6e} {q:.6e}\n" for v, a, b, q in pump_table))
    (folder / "vco.table").write_text("".join(f"{v:.4f} {f:.6e}\n" for v, f in vco_table))
    (folder / "kick.table").write_text("".join(f"{t:.1f} {v:.6e}\n" for t, v in kick))
    params = dict(timing)
    params.update({"T_DIV_NS": t_div * 1e9, "R1": r1, "C1": c1, "C2": c2, "TAU_VCO_NS": tau * 1e9,
                   "V_RING_START": precharge["v_ring_start"], "DIV_START": precharge["div_start"]})
    model = Model(folder, params)

    values = loop_values(model, pump_table, vco_table, precharge)

    # parameters
    middle = [row for row in pump_table if row[0] == MIDDLE_LEVEL][0]
    in_range = [row for row in pump_table if MATCH_RANGE[0] <= row[0] <= MATCH_RANGE[1]]
    kvco, v_lock = kvco_at(vco_table)
    values.update({
        "icp_up_ua": middle[1] * 1e6,
        "icp_dn_ua": middle[2] * 1e6,
        "pump_mismatch_pct": model_params.mismatch_pct([row[1] for row in in_range], [row[2] for row in in_range]),
        "q_reset_fc": middle[3] * 1e15,
        "kvco_mhz_per_v": kvco / 1e6,
        "v_lock": v_lock,
        "tau_vco_ns": tau * 1e9,
        "r1_kohm": r1 / 1e3,
        "c1_pf": c1 * 1e12,
        "c2_pf": c2 * 1e12,
        "doubler_skew_ps": (timing["T_RISE_NS"] - timing["T_FALL_NS"]) * 1e3,
        "reset_ps": timing["T_RST_NS"] * 1e3,
        "v_pre": precharge["v_pre"],
        "precharge_fraction": frequency_at(vco_table, precharge["v_pre"]) / 125e6,
        "i_pre_ua": precharge["i_pre"] * 1e6,
        "pre_start_ns": precharge["t_start_ns"],
        "pre_release_ns": precharge["t_release_ns"],
        "v_ring_start": precharge["v_ring_start"],
        "div_start": precharge["div_start"],
    })
    values["pre_done_ns"] = precharge["release_ns"]
    if release is not None:
        values["release_e0_ps"] = release["e0_ns"] * 1e3
        values["release_short_ps"] = release["ring_short_ns"] * 1e3
        values["release_pfd_lead_ns"] = release["pfd_lead_ns"]
    for name, value in values.items():
        print(post.figure_line(name, value))
    print("source: model")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
