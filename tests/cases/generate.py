"""Synthetic ngspice raw files with known edges, for the measure tests.

Run as a script to write the standard cases into a folder: python3 tests/cases/generate.py DIR
"""

import sys
from pathlib import Path

import numpy as np

VDD = 1.2
REF_PERIOD = 32e-9
STEP = 8e-9
EN_RISE = 50e-9
REF_FIRST = 5e-9


def waveform(time, rises, falls, low=0.0, high=VDD, edge=200e-12):
    """Piecewise-linear clock whose mid-level crossings are exactly at the given rise and fall times."""
    corners = [(time[0], low)]
    for start, stop in zip(rises, falls):
        corners += [(start - edge / 2, low), (start + edge / 2, high), (stop - edge / 2, high), (stop + edge / 2, low)]
    if len(rises) > len(falls):
        corners += [(rises[-1] - edge / 2, low), (rises[-1] + edge / 2, high)]
    corners.append((time[-1], corners[-1][1]))
    at, level = np.array(corners).T
    return np.interp(time, at, level)


def clock(time, rises, **options):
    """A 50% duty clock from its rise times; the last rise has no fall."""
    rises = np.asarray(rises, dtype=float)
    falls = (rises[:-1] + rises[1:]) / 2
    return waveform(time, rises, falls, **options)


def step(time, at, low=0.0, high=VDD, edge=200e-12):
    return np.interp(time, [time[0], at - edge / 2, at + edge / 2, time[-1]], [low, low, high, high])


def write(path, vectors, binary=True, plot="Transient Analysis", points=None):
    """Write vectors (a dict of name: array, time first) in ngspice's raw format."""
    names = list(vectors)
    data = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    header = [
        "Title: synthetic case",
        "Date: none",
        f"Plotname: {plot}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(data) if points is None else points}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    path = Path(path)
    if binary:
        path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.astype("<f8").tobytes())
    else:
        lines = header + ["Values:"]
        for index, row in enumerate(data):
            lines.append(f" {index}\t{row[0]:.15e}")
            lines += [f"\t{value:.15e}" for value in row[1:]]
            lines.append("")
        path.write_text("\n".join(lines) + "\n")
    return path


def pll_edges(lock_edge=100, settled=600e-12, residue=120e-12, tau=15, tones=(), before=400e-12,
              end=3e-6, frequency_error=0.0, anchor=REF_FIRST):
    """REF and CLKOUT rise times with CLKOUT locking at a known edge index.

    CLKOUT edge n sits at anchor + (n0 + n) STEP + e[n]. Up to lock_edge, e is settled + before on
    alternate edges; from lock_edge on it is settled + residue exp(-(n - lock_edge) / tau) plus tones,
    each (frequency, peak-to-peak, phase).
    """
    ref = np.arange(REF_FIRST, end - 1e-9, REF_PERIOD)
    first = int(np.ceil((EN_RISE + 100e-9 - anchor) / STEP))
    index = np.arange(first, int((end - 2e-9 - anchor) / STEP))
    grid = anchor + index * STEP * (1 + frequency_error)
    n = np.arange(len(index))
    error = np.where(n < lock_edge, settled + before * (n % 2), settled + residue * np.exp(-(n - lock_edge) / tau))
    for frequency, size, phase in tones:
        error = error + size / 2 * np.cos(2 * np.pi * frequency * grid + phase)
    return ref, grid + error, error


def pll_raw(path, ref, out, end=3e-6, sample=20e-12, binary=True, release=150e-9, pre_fall=200e-9):
    """The pll bench's vectors: DIV on every second CLKOUT edge, REF2X at both REF edges, OPEN high
    until the release, PRE high from EN until pre_fall, and a flat VREF."""
    time = np.arange(0, end + sample / 2, sample)
    ref = np.asarray(ref, dtype=float)
    ref2x = np.sort(np.concatenate([ref, ref + REF_PERIOD / 2]))
    return write(path, {
        "time": time,
        "v(en)": step(time, EN_RISE),
        "v(ref)": clock(time, ref),
        "V(CLKOUT)": clock(time, out, edge=100e-12),
        "div": clock(time, np.asarray(out)[::2]),
        "ref2x": clock(time, ref2x[ref2x < end - 1e-9]),
        "open": VDD - step(time, release),
        "pre": waveform(time, [EN_RISE], [pre_fall]),
        "vref": np.full_like(time, 0.58),
    }, binary=binary)


def testmode_raw(path, count=67, div_period=15.5e-9, enable=100e-9, done_at=2.35e-6, end=2.6e-6,
                 early_period=None, pulses=None, sample=50e-12, binary=True, passed=True):
    """tm_en, DIV, done, pass and count0..count7 as a test-mode run would give them; pass rises
    with done when passed.

    pulses, if given, is a list of (rise, fall, count) for done; the bits change one reference
    cycle before each rise.
    """
    time = np.arange(0, end + sample / 2, sample)
    window = enable + 32 * REF_PERIOD
    if early_period:
        early = np.arange(7e-9, window - 40e-9, early_period)
        late = np.arange(early[-1] + div_period, end - 1e-9, div_period)
        div_rises = np.concatenate([early, late])
    else:
        div_rises = np.arange(7e-9, end - 1e-9, div_period)
    pulses = pulses or [(done_at, end + 1e-9, count)]
    vectors = {"time": time, "tm_en": step(time, enable), "div": clock(time, div_rises)}
    done = waveform(time, [rise for rise, _, _ in pulses], [fall for _, fall, _ in pulses])
    for place in range(8):
        level = np.zeros_like(time)
        for rise, _, value in pulses:
            level = np.where(time >= rise - REF_PERIOD, VDD * ((value >> place) & 1), level)
        vectors[f"count{place}"] = level
    vectors["done"] = done
    vectors["pass"] = done if passed else np.zeros_like(time)
    return write(path, vectors, binary=binary)


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ref, out, _ = pll_edges(tones=[(25e6, 40e-12, 0.3)])
    pll_raw(folder / "pll.raw", ref, out)
    testmode_raw(folder / "testmode.raw")
    whole = (folder / "testmode.raw").read_bytes()
    (folder / "testmode_truncated.raw").write_bytes(whole[: len(whole) - 1000])
    (folder / "testmode_garbled.raw").write_bytes(whole[:200] + b"\x00garbage\xff" * 8 + whole[300:])


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent / "generated")
