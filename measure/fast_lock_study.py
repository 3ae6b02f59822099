"""Fast-lock aids on the loop model at each corner, as the tables of the fast-lock document."""

import argparse
import shutil
import sys
from pathlib import Path

from . import MeasureError, model_bench

FRACTIONS = [0.65, 0.70, 0.75, 0.775, 0.80, 0.825, 0.85, 0.875, 0.90, 0.925, 0.95]
GEARS = [1.5, 2.0]
HIGHEST_KVCO = 839e6
END_NS = {1: 2500.0, 0: 4000.0}
V1_END_NS = {1: 4000.0, 0: 8000.0}


def corner_folder(run):
    """The model bench's folder of one corner inside a signoff run folder."""
    found = sorted(Path(run).glob("spec/model/*/loop_params.svh"))
    if len(found) != 1:
        raise MeasureError(f"{run}: {len(found)} model bench corners, not one")
    return found[0].parent


class Corner:
    def __init__(self, run, work, current=None):
        source = corner_folder(run)
        self.name = source.name
        self.source = source
        self.folder = Path(work) / self.name
        self.folder.mkdir(parents=True, exist_ok=True)
        for name in ("loop_params.svh", "pump.table", "vco.table", "kick.table"):
            if not (source / name).is_file():
                raise MeasureError(f"{source}: no {name}")
            shutil.copy(source / name, self.folder / name)
        self.model = model_bench.Model(self.folder)
        self.pump = model_bench.read_table(self.folder / "pump.table", 4)
        self.vco = model_bench.read_table(self.folder / "vco.table", 2)
        block = source / "precharge.txt"
        self.block = model_bench.read_precharge(block) if block.exists() else None
        self.current = current

    def precharge(self, fraction):
        values = model_bench.table_precharge(self.vco, fraction, self.block)
        if self.current is not None:
            values["i_pre"] = self.current
        return values

    def describe(self):
        if self.block is None:
            charge = "no precharge block in the run, so the block's design values"
        else:
            charge = "the precharge block's simulation"
        if self.current is not None:
            charge += ", with the current set by hand"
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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="signoff run folders of the model bench, one a corner")
    parser.add_argument("--work", default="build/fast_lock_study", help="folder for the model's runs")
    parser.add_argument("--fraction", type=float, default=model_bench.PRECHARGE_FRACTION)
    parser.add_argument("--gear", type=float, default=model_bench.GEAR_K)
    parser.add_argument("--current", type=float, help="charge current (uA) in place of the block's")
    parser.add_argument("--tables", default="margins,plateau,offsets,aids")
    args = parser.parse_args()
    current = None if args.current is None else args.current * 1e-6
    corners = [Corner(run, args.work, current) for run in args.runs]
    tables = {"margins": lambda: margins(corners), "plateau": lambda: plateau(corners),
              "plateau_gear": lambda: plateau(corners, args.gear),
              "offsets": lambda: precharge_offsets(corners, args.fraction),
              "offsets_gear": lambda: precharge_offsets(corners, args.fraction, args.gear),
              "aids": lambda: aids(corners, args.fraction, args.gear),
              "gear_end": lambda: gear_end(corners, args.fraction, args.gear)}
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
