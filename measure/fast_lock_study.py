"""Fast-lock aids on the loop model at each corner, as the tables of the fast-lock document."""

import argparse
import math
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import MeasureError, model_bench

FRACTIONS = [0.65, 0.70, 0.75, 0.775, 0.80, 0.825, 0.85, 0.875, 0.90, 0.925, 0.95]
GEARS = [1.5, 2.0]
HIGHEST_KVCO = 839e6
END_NS = {1: 2500.0, 0: 4000.0}
V1_END_NS = {1: 4000.0, 0: 8000.0}

# Aligned start
# Sixteen EN instants 2 ns apart cover one reference period. The fractions are the block's own
# V_PRE (None) and the ends that the crossings reach.
ALIGNED_EN_OFFSETS_NS = list(range(0, 32, 2))
ALIGNED_FRACTIONS = [None, 0.70, 0.93]
ALIGNED_END_NS = 1800.0
ALIGNED_JOBS = 4
LARGE_CURRENT = 300e-6
TRIM_BAND_PCT = 0.2
TRIM_PASSES = 6
TIE_LIMIT_PS = model_bench.TIE_LIMIT_PS
TIE_BUDGET_PS = 140.0
LOCK_ROW_NS = 600.0
LOCK_AIM_TYP_NS = 300.0


def corner_name(folder):
    """The corner of a model bench folder, less the suffix of make aligned-study's --at release=1."""
    return re.sub(r"_release_[^_]+$", "", Path(folder).name)


def corner_folder(run):
    """The model bench's folder of one corner inside a signoff run folder."""
    found = sorted(Path(run).glob("spec/model/*/loop_params.svh"))
    if len(found) != 1:
        raise MeasureError(f"{run}: {len(found)} model bench corners, not one")
    return found[0].parent


class Corner:
    def __init__(self, run, work, current=None, kick=True):
        source = corner_folder(run)
        self.name = corner_name(source)
        self.source = source
        self.folder = Path(work) / self.name
        self.folder.mkdir(parents=True, exist_ok=True)
        for name in ("loop_params.svh", "pump.table", "vco.table", "kick.table"):
            if not (source / name).is_file():
                raise MeasureError(f"{source}: no {name}")
            shutil.copy(source / name, self.folder / name)
        # An empty table leaves the VCO's bias without the precharge's turn-off kick.
        if not kick:
            (self.folder / "kick.table").write_text("")
        self.kick = kick
        self.model = model_bench.Model(self.folder)
        self.pump = model_bench.read_table(self.folder / "pump.table", 4)
        self.vco = model_bench.read_table(self.folder / "vco.table", 2)
        block = source / "precharge.txt"
        self.block = model_bench.read_precharge(block) if block.exists() else None
        self.current = current
        self.release = None

    def precharge(self, fraction):
        values = model_bench.table_precharge(self.vco, fraction, self.block)
        if self.current is not None:
            values["i_pre"] = self.current
        return values

    def precharge_at(self, fraction=None):
        """The precharge at a fraction of 125 MHz, or as the block gives it where fraction is None."""
        if fraction is None:
            if self.block is None:
                raise MeasureError(f"{self.name}: no precharge block in the run, so no V_PRE of its own")
            values = dict(self.block)
        else:
            values = self.precharge(fraction)
        if self.current is not None:
            values["i_pre"] = self.current
        return values

    def fraction_of(self, v_pre):
        return model_bench.frequency_at(self.vco, v_pre) / 125e6

    def describe(self):
        if self.block is None:
            charge = "no precharge block in the run, so the block's design values"
        else:
            charge = "the precharge block's simulation"
        if self.current is not None:
            charge += ", with the current set by hand"
        if not self.kick:
            charge += ", without the bias kick"
        values = self.precharge(model_bench.PRECHARGE_FRACTION)
        return (f"{self.name}: {self.source}, charge {values['i_pre'] * 1e6:.0f} uA from "
                f"{values['t_start_ns']:.1f} ns after EN, PFD released {values['t_release_ns']:.2f} ns after "
                f"the charge ends ({charge})")

    def sweep(self, tag, doubled=1, fraction=None, gear=None, offset=0.0):
        """Figures of the lock at each EN instant of the sweep, the pll bench's first."""
        options = {"doubled": doubled}
        if fraction is not None:
            options.update(model_bench.aid_plusargs(self.precharge(fraction), offset))
        if gear is not None:
            options["gear_k"] = gear
        aided = fraction is not None or gear is not None
        options["end_ns"] = (END_NS if aided else V1_END_NS)[doubled]
        jobs = [(f"{tag}_{en}ns", dict(options, en_ns=f"{model_bench.EN_NS + en:.2f}"))
                for en in model_bench.EN_OFFSETS_NS]
        return [model_bench.lock_figures(*edges) for edges in self.model.runs(jobs)]

    def margin(self, k=1.0, kvco=None, doubled=True, c2_scale=1.0, lag=False):
        return model_bench.margin(self.pump, self.vco, self.model.params, k, kvco, doubled, c2_scale, lag)


def summary(results):
    """Lock at the pll bench's EN instant, worst and best over the sweep, tie_pp and v there, and
    the share of instants whose tie_pp passes the limit."""
    if not results:
        raise MeasureError("an empty sweep")
    figures = model_bench.sweep_figures(results[0]["lock_ns"], results)
    locks = [result["lock_ns"] for result in results]
    return {"lock": results[0]["lock_ns"], "worst": figures["lock_worst_ns"], "best": min(locks),
            "tie": results[0]["tie_pp_ps"], "v": results[0]["lock_step_ps"], "fail": figures["tie_fail_pct"]}


def plateau(corners, gear=None):
    yield from ["| Fraction | " + " | ".join(f"{c.name}: V_PRE, lock, best to worst, TIE fail" for c in corners) + " |",
             "|---|" + "---|" * len(corners)]
    for fraction in FRACTIONS:
        cells = []
        for corner in corners:
            tag = f"plateau_{fraction:.3f}" + (f"_k{gear}" if gear else "")
            row = summary(corner.sweep(tag, fraction=fraction, gear=gear))
            cells.append(f"{corner.precharge(fraction)['v_pre']:.3f} V, {row['lock']:.0f} ns, "
                         f"{row['best']:.0f} to {row['worst']:.0f} ns, {row['fail']:.0f}%")
        yield f"| {fraction:.3f} | " + " | ".join(cells) + " |"


def aids(corners, fraction, gear):
    yield from ["| Corner | Loop | Aid | Lock | Worst over EN | TIE p-p | v | TIE over 150 ps |",
             "|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        for doubled, loop in ((1, "doubled"), (0, "no doubler")):
            for aid, options in (("none (version 1)", {}), ("precharge", {"fraction": fraction}),
                                 (f"gear K = {gear:g}", {"gear": gear}),
                                 ("both", {"fraction": fraction, "gear": gear})):
                tag = f"aid_{doubled}_{aid.split()[0]}"
                row = summary(corner.sweep(tag, doubled=doubled, **options))
                yield (f"| {corner.name} | {loop} | {aid} | {row['lock']:.0f} ns | {row['worst']:.0f} ns "
                       f"| {row['tie']:.1f} ps | {row['v']:.1f} ps | {row['fail']:.0f}% |")


def precharge_offsets(corners, fraction, gear=None, head=True):
    if head:
        yield from ["| Corner | Aid | V_PRE | Lock, V_PRE - 20 mV | Lock | Lock, V_PRE + 20 mV | Worst of the 24 | "
             "TIE over 150 ps |", "|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        results = {}
        for offset in model_bench.PRECHARGE_OFFSETS:
            tag = f"offset_{offset * 1e3:+.0f}" + (f"_k{gear}" if gear else "")
            results[offset] = corner.sweep(tag, fraction=fraction, gear=gear, offset=offset)
        every = [result for offset in model_bench.PRECHARGE_OFFSETS for result in results[offset]]
        figures = model_bench.sweep_figures(results[0.0][0]["lock_ns"], every)
        spans = [f"{min(r['lock_ns'] for r in results[o]):.0f} to {max(r['lock_ns'] for r in results[o]):.0f} ns"
                 for o in model_bench.PRECHARGE_OFFSETS]
        aid = "precharge" + (f" and gear K = {gear:g}" if gear else "")
        yield (f"| {corner.name} | {aid} | {corner.precharge(fraction)['v_pre']:.3f} V | {spans[0]} | {spans[1]} "
               f"| {spans[2]} | {figures['lock_worst_ns']:.0f} ns | {figures['tie_fail_pct']:.0f}% |")


def gear_end(corners, fraction, gear):
    yield from ["| Corner | Aid | Lock | PFD released | Gear ended |", "|---|---|---|---|---|"]
    for corner in corners:
        aids = [(f"gear K = {gear:g}", {"gear_k": gear}),
                (f"precharge and gear K = {gear:g}",
                 dict(model_bench.aid_plusargs(corner.precharge(fraction)), gear_k=gear))]
        jobs = [(f"gear_end_{index}", dict(options, end_ns=END_NS[1])) for index, (_, options) in enumerate(aids)]
        for (aid, _), (ref, out, singles) in zip(aids, corner.model.runs(jobs)):
            if "gear_off" not in singles:
                raise MeasureError(f"{corner.name}, {aid}: the gear never ended")
            lock = model_bench.lock_figures(ref, out, singles)["lock_ns"]
            released = f"{(singles['release'] - singles['en']) * 1e9:.0f} ns" if "release" in singles else "at EN"
            yield (f"| {corner.name} | {aid} | {lock:.0f} ns | {released} | "
                   f"{(singles['gear_off'] - singles['en']) * 1e9:.0f} ns |")


def margins(corners):
    yield from ["| Corner | Icp | Kvco | R1, C1, C2 | Version 1 | " + " | ".join(f"Gear K = {k:g}" for k in GEARS)
             + " | " + " | ".join(f"K = {k:g} at 839 MHz/V" for k in [1.0] + GEARS)
             + " | " + " | ".join(f"K = {k:g}, C2 / K, at 839 MHz/V" for k in GEARS) + " | No doubler, version 1 | Version 1, VCO lag counted |",
             "|---|---|---|---|---|" + "---|" * (3 * len(GEARS) + 3)]
    for corner in corners:
        slope, v_lock = model_bench.kvco_at(corner.vco)
        icp = model_bench.pump_current(corner.pump, v_lock)
        params = corner.model.params
        cells = [f"{icp * 1e6:.1f} uA", f"{slope / 1e6:.0f} MHz/V",
                 f"{params['R1'] / 1e3:.2f} kOhm, {params['C1'] * 1e12:.1f} pF, {params['C2'] * 1e12:.2f} pF"]
        for k in [1.0] + GEARS:
            crossover, degrees = corner.margin(k)
            cells.append(f"{degrees:.1f} deg at {crossover / 1e6:.1f} MHz")
        for k in [1.0] + GEARS:
            crossover, degrees = corner.margin(k, kvco=HIGHEST_KVCO)
            cells.append(f"{degrees:.1f} deg")
        for k in GEARS:
            cells.append(f"{corner.margin(k, kvco=HIGHEST_KVCO, c2_scale=1 / k)[1]:.1f} deg")
        crossover, degrees = corner.margin(doubled=False)
        cells.append(f"{degrees:.1f} deg at {crossover / 1e6:.1f} MHz")
        cells.append(f"{corner.margin(lag=True)[1]:.1f} deg")
        yield f"| {corner.name} | " + " | ".join(cells) + " |"


@dataclass
class Mean:
    """One combination of the aligned start's means: charge current, aligned release with its e0
    and the ring's first-period shortfall, trim form (1 the difference of two pulses, 2 the pulse
    after k comparisons) and approach values (pump current and R1 scales, held for the run or
    ended by the gear's detector)."""
    label: str
    current: float = None
    own_release: bool = False
    e0_ns: float = None
    short_ns: float = 0.0
    trim: int = 0
    trim_k: int = 1
    trim_skip: int = 0
    trim_kvco: float = None
    trim_band_pct: float = TRIM_BAND_PCT
    trim_passes: int = TRIM_PASSES
    pass_falls: int = 0
    arm_edges: int = 0
    damping: tuple = None
    damping_held: bool = True

    @property
    def tag(self):
        parts = ["i300" if self.current else "iblk"]
        if self.own_release:
            parts.append("own")
        elif self.e0_ns is not None:
            parts.append(f"e{self.e0_ns * 1e3:.1f}s{self.short_ns * 1e3:.0f}")
        if self.trim:
            parts.append(f"t{self.trim}k{self.trim_k}" + (f"s{self.trim_skip}" if self.trim_skip else "")
                         + (f"v{self.trim_kvco / 1e6:.0f}" if self.trim_kvco else "")
                         + (f"b{self.trim_band_pct:g}p{self.trim_passes}"
                            if (self.trim_band_pct, self.trim_passes) != (TRIM_BAND_PCT, TRIM_PASSES) else "")
                         + (f"f{self.pass_falls}a{self.arm_edges}" if self.pass_falls else ""))
        if self.damping:
            parts.append(f"d{self.damping[0]:g}r{self.damping[1]:g}" + ("h" if self.damping_held else "e"))
        return "_".join(parts)


def trim_current(reference, k, kvco=None):
    """Trim current f C1 / (Kvco 16 ns k), sized once on the reference corner's C1 and Kvco, or on
    the Kvco given."""
    slope = kvco or model_bench.kvco_at(reference.vco)[0]
    return 125e6 * reference.model.params["C1"] / (slope * model_bench.COMPARISON * k)


def mean_plusargs(mean, corner, fraction, reference):
    precharge = corner.precharge_at(fraction)
    if mean.current is not None:
        precharge["i_pre"] = mean.current
    options = dict(model_bench.aid_plusargs(precharge), end_ns=ALIGNED_END_NS)
    if mean.own_release:
        if corner.release is None:
            raise MeasureError(f"{corner.name}: no release values of its own (--release)")
        options.update(model_bench.release_plusargs(corner.release))
    elif mean.e0_ns is not None:
        options.update(model_bench.release_plusargs({"e0_ns": mean.e0_ns, "ring_short_ns": mean.short_ns}))
    if mean.trim:
        if mean.e0_ns is None and not mean.own_release:
            raise MeasureError(f"{mean.label}: the trim needs the aligned start")
        current = trim_current(reference, mean.trim_k, mean.trim_kvco)
        options.update(model_bench.trim_plusargs(mean.trim, current, mean.trim_k, mean.trim_band_pct,
                                                 mean.trim_passes, mean.trim_skip))
    options.update({name: value for name, value in (("pass_falls", mean.pass_falls), ("arm_edges", mean.arm_edges))
                    if value})
    if mean.damping:
        options.update(gear_k=mean.damping[0], gear_r1=mean.damping[1], gear_end=0 if mean.damping_held else 1)
    return options


def run_all(jobs, reuse=False):
    """Each (corner, name, options) run, at most ALIGNED_JOBS at a time; figures, or the error's
    text where a run gives none."""
    for corner, _, _ in jobs:
        corner.model.build()

    def one(job):
        corner, name, options = job
        edges = corner.folder / f"{name}.edges"
        try:
            if reuse and edges.exists():
                found = model_bench.read_edges(edges)
            else:
                found = corner.model.run(name, **options)
            return model_bench.aligned_lock_figures(*found)
        except MeasureError as error:
            return str(error)

    with ThreadPoolExecutor(max_workers=ALIGNED_JOBS) as pool:
        return list(pool.map(one, jobs))


def span(values, form="{:.0f}"):
    known = [value for value in values if not math.isnan(value)]
    if not known:
        return "unknown"
    low, high = min(known), max(known)
    text = form.format(low) if form.format(low) == form.format(high) else f"{form.format(low)} to {form.format(high)}"
    unknown = len(values) - len(known)
    return text + (f" ({unknown} unknown)" if unknown else "")


def case_summary(results):
    """Figures of one corner and fraction over the EN instants."""
    good = [result for result in results if isinstance(result, dict)]
    failed = len(results) - len(good)
    if not good:
        return {"failed": failed, "instants": len(results)}
    locks = [result["lock_ns"] for result in good]
    ties = [result["tie_pp_ps"] for result in good]
    return {"failed": failed, "instants": len(results), "lock_worst": max(locks), "lock_spread": max(locks) - min(locks),
            "tie_worst": max(ties), "over": sum(tie > TIE_LIMIT_PS for tie in ties) + failed,
            "v": [result["lock_step_ps"] for result in good],
            "error": [result["release_error_pct"] for result in good], "e0": [result["e0_ps"] for result in good],
            "passes": [float(result["passes"]) for result in good], "locks": locks}


def aligned_cases(corners, means, reuse=False):
    """Every mean at every corner and fraction over the EN instants, as case summaries keyed by
    (mean label, corner name, fraction)."""
    reference = next((corner for corner in corners if corner.name == "typ"), corners[0])
    jobs, keys = [], []
    for mean in means:
        for corner in corners:
            for fraction in ALIGNED_FRACTIONS:
                options = mean_plusargs(mean, corner, fraction, reference)
                where = "blk" if fraction is None else f"{fraction:.2f}"
                for offset in ALIGNED_EN_OFFSETS_NS:
                    jobs.append((corner, f"as_{mean.tag}_{where}_{offset}ns",
                                 dict(options, en_ns=f"{model_bench.EN_NS + offset:.2f}")))
                    keys.append((mean.label, corner.name, fraction))
    results = run_all(jobs, reuse)
    cases = {}
    for key, result in zip(keys, results):
        cases.setdefault(key, []).append(result)
    return {key: case_summary(value) for key, value in cases.items()}


def fraction_name(corner, fraction):
    if fraction is None:
        return f"own {corner.fraction_of(corner.block['v_pre']):.2f}"
    return f"{fraction:.2f}"


def aligned_detail(corners, means, cases):
    yield from ["| Means | Corner | Fraction | Error at release | e0 | Passes | Lock, worst | Lock spread | tie_pp, worst "
                "| Margin to 150 ps | v | Instants over 150 ps |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for mean in means:
        for corner in corners:
            for fraction in ALIGNED_FRACTIONS:
                case = cases[(mean.label, corner.name, fraction)]
                where = fraction_name(corner, fraction)
                if "lock_worst" not in case:
                    yield (f"| {mean.label} | {corner.name} | {where} | | | | no lock | | | | | "
                           f"{case['over']} of {case['instants']} |")
                    continue
                yield (f"| {mean.label} | {corner.name} | {where} | {span(case['error'], '{:+.2f}')}% "
                       f"| {span(case['e0'])} ps | {span(case['passes'])} | {case['lock_worst']:.0f} ns "
                       f"| {case['lock_spread']:.0f} ns | {case['tie_worst']:.1f} ps "
                       f"| {TIE_LIMIT_PS - case['tie_worst']:.1f} ps | {span(case['v'])} ps "
                       f"| {case['over']} of {case['instants']} |")


def aligned_summary(corners, means, cases):
    names = [corner.name for corner in corners]
    yield from ["| Means | Error at release | e0 | Passes | tie_pp, worst | Margin to 150 ps | Instants over 150 ps | "
                + " | ".join(f"Lock, worst at {name}" for name in names) + " |",
                "|---|---|---|---|---|---|---|" + "---|" * len(names)]
    for mean in means:
        every = [cases[(mean.label, name, fraction)] for name in names for fraction in ALIGNED_FRACTIONS]
        known = [case for case in every if "lock_worst" in case]
        over = sum(case["over"] for case in every)
        instants = sum(case["instants"] for case in every)
        cells = [span([x for case in known for x in case["error"]], "{:+.2f}") + "%",
                 span([x for case in known for x in case["e0"]]) + " ps",
                 span([x for case in known for x in case["passes"]])]
        if len(known) < len(every):
            cells += ["no lock in some runs", "", f"{over} of {instants}"]
        else:
            tie = max(case["tie_worst"] for case in known)
            cells += [f"{tie:.1f} ps", f"{TIE_LIMIT_PS - tie:.1f} ps", f"{over} of {instants}"]
        for name in names:
            locks = [cases[(mean.label, name, fraction)].get("lock_worst", math.inf) for fraction in ALIGNED_FRACTIONS]
            cells.append(f"{max(locks):.0f} ns")
        yield f"| {mean.label} | " + " | ".join(cells) + " |"


def damping_margins(corners, settings):
    """Crossover and phase margin (sampling delay and the VCO's lag counted) of each approach
    setting, at the corner's Kvco and at the highest."""
    yield from ["| Pump current, R1 | " + " | ".join(f"{c.name}" for c in corners) + " | "
                + " | ".join(f"{c.name} at 839 MHz/V" for c in corners) + " |",
                "|---|" + "---|" * (2 * len(corners))]
    for icp, r1 in settings:
        cells = []
        for kvco in (None, HIGHEST_KVCO):
            for corner in corners:
                slope, v_lock = model_bench.kvco_at(corner.vco)
                params = corner.model.params
                crossover, degrees = model_bench.model_params.phase_margin(
                    icp * model_bench.pump_current(corner.pump, v_lock), kvco or slope, params["R1"] * r1,
                    params["C1"], params["C2"], model_bench.DIVIDE, model_bench.COMPARISON_DELAY,
                    params["TAU_VCO_NS"] * 1e-9)
                cells.append(f"{degrees:.1f} deg at {crossover / 1e6:.1f} MHz")
        yield f"| {icp:g} x, {r1:g} x | " + " | ".join(cells) + " |"


def lock_rows(corners, means, cases):
    """Worst lock over the EN instants at each corner's own fraction against the 600 ns row, and at
    typ against the 300 ns aim."""
    yield from ["| Means | " + " | ".join(f"{c.name}" for c in corners) + " | Margin to 600 ns, worst corner | "
                "typ against 300 ns |", "|---|" + "---|" * (len(corners) + 2)]
    for mean in means:
        worst = {c.name: max(cases[(mean.label, c.name, f)].get("lock_worst", math.inf) for f in ALIGNED_FRACTIONS)
                 for c in corners}
        own = {c.name: cases[(mean.label, c.name, None)].get("lock_worst", math.inf) for c in corners}
        cells = [f"{own[c.name]:.0f} ns ({worst[c.name]:.0f} ns over the fractions)" for c in corners]
        cells.append(f"{LOCK_ROW_NS - max(worst.values()):.0f} ns")
        if "typ" in worst:
            cells.append(f"{own['typ'] - LOCK_AIM_TYP_NS:+.0f} ns")
        else:
            cells.append("")
        yield f"| {mean.label} | " + " | ".join(cells) + " |"


# The release bench at typ (transistors): e0 at a first start and at a start after EN fell during
# a hold, and the ring's first DIV period 388 ps short of its steady 15988 ps.
E0_FIRST_NS = 0.021
E0_HOLD_NS = -0.0057
RING_SHORT_NS = 0.388
DAMPING = [(0.5, 1.0), (0.35, 1.41)]
SHORTS_NS = [0.0, 0.05, 0.1]
# Release sequences of the passes: the model's own (the next REF2X fall after DONE, and after each
# pass), the controller as written (the first release armed at the fourth REF rise after DONE, the ring
# held from REF2X rise N+4 to N+6), and a controller that arms at DONE itself and holds the ring from
# N+4 to N+5.
TIMINGS = {"model": ("", 0, 0), "controller": (", the controller's pass", 3, 4),
           "short": (", passes of five periods from DONE", 2, 0)}
PASSES_CASES = [(4, 0.05, "model"), (3, 0.05, "model"), (4, 0.1, "model"), (3, 0.05, "controller"),
                (4, 0.05, "controller"), (3, 0.0, "controller"), (4, 0.0, "controller"), (4, 0.1, "controller"),
                (4, 0.05, "short"), (3, 0.05, "short"), (4, 0.1, "short")]


def aligned_means(groups):
    """The means compared, alone and combined, by group."""
    means = []
    first = {"e0_ns": E0_FIRST_NS, "short_ns": RING_SHORT_NS}
    if "start" in groups:
        means += [Mean("version 2 start"), Mean("(a) 300 uA", current=LARGE_CURRENT)]
    if "aligned" in groups:
        means += [Mean("(b) aligned start", **first),
                  Mean("(a)+(b)", current=LARGE_CURRENT, **first),
                  Mean("(a)+(b), start after a hold", current=LARGE_CURRENT, e0_ns=E0_HOLD_NS, short_ns=RING_SHORT_NS)]
    if "trim" in groups:
        means += [Mean("(a)+(b)+(c) difference", current=LARGE_CURRENT, trim=1, **first),
                  Mean("(a)+(b)+(c) k = 4", current=LARGE_CURRENT, trim=2, trim_k=4, **first),
                  Mean("(a)+(b)+(c) difference, first skipped", current=LARGE_CURRENT, trim=1, trim_skip=1, **first),
                  Mean("(a)+(b)+(c) k = 4, from the first", current=LARGE_CURRENT, trim=2, trim_k=4, trim_skip=1,
                       **first)]
    if "period" in groups:
        means += [Mean("(a)+(b), first period as the steady one", current=LARGE_CURRENT, e0_ns=E0_FIRST_NS)]
        means += [Mean("(b)+(c) difference, first skipped, first period 0 ps short", e0_ns=E0_FIRST_NS, trim=1,
                       trim_skip=1)]
        means += [Mean(f"(a)+(b)+(c) difference, first skipped, first period {short * 1e3:.0f} ps short",
                       current=LARGE_CURRENT, e0_ns=E0_FIRST_NS, short_ns=short, trim=1, trim_skip=1)
                  for short in SHORTS_NS]
        means += [Mean("(a)+(b)+(c) difference, first skipped, first period 0 ps short, sized for 839 MHz/V",
                       current=LARGE_CURRENT, e0_ns=E0_FIRST_NS, trim=1, trim_skip=1, trim_kvco=HIGHEST_KVCO)]
    if "own" in groups:
        means += [Mean("(a)+(b), the corner's own release", current=LARGE_CURRENT, own_release=True),
                  Mean("(a)+(b)+(c) difference, first skipped, the corner's own release", current=LARGE_CURRENT,
                       own_release=True, trim=1, trim_skip=1)]
    # The trim as built: the pulse two comparisons after each release, a fixed number of passes
    # with no band, the block's own charge current, and the release sequence of the model itself or
    # of a controller.
    if "passes" in groups:
        means += [Mean(f"(b)+(c) k = 2, {passes} passes, first period {short * 1e3:.0f} ps short{TIMINGS[timing][0]}",
                       e0_ns=E0_FIRST_NS, short_ns=short, trim=2, trim_k=2, trim_band_pct=0.0, trim_passes=passes,
                       pass_falls=TIMINGS[timing][1], arm_edges=TIMINGS[timing][2])
                  for passes, short, timing in PASSES_CASES]
    if "damping" in groups:
        for icp, r1 in DAMPING:
            means.append(Mean(f"(d) Icp {icp:g} x, R1 {r1:g} x", damping=(icp, r1)))
        for icp, r1 in DAMPING:
            means.append(Mean(f"(a)+(b)+(d) Icp {icp:g} x, R1 {r1:g} x", current=LARGE_CURRENT, damping=(icp, r1),
                              **first))
    return means


def aligned(corners, groups, reuse=False):
    means = aligned_means(groups)
    cases = aligned_cases(corners, means, reuse)
    yield from aligned_summary(corners, means, cases)
    yield ""
    yield from lock_rows(corners, means, cases)
    yield ""
    yield from aligned_detail(corners, means, cases)
    if "damping" in groups:
        yield ""
        yield from damping_margins(corners, [(1.0, 1.0)] + DAMPING)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="signoff run folders of the model bench, one a corner")
    parser.add_argument("--work", default="build/fast_lock_study", help="folder for the model's runs")
    parser.add_argument("--fraction", type=float, default=model_bench.PRECHARGE_FRACTION)
    parser.add_argument("--gear", type=float, default=model_bench.GEAR_K)
    parser.add_argument("--current", type=float, help="charge current (uA) in place of the block's")
    parser.add_argument("--tables", default="margins,plateau,offsets,aids")
    parser.add_argument("--means", default="start,aligned,trim,damping,period",
                        help="groups of the aligned start's means: start, aligned, trim, damping, period, own, passes")
    parser.add_argument("--reuse", action="store_true", help="read the edges of runs already in --work")
    parser.add_argument("--no-kick", action="store_true", help="run without the precharge's bias kick")
    parser.add_argument("--release", nargs="+", default=[],
                        help="model bench run folders whose release.txt gives each corner's own release values")
    args = parser.parse_args()
    current = None if args.current is None else args.current * 1e-6
    corners = [Corner(run, args.work, current, kick=not args.no_kick) for run in args.runs]
    releases = {}
    for run in args.release:
        folder = corner_folder(run)
        releases[corner_name(folder)] = model_bench.read_release(folder / "release.txt")
    for corner in corners:
        corner.release = releases.get(corner.name)
    tables = {"margins": lambda: margins(corners), "plateau": lambda: plateau(corners),
              "plateau_gear": lambda: plateau(corners, args.gear),
              "offsets": lambda: precharge_offsets(corners, args.fraction),
              "offsets_gear": lambda: precharge_offsets(corners, args.fraction, args.gear),
              "aids": lambda: aids(corners, args.fraction, args.gear),
              "gear_end": lambda: gear_end(corners, args.fraction, args.gear),
              "aligned": lambda: aligned(corners, args.means.split(","), args.reuse)}
    chosen = args.tables.split(",")
    unknown = [name for name in chosen if name not in tables]
    if unknown:
        raise MeasureError(f"no table {', '.join(unknown)}; there are {', '.join(tables)}")
    print("Model runs with the parameters of each corner's model bench run:\n")
    for corner in corners:
        print(f"- {corner.describe()}")
    for name in chosen:
        print()
        for line in tables[name]():
            print(line, flush=True)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"fast_lock_study: {error}", file=sys.stderr)
        sys.exit(1)
