# tabwakelna — review table

The design review of the plan (R1–R13) and the cases of its second review
(C1 onward), each with the test or run that shows it and its state now. "Shown"
means the named run was made and printed what the line says; "open" and "not
built" say what is missing. Runs: `signoff run signoff/tabwakelna.toml` (all
corners, schematic) and `signoff sim signoff/tabwakelna.toml BENCH --corner
CORNER` (one bench), on the schematic; `python3 -m pytest tests`.

| # | finding | what carries the fix | shown by | state |
|---|---|---|---|---|
| R1 | `vcas` had no driver; M2 off | `lna_pdwake` drives `vcas` to vdd when on, to vss in sleep (stacked-off core); Ccas 2 pF in `lna_core` | `sp` prints `m2_vds_v` and `m2_vdsat_v` (tt: 0.62 V against 0.17 V, saturated); `supply` prints `ipd_ua` | shown at tt; ipd met at ff_hot after the sink's footer switch (design notes 16) |
| R2 | `temp=16.85` does not make the source 290 K | source and load `noisy=0` in `benches/noise.sp`; F = 1 + inoise^2/(4k 290 K 50 ohm) in `tabwakelna.noise` | `tests/test_noise.py`: matched pads of 6 and 10 dB at 27 C and 105 C give F = 1 + (L-1)T/290 within 0.003 dB | shown |
| R3 | the sink's gate came back through an unbypassed filter | own 100 uA buffer leg in `lna_bias` (M4, MP1/MP2, M5), Rq bypassed by TGQ while `pre`; sink at L = 0.5 um | `wake` prints `vbs_err1_mv`, `vbs_err2_mv` at each fall of `pre` | shown at tt (-0.05 mV); other corners in the signoff run |
| R4 | gated counter never cleared: second wake without precharge | clock-gate enable `en | busy` in `rtl/lna_seq.sv`; `wake` and `supply` run sleep-wake-sleep-wake; `wake_ns` is the worse wake | `wake` prints `pre1_ns`, `pre2_ns` (tt: 60.7, 60.7 ns); `benches/dev/seq_check.sp` (both wakes and a short `en` pulse) | shown on the benches; the self-checking logic bench and fault (4) not built (pending) |
| R5 | rfmode=0 by default | rfmode=1 on M1, M2 and the follower, in `sizing/mos_rf.sp`, `sizing/zin.sp` and the schematics | `noise` prints `m1_rgate_pct`, M1's gate-resistance share of the noise power (tt: 6.9 %) | shown on the schematic; extracted netlist (kit RF NMOS) not built |
| R6 | precharge window, NMOS-only switches, reference timing | `en` launched from a clock edge, `pre` >= 57 ns, fixed window, transmission gates with n-wells on the driven end, reference on 5 ns after `en` | `wake` prints `g_err*_mv`, `vbf_err*_mv` at the fall of `pre` at every corner of the signoff run | shown at tt (g 1.8 mV, vbf 0.6 mV); corners in the signoff run |
| R7 | a bare Q = 15 tank detunes at non-typical corners | Rt = 180 ohm across the tank (loaded Q ~ 4) | `s21` at ss_hot and ff_cold in the signoff run | see README table |
| R8 | follower clipping and headroom | S21 ~16 dB at tt, buffer 7 mA, wide follower, wide short sink | `p1db` at ss_hot and ss_cold; `sp` prints `buf_headroom_v` | ip1db shown at the slow corners; headroom line open: 0.21 V at ss_cold against 0.3 V (design notes 17, signoff/pending) |
| R9 | a wake extractor that takes final from the run's end passes dead or drifting circuits | `tabwakelna.wake`: I/Q on a uniform grid, final level from the awake reference copy, late-window drift < 0.1 dB, sleep >= 10 dB below, last entry into +-1 dB, off-tone <= -20 dBc | `tests/test_wake.py` (step, overshoot, slow tail, dead circuit, truncated and garbled files, both orders) | shown |
| R10 | NF budget added dB | budget in noise factor | `noise` prints each group's share of the noise power (`noise_m1_pct`, `noise_lg_pct`, ...; tt: Lg 34 %, M1 26 %, Rt 10 %, M2 10 %) from `tabwakelna.noise_parts` | shown |
| R11 | model compression from `p1db` | the `model` command makes its own transients | not built | pending |
| R12 | ipd ran the sequencer as RTL | `ipd` pending until `supply` runs the gate netlist; no clock buffer ahead of the gate (`rtl/lna_seq_icg.sv`) | `supply` prints `ipd_ua` without the sequencer's own current | open (pending) |
| R13 | fault (2) fed the buffer from `mid` | fault (2) will feed the buffer from `g` | not built | pending |
| C1 | a slow bias tail can pass as final: a 20 ns window 200 ns after `pre` falls reads 0.97 dB low but drifts 0.05 dB, so a late wake (250 ns) reads ~60 ns | the final level comes from a second copy of the IP in the same run, awake from its operating point (`on` high, `pre` low); both wakes are measured against it; `final_diff_db` (each wake's own late window against it) is printed and held to 0.1 dB by the project's row `wake_final` | `tests/test_wake.py`: the 400 ns tail reads 250 +- 3 ns and `final_diff_db` ~ 0.95 (against its own window it would read ~62 ns); `wake` at tt: `final_diff_db` 0.001 dB | fixed; held for the plan |
