"""Measurement extractors of the tabwakelna LNA.

Each module reads one ngspice output file and prints figures as `name = number`:

    python3 -m tabwakelna.sparams [sp.s2p]     s21_db s11_max_db s22_db k_min mu_min
    python3 -m tabwakelna.noise   [noise.dat]  nf_db
    python3 -m tabwakelna.wake    [wake.dat]   wake1_ns wake2_ns wake_ns gain_db final_diff_db sleep_db

With no file argument the default name is read inside $SIGNOFF_DIR. Anything that
can't be measured ends with `error: ...` on stderr and a non-zero exit, and no figure.
"""
