"""Synthetic gain-step runs (lg up, then down, while awake) in ngspice's wrdata layout."""
import numpy as np

from wakegen import A_SRC, EDGE, F0, VDD, times, write  # noqa: F401 (write for the tests)

T_UP, T_DOWN, T_END = 40e-9, 100e-9, 160e-9     # the bench's lg edges and run length
HG_DB, STEP_DB = 17.0, 17.0                     # transducer gain at high gain, and the step
A_HG = 0.5 * A_SRC * 10 ** (HG_DB / 20)         # settled output peaks across 50 ohm
A_LG = A_HG * 10 ** (-STEP_DB / 20)
DELAY = 0.5e-9                                  # the output follows lg this much later
NAMES = ("time", "v(lg)", "v(src)", "v(rfout)", "v(rfout_hg)", "v(rfout_lg)")


def instant(a_from, a_to, x):
    """The new level at once."""
    return np.full_like(x, a_to)


def exp_settle(tau):
    """From the old level to the new one with time constant TAU."""
    return lambda a_from, a_to, x: a_to + (a_from - a_to) * np.exp(-x / tau)


def pulse(t, edges):
    """lg: VDD between the first and second of EDGES, EDGE ramps centred on them."""
    up = np.clip((t - edges[0]) / EDGE + 0.5, 0.0, 1.0)
    down = np.clip((t - edges[1]) / EDGE + 0.5, 0.0, 1.0) if len(edges) > 1 else 0.0
    lg = up - down
    for extra in edges[2:]:
        lg = lg + np.clip((t - extra) / EDGE + 0.5, 0.0, 1.0)
    return VDD * lg


def waveforms(down=instant, up=instant, edges=(T_UP, T_DOWN), t_end=T_END, lg_end=None,
              hg_ref=None, spur=None, seed=1):
    """{name: array} of a run with lg high between EDGES[0] and EDGES[1].

    The output is A_HG before the rise, goes to A_LG (or LG_END times it, a level that
    never settles) by DOWN(a_from, a_to, x) from DELAY after the rise and back to A_HG by
    UP from DELAY after the fall, x the time since then. The held copies sit at A_HG and A_LG, the
    high-gain one times HG_REF(t) if given. SPUR (f, dBc) adds a tone to the output."""
    t = times(t_end, seed)
    w = 2.0 * np.pi * F0 * t
    a_low = A_LG * (1.0 if lg_end is None else lg_end)
    amp = np.full_like(t, A_HG)
    t_down = edges[0] + DELAY
    t_up = (edges[1] if len(edges) > 1 else t_end) + DELAY
    mid = (t >= t_down) & (t < t_up)
    amp[mid] = down(A_HG, a_low, t[mid] - t_down)
    late = t >= t_up
    amp[late] = up(a_low, A_HG, t[late] - t_up)
    out = amp * np.sin(w + 0.7)
    if spur is not None:
        f_sp, dbc = spur
        out += A_HG * 10 ** (dbc / 20) * np.sin(2 * np.pi * f_sp * t)
    hg = A_HG * (np.ones_like(t) if hg_ref is None else hg_ref(t)) * np.sin(w - 1.1)
    return {"time": t, "v(lg)": pulse(t, edges), "v(src)": A_SRC * np.sin(w),
            "v(rfout)": out, "v(rfout_hg)": hg, "v(rfout_lg)": A_LG * np.sin(w + 0.3)}
