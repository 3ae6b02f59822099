"""model bench: block simulations at the corner, the loop model's parameters, and its runs."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import MeasureError, edges, model_params, pll, raw

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = ["doubler.sv", "pfd.sv", "cp.sv", "lpf.sv", "vco.sv", "div2.sv", "thistle_loop.sv", "lock_tb.sv"]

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
VCO_LEVELS = [(0.30, 250e-9), (0.35, 250e-9), (0.40, 150e-9), (0.45, 80e-9), (0.50, 80e-9),
              (0.55, 80e-9), (0.60, 80e-9), (0.65, 80e-9), (0.75, 80e-9), (0.90, 80e-9),
              (1.05, 80e-9), ("vdda", 80e-9)]
VCO_SETTLE = 20e-9
STEP_FROM, STEP_TO, STEP_HOLD = 0.50, 0.55, 100e-9

LOCK_END_NS = 4000.0
STEP_AT_NS = 3000.0
STEP_END_NS = 6000.0
NO_DOUBLER_END_NS = 8000.0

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
xdiv ck div vddd 0 div2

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

xvco vctl ibvco ck clkout vdda 0 vco
xdiv ck div vddd 0 div2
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
xlpf vctl 0 lpf
xvco vctl ibvco ck clkout vdda 0 vco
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

    # filter

    def filter(self):
        content = self.spice("filter", FILTER_DECK.format(header=self.header, netlist=self.netlist))
        low = complex(self.echoed(content, "low_g"), self.echoed(content, "low_b"))
        high = complex(self.echoed(content, "high_g"), self.echoed(content, "high_b"))
        return model_params.filter_values(2 * np.pi * 1e4, low, 2 * np.pi * 1e8, high)


class Model:
    def __init__(self, folder, params):
        self.folder = folder
        self.params = params
        (folder / "loop_params.svh").write_text(
            "// Generated by measure/model_bench.py from this corner's block simulations\n"
            + "".join(f"localparam real {name} = {value:.9g};\n" for name, value in params.items()))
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
                   "+vco_table=vco.table"] + [f"+{key}={value}" for key, value in plusargs.items()]
        result = subprocess.run(command, cwd=self.folder, capture_output=True, text=True)
        if result.returncode != 0 or "FATAL" in result.stdout.upper() or not edges_file.exists():
            raise MeasureError(f"the loop model failed on {name}: {(result.stdout + result.stderr).strip()[-400:]}")
        return read_edges(edges_file)


def read_edges(path):
    """ref, out, en, end and step times (seconds) from a model run's edges file."""
    found = {"ref": [], "out": []}
    singles = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2 or fields[0] not in ("ref", "out", "en", "end", "step"):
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
    return np.asarray(found["ref"]), np.asarray(found["out"]), singles


def lock_figures(ref, out, singles):
    return pll.figures(ref, out, singles["en"], singles["end"])


def step_response(ref, out, singles):
    """Settling time (ns) from a reference step to lock on the new reference, and the largest
    phase excursion (ps) from the newly settled phase after the step."""
    step, end = singles["step"], singles["end"]
    ref, out = ref[ref >= step], out[out >= step]
    settle = pll.figures(ref, out, step, end)["lock_ns"]
    grid = pll.reference_grid(ref)
    error = pll.phase_error(out, grid, pll.phase_centre(out, grid, end))
    settled = error[out >= end - pll.WINDOW].mean()
    return settle, float(np.max(np.abs(error - settled))) * 1e12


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


def main():
    bench = Bench()
    folder = bench.folder
    # The VCO and filter decks run beside the pump's, one ngspice thread each.
    with ThreadPoolExecutor(max_workers=2) as pool:
        vco_job = pool.submit(lambda: (bench.vco(), bench.filter()))
        pump_table, timing = bench.pump()
        (vco_table, tau, t_div), (r1, c1, c2) = vco_job.result()

    (folder / "pump.table").write_text("".join(f"{v:.4f} {a:.6e} {b:.6e} {q:.6e}\n" for v, a, b, q in pump_table))
    (folder / "vco.table").write_text("".join(f"{v:.4f} {f:.6e}\n" for v, f in vco_table))
    params = dict(timing)
    params.update({"T_DIV_NS": t_div * 1e9, "R1": r1, "C1": c1, "C2": c2, "TAU_VCO_NS": tau * 1e9})
    model = Model(folder, params)

    values = {}
    ref, out, singles = model.run("lock", end_ns=LOCK_END_NS)
    main_figures = lock_figures(ref, out, singles)
    for key in ("lock_ns", "lock_residue_ps", "tie_pp_ps", "fout_error_pct", "settled_phase_ps"):
        values[key] = main_figures[key]
    grid = pll.reference_grid(ref)
    values["acquisition_ns"] = acquisition_ns(out, singles["en"], grid.step)
    values["settling_ns"] = values["lock_ns"] - values["acquisition_ns"]

    # DR-3 plateau: Icp and Kvco each 5% either way
    locks = [values["lock_ns"]]
    for name, icp, kvco in (("icp_m5", 0.95, 1.0), ("icp_p5", 1.05, 1.0), ("kvco_m5", 1.0, 0.95), ("kvco_p5", 1.0, 1.05)):
        ref, out, singles = model.run(name, icp=icp, kvco=kvco, end_ns=LOCK_END_NS)
        values[f"lock_{name}_ns"] = lock_figures(ref, out, singles)["lock_ns"]
        locks.append(values[f"lock_{name}_ns"])
    values["lock_spread_pct"] = (max(locks) - min(locks)) / values["lock_ns"] * 100

    # reference steps after lock
    for name, plusargs in (("phase_p1ns", {"phase_step_ns": 1.0}), ("phase_m1ns", {"phase_step_ns": -1.0}),
                           ("freq_p05pct", {"frequency_step_pct": 0.5}), ("freq_m05pct", {"frequency_step_pct": -0.5})):
        ref, out, singles = model.run(name, end_ns=STEP_END_NS, step_at_ns=STEP_AT_NS, **plusargs)
        values[f"settle_{name}_ns"], values[f"peak_{name}_ps"] = step_response(ref, out, singles)

    # the same loop without the doubler
    ref, out, singles = model.run("no_doubler", doubled=0, end_ns=NO_DOUBLER_END_NS)
    values["lock_no_doubler_ns"] = lock_figures(ref, out, singles)["lock_ns"]
    values["acquisition_no_doubler_ns"] = acquisition_ns(out, singles["en"], pll.reference_grid(ref).step)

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
    })
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print("source: model")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
