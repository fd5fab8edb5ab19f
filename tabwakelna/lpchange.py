"""A wake into low power, then power-mode changes, from a transient with `lp_req` toggled."""
from .lgstep import run_cli, toggled
from .wake import F0, LATE, PPC


def analyse(t, clk, en, lp_req, src, out, ref_lp, ref_hp, late=LATE, f0=F0, ppc=PPC):
    """All figures (times in ns, levels in dB) from the seven waveforms on time T.

    The bench writes, after `tran`, with `set wr_singlescale` and `set wr_vecnames`,
    `wrdata lpchange.dat v(clk) v(en) v(lp_req) v(src) v(rfout) v(rfout_lp) v(rfout_hp)`:
    the sequencer's clock, enable and power-mode request, the open-circuit voltage of the
    50 ohm -40 dBm 2.44 GHz tone source, the output of the copy that the sequencer wakes
    and switches, and the outputs of two copies held awake from their operating points at
    low and at high power.

    The copy under test sleeps, wakes into low power (lp_req high from the start), goes
    to high power when lp_req falls and back to low power when it rises. The rules are
    those of tabwakelna.wake and tabwakelna.lgstep: `wake_ns` from en's rise to the last
    entry into the low-power level +-1 dB; `settle_hp_ns` and `settle_lp_ns` from the
    rising clock edge that launched each request (the last one at or before its edge)
    to the last entry into the new mode's level +-1 dB; `settle_ns` the worse of the two.
    """
    figures = toggled(t, lp_req, src, out, (ref_lp, ref_hp), ("low power", "high power"),
                      late, f0, ppc, clk=clk, en=en)
    return {
        "wake_ns": figures["wake_ns"],
        "sleep_db": figures["sleep_db"],
        "settle_hp_ns": figures["settle_first_ns"],
        "settle_lp_ns": figures["settle_second_ns"],
        "settle_ns": figures["settle_ns"],
        "step_db": figures["step_db"],
        "final_diff_db": figures["final_diff_db"],
    }


def main(argv=None):
    names = ("v(clk)", "v(en)", "v(lp_req)", "v(src)", "v(rfout)", "v(rfout_lp)", "v(rfout_hp)")
    return run_cli(argv, "lpchange", __doc__, "lpchange.dat", names, analyse)


if __name__ == "__main__":
    raise SystemExit(main())
