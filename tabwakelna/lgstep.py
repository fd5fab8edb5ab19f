"""Settling of the gain step from a transient with `lg` toggled up and down while awake."""
import numpy as np

from .common import ExtractError, Parser, data_path, run
from .wake import F0, LATE, PPC, Tones, db20, edges, one_wake, read_run, rising


def toggled(t, pin, src, out, refs, modes, late=LATE, f0=F0, ppc=PPC, clk=None, en=None):
    """Figures of a copy whose mode PIN changes twice while awake (first one way, then
    back), against two copies held in MODES[0] (the mode at the pin's starting level)
    and MODES[1].

    REFS are the held copies' outputs, in the order of MODES. Each settling time counts
    from the pin's edge or, with CLK, from the last rising edge of CLK at or before it
    (the clock edge that launched the pin). With EN, the copy under test starts asleep
    and wakes at EN's one rising edge, before the pin's first edge: `wake_ns` is that
    wake, in MODES[0], under the wake extractor's rules."""
    optional = {name: wave for name, wave in (("clk", clk), ("en", en)) if wave is not None}
    t, pin, src, out, first, second, *rest = rising(t, pin, src, out, *refs, *optional.values())
    optional = dict(zip(optional, rest))
    clk, en = optional.get("clk"), optional.get("en")
    rise, fall = edges(t, pin)
    starts_high = pin[0] > 0.5 * np.max(pin)
    away, back = (fall, rise) if starts_high else (rise, fall)
    if away.size != 1 or back.size != 1 or not back[0] > away[0]:
        raise ExtractError(f"the mode pin has {rise.size} rise(s) and {fall.size} fall(s); the "
                           f"run needs one edge away from its starting level, then one back")
    change = [float(away[0]), float(back[0])]
    if clk is not None:
        ticks = edges(t, clk)[0]
        for k, edge in enumerate(change):
            before = ticks[ticks <= edge]
            if before.size == 0:
                raise ExtractError("no rising clock edge before the mode pin's edge")
            change[k] = float(before[-1])

    tones = Tones(t, src, (out, first, second), late, f0, ppc)
    xo, x0, x1 = tones.outs
    finals = {modes[0]: tones.final(x0, f"{modes[0]} copy"),
              modes[1]: tones.final(x1, f"{modes[1]} copy")}
    tc, env = tones.envelope(xo)
    figures = {}

    begin = tones.grid[0]
    if en is not None:
        wakes = edges(t, en)[0]
        if wakes.size != 1 or not wakes[0] < change[0]:
            raise ExtractError(f"en rises {wakes.size} time(s); the run needs one wake before "
                               f"the mode pin's first edge")
        settle, _, sleep, _ = one_wake(tones, xo, tc, env, float(wakes[0]), change[0],
                                       finals[modes[0]], "wake")
        figures.update(wake_ns=settle * 1e9, sleep_db=float(sleep))
        begin = float(wakes[0])

    parts = (("before the first edge", modes[0], begin, change[0]),
             ("after the first edge", modes[1], change[0], change[1]),
             ("after the second edge", modes[0], change[1], tones.grid[-1]))
    diffs, settles = [], []
    for what, mode, start, stop in parts:
        diffs.append(abs(tones.late_level(xo, start, stop, finals[mode], what)[0]))
        if start > begin:
            err = db20(env / finals[mode])
            settles.append(tones.settle_time(tc, err, start, stop, what))

    figures.update({
        "settle_first_ns": settles[0] * 1e9,
        "settle_second_ns": settles[1] * 1e9,
        "settle_ns": max(settles) * 1e9,
        "step_db": float(db20(finals[modes[0]] / finals[modes[1]])),
        "final_diff_db": float(max(diffs)),
    })
    return figures


def analyse(t, lg, src, out, ref_hg, ref_lg, late=LATE, f0=F0, ppc=PPC):
    """All figures (times in ns, levels in dB) from the five waveforms on time T.

    The bench writes, after `tran`, with `set wr_singlescale` and `set wr_vecnames`,
    `wrdata lgstep.dat v(lg) v(src) v(rfout) v(rfout_hg) v(rfout_lg)`: the gain pin of
    the copy under test, the open-circuit voltage of the 50 ohm -40 dBm 2.44 GHz tone
    source, that copy's output across its 50 ohm load, and the outputs of two copies
    held awake from their operating points at high and at low gain.

    Rules (those of the wake extractor, tabwakelna.wake):
    - every signal is resampled onto a uniform grid (32 points a carrier cycle) and
      demodulated (I/Q at 2.44 GHz, mean over a sliding window of 2 whole cycles);
    - `lg` edges are its crossings of half its maximum: one rise, then one fall;
    - final level of each mode: the tone fitted over its held copy's last 20 ns (whole
      cycles); the two halves must agree within 0.1 dB ("copy not settled"), and
      the copy's off-tone power must be -20 dBc or less;
    - the copy under test runs high gain, low gain from the rise, high gain from the
      fall; each part's own last 20 ns must lie within 1 dB of its mode's level
      (`final_diff_db` is the largest difference) with off-tone power -20 dBc or less;
    - settling: from each edge to the last entry of the envelope into the new mode's
      level +-1 dB; an envelope outside the band in the late window never settled.
    """
    figures = toggled(t, lg, src, out, (ref_hg, ref_lg), ("high gain", "low gain"), late, f0, ppc)
    return {
        "settle_down_ns": figures["settle_first_ns"],
        "settle_up_ns": figures["settle_second_ns"],
        "settle_ns": figures["settle_ns"],
        "step_db": figures["step_db"],
        "final_diff_db": figures["final_diff_db"],
    }


def run_cli(argv, module, doc, data, names, analyse):
    """Run ANALYSE on the columns NAMES of the wrdata file DATA (in $SIGNOFF_DIR unless
    given), as the command `python3 -m tabwakelna.MODULE`."""
    def body(argv):
        ap = Parser(prog=f"python3 -m tabwakelna.{module}", description=doc.splitlines()[0])
        ap.add_argument("file", nargs="?", help=f"wrdata file (default $SIGNOFF_DIR/{data})")
        ap.add_argument("--late-ns", type=float, default=LATE * 1e9,
                        help="late window, ns (default 20)")
        args = ap.parse_args(argv)
        return analyse(*read_run(data_path(args.file, data), names), late=args.late_ns * 1e-9)
    return run(body, argv)


def main(argv=None):
    names = ("v(lg)", "v(src)", "v(rfout)", "v(rfout_hg)", "v(rfout_lg)")
    return run_cli(argv, "lgstep", __doc__, "lgstep.dat", names, analyse)


if __name__ == "__main__":
    raise SystemExit(main())
