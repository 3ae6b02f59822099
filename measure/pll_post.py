"""pll bench figures from $SIGNOFF_DIR/pll.raw."""

from . import MeasureError, edges, pll, post, raw


def measure(folder):
    data = raw.read(folder / "pll.raw")
    time = data.time
    ref = data.vector("ref")
    clkout = data.vector("clkout")
    en = data.vector("en")

    en_edges = edges.rising(time, en, name="en")
    if len(en_edges) == 0:
        raise MeasureError("en never rises")
    ref_edges = edges.rising(time, ref, hysteresis=edges.swing_hysteresis(ref), name="ref")
    out_edges = edges.rising(time, clkout, hysteresis=edges.swing_hysteresis(clkout), name="clkout")
    values = pll.figures(ref_edges, out_edges, en_edges[0], float(time[-1]))

    # The release: OPEN's fall after EN, where the precharge holds the PFD, else EN's rise
    vdd = float(en.max())
    open_falls = edges.falling(time, data.vector("open"), vdd / 2, vdd / 10, name="open")
    open_falls = open_falls[open_falls > en_edges[0]]
    release = float(open_falls[0]) if len(open_falls) else float(en_edges[0])
    ref2x_edges = edges.rising(time, data.vector("ref2x"), vdd / 2, vdd / 10, name="ref2x")
    div_edges = edges.rising(time, data.vector("div"), vdd / 2, vdd / 10, name="div")
    values.update(pll.release_figures(release, ref2x_edges, div_edges, out_edges))

    # The precharge's turn-off, where FASTLOCK high gives one.
    pre = data.vector("pre")
    pre_falls = edges.falling(time, pre, vdd / 2, vdd / 10, name="pre") if pre.max() > vdd / 2 else []
    pre_falls = [t for t in pre_falls if t > en_edges[0]]
    values["kick_mv"] = pll.bias_kick(time, data.vector("vref"), pre_falls[0]) if pre_falls else pll.UNKNOWN
    return values


if __name__ == "__main__":
    post.main(measure)
