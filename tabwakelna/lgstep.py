"""Settling of the gain step from a transient with `lg` toggled up and down while awake."""
from .common import ExtractError, Parser, data_path, run
from .wake import F0, LATE, PPC, Tones, db20, edges, read_run, rising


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
    t, lg, src, out, ref_hg, ref_lg = rising(t, lg, src, out, ref_hg, ref_lg)
    rise, fall = edges(t, lg)
    if rise.size != 1 or fall.size != 1 or not fall[0] > rise[0]:
        raise ExtractError(f"lg has {rise.size} rise(s) and {fall.size} fall(s); "
                           f"the run needs one rise, then one fall")
    up, down = float(rise[0]), float(fall[0])

    tones = Tones(t, src, (out, ref_hg, ref_lg), late, f0, ppc)
    xo, xh, xl = tones.outs
    finals = {"high gain": tones.final(xh, "high gain copy"),
              "low gain": tones.final(xl, "low gain copy")}
    tc, env = tones.envelope(xo)

    parts = (("before the rise", "high gain", tones.grid[0], up),
             ("after the rise", "low gain", up, down),
             ("after the fall", "high gain", down, tones.grid[-1]))
    diffs, settles = [], []
    for what, mode, start, stop in parts:
        diffs.append(abs(tones.late_level(xo, start, stop, finals[mode], what)[0]))
        if start > tones.grid[0]:
            err = db20(env / finals[mode])
            settles.append(tones.settle_time(tc, err, start, stop, what))

    return {
        "settle_down_ns": settles[0] * 1e9,
        "settle_up_ns": settles[1] * 1e9,
        "settle_ns": max(settles) * 1e9,
        "step_db": float(db20(finals["high gain"] / finals["low gain"])),
        "final_diff_db": float(max(diffs)),
    }


def main(argv=None):
    def body(argv):
        ap = Parser(prog="python3 -m tabwakelna.lgstep", description=__doc__.splitlines()[0])
        ap.add_argument("file", nargs="?", help="wrdata file (default $SIGNOFF_DIR/lgstep.dat)")
        ap.add_argument("--late-ns", type=float, default=LATE * 1e9,
                        help="late window, ns (default 20)")
        args = ap.parse_args(argv)
        names = ("v(lg)", "v(src)", "v(rfout)", "v(rfout_hg)", "v(rfout_lg)")
        return analyse(*read_run(data_path(args.file, "lgstep.dat"), names),
                       late=args.late_ns * 1e-9)
    return run(body, argv)


if __name__ == "__main__":
    raise SystemExit(main())
