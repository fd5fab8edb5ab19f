"""Synthetic sleep-wake-sleep-wake waveforms in ngspice's wrdata layout."""
import numpy as np

F0 = 2.44e9
VDD = 1.2
EDGE = 50e-12                                   # en rise and fall time
OFF_DELAY = 0.5e-9                              # the output dies this long after en falls
A_SRC = 2.0 * np.sqrt(2.0 * 1e-7 * 50.0)        # -40 dBm into 50 ohm, open-circuit peak
GAIN_DB = 17.0
A_FIN = 0.5 * A_SRC * 10 ** (GAIN_DB / 20)      # settled output peak across 50 ohm
NAMES = ("time", "v(en)", "v(src)", "v(rfout)", "v(rfout_ref)")


def settled(x, i):
    return np.ones_like(x)


def step(delay):
    """Output off until DELAY after the rising edge, then at the final level."""
    return lambda x, i: (x >= delay).astype(float)


def exp_rise(*taus):
    """1 - exp(-x/tau), tau per wake: the envelope enters final -1 dB at tau ln(1/(1-10^(-1/20)))."""
    return lambda x, i: 1.0 - np.exp(-x / taus[i])


def overshoot(a, tau):
    """1 + a exp(-x/tau): lands at 1+a, comes back from above; in band at tau ln(a/(10^(1/20)-1))."""
    return lambda x, i: 1.0 + a * np.exp(-x / tau)


def slow_tail(pre=62e-9, low_db=1.6, tau=400e-9, pre_rel=0.1):
    """Output at PRE_REL while precharging, then LOW_DB low decaying with TAU (the bias RC tail)."""
    return lambda x, i: np.where(x < pre, pre_rel, 10 ** (-low_db * np.exp(-(x - pre) / tau) / 20))


def times(t_end, seed=1, per_cycle=40):
    """Uneven time points from 0 to T_END, steps of 0.5..1.5 of a 1/PER_CYCLE cycle."""
    rng = np.random.default_rng(seed)
    h = 1.0 / (F0 * per_cycle)
    steps = h * (0.5 + rng.random(int(1.2 * t_end / h) + 10))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < t_end], t_end)


def enable(t, wakes):
    """en: 0 to VDD over each (t_on, t_off), EDGE ramps centred on those times (VDD/2
    there); t_off None stays on to the end."""
    en = np.zeros_like(t)
    for on, off in wakes:
        up = np.clip((t - on) / EDGE + 0.5, 0.0, 1.0)
        down = np.zeros_like(t) if off is None else np.clip((t - off) / EDGE + 0.5, 0.0, 1.0)
        en += up - down
    return VDD * en


def waveforms(wakes, t_end, rel=settled, sleep_rel=0.0, ref_rel=None, spur=None, baseline=None,
              seed=1):
    """{name: array} for WAKES [(t_on, t_off)], run to T_END.

    The tone source is -40 dBm into 50 ohm (6.325 mV open-circuit amplitude). The
    output under test is the final amplitude (17 dB of transducer gain) times a
    relative envelope REL(x, i) of the time x since wake i's rising edge (en at
    VDD/2), and times SLEEP_REL while asleep, and it dies OFF_DELAY after en falls.
    The time points are uneven (like ngspice's), about 40 a carrier cycle, from a
    fixed seed.
    REF_REL(t): reference envelope (default 1); SPUR (f, dBc): an extra tone on the
    output while awake; BASELINE (volts, tau): a DC step on the output at each rising
    edge, decaying with tau (a bias step through the output capacitor)."""
    t = times(t_end, seed)
    w = 2.0 * np.pi * F0 * t
    awake_rel = np.full_like(t, sleep_rel)
    awake = np.zeros(t.size, bool)
    for i, (on, off) in enumerate(wakes):
        inside = (t >= on) & (t < (t_end + 1 if off is None else off + OFF_DELAY))
        awake_rel[inside] = rel(t[inside] - on, i)
        awake |= inside
    out = A_FIN * awake_rel * np.sin(w + 0.7)                 # phases differ on purpose
    if spur is not None:
        f_sp, dbc = spur
        out += awake * A_FIN * 10 ** (dbc / 20) * np.sin(2 * np.pi * f_sp * t)
    if baseline is not None:
        volts, tau = baseline
        for on, _ in wakes:
            out += np.where(t >= on, volts * np.exp(-np.maximum(t - on, 0.0) / tau), 0.0)
    ref = A_FIN * (np.ones_like(t) if ref_rel is None else ref_rel(t)) * np.sin(w - 1.1)
    return {"time": t, "v(en)": enable(t, wakes), "v(src)": A_SRC * np.sin(w),
            "v(rfout)": out, "v(rfout_ref)": ref}


def write(path, cols, names=NAMES):
    """Write COLS as ngspice 45 does: ' %-15s' names, then '% .8e ' numbers a line."""
    data = np.column_stack([cols[n] for n in names])
    with open(path, "w") as fh:
        fh.write("".join(f" {n:<15s}" for n in names) + "\n")
        np.savetxt(fh, data, fmt="% .8e", delimiter=" ", newline=" \n")
    return path
