"""Synthetic power-mode runs (a wake into low power, lp_req down and up) in wrdata layout."""
import numpy as np

from wakegen import A_SRC, EDGE, F0, VDD, times, write  # noqa: F401 (write for the tests)

TCK, TL = 31.25e-9, 2e-9                        # the bench's clock period and launch delay
T_EN, T_DOWN, T_UP, T_END = TCK + TL, 6 * TCK + TL, 12 * TCK + TL, 18 * TCK
LP_DB, STEP_DB = 12.0, 2.5                      # transducer gain at low power, and the step
A_LP = 0.5 * A_SRC * 10 ** (LP_DB / 20)         # settled output peaks across 50 ohm
A_HP = A_LP * 10 ** (STEP_DB / 20)
A_SLEEP = A_LP * 1e-3
WAKE = 60e-9                                    # en to the low-power level
CHANGE = 94e-9                                  # request's clock edge to the new level
NAMES = ("time", "v(clk)", "v(en)", "v(lp_req)", "v(src)", "v(rfout)", "v(rfout_lp)", "v(rfout_hp)")


def ramp(t, at):
    return np.clip((t - at) / EDGE + 0.5, 0.0, 1.0)


def waveforms(wake=WAKE, change=CHANGE, lp_end=1.0, t_down=T_DOWN, en_twice=False, seed=1):
    """{name: array} of a run: asleep until T_EN, at A_LP WAKE after it, at A_HP CHANGE
    after lp_req's launching clock edge (TL before its fall), at A_LP (times LP_END)
    CHANGE after the rise's clock edge."""
    t = times(T_END, seed)
    w = 2.0 * np.pi * F0 * t
    clk = VDD * (np.mod(t, TCK) < TCK / 2)
    en = VDD * ramp(t, T_EN)
    if en_twice:
        en = en - VDD * ramp(t, T_EN + 20e-9) + VDD * ramp(t, T_EN + 40e-9)
    lp_req = VDD * (1.0 - ramp(t, t_down) + ramp(t, T_UP))
    amp = np.full_like(t, A_SLEEP)
    amp[t >= T_EN + wake] = A_LP
    amp[t >= t_down - TL + change] = A_HP
    amp[t >= T_UP - TL + change] = A_LP * lp_end
    return {"time": t, "v(clk)": clk, "v(en)": en, "v(lp_req)": lp_req, "v(src)": A_SRC * np.sin(w),
            "v(rfout)": amp * np.sin(w + 0.7), "v(rfout_lp)": A_LP * np.sin(w + 0.3),
            "v(rfout_hp)": A_HP * np.sin(w - 1.1)}
