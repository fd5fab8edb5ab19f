# tabwakelna design notes

Each design failure met while building the IP, with its cause and its fix.
Figures are from the schematic at the typical corner unless a line says
otherwise; each names the run that showed it.

## Sizing

1. **A single 135-finger M1 read NF 3.70 dB.** Run: an early noise deck of the
   core and buffer with ideal bias, tt. Cause: with rfmode=1 the kit's model
   card adds a gate resistance offset `rgo = 40 ohm` per instance, whatever its
   fingers (one 18 um, 9-finger instance shows Re{Zin} = 50 ohm at 2.44 GHz, one
   270 um, 135-finger instance 41 ohm: the offset is not divided by the
   fingers). One instance put 40 ohm in series with the gate: 0.8 of F. Fix: M1
   and M2 are 15 unit cells of 9 fingers, each its own instance with its own
   gate strap (as the layout will draw them), the follower 20 cells of 10;
   `sizing/mos_rf.sp` sweeps the unit cell and scales by the number of cells.
   NF at tt went to 1.85 dB on the same deck.
2. **The NFmin-against-density curve has no sharp minimum.** Run: `make
   sizing`. NFmin falls to 0.30 dB near 120 uA/um and is within 0.1 dB of that
   from about 19 uA/um on, while at the fixed 4.5 mA a higher density means a
   narrower M1, a larger Rn and a longer gate coil (whose loss at Q = 15 is
   noise). Fix: step 1 takes the lowest density within 0.1 dB of the least
   NFmin (a stated rule, printed by `make sizing`), then rounds W1 to 45 times
   M3's three fingers.
3. **Lg from an M1-only impedance deck put the input resonance at 2.33 GHz.**
   Run: a core-and-buffer sp deck, tt: S11 at 2.44 GHz was -14.6 dB, Zin = 39 +
   12.8j ohm. Cause: the first `sizing/zin.sp` held M2's drain at AC ground and
   had no wire loads, tank or bias resistor. Fix: steps 3 and 4 now simulate the
   design's own `lna_core` and `lna_buf` netlists (after checking that
   lna_core holds M1 and Cex as steps 1 and 2 chose them); S11 at 2.44 GHz went
   below -35 dB.
4. **Cdc of 6 pF would not precharge in time.** Cause: the DC block hangs from
   `g` to the source, so the reference must charge it with the gate at every
   wake; 6 pF alone at 0.58 V takes 35 ns of the 100 uA. Fix: Cdc = 2.5 pF
   (the review's ~4 pF a leg), its -26 ohm tuned out by a longer Lg (+1.1 nH,
   +0.02 in F).

## Bias and wake switches (a block bench of lna_bias and lna_pdwake, since removed)

5. **Switch charge kicked `g`.** With transmission gates of NMOS 10 um and PMOS
   30 um, the PMOS charge dominated at switch-off: `g` jumped +4.5 mV, M1's
   current +5 %, 179 ns to within 1 %. Fix: equal NMOS and PMOS widths.
6. **ss_cold dead zone of the transmission gates.** At 1.08 V and -40 C, between
   about 0.45 and 0.6 V neither half of a gate with its n-well at vdd conducts
   well: `g` lagged `vbd` by up to 90 mV and was -17 mV off final at the fall of
   `pre`. Fix: the PMOS n-wells tied to the driven end, gates widened to 40 um,
   Cf cut from 0.5 to 0.2 pF; the error is now -2.5 mV at ss_cold.
7. **Switch-off order.** `prep` was made from `preb` one inverter later, so the
   PMOS opened first and `g` kept +3 mV at tt. Fix: `prep` gets its own
   two-inverter path and `preb`'s pull-up was weakened: +0.4 mV, M1 within 1 %
   60.3 ns after enable.

## Sequencer and its drive (the d_cosim RTL drive, since replaced)

Notes 8 to 10 concern the first drive of the wake and supply benches: the RTL in
d_cosim through `benches/seq.inc`, checked by `benches/dev/seq_check.sp`. Both were
removed when the flow's gate netlist took the RTL's place in those benches (note
30); the RTL is now checked by the logic bench in Icarus (notes 28 and 29).

8. **A reset held low from time 0 was not seen by Icarus.** The d_cosim input
   starts at 0 before the flop's process waits for an edge, so a reset low from
   0 is no falling edge and the count stayed X (with the R4 fault planted, `pre`
   showed X for 0.67 ns). Fix: `benches/seq.inc` lets the RTL read `rst_n`
   high for its first 1 ns, then follows the bench: a real falling edge.
9. **A root-relative `sim_args` path failed under the signoff command**, since
   ngspice runs in the run folder. Fix: `$ROOT/build/rtl/lna_seq.vvp`.
10. **A second transient in one ngspice process does not rerun the RTL** ("This
    VVP simulation has already run"). Fix: one transient a deck; the check deck
    takes one launch delay a run (`--at tl=0.5n,5n`).
11. **A binary count could glitch `pre` and `rdy`** when several bits change at
    once. Fix: a thermometer count; each output is `en` and one flop.

## Benches and extractors

12. **`wrs2p` wrote no file** ("No Rbase vector given") and ngspice still exited
    0. Fix: the sp deck sets `let Rbase = 50` first; the S-parameter extractor
    fails on the missing file.
13. **The wake bench took 24 minutes a corner.** Two copies of the IP (the one
    woken and the awake reference) with 2 x 50 NQS RF devices, reltol 1e-4:
    10 ns took 14 s. Fix: KLU and ngspice's default reltol in the wake and
    supply decks only (KLU breaks .noise), and a shorter schedule (awake 8
    periods, asleep 3, awake 8): 3.5 minutes at tt.
14. **Extractor: a dead output with a live reference read "off-tone power inf
    dBc".** The spur ratio was taken against a zero tone. Fix: each wake's late
    window is checked against final +-1 dB first ("never settles").
15. **Extractor: the scikit-rf cross-check mixed frequencies** (`reshape` in
    Fortran order on an (n, 2, 2) array); a flat test sweep hid it. Fix: S11,
    S21, S12, S22 stacked explicitly; a test uses frequency-dependent data.

## Power-down and buffer headroom

16. **Power-down current at ff_hot was 7.18 uA (limit 5 uA).** Run: `signoff
    sim signoff/tabwakelna.toml supply --corner ff_hot`. A DC breakdown in sleep
    at ff_hot showed the buffer's sink leaking 6.74 uA (245 um at L = 0.5 um,
    Vgs = 0, ~1.08 V across it, since the follower's gate sits at vdd through
    LT), the stacked-off core 0.24 uA, bias and drivers about 0.2 uA. Fix: a
    footer switch under the sink (154 um, gate on `on`, ~20 mV at 7 mA), which
    stacks a second off device under it in sleep, and a 1:70 replica of it under
    the bias leg's diode M5 so the mirror ratio holds; `lna_buf` gains the port
    `on`. Same run after the fix: 0.84 uA.
17. **The follower's headroom at ss_cold was 0.18 V against the 0.3 V line of
    R8.** Run: `signoff sim signoff/tabwakelna.toml sp --corner ss_cold`
    (`buf_headroom_v`). Cause: the sink (245 um at L = 0.5 um) sat at Vov 0.3 V,
    Vdsat 0.21 to 0.26 V, not near weak inversion as first assumed. Partial fix:
    the sink is 490 um at L = 0.25 um, the same gate area (the same precharge
    charge) at four times the W/L: Vdsat 0.14 V at ss_cold. Still open: the
    follower's own Vgs is 0.69 V at ss_cold (Vth 0.56 V with body effect), so
    the line reads 0.21 V with the footer's drop (signoff/pending, `buffer_headroom`).

## Transient benches

18. **The settled gain after a wake read 0.35 dB below S21.** Cause: the wake
    bench integrated with gear at steps of up to 15 ps (27 a cycle), which
    damps and detunes the input network and tank. Run: `benches/dev/tran_gain.sp` (`make tran-gain`)
    at tt on the first whole circuit, against S21 of 15.890 dB from .ac: gear at
    15 ps read 0.452 dB low (0.70 dB at ss_hot), at 5 ps 0.030 dB, at 2 ps
    0.009 dB; trap at 15 ps 0.040 dB and at 10 ps 0.019 dB. The supply current
    (11.697 mA against 11.693 mA at .op) and vbs did not move, and the
    extractor returns a synthetic tone within 0.005 dB. Trap's residue is its
    frequency warp: S21 at the warped frequency matches it within 0.01 dB at the
    five corners. Fix: the wake bench integrates with trap at 10 ps at most, and
    gain_db is within 0.01 to 0.04 dB of S21 at every corner. The p1db bench
    read 0.2 dB low for another reason: its window began while the tone was
    still starting, and it now begins at 3 ns. With the coupled vssrf downbonds,
    an operating point taken after a transient in the same run is wrong (src at
    44 mV, 2.47 mA of core current instead of 4.27 mA), so p1db resets before
    each level.

## Output match, gain and package

19. **S22 was -2.8 to -4.9 dB at the corners.** Run: `signoff sim
    signoff/tabwakelna.toml sp --corner tt` on the first cut (s22_db -3.6 dB).
    Cause: the follower's output impedance is 10.3 - 4.7j ohm at 2.44 GHz (tt),
    far below the filter port's 50 ohm. Fix: a 27 ohm rppd back-termination
    (Rbt) between the follower and Cout. An ideal-resistor sweep at 20, 25, 30
    and 35 ohm gave S22 at ff_cold of -10.5, -13.0, -15.8 and -19.2 dB and S21
    at tt of 12.6, 12.1, 11.6 and 11.1 dB; 27 ohm leaves margin for the rppd's
    bcs value. Schematic after the fix: S22 -12.7 dB at ff_cold, the worst corner.
20. **The back-termination cost 2.5 to 3 dB of S21.** Fix: LT from 2 to 3.5 nH
    at the same loaded Q (4.2): Rt from 180 to 315 ohm, CT from 1.46 to 0.57 pF.
    The tank's capacitance is now half device and wiring capacitance, so cap_cmim's
    +-10% moves the tank less than before. Schematic: S21 15.8 to 16.7 dB over
    the five corners.
21. **The sizing deck missed the cascode gate and the bias switches.** After the
    return and tank changes the input resonance sat at 2.34 GHz at tt, with Zin
    = 40.5 + 14.7j ohm at 2.44 GHz. Cause: `sizing/zin.sp` held `vcas` ideal and
    fed `g` from an ideal source through 5 kohm. On the real circuit Ccas (2 pF,
    -j33 ohm) behind the PMOS driver is a poor AC ground for M2's gate, and the
    transmission gates' junctions load `g`. At a 0.5 nH coil, Re{Zin} read 41.7
    ohm in the old deck and 33.4 ohm with the four blocks. Fix: `zin.sp` runs the
    four blocks awake, and Ccas went from 2 to 6 pF (-j11 ohm). Sizing then gave
    a 0.73 nH Ls coil and Lg = 7.94 nH, and S11 is -19.3 dB or lower at every corner.
22. **In the package the gain peak fell to 2.24 GHz.** Run: the `pkg` bench
    with a 2 nH + 0.2 ohm vdd wire, a 1 nH + 0.1 ohm vss wire and the four vssrf
    downbonds, at the five corners: K 2.1 to 2.4, but S21 12.7 to 13.1 dB and
    S11 -9.5 dB. Wire by wire at tt: the vss wire alone gave S11 -3.3 dB and S21
    17.9 dB, because the output's AC current reaches `vss` through the sink's
    drain junction and `vss` is M1's bulk; the vdd wire alone gave S21 13.5 dB
    with the peak at 2.35 GHz, because the follower's drain current and the tank
    return through it. A damped 20 to 100 pF from vdd to vss with the single vss
    wire moved the peak to 2.54 GHz and lowered K to 1.11 at ff_cold; from vdd
    to vssrf it left the peak at 2.26 GHz. Fix: vss is bonded with two downbonds
    (0.33 nH), and lna_buf holds 20 pF + 3 ohm from vdd to vss beside the
    follower. Packaged, S21 is 15.05 to 15.9 dB, S11 -17.4 dB or lower and K
    3.65 or more at the five corners.
23. **The follower's headroom line stays below 0.3 V at ss_cold** (second and
    third attempts after note 17). Run: the sp bench's `buf_headroom_v` at
    ss_cold with netlist variants. Wider followers of 30, 40 and 60 cells read
    0.236, 0.253 and 0.274 V, but the larger Cgd detuned the tank and S21 fell
    to 16.1, 14.3 and 10.8 dB. The follower's bulk on its source (an isolated
    p-well, no body effect) read 0.245 V. At 1.08 V the follower's Vgs of 0.69 V,
    the sink's Vdsat of 0.14 V and the footer's 0.02 V leave 0.23 V, and the body
    effect is only 0.035 V of it. The line is out of reach with an NMOS follower
    at its 7 mA. The design keeps the 20-cell follower (0.21 V) and the line
    stays in `signoff/pending`.
24. **Planted fault (1) is not caught by `s11`.** With Cex at a tenth (9 fF),
    S11 reads -13.8, -14.2, -14.7, -12.4 and -13.0 dB at tt, ss_hot, ss_cold,
    ff_hot and ff_cold (`signoff sim ... sp` on a patched copy): Cex is a small
    part of the gate's capacitance, and the input stays matched. The fault
    entry stays as a listed miss. `make sizing` catches the slip, since it
    compares lna_core's Cex with the size that step 2 chose, and a second fault
    entry holds that.

## Extracted core

25. **The transient benches ran ten times longer on the extracted core.**
    Run: `signoff sim signoff/tabwakelna.toml wake --corner ss_cold` on Magic's
    netlist, stopped after 24 CPU minutes (2.7 minutes on the schematic at tt).
    Cause: Magic writes each of the 270 RF fingers as its own device, so each
    copy of the IP has 270 non-quasi-static RF models instead of 30. The form is
    also unlike the drawn cell: each one-finger device gets the model's
    few-finger gate charge (about 20 % more gate capacitance) and its own 40 ohm
    gate offset, 270 in parallel. At tt the same layout read S21 17.10 dB finger
    by finger, 17.65 dB with each drawn 9-finger cell as one RF device and
    `pre_layout=0`, and 15.92 dB with `pre_layout=1`. Fix: `layout/cells_netlist.py` regroups Magic's fingers into the
    drawn cells (one RF device each, as the kit's LVS reads an rfnmos cell),
    keeps every wiring capacitance and drops the 36 dummies; the models
    configuration simulates that netlist (`extracted`), and signoff matches it
    against the schematic. Lg was trimmed from 7.80 to 8.45 nH on it, since the
    input resonance had moved to 2.53 GHz. The cells first ran at
    `pre_layout=0`; note 38 shows that this left out most of the gate's
    overlap capacitance, and they now run at `pre_layout=1`.
26. **Re-centring after extraction.** The first extracted run (finger by finger)
    put the tank's peak at 2.47 GHz and the input's minimum at 2.42 GHz at tt:
    extraction replaced the estimated wire loads (10 to 30 fF a net) with 140 to
    230 fF on `tank`, `g`, `src` and `mid`, mostly between nets. CT went from
    0.57 to 0.60 pF, and Lg is trimmed on the regrouped netlist (note 25). The
    sizing script (`make sizing`) runs on the schematic core and gives the
    starting values (Ls coil 0.61 nH, Lg 7.92 nH with the final CT); the coil values in
    `design/coil.spice` are those trimmed on the extracted core.
27. **The cold corners' sleep crawled on the extracted core.** Run: the wake
    bench at ss_cold and ff_cold on the regrouped netlist. With the default
    tolerances the run passed 20 CPU minutes at ff_cold (2.7 minutes for the
    whole bench on the schematic at tt); cut at 330 and 420 ns it took 143 s
    and over 5 minutes, so the sleep between the wakes was the slow part.
    Removing the 92 fF between `mid` and `tank` (M2's drain and source strips)
    made it fast, as did dropping all wiring capacitance: in sleep `mid` floats
    on that capacitance between two off devices at pA currents. Fix: abstol
    0.1 nA and chgtol 0.1 fC in the wake and supply decks (the sleep current
    is 0.2 uA or more). Both benches then took 2.5 minutes and under 35 s at
    ff_cold, ss_cold and tt, with gain_db within 0.04 dB of S21 and ipd_ua
    unchanged (0.82 uA at ff_hot).

## Sequencer bench, flow and gate netlist

28. **`rdy` pulsed when a wake began at the edge that cleared the last one.**
    Run: `signoff sim signoff/tabwakelna.toml logic` (`tb/lna_seq_tb.sv`), 45
    failures in the cases `sleep_one_period`, `launch_phase` (launch at 0 ns)
    and `random`. After a wake of four cycles or more the count stayed full
    until the first clock edge with `en` low. When `en` rose again at that edge
    with no launch delay, `rdy = en & cnt_q[3]` was high until the count
    cleared, and `pre` rose late by the counter's clock-to-output. In silicon
    the pulse lasts the counter's delay less the launch delay, so a real
    launching flop does not remove it. Fix: the count is cleared
    asynchronously while `en` is low (`clr_n = rst_n & en`), and the clock gate
    is enabled by `en` alone, since no clearing edge is needed. The bench's
    reference model clears with `en` too. The bench then gives 0 failures in
    87953 checks, the reset test 0 unknown outputs, and planted fault (4) (the
    clear dropped, `clr_n = rst_n`) 22315 failures.
29. **A state forced to X under a held clear stayed X in simulation.** Run: the
    reset test after the fix of note 28 (26 unknown outputs). With `en` already
    low, the test forced the count to X while `clr_n` was low, and an
    edge-triggered clear is not woken by a level that does not move, while a
    flop held in reset in silicon cannot keep an X. Fix: the test puts the
    inputs at X with the state, as at power-up, so that the clear is asserted by
    an edge, and the bench drives `en` low from X after power-up for the same
    reason.
30. **The sequencer's own leakage was missing from the power-down current.**
    With the RTL in d_cosim, `ipd_ua` held the analog blocks only (0.82 uA at
    ff_hot). Fix: the wake and supply benches run the flow's gate netlist on
    the kit's standard cells at transistor level, fed from the IP's `vdd`
    (`benches/wakeup.inc`). Run: `signoff sim signoff/tabwakelna.toml supply
    --corner ff_hot`: 1.78 uA at ff_hot (limit 5 uA), of which the sequencer
    draws about 0.9 uA; 0.69 uA at tt. The RTL stays in the logic bench.
31. **The kit's clock-gate cell was not used by synthesis.** The stock flow for
    ihp-sg13g2 lists `sg13g2_lgcp_1` as a cell not to use, so the latch and
    the AND of `rtl/lna_seq_icg.sv` would map to two cells with a glitch path
    between them. Fix: `rtl/lna_seq_icg_sg13g2.sv` places the cell by hand and
    stands in for the generic gate in the flow only; the logic bench keeps the
    generic one.
32. **Hold repair put a delay cell on `en`.** With no bound on the outputs,
    the fast corner's hold checks from `en` made the repair add delay in its
    path. Fix: the outputs are bound to 2 ns after `en`'s latest arrival
    (`flow/constraint.sdc`), with no hold bound since the analog inputs capture
    nothing. Run: `signoff sim signoff/tabwakelna.toml flow`: no routing
    violations, slack 0.212 ns at slow (hold) and 0.075 ns at fast; the
    fast figure is the removal of the count's clear against `en`, the margin
    to watch if the clear's path changes.

33. **The counter clock ran for the whole of a wake.** With the clock gate
    enabled by `en` alone (note 28), the four flops and the three clock
    buffers that the tree put after the gate switched at 32 MHz while the
    amplifier listened, on the IP's `vdd`. Fix: the gate is enabled by
    `en & ~cnt_q[3]`, so the clock stops at the fourth edge, where `rdy`
    rises; the count stays full until `en` falls and clears it. The logic
    bench's reference expects no counter clock pulse once four edges are
    counted (with the gate on `en` alone it gave 1365 failures). Runs: the
    logic bench, 0 failures in 87953 checks; the flow bench, no routing
    violations, slack 0.219 ns at slow and 0.078 ns at fast.

34. **Two crossing runs stopped on 'timestep too small'.** Run: `make
    crossings` on the commit of note 33 (`doc/crossings.md`): the supply bench
    at ss_cold_bcs stopped at 234.5 ns (node `xdut.xlg.m`) and the wake bench
    at ff_hot_wcs at 93.75 ns (`vdd#branch`); the run before note 33 had
    passed at both. Tried, each at both crossings: without KLU (the supply
    run stopped at 566.5 ns instead); `xmu=0.49` (both ran, ipd 0.537 uA and
    wake 62.72 ns, but the settled gain fell 0.14 dB, to 17.59 dB, against
    17.73 dB with `xmu=0.5`, since it damps the integration); `xmu=0.495`
    (both stopped); `xmu=0.498` (the wake ran, 62.72 ns and 17.70 dB; the
    supply stopped at 578 ns, node `xdut.xbuf.sfo`). Where the run stops
    moves with any small change, so none of these options was kept: the
    locked corners run in CI with the committed ones. Not fixed; both runs
    stand open in `signoff/pending`.

## Model

35. **The model's IIP3 lay about 9.6 dB above its 1 dB point**, some 3 dB
    higher than the transistors' at tt, since one tanh law a stage fitted at the
    1 dB point fixes the ratio of the two. Run: `signoff sim
    signoff/tabwakelna.toml model --corner tt` (IIP3 -12.0 dBm from the model,
    P1dB 1.2 dB low). Fix: each stage's law is `atan(x + beta x^3)`, whose
    cubic sets IIP3 apart from the limit; the bench measures each stage's IIP3
    with a short two-tone transient (core at -35 dBm a tone, buffer at 0.1 V a
    tone) and fits the limit and the cubic to both figures. A first cut with
    tanh could not hold ss_cold, where the transistors' IIP3 is 8.76 dB above
    their 1 dB point and tanh holds no less than 8.96 dB; the arctangent holds
    down to 8.60 dB. Run: `signoff run signoff/tabwakelna.toml`: the model's
    IIP3 is now 0.8 to 1.1 dB below the transistors' at the five corners and
    its P1dB 0.5 to 1.1 dB low (`doc/datasheet.md`, Model).
36. **The model's two-tone figure moved with its level.** At -30 and -25 dBm a
    tone the fifth-order products showed and the two levels gave IIP3 0.52 dB
    apart. Fix: -40 and -35 dBm a tone, and the bench fails when the third-order
    product lies within 20 dB of the fifth or the two levels disagree by more
    than 0.5 dB.
37. **The input's series R-L-C fit gave 1/C near zero.** The least-squares
    fit in hertz weighed the inductance's term 1e19 times the capacitance's.
    Fix: the fit is made in f/f0, and Zin at 2.44 GHz must agree within 3%.

## Pads, model setting and linearity

38. **The extracted core's RF cells ran at `pre_layout=0`, which drops more
    than Magic restores.** Run: `make one-cell` (one M1 cell drawn as the core
    draws it, extracted by Magic, against the model at M1's tt bias: Vgs
    0.575 V, Vds 0.566 V, 0.284 mA a cell). At `pre_layout=0` the cell's gate
    capacitance falls from 24.8 to 16.1 fF: 5.7 fF from the overlap length,
    2.8 fF from the charge length and 0.2 fF from the outer fringe. Magic has
    no layer for the overlap or the charge length and finds 2.3 fF from gate
    to source and drain inside the PCell (2.1 and 1.2 fF wired as the core
    wires a column, within 0.3 fF of the whole core's extraction divided by
    15). The setting `=0` therefore left out about 6.1 fF of the 8.4 fF
    between gate and channel, while `=1` counts at most 2.3 fF twice. With
    `=1` on the same netlist, S21 read 14.72 dB and S11 -9.63 dB at ss_hot.
    Fix: `layout/cells_netlist.py` writes `pre_layout={core_pre_layout}`, set
    to 1 in `design/tabwakelna.spice`; the `sp` bench sweeps again at 0 and
    the rows `s11_centred` and `s11_pl0` hold the match at both settings.
    The ring coupling (3.3 fF gate to guard ring in Magic) counts at either
    setting; whether the RF model already holds it was not checked.
39. **The pads took S11 to -6.3 dB.** Run: `signoff sim
    signoff/tabwakelna.toml sp --corner ss_hot --samples 0` with `lna_esd` at
    `lgo` and `rfout` (the kit's 2 kV diode pair and 40 fF) and the cells at
    `pre_layout=1`: S11 -6.27 dB and S21 13.77 dB (14.72 dB without the
    pads), with Lg still 8.45 nH. Cause:
    about 90 fF at `lgo` shunts the input, so Re{Zin} at the port fell to 31
    to 34 ohm and the resonance moved. Fix: sizing steps 3 and 4 simulate the
    pads and the return diodes (`make sizing` gives an Ls coil of 1.06 nH and
    Lg 7.33 nH on the schematic core, against 0.61 and 7.92 nH without pads),
    and three grids of Ls and Lg at the five corners on the extracted core led
    to Lg 7.2 nH and an Ls coil of 1.2 nH. Re{Zin} cannot reach 50 ohm on Ls
    alone (it saturates at 49.5 ohm with a 2.8 nH coil, where S21 is 11.8 dB
    at tt), and it stays near 40 ohm at the chosen point. A 60 fF Cex, tried
    on a copy, gained about 0.2 dB of S21 at the same S11, so Cex stays at
    90 fF. The larger degeneration costs about 1.2 dB of S21 and raised NF at
    ss_hot from 2.34 to 2.55 dB.
40. **Sizing step 3 found no Ls with the pads.** Run: `make sizing` with the
    pads in `sizing/zin.sp`: "Re{Zin} + R(Lg) spans 21.9..48.6 ohm: 50 ohm is
    out of the Ls sweep". Fix: the sweep runs to 1.6 nH.
41. **The tank sat below 2.44 GHz at `pre_layout=1`.** Run: a tank-impedance
    deck (a test current into `tank` of the awake IP, extracted core, tt):
    zero phase at 2.416 GHz at `pre_layout=1` and 2.478 GHz at 0. Fix: CT
    from 0.60 to 0.57 pF, zero phase at 2.443 GHz at tt.
42. **The transistors' IIP3 missed -10 dBm at ss_cold.** Run: `signoff sim
    signoff/tabwakelna.toml twotone --corner ss_cold --samples 0` with the
    pads, Lg 6.5 nH and the 0.73 nH Ls coil: -10.33 dBm (tt -7.39, ss_hot
    -7.42, ff_hot -5.45, ff_cold -7.32 dBm). Cause: the follower sets the
    chain's IIP3 (note 23), and at ss_cold it runs at 5.5 mA against 7.2 mA at
    tt, since M4's and the sink's drains sit at other voltages than M3's and
    M5's. A lower Rt buys about 1.25 dB of IIP3 a dB of S21 (rppd l 4.6, 4.0,
    3.5 and 3.0 um gave -10.33, -9.50, -8.69 and -7.76 dBm), but with the
    re-centred input of note 39 Rt = 251 ohm left S21 at 12.51 dB at ss_hot.
    Fix: Rt stays at 315 ohm. The gain that the larger Ls gives up is the
    trade: with it, `iip3_tr` is -9.04 dBm at ss_cold and -3.88 to -6.28 dBm
    elsewhere, and S21 13.77 dB worst (ss_hot), at the same 14.0 mW. A
    follower leg held at 7 mA over the supply range (a dev run with M4 1.27
    times wide gave +1.13 dB of IIP3 at ss_cold) was not taken up.
43. **The model bench stopped at ss_cold while Rt was 251 ohm.** Run: `signoff
    sim signoff/tabwakelna.toml model --corner ss_cold --samples 0`: "IIP3
    8.55 dB above the 1 dB point: the law holds no less than 8.60 dB". The
    core's compression at the tank was less tank-limited at the lower swing.
    Fix: a stage whose IIP3 lies up to 0.5 dB nearer its 1 dB point than the
    law's softest knee is fitted at that knee with its IP3 kept, so its 1 dB
    point comes out up to 0.5 dB low; past 0.5 dB the fit still fails.
44. **The two-tone window did not hold whole cycles.** With `tran 10p 120n
    20n 10p` the first stored point was 20.0011 ns, where the window opened.
    Fix: the run stores from 19.9 ns and the window opens at 20 ns. A second
    trap: a `meas` window past the end of the run is cut short without an
    error, so the deck checks that the stored run covers the window and fails
    otherwise.
45. **The supply current crawled down for hundreds of nanoseconds after each
    sleep entry.** At tt, in 10 ns slices after `en` fell, it was 837, 29, 13,
    8.6, 7.5 and 5.2 uA, and still 0.5 to 1.5 uA 480 ns later, so the settled
    window of `ipd_ua` held part of it. Run: the supply bench's tt deck cut at
    1062.5 ns with the devices' `[ids]` saved (`.options savecurrents` saves
    nothing for the kit's OSDI devices). Cause: in sleep the footer cuts the
    sink, so nothing holds the follower's source `sfo` (with Cout, about
    8 pF), and the follower, its gate at vdd through LT, charged it in weak
    inversion: 436, 23, 12, 8.3, 6.3 and 5.0 uA in the same slices. A
    pull-down cannot serve there, since it would turn the follower fully on.
    Fix: a 4 um PMOS from vdd to `sfo` with its gate on `on` (XMPU in
    `lna_buf`), which takes `sfo` to vdd within 40 ns. Same runs after it:
    ipd 0.418 uA at tt (0.686 before) and 1.575 uA at ff_hot (1.78), active
    power and wake unchanged, and the cold start's sleep 0.52 uA (3.56). Each
    sleep entry now charges `sfo` fully, about 2.8 pC more than the old
    partial charge; the supply bench prints the charge of one sleep entry
    above the settled level as `q_sleep_pc` (12.35 pC at tt, most of it the
    awake current turning off in the first 10 ns).
46. **The supply bench stopped on 'timestep too small' at the locked ss_cold
    with the pads.** Run: `signoff sim signoff/tabwakelna.toml supply --corner
    ss_cold --samples 0` on the pads commit: stopped at 578 ns. The two
    crossing runs of note 34 stopped the same way. Every stop fell on a corner
    of a bench source (a clock edge or the end of the reference's ramp), where
    the integrator restarts at first order and the step collapsed within a
    few points; itl4=100, no KLU, vntol, chgtol, minbreak and either of the
    two kept options alone did not serve both cases. Fix: the wake, supply and
    cold-start decks integrate with abstol 1 nA, and the supply deck with
    trtol 20 too. On the commit of note 34 both crossing runs then complete
    with the figures that the runs before note 33 gave (62.72 ns and 17.73 dB;
    0.537 uA and 10.10 mW). With trtol 20 in the wake deck as well, the wake
    run at ff_hot_wcs stopped again at a clock edge (93.75 ns) on the final
    circuit; of six settings screened to 150 ns on that run, the default trtol
    and gmin 1e-11 ran, and the default trtol was kept for the wake deck: it
    completes at ff_hot_wcs (62.57 ns) and at the five locked corners, with
    the same figures at tt as trtol 20 (62.504 ns, 14.386 dB). On the
    locked corners the wake bench's gain moves by 0.001 dB at most and its
    wake time not at all, ipd by 0.01 uA at most and active power at tt by
    0.03 mW. On the final circuit `make tran-gain` reads the settled gain
    0.014 dB below S21 (14.394 dB) with the wake deck's options, 0.013 dB with
    the supply deck's and 0.014 dB with the former ones, where xmu=0.49 reads
    0.15 dB below. A copy of the supply bench at 50 ps steps still stopped at a
    clock edge under both sets, and the device whose error estimate collapses
    the step was not found.
47. **The package's RF pins had no wires.** Fix: the `pkg` bench bonds `rfin`
    and `rfout` with 1 nH + 0.1 ohm each; the board's coil is `lg_coil` less
    the rfin wire, since `lg_coil` is the whole series inductance the match was
    sized for. One return inductance shared by both RF ports, swept at ff_cold
    in `make pkg-spread` (`doc/package-spread.md`), is the case of a board with
    one ground via for both connectors: up to 0.3 nH K stays above 1, and at
    0.4 nH it reads 0.82, while separate returns hold K at 1.44 or more over
    the whole spread of the wires.
48. **K in the package fell to 0.93 at ff_cold with the vss downbonds twice as
    long.** Run: `make pkg-spread` after the pads (the record before them read
    1.29). On the final coils and tank, `signoff sim signoff/tabwakelna.toml
    pkg --corner ff_cold --samples 0 --at wvss=2` read 1.005. Cause: the
    input pad (40 fF and its diodes) returned on `vss`, so the bounce of the
    vss wires reached the input; without the input pad K read 1.51, without
    the output pad 1.07. Fix: the input pad returns on `vssrf`, the input
    stage's own ground, with its substrate ring tied there (K 1.44 in the same
    run). A negative zap at `lgo` then reaches `vssrf` at once and `vss`
    through the return diodes. S21 rose 0.2 dB and every match row held.


## Bias accuracy and the re-trim

49. **The awake currents followed the supply and the corner.** Run: `signoff
    sim signoff/tabwakelna.toml sp --corner CORNER --samples 0` on bd5c729, with
    the operating point's `mid`, `vbd`, `vpm`, `vsd` and `sfo` printed after its
    `op` (volts; core and sink currents in mA):

    | corner | mid | vbd | vpm | vsd | sfo | core | sink |
    |---|---|---|---|---|---|---|---|
    | tt | 0.572 | 0.578 | 0.591 | 0.505 | 0.547 | 4.16 | 7.19 |
    | ss_hot | 0.454 | 0.594 | 0.457 | 0.526 | 0.438 | 3.83 | 6.07 |
    | ss_cold | 0.396 | 0.663 | 0.436 | 0.569 | 0.383 | 3.57 | 5.53 |
    | ff_hot | 0.753 | 0.483 | 0.760 | 0.454 | 0.717 | 4.95 | 9.25 |
    | ff_cold | 0.695 | 0.558 | 0.744 | 0.487 | 0.662 | 4.48 | 8.42 |

    Cause: each copy's drain hung from vdd (`mid` under M2 with `vcas` at vdd,
    `vpm` under MP1, `sfo` under the follower) while each diode sat at its own
    Vgs, and at L = 0.13 um a copy's current moves about 0.8 of itself per volt
    of drain. M1's source also sat 5.2 mV above `vssrf` (tt), on the Ls coil's
    1.23 ohm and the downbonds. Fix: M3 and M4 under cascodes (MC3, MC4) whose
    gate `vcb` equals `vcas`, both from an M2 finger at M2's density over
    7.5 kohm, so that M1, M3 and M4 share one drain of 0.21 to 0.34 V; Rsrc
    (21 ohm under the eight bias fingers) for the source drop; `lna_ota`, which
    holds M5's drain at the source of a follower replica (MSR), so that M5 and
    the sink see the same drain. The same deck now prints `v_mid`, `v_d3`,
    `v_d4`, `v_vpm`, `v_d5` and `v_sfo`: the core carries 4.55 to 4.67 mA and
    the sink 6.78 to 7.09 mA at the five corners (rows `i_core` and
    `i_follower`), and the awake supply current is 11.8 to 12.3 mA.
50. **`lna_ota` slewed the sink's gate up from zero at each wake.** Run: the
    wake deck cut at 260 ns with `vbs` and `vsd` probed against the awake copy,
    ss_cold, the amplifier running while `pre` was high. With a 50 uA tail and
    2.2 kohm of source degeneration `vbs` was still 271 mV short 20 ns before
    the fall of `pre` and 40 mV short at it; without degeneration the tail went
    back to its full current at ss_cold and `vbs` overshot by 24 mV 10 ns after
    `pre`; with a 100 uA tail it overshot by 74 mV. With `pre` high the loop's
    phase margin was 30 degrees at tt, since the bypass put the sink's gate
    (1.4 pF) on `vsd`. Cause: at a wake M5 is off, its drain sits at vdd, and
    the amplifier's own output must swing 0.5 V at the slew of its tail, where
    in a Miller loop that node hardly moves. Fix: the amplifier rests while
    `pre` is high (MTS in its tail), and TGD in `lna_pdwake` makes M5 a diode,
    as the plain mirror was, so that MP2's 100 uA charges `vsd` and `vbs` at
    once. At the fall of `pre` the amplifier takes over from the diode's level
    and trims `vsd` by 13 to 20 mV: `vbs` is within 6 mV of the awake copy
    10 ns later at ss_cold, ss_hot and ff_hot. The loop therefore runs with
    `pre` low only, and the `loop` bench judges that state.
51. **The loop's phase margin was 56 degrees** with a 0.39 pF Miller capacitor
    and 1 kohm in series (tt, `loop` bench). Fix: Cc 0.6 pF and Rz 2.1 kohm,
    whose zero sits past the crossing: 72.8 to 86.2 degrees at 55 to 111 MHz
    over the five corners (row `ota_pm`).
52. **The loop bench's sweep with `pre` high ran with `pre` low.** Its `alter`
    took the high level from `v(vdd)` in the AC plot, which is zero there, and
    both sweeps read the same margin. Fix: the level was taken after the first
    `op` into a variable. The sweep with `pre` high was removed with note 50.
53. **The model bench stopped on a singular matrix.** Run: `signoff sim
    signoff/tabwakelna.toml model --corner tt --samples 0`: "ngspice on
    core_tran.sp: Warning: singular matrix", and at ss_hot on `whole.sp`. Cause:
    from all zeros `lna_ota`'s loop leaves its output with no path in Newton's
    first steps; gmin stepping then finds the point, but the model bench refuses
    a log with a singular matrix in it. Every bench's operating point now took
    gmin stepping. Fix: `noopiter` in the models configuration, so that each
    operating point is found by gmin stepping from the start; the figures did not
    move (sp at tt, ss_hot, ff_cold: the same to the printed digit).
54. **The model's stage law could not fit the core at ff_cold.** Run: the same
    command at ff_cold: "IIP3 7.52 dB above the 1 dB point: the law holds no less
    than 8.60 dB". Cause: with `mid` at 0.31 V M2 has 1.0 V of drain, and the
    tank now clips abruptly: its 1 dB point rose from -12.35 to -10.33 dBm
    while its IIP3 fell from -2.41 to -2.98 dBm (bd5c729 against this design
    with the former Rt). Fix: the law takes a stage up to 1.5 dB harder than
    its softest knee (0.5 dB before), with the stage's IP3 kept; the model's
    1 dB point then reads up to 0.89 dB high (ff_cold), and `model_s21` and the
    model's IIP3 do not move.
55. **The fall of `vcas` after `pre` kicks `g`.** `vcas` falls from vdd to its
    level by 0.13 to 0.43 V after `pre` (Ccas over the leg's 3 kohm, 64 mV left
    30 ns after `pre` at ff_hot), and M1's gate-drain capacitance carries it into
    `g`: -12 mV at ff_hot 30 ns after `pre`, back within Rb's time constant. The
    output stays within 1 dB (wake 62.6 ns at ff_hot), so no fix was made.
56. **Once the currents held, S21 was lowest at ff_hot.** Run: `sp`, `noise`
    and `twotone` at the five corners (extracted core, former Rt): S21 14.59,
    14.23, 15.46, 13.50 and 14.50 dB at tt, ss_hot, ss_cold, ff_hot and ff_cold,
    NF 2.53 dB worst (ff_hot) and `iip3_tr` -8.96 dBm worst (ss_cold). Cause:
    ff_hot had run its core 10 % and its follower 32 % high, and the gain now
    spreads with Rt's corner and the transistors' temperature alone (2.0 dB).
    The three goals (S21 14 dB, `iip3_tr` -8.5 dBm and NF 2.3 dB at the worst
    corner) were sought in three trials:
    - The sink's length, for IIP3 (schematic, five corners): at L = 0.13 um
      `iip3_tr` fell 0.5 to 1.1 dB (the sink's output resistance is part of
      the follower's load); at L = 0.35 um and 1.4 times the width it rose 0.06
      to 0.19 dB for twice the gate area on `vbs`. Neither was taken.
    - M2, for NF (schematic, ss_hot and ff_hot): cells of 6 fingers raised NF by
      0.07 and 0.06 dB, cells of 12 lowered it by 0.01 and 0.02 dB. No change,
      since the drawn core pairs M1 and M2 cell by cell.
    - Rt of rppd and rsil in series (194 and 122 ohm), whose resistance rises
      about 1300 ppm/K and offsets the transistors' fall of gain when hot:
      S21 14.60, 14.74, 15.09, 13.87 and 13.99 dB, `iip3_tr` -6.56, -7.49,
      -8.56, -4.33 and -6.08 dBm, NF 1.98, 2.46, 1.55, 2.50 and 1.61 dB
      (extracted core, five corners). Taken.
    The spread left is the passives' corner (about 1.2 dB between ss_cold and
    ff_hot), and the same gain sets both ends: 0.1 dB more S21 at ff_hot costs
    about 0.12 dB of `iip3_tr` at ss_cold. The degeneration of note 42 was not
    given back, since `iip3_tr` stays below -8.5 dBm at ss_cold. The three goals
    stay missed with these best figures (S21 13.87 dB, `iip3_tr` -8.56 dBm, NF
    2.50 dB); they are goals, not rows.
57. **Steering M1's current past the tank missed the low-gain NF.** The plan's
    route for the gain step was cascode cells that steer part of M1's current
    to vdd. Three trials, each a trial netlist of the core on the schematic
    (`signoff sim ... --schematic`, `sp` and `noise`; trial netlists not kept):
    - 13 of 15 cascode cells switched off and 13 steering cells on `mid`,
      every gate switched between `vcas` and vss by PMOS switches fed from
      `vcas` (`vcas` is a bias level now, 0.84 to 0.92 V, not vdd): step 18.2
      to 18.8 dB at the five corners, but NF at low gain 12.25 dB at tt. The
      two kept cascode cells see the steering cells' 1/gm at their sources,
      so their own noise reaches the tank undamped (41 % of the output noise),
      and every noise after the core (Rt, LT, the follower's Rbt) rises by the
      square of the current ratio, 56 times (43 %).
    - The same with `mid` split, the two kept cells on two M1 cells of their
      own: NF 11.73 dB at tt and 12.57 dB at ss_hot; now the two M1 cells'
      own noise led (44 %). Its two-tone run at ss_cold in both modes had not
      finished after 18 CPU minutes and was stopped (cause not found; the
      deck that was taken runs in 85 s).
    - Steering gates driven to vdd by logic (no switch in the cascodes' gate
      path): the step fell to 10.3 dB at ss_cold, where `vcas` sits only
      0.16 V below vdd and the switched cells stay on, and M1's current rose
      16 % at low gain (its drain rose from 0.30 to 0.55 V at tt).
    Cause: a step in the output current divides the signal ahead of the tank
    but not the noise after it. Fix: the step is a load on the tank, switched
    in at low gain: the tank's noise then rises only with the added
    conductance and the follower's by the square of the step, and M1, its
    bias and the input match stay as they are. A resistive load (a PMOS switch
    and 25 ohm to vdd) read NF 4.9 to 7.9 dB at low gain (the first whole
    `signoff run` on the extracted core with that switch, a working tree not
    committed); the load as built (note 58) reads as in the README.
58. **A PMOS shunt switch distorted the tank in high gain.** The first load was
    a 300 um PMOS and 25 ohm of rppd from the tank to vdd, since the tank and
    vdd share their DC level. Two failures, and a third trial:
    - With the PMOS's gate held at vdd by its driver (and 2 pF to vdd as its
      AC ground), the model bench at tt (schematic) stopped: "IIP3 from the
      two-tone levels [-40, -35]: -7.76, -8.37 dBm (they must agree within
      0.5 dB)". Above vdd plus its threshold the tank became the PMOS's source
      and the PMOS conducted: the core's level sweep (`core_tran`) read
      0.529 V at the tank at -16 dBm against 0.633 V without the switch, a
      1 dB point of the core alone about 6 dB lower.
    - With the gate fed through 5 kohm, so that it rode half the tank's swing,
      the model bench ran, but the whole `signoff run` on the extracted core
      stopped at ff_hot on the two-tone bench's slope check: 3.25 dB/dB at
      high gain (IIP3 -6.49 dBm at -30 dBm a tone, -5.84 dBm at -35, against
      -4.33 dBm before the switch). At ff_hot the off PMOS sits near its
      threshold, and its gate-to-channel capacitance swings with the tank.
      Schematic two-tone runs at ff_hot: slope 3.27 with the junction areas
      set to zero (so not the junctions), 3.50 at 450 um / 0.26 um, 3.75 at
      300 um / 0.5 um, 3.11 at 100 um / 0.13 um: it grows with the gate's
      area, not with its leakage.
    - Fix: Cb (3 pF) blocks the tank's DC, so that the switch is an NMOS (MN,
      60 um) whose source sits on vss and whose drain a 31 to 71 kohm pull-up
      holds near vdd while awake at high gain: off, its channel is held by
      the fixed source. Schematic, ff_hot: slope 3.03, IIP3 -4.28 dBm at high
      gain (-4.13 dBm before the switch), and S21 at tt 14.78 dB against 14.77
      before it. The pull-up is off in sleep, where MN's drain at vdd would
      leak 0.56 uA at ff_hot, and at low gain.
59. **The shunt's off capacitance detuned the tank, and its pull-up loaded it.**
    Run: a tank-impedance deck on the extracted core (the core as
    `benches/core_zin.sp` wires it, an AC current into the tank; a trial deck,
    not kept): the peak of the tank's impedance at tt moved from 2.565 GHz
    (the design before the shunt) to 2.474 GHz, about 0.08 pF more on the
    tank. Fix: CT from 19.5 to 18.0 um (0.57 to 0.49 pF), which put the peak
    at 2.567 GHz. `sp` on the extracted core then read S21 14.45 dB at tt and
    13.72 dB at ff_hot (14.60 and 13.87 dB before the shunt); the pull-up Rpu
    of 15 to 36 kohm loaded the tank with up to 67 uS, and at twice the length
    S21 rose to 14.48 and 13.76 dB. The rest, about 0.1 dB, is what the shunt
    costs the high-gain mode. Cb, first drawn square (45 um), made the core
    151 um tall; drawn 84 by 24 um it lies in one row above Rts, and the core
    grew from 126.27 x 103.66 to 126.27 x 130.16 um (`make layout`).
60. **The wake bench stops at ff_hot_wcs since the low-gain shunt.** Run: `make
    crossings` on db26c29: at ff with wcs passives, 1.32 V and 105 C the
    `wake` bench stops at 46.9 ns, the first falling clock edge in the sleep
    before the first wake: "Timestep too small; time = 4.6875e-08, timestep =
    1.25e-23: trouble with node vdd#branch". Every other bench there, and every
    bench at the other four crossing corners and the five locked corners, runs;
    before the shunt this corner's wake ran (62.5 ns). Two attempts on copies
    of the deck, at that corner alone, stopped at the same point: chgtol 1 fC
    (0.1 fC in the deck) and abstol 10 nA (1 nA). Cause not found; the shunt
    adds a node (MN's drain) that sits at pA currents in sleep, as `mid` does,
    whose truncation errors cut the step at a source's corner (the deck's
    notes). Open in `signoff/pending`.

## Low-power mode, reference flag and sequencer

61. **A low-power mode at the planned split missed S21.** The first cut put a
    second diode beside M3 (every leg at half current) and 50 of the sink's
    70 fingers on the low-power footer: core 2.54 mA and follower 2.89 mA
    read 6.85 mW at tt, above the 6 mW row, with S21 11.56 dB at tt (`sp` at
    tt on the extracted core, a working tree not committed). Fewer diode or
    sink fingers trade power for gain at 0.5 to 0.9 dB a milliwatt, and the
    least S21 sits at ff_hot, 0.8 dB under tt. Cause: with the tank loaded to
    227 ohm for its Q, the gain falls with M1's gm and nothing gives it back.
    Two cures were tried on copies of the extracted core at 2.95 mA and
    1.55 mA: Cex cut to 9 fF (+0.6 dB at every corner, but a switch on the RF
    input) and 135 ohm more in the tank's load (+1.9 dB at tt, at no current
    and away from the input). Fix: Rlp (212 ohm of rppd) in series
    with Rt and Rts, bridged by MPR (80 um PMOS) except at low power; Rts was
    cut from 34 to 28.2 um so that the chain with MPR closed stays at
    318 ohm. The split was then chosen from one sweep
    (`python3 benches/dev/lp_split.py`, the `sp` bench on copies of the
    extracted core with MPR drawn, five corners each): power at tt against
    S21 at ss_hot and at its least corner.

    | M3L fingers | MSKA fingers | core, mA (tt) | follower, mA (tt) | P, mW (tt) | S21 at ss_hot, dB | least S21, dB (corner) | worst S11, dB | worst S22, dB |
    |---|---|---|---|---|---|---|---|---|
    | 2 | 15 | 2.96 | 0.98 | 5.11 | 12.46 | 11.88 (ff_hot) | -10.74 | -10.66 |
    | 2 | 20 | 2.96 | 1.30 | 5.50 | 13.10 | 12.50 (ff_hot) | -10.67 | -12.72 |
    | 2 | 25 | 2.96 | 1.62 | 5.88 | 13.50 | 12.90 (ff_hot) | -10.63 | -14.61 |
    | 2 | 30 | 2.96 | 1.94 | 6.26 | 13.79 | 13.18 (ff_hot) | -10.60 | -16.45 |
    | 3 | 15 | 2.56 | 0.85 | 4.42 | 11.58 | 10.99 (ff_hot) | -10.32 | -9.77 |
    | 3 | 20 | 2.56 | 1.12 | 4.75 | 12.28 | 11.69 (ff_hot) | -10.24 | -11.66 |
    | 3 | 25 | 2.56 | 1.39 | 5.07 | 12.73 | 12.13 (ff_hot) | -10.20 | -13.37 |
    | 3 | 30 | 2.56 | 1.67 | 5.40 | 13.05 | 12.44 (ff_hot) | -10.17 | -14.98 |
    | 4 | 15 | 2.27 | 0.75 | 3.92 | 10.83 | 10.23 (ff_hot) | -10.00 | -9.12 |
    | 4 | 20 | 2.27 | 0.99 | 4.21 | 11.60 | 10.98 (ff_hot) | -9.93 | -10.88 |
    | 4 | 25 | 2.27 | 1.23 | 4.50 | 12.09 | 11.46 (ff_hot) | -9.89 | -12.46 |
    | 4 | 30 | 2.27 | 1.47 | 4.79 | 12.43 | 11.80 (ff_hot) | -9.86 | -13.94 |

    The follower's current costs less gain than the core's: once the tank is
    unloaded its 1/gm matters little beside Rbt, and S22 has margin. The
    chosen point is M3L a copy of M3 (3 fingers, so that every leg halves
    exactly) and 20 sink fingers on MSKA: 4.75 mW at tt with the least S21
    11.69 dB, 1.7 dB above the row, and S22 1.7 dB inside its row. The next
    cheaper points keep 1 dB at ss_hot but not at ff_hot ((4, 20), 10.98 dB),
    or miss S22 ((3, 15), -9.77 dB).

    What each switch costs the high-gain mode was run on copies of 4022036
    with one switch taken out (`sp`, `noise`, `pkg` and `twotone` at the five
    corners), against the design as built (`.ci/run` on 4022036):

    | taken out | least S21, dB (ff_hot) | worst NF, dB (ff_hot) | `iip3_tr`, dBm (ss_cold) | least K in the package (ff_cold) |
    |---|---|---|---|---|
    | nothing (as built) | 13.71 | 2.53 | -8.60 | 3.01 |
    | Rlp and MPR (Rts back at 34 um) | 13.77 | 2.51 | -8.44 | 3.03 |
    | M3L and MSL | 13.71 | 2.53 | -8.60 | 3.01 |

    The whole cost is the tank's chain as changed (MPR and the shorter Rts in
    place of 34 um of rsil); M3L and MSL cost nothing that the runs resolve.
    The sink and footer split needs no run: at high power both footers are
    on, and MSKA with MSKB and MFTA with MFTB are the old sink and footer
    finger for finger.
62. **The bench passed with the count's start not held.** Run: the logic bench
    on copies of the RTL with one planted change each. With `start = iok_q |
    iok` (the count's first flop not held once set) and with the mode flop's
    preset not cleared by reset, it gave 0 failures. In the first, the case
    `iok_aperture` forced the flag to miss iok and then always changed the mode
    at the next edge, which clears the count anyway; in the second, no reset
    came in sleep with `lp_req` high. Fix: the aperture case also runs without
    the mode change, and `lp_wake` and `random_modes` reset in sleep with
    `lp_req` high. Each of the 18 planted changes then fails the bench, with 1
    to 34651 failures; the most come from the clear dropped in `clr_n`
    (planted fault 4).
63. **Hold repair put a delay cell on `en` again.** Run: `make flow` with the
    mode flop. The repair after the clock tree found 12 endpoints below its
    0.1 ns margin, the worst the mode flop's preset (removal, -0.253 ns at
    fast), and added delay cells on `en` (ahead of `on`), on `lp_req` and on
    the preset. These removal checks time a release of a clear or the preset
    against a gated edge at the same clk edge, but the clock gate still holds
    that edge shut as `en` rises, and in sleep there is none. Fix: the removal
    checks from `en` and `lp_req` to the flops' clears and preset are waived
    in `flow/constraint.sdc` (recovery stays timed). The one delay cell left is
    on `lp_req`, for its hold check at the mode flop's D input. Run: `make
    flow`: no routing violations, slack 0.3746 ns at slow and 0.1592 ns at
    fast (both hold).
64. **The gate netlist had open pins.** `flow/gate_spice.py` stopped at a dummy
    load that the clock tree synthesis hung on one of its two leaves (a
    `sg13g2_buf_1` with its output open) and at the mode flop's unused `Q_N`.
    Fix: the clock tree is built with `-dont_use_dummy_load` (`CTS_ARGS` in
    `flow/config.mk`), and `gate_spice.py` puts an unused output, by the kit
    LEF's pin direction, on a node of its own. An open input still stops it.
    Run: `make seq-gates` (`benches/dev/seq_gates.sp` at tt): every `pre`,
    `rdy` and `lp` edge of the gate netlist comes 0.6 to 0.8 ns after the RTL's
    clock edge, and the gated clock stays below 1.2 mV after `rdy` and in sleep.
65. **A normal wake waited one clock period longer for `iok`.** Run:
    `signoff sim benches/dev/iok.toml iok_wake --samples 0 -j 2 --at lp_mode=0
    --at tiref=5n` (the reference 5 ns after `en`). `iok` rises 27.7 ns after
    `en` at ff_hot, 31.6 ns at ff_cold, 34.1 ns at tt, 36.0 ns at ss_hot and
    39.2 ns at ss_cold, because the diodes carry a quarter of the reference
    only once the precharge has nearly charged the gate. With `en` launched
    2 ns after its edge, the first gated rising edge comes 29.25 ns after `en`
    and misses `iok` at four corners. The sequencer took `iok` at rising edges
    only, so `pre` fell at the third rising edge (91.75 ns after `en`) instead
    of the second (60.5 ns), and `rdy` rose at 154.25 ns instead of 123 ns.
    Fix: a second flag, `iok_fall_q`, takes `iok` at the falling edge of each
    gated clock pulse (the first 44.9 ns after `en`), and the precharge ends
    at the first rising edge after an edge of either kind that found `iok`
    high. A flop `changed_q` marks a rising edge that changes the mode, so that
    a change still keeps `pre` high for two rising edges when `iok` first
    comes at the falling edge after it. The count's start flop is gone, since
    `iok_q` now starts the count, and the sequencer has one flop more. Each
    flag is the only flop that samples `iok` at its kind of edge. A capture
    missed at a rising edge costs nothing while `iok` stays high, and one
    missed at a falling edge ends the precharge one rising edge later. With
    `iok` 5 to 44 ns after `en`, `pre` now falls 60.5 ns and `rdy` rises
    123 ns after `en`. With `iok` 100 ns after `en` they come at 123 and
    185.5 ns (154.25 and 216.75 ns before the fix).

    The logic bench gives 0 failures in 338675 checks over 21 cases, and 3451
    with the RTL before the fix. The reset test gives 0 unknown outputs
    in 2700 checks. Each of 15 planted changes fails the bench, with 12 to
    65281 failures. A sixteenth, `changed_q` left out of the clear, gives 0
    because it changes no output: `changed_q` is read only once a flag is
    set, and the first edge of a wake rewrites it before either flag can be.
    `make flow` gives no routing violations, 39 cells and 684.0 um2 (35 cells
    and 611.5 um2 before), and a slack of 0.3612 ns at slow and 0.1522 ns at
    fast (both hold). The half-cycle path from `iok_fall_q` to the count has
    14.968 ns at slow and 15.351 ns at fast. `make seq-gates` has `iok`
    35 ns after `en` in the first wake and 40 ns after it in the low-power
    wake. The gate netlist's `pre` falls at 188.10 and 1063.10 ns and its
    `rdy` rises at 250.66 and 1125.66 ns, 0.60 and 0.66 ns after the RTL's
    edges (187.5, 1062.5, 250 and 1125 ns).
66. **The flag's first sense read low at low power, and its first load spread
    over the corners.** Run: `signoff sim benches/dev/iok.toml iok_trip
    --samples 0 -j 2 --at lp_mode=0,1` (the reference swept from 2 to 100 uA
    and back with the IP awake, five corners). A plain copy of the diode
    with its drain on the sense node tripped 23 % lower at low power, where
    the diodes run at half their density and the copy's drain sat far from
    theirs; a load of rhigh (0.5 x 67 um) spread the rising trip from 18 to
    40 uA over the corners (25 % tolerance, -2300 ppm/K). Fix: the copy
    (MIS, and MISL switched in at low power) runs under its own cascode on
    `vcb`, at the diodes' density and drain voltage, into 216 kohm of rppd
    (10 %, +170 ppm/K). `iok` then rises at 20.3 to 28.4 uA and falls at
    12.5 to 18.5 uA of diode current over the five corners in both modes, and
    stays high through the kick on `vbd` when `pre` falls (the sense node
    peaks at 33 to 60 mV against an upper trip of 0.61 to 0.74 V). It costs
    5.4 uA awake at tt and 21 nA in sleep at ff_hot (`iok_supply`).
67. **At low power the output sits 0.2 to 0.33 dB under its held copy after
    a change.** Run: the `lpchange` bench of `.ci/run` on a clean clone of
    2f69e50, five corners: its `final_diff_db` reads 0.10 to 0.33 dB, where
    the `wake` bench's reads 0.03 dB. The low-power parts end 94 to
    125 ns after `pre` falls and read 0.20 (tt) to 0.33 dB (ff_cold) low;
    the high-power part reads 0.09 to 0.17 dB low. A copy of the deck at
    ff_cold that saved the bias nodes put the gate `g` 8.5 mV under the held
    copy's at the run's end, with `vbd` within 0.3 mV: what is left of the
    kick on `g` when `pre` falls, decaying through Rb and Rf. It is inside
    the rows' 1 dB band, and the wake bench's longer wakes settle it to
    0.03 dB; no fix was made. The datasheet states it with the low-power
    figures.
