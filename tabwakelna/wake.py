"""Wake-up time from a sleep-wake-sleep-wake transient."""
import numpy as np

from .common import ExtractError, Parser, data_path, run
from .wrdata import read_wrdata

F0 = 2.44e9
PPC = 32                 # grid points per carrier cycle
DEMOD_CYCLES = 2         # sliding I/Q window, whole cycles
LATE = 20e-9             # late window (final level, final_diff, spur)
SLEEP_WINDOW = 10e-9     # sleep level: mean envelope over this before each rising edge
BAND_DB = 1.0            # settled: within final +-1 dB
SLEEP_MIN_DB = 10.0      # sleep must be this far below final
SPUR_MAX_DBC = -20.0     # off-tone power in the late windows
DRIFT_MAX_DB = 0.1       # reference: first half vs second half of its late window
EXTRA_CYCLES = 4         # a wake must outlast the late window by this much
DEAD_DB = -120.0         # a final tone this far below the source is no tone


def db20(x):
    return 20.0 * np.log10(np.maximum(np.abs(x), 1e-15))


def edges(t, en):
    """(rising, falling) times where EN crosses half its maximum, linearly interpolated."""
    t, en = np.asarray(t, float), np.asarray(en, float)
    top = float(np.max(en))
    if not top > 0.0:
        raise ExtractError("en never rises above 0")
    th = 0.5 * top
    above = en >= th
    k = np.nonzero(above[1:] != above[:-1])[0]          # crossing between k and k+1
    tx = t[k] + (th - en[k]) / (en[k + 1] - en[k]) * (t[k + 1] - t[k])
    return tx[above[k + 1]], tx[~above[k + 1]]


def resample(t, x, dt):
    """X on the uniform grid t[0] + n*DT (linear between ngspice's time points)."""
    grid = t[0] + dt * np.arange(int(np.floor((t[-1] - t[0]) / dt)) + 1)
    return grid, np.interp(grid, t, x)


def carrier(grid, f0):
    w = 2.0 * np.pi * f0 * grid
    return np.cos(w), np.sin(w)


def envelope(x, cos, sin, n):
    """Tone amplitude from I/Q means over every run of N grid points (N = whole cycles)."""
    def slide(v):
        c = np.concatenate(([0.0], np.cumsum(v)))
        return (c[n:] - c[:-n]) / n
    return 2.0 * np.hypot(slide(x * cos), slide(x * sin))


def tone_fit(x, cos, sin):
    """(amplitude, off-tone power in dBc) of X over whole cycles: fit DC + cos + sin."""
    a, b = 2.0 * np.mean(x * cos), 2.0 * np.mean(x * sin)
    amp = float(np.hypot(a, b))
    rest = x - np.mean(x) - a * cos - b * sin
    if amp == 0.0:
        return 0.0, np.inf
    return amp, float(10.0 * np.log10(max(np.mean(rest ** 2), 1e-300) / (amp ** 2 / 2.0)))


def rising(t, *waves):
    """T and WAVES as float arrays without the time points that ngspice repeats; fails
    unless T rises."""
    t = np.asarray(t, float)
    if t.size < 2 or np.any(np.diff(t) < 0) or not t[-1] > t[0]:
        raise ExtractError("time does not rise")
    keep = np.concatenate((np.diff(t) > 0, [True]))
    return (t[keep], *(np.asarray(v, float)[keep] for v in waves))


class Tones:
    """The source SRC and the outputs OUTS resampled onto a uniform grid of PPC points a
    carrier cycle, with tone fits over whole cycles, a late window of LATE and the I/Q
    envelope of a sliding window of DEMOD_CYCLES cycles."""

    def __init__(self, t, src, outs, late, f0, ppc):
        self.late, self.f0 = late, f0
        self.dt = 1.0 / (f0 * ppc)
        self.grid, self.src = resample(t, src, self.dt)
        self.outs = [np.interp(self.grid, t, x) for x in outs]
        self.cos, self.sin = carrier(self.grid, f0)
        n_late = int(np.floor(late * f0 + 1e-6))         # whole cycles in the late window
        if n_late < 4:
            raise ExtractError(f"late window {late * 1e9:g} ns is under 4 cycles")
        self.n_fit, self.half = n_late * ppc, (n_late // 2) * ppc
        if self.grid.size < self.n_fit:
            raise ExtractError("run shorter than the late window")
        self.n_env = DEMOD_CYCLES * ppc
        self.rim = 0.5 * self.n_env * self.dt            # half a demodulation window
        self.a_src = self.fit(self.src, self.grid.size)[0]
        if self.a_src == 0.0:
            raise ExtractError("the source carries no 2.44 GHz tone")

    def fit(self, x, stop, n=None):
        """(amplitude, off-tone dBc) over the N (default the late window's) grid points
        before index STOP."""
        n = self.n_fit if n is None else n
        sl = slice(stop - n, stop)
        return tone_fit(x[sl], self.cos[sl], self.sin[sl])

    def stop_index(self, stop):
        return int(np.searchsorted(self.grid, stop, side="right"))

    def final(self, x, what):
        """The settled amplitude of a held copy's output X over the run's late window:
        a live tone, -20 dBc or less off-tone, its two halves within DRIFT_MAX_DB."""
        end = self.grid.size
        a_fin, spur = self.fit(x, end)
        if db20(a_fin / self.a_src) < DEAD_DB:
            raise ExtractError(f"no 2.44 GHz tone at the {what} output (dead circuit)")
        if spur > SPUR_MAX_DBC:
            raise ExtractError(f"{what} output: off-tone power {spur:.1f} dBc > {SPUR_MAX_DBC:g} dBc")
        drift = db20(self.fit(x, end, self.half)[0] / self.fit(x, end - self.half, self.half)[0])
        if abs(drift) >= DRIFT_MAX_DB:
            raise ExtractError(f"{what} not settled: its late window drifts {drift:+.3f} dB "
                               f"(limit {DRIFT_MAX_DB:g} dB)")
        return a_fin

    def late_level(self, x, start, stop, a_fin, what):
        """(dB from A_FIN, amplitude) of X's tone over the late window before STOP: the part
        from START must outlast the window by EXTRA_CYCLES, lie within +-BAND_DB and be
        -20 dBc or less off-tone."""
        if stop - start < self.late + EXTRA_CYCLES / self.f0:
            raise ExtractError(f"{what}: {(stop - start) * 1e9:.1f} ns, shorter than the late "
                               f"window {self.late * 1e9:g} ns plus {EXTRA_CYCLES} cycles")
        a_out, spur = self.fit(x, self.stop_index(stop))
        diff = db20(a_out / a_fin)
        if abs(diff) > BAND_DB:
            raise ExtractError(f"{what}: late-window tone {diff:+.1f} dB from final, "
                               f"outside +-{BAND_DB:g} dB (never settles)")
        if spur > SPUR_MAX_DBC:
            raise ExtractError(f"{what}: off-tone power {spur:.1f} dBc > {SPUR_MAX_DBC:g} dBc")
        return float(diff), a_out

    def envelope(self, x):
        """(window centres, envelope) of X."""
        env = envelope(x, self.cos, self.sin, self.n_env)
        return self.grid[: env.size] + 0.5 * (self.n_env - 1) * self.dt, env

    def settle_time(self, tc, err, start, stop, what):
        """Time from START to the last entry of ERR (dB from final, on the window centres
        TC of envelope()) into +-BAND_DB, over the windows from START whose centres lie
        half a window before STOP; fails if ERR is outside the band in the late window
        before STOP (never settles)."""
        inside = np.nonzero((tc >= start) & (tc <= stop - self.rim))[0]
        e = err[inside]
        outside = np.abs(e) > BAND_DB
        if np.any(outside & (tc[inside] >= stop - self.late)):
            raise ExtractError(f"{what}: output outside final +-{BAND_DB:g} dB in its late "
                               f"window (never settles)")
        if not np.any(outside):
            return tc[inside[0]] - start
        j = int(np.nonzero(outside)[0][-1])              # last point outside the band
        target = np.sign(e[j]) * BAND_DB
        return tc[inside[j]] + (target - e[j]) / (e[j + 1] - e[j]) * self.dt - start


def one_wake(tones, x, tc, env, rise, stop, a_fin, what):
    """(wake time, late-window dB from A_FIN, sleep level dB, gain dB) of one wake of the
    output X (on the grid) from the edge RISE to STOP, with ENV its envelope() on the
    window centres TC."""
    diff, a_out = tones.late_level(x, rise, stop, a_fin, what)
    gain = db20(2.0 * a_out / tones.fit(tones.src, tones.stop_index(stop))[0])

    if rise - SLEEP_WINDOW < tc[0]:
        raise ExtractError(f"{what}: less than {SLEEP_WINDOW * 1e9:g} ns of run before en rises")
    before = (tc >= rise - SLEEP_WINDOW) & (tc <= rise - tones.rim)
    sleep = db20(np.mean(env[before]) / a_fin)
    if sleep > -SLEEP_MIN_DB:
        raise ExtractError(f"{what}: sleep level {sleep:.1f} dB from final, "
                           f"not {SLEEP_MIN_DB:g} dB below")

    err = db20(env / a_fin)
    return tones.settle_time(tc, err, rise, stop, what), diff, sleep, float(gain)


def read_run(path, names):
    """The columns time and NAMES of a transient's wrdata file at PATH."""
    cols = read_wrdata(path, ("time",) + tuple(names))
    if any(np.iscomplexobj(cols[n]) for n in names):
        raise ExtractError("complex columns: not a transient")
    return [cols["time"], *(cols[n] for n in names)]


def analyse(t, en, src, out, ref, late=LATE, f0=F0, ppc=PPC, wakes_needed=2):
    """All figures (times in ns, levels in dB) from the four waveforms on time T.

    The bench writes, after `tran`, with `set wr_singlescale` and `set wr_vecnames`,
    `wrdata wake.dat v(en) v(src) v(rfout) v(rfout_ref)`: the enable, the open-circuit
    voltage of the 50 ohm -40 dBm 2.44 GHz tone source, the output under test across
    its 50 ohm load, and the output of a second copy held awake from its operating
    point. The reference's settled tone is the true final level:
    a level taken from the circuit's own late window hides a slow bias tail.

    Rules:
    - every signal is resampled onto a uniform grid (32 points a carrier cycle) and
      demodulated (I/Q at 2.44 GHz, mean over a sliding window of 2 whole cycles);
    - `en` edges are its crossings of half its maximum; WAKES_NEEDED wakes or more
      (two unless the bench says otherwise);
      a wake runs from a rising edge to the next falling edge (or the run's end);
    - final level: the tone fitted over the reference's last 20 ns (whole cycles);
      its two halves must agree within 0.1 dB ("reference not settled");
    - each wake's own last 20 ns is fitted too: `final_diff_db` is the largest
      difference from the final level (a figure, judged by the bench's limits);
    - sleep: the mean envelope over the 10 ns before each rising edge must be
      10 dB or more below the final level;
    - spur: in every late window the output less its fitted 2.44 GHz tone (and DC)
      must be -20 dBc or less;
    - wake time: from the rising edge to the last entry of the envelope into
      final +-1 dB; an envelope outside the band in the late window never settled.
    """
    t, en, src, out, ref = rising(t, en, src, out, ref)
    rise, fall = edges(t, en)
    if rise.size < wakes_needed:
        raise ExtractError(f"{rise.size} rising edge(s) of en: the run needs {wakes_needed} wakes")

    tones = Tones(t, src, (out, ref), late, f0, ppc)
    xo, xr = tones.outs
    a_fin = tones.final(xr, "reference")                # the reference's late window
    tc, env = tones.envelope(xo)

    wakes, diffs, sleeps, gain = [], [], [], None
    for i, r in enumerate(rise, start=1):
        later = fall[fall > r]
        stop = min(later[0] if later.size else t[-1], tones.grid[-1])
        settle, diff, sleep, gain = one_wake(tones, xo, tc, env, r, stop, a_fin, f"wake {i}")
        wakes.append(settle)
        diffs.append(abs(diff))
        sleeps.append(sleep)

    return {
        **{f"wake{i}_ns": w * 1e9 for i, w in enumerate(wakes, start=1)},
        "wake_ns": max(wakes) * 1e9,
        "gain_db": float(gain),
        "final_diff_db": float(max(diffs)),
        "sleep_db": float(max(sleeps)),
    }


def main(argv=None):
    def body(argv):
        ap = Parser(prog="python3 -m tabwakelna.wake", description=__doc__.splitlines()[0])
        ap.add_argument("file", nargs="?", help="wrdata file (default $SIGNOFF_DIR/wake.dat)")
        ap.add_argument("--en", default="v(en)", help="enable column")
        ap.add_argument("--src", default="v(src)", help="open-circuit source column")
        ap.add_argument("--out", default="v(rfout)", help="output column of the circuit under test")
        ap.add_argument("--ref", default="v(rfout_ref)", help="output column of the reference copy")
        ap.add_argument("--late-ns", type=float, default=LATE * 1e9, help="late window, ns (default 20)")
        ap.add_argument("--wakes", type=int, default=2, help="wakes the run must hold (default 2)")
        args = ap.parse_args(argv)
        names = (args.en, args.src, args.out, args.ref)
        return analyse(*read_run(data_path(args.file, "wake.dat"), names), late=args.late_ns * 1e-9,
                       wakes_needed=args.wakes)
    return run(body, argv)


if __name__ == "__main__":
    raise SystemExit(main())
