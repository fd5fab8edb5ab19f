"""Settling of a power-mode change from a transient with `lp_req` toggled after `rdy`."""
from .common import Parser, data_path, run
from .lgstep import toggled
from .wake import F0, LATE, PPC, read_run


def analyse(t, clk, lp_req, src, out, ref_hp, ref_lp, late=LATE, f0=F0, ppc=PPC):
    """All figures (times in ns, levels in dB) from the six waveforms on time T.

    The bench writes, after `tran`, with `set wr_singlescale` and `set wr_vecnames`,
    `wrdata lpchange.dat v(clk) v(lp_req) v(src) v(rfout) v(rfout_hp) v(rfout_lp)`: the
    sequencer's clock, its power-mode request, the open-circuit voltage of the 50 ohm
    -40 dBm 2.44 GHz tone source, the output of the copy that the sequencer wakes and
    switches, and the outputs of two copies held awake from their operating points at
    high and at low power.

    The rules are those of tabwakelna.lgstep, with each settling time counted from the
    rising clock edge that launched the request (the last one at or before its edge):
    `settle_ns` is the worse of the change to low power (`settle_down_ns`) and back
    (`settle_up_ns`), and `step_db` the held copies' levels apart.
    """
    return toggled(t, lp_req, src, out, (ref_hp, ref_lp), ("high power", "low power"),
                   late, f0, ppc, clk=clk)


def main(argv=None):
    def body(argv):
        ap = Parser(prog="python3 -m tabwakelna.lpchange", description=__doc__.splitlines()[0])
        ap.add_argument("file", nargs="?", help="wrdata file (default $SIGNOFF_DIR/lpchange.dat)")
        ap.add_argument("--late-ns", type=float, default=LATE * 1e9,
                        help="late window, ns (default 20)")
        args = ap.parse_args(argv)
        names = ("v(clk)", "v(lp_req)", "v(src)", "v(rfout)", "v(rfout_hp)", "v(rfout_lp)")
        return analyse(*read_run(data_path(args.file, "lpchange.dat"), names),
                       late=args.late_ns * 1e-9)
    return run(body, argv)


if __name__ == "__main__":
    raise SystemExit(main())
