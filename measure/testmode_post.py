"""testmode bench figures from $SIGNOFF_DIR/testmode.raw."""

import os

from . import MeasureError, edges, post, raw, testmode


def measure(folder):
    data = raw.read(folder / "testmode.raw")
    time = data.time
    done = data.vector("done")
    bits = [data.vector(f"count{place}") for place in range(testmode.BITS)]
    div = data.vector("div")
    tm_en = data.vector("tm_en")

    rail = os.environ.get("SIGNOFF_VDD")
    try:
        threshold = float(rail) / 2 if rail else (done.min() + done.max()) / 2
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is not a number: {rail!r}") from None

    enable = edges.rising(time, tm_en, name="tm_en")
    if len(enable) == 0:
        raise MeasureError("tm_en never rises")
    count, when = testmode.read_count(time, done, bits, threshold, after=enable[0])
    div_edges = edges.rising(time, div, hysteresis=edges.swing_hysteresis(div), name="div")
    expected = testmode.expected_count(div_edges, enable[0])
    values = testmode.figures(count, expected)
    # read_count fails unless DONE rose, so DONE here is its level when COUNT was read
    values["done"] = testmode.level(time, done, threshold, when)
    values["pass"] = testmode.level(time, data.vector("pass"), threshold, when)
    return values


if __name__ == "__main__":
    post.main(measure)
