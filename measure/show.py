"""Every figure of one signoff sim run of a bench, with its source, for the make targets."""

import re
import sys
from pathlib import Path

from . import MeasureError, post

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def figures(text):
    """name = number lines in the order printed, each name once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            found[name] = float(value)
        except ValueError:
            continue
    return found


def run_of(folder, bench):
    """The one run folder of bench under a signoff sim output folder, and its name (the corner,
    with any --at settings)."""
    runs = sorted(path for path in (Path(folder) / "spec" / bench).glob("*") if path.is_dir())
    if len(runs) != 1:
        raise MeasureError(f"{Path(folder) / 'spec' / bench} holds {len(runs)} runs, one expected")
    return runs[0], runs[0].name


def values_of(run):
    """The figures that a run's deck (run.log), post (post.log) or command (command.log) printed."""
    texts = [(run / name).read_text(errors="replace") for name in ("run.log", "post.log", "command.log")
             if (run / name).is_file()]
    if not texts:
        raise MeasureError(f"{run} has no run.log or command.log: the log is missing")
    values = {}
    for text in texts:
        values.update(figures(text))
    if not values:
        raise MeasureError(f"{run} holds no figures")
    return values


def show(folder, bench):
    run, corner = run_of(folder, bench)
    lines = [f"{name} = {value:.6g}" for name, value in values_of(run).items()]
    return lines + [f"source of the {bench} figures at {corner}: {post.source(run)}"]


def main(arguments):
    if len(arguments) != 2:
        raise MeasureError("usage: show FOLDER BENCH")
    for line in show(*arguments):
        print(line)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"show: {error}", file=sys.stderr)
        sys.exit(1)
