# tabwakelna

tabwakelna is a duty-cycled 2.44 GHz low-noise amplifier, hard IP for IHP
SG13G2 at 1.2 V, for the receiver of an industrial wireless sensor node that
wakes, listens and sleeps. It is an inductively degenerated cascode on
sg13_lv_nmos devices, sized by power-constrained noise matching (an added
gate-source capacitor Cex), with a ratioed-mirror bias whose RC filters are
bypassed while a sequencer's precharge pulse lasts, so that every wake from
power-down reaches full gain in about 63 ns. The mirror's copies share their
diodes' drain voltages (cascodes on a common low drain, and a small amplifier
on the follower's leg), so that the core's 4.5 mA and the follower's 7.0 mA
hold within 8 % over process, supply and temperature. A source follower with a 27 ohm
back-termination drives the 50 ohm port of an interstage filter. The input
stage returns on its own pin, `vssrf`. The two RF pads (`lgo`, where the
outside gate coil lands, and `rfout`) carry the kit's 2 kV ESD diode pair.
A gain pin, `lg`, steps the gain down about 17 dB for strong signals while
awake: a switch in the core loads the tank, and nothing else moves. A
low-power listen mode, requested through the sequencer (`lp_req`), halves
every bias leg, runs the follower on 20 of its sink's 70 fingers and puts
more resistance in the tank's load: 4.7 mW at tt against 14.4 mW, with
S21 above 11.6 dB and NF below 3 dB at every corner. The bias flags the
reference's arrival (`iok`), and the sequencer counts its precharge from that
flag, so that a late reference costs about its own delay and no more.

## Block diagram

```
          Lg (coil, Q=15)            lna_core                            lna_buf
rfin ─50Ω─┤L├─ lgo ─Cdc─┬─ g ──┤M1├─ mid ─┤M2├─ tank ─┬──────── SF ──┬─ Rbt ─ Cout ─ rfout ─50Ω
                        │ Cex g–src │src   vcas(Ccas)│ CT ║ Rt ║ LT    sink (gate vbs), footer (on)
                   Rb ──┤           Ls (coil) ─ vssrf  vdd              Cdec + Rdec across vdd–vss
 iref ► lna_bias: M3 diode under its cascode (vbd) ─Rf─ vbf(Cf) ─Rb─► g;  vcb, vcas legs
                  buffer leg: M4 (cascode) ► MP1/MP2 ► M5 (drain d5) ─ lna_ota (d5 = sfr) ─ vsd ─Rq─ vbs(Cq) ─► sink
 clk rst_n en lp_req ► lna_seq ─ on, pre, lp ─► lna_pdwake: drivers; vcas to vdd while pre; g, vbs low in sleep;
                 rdy ◄──  ▲ iok ◄── lna_bias      Rf, Rb, Rq bypassed and M5 a diode while pre;
 lg ────────────────────────────────► lgon = on AND lg ─► MN: tank ─Cb─ Rsh ─MN─ vss (low gain);
                                      hg = on AND NOT lg ─► Rpu: MN's drain held near vdd (high gain)
                                      lpon = on AND lp ─► M3L beside M3 (every leg at half), MPR opens (Rlp in Rt)
                                      hpon = on AND NOT lp ─► MFTB: 50 of the sink's 70 fingers (high power)
```

| block | file | what it is |
|---|---|---|
| `lna_core` | `design/lna_core.spice` | M1 and M2 (15 rfnmos cells of 9 fingers each), Cex, Cdc, CT, Rt (rppd, rsil and the low-power Rlp in series, MPR across Rlp), Ccas, and the low-gain shunt (Cb, Rsh, MN, Rpu): the drawn core (`layout/lna_core.py`) |
| `lna_bias` | `design/lna_bias.spice` | M3 diode (1:45 to M1) and the low-power diode M3L beside it, M4 under cascodes on `vcb`, the `vcb` and `vcas` legs, Rsrc, Rf/Cf, Rb; the buffer leg (1:70 to the sink) with Rq/Cq and a follower replica; the reference flag `iok` |
| `lna_ota` | `design/lna_ota.spice` | the amplifier that holds M5's drain at the follower replica's source, resting while `pre` |
| `lna_pdwake` | `design/lna_pdwake.spice` | drivers, vcas driver, the low-gain and power-mode drivers (`lg` and `lp` gated with `on`), sleep pull-downs, precharge transmission gates (across Rf, Rb, Rq and M5) |
| `lna_buf` | `design/lna_buf.spice` | source follower, sink in two parts (20 and 50 fingers) with a footer switch each, back-termination Rbt, Cout, supply decoupling |
| `lna_esd` | `design/lna_esd.spice` | an RF pad: the kit's `diodevdd_2kv` and `diodevss_2kv` and the pad's estimated 40 fF |
| `coil` | `design/coil.spice` | lumped coil, Q = 15 at 2.44 GHz (not drawn), and the three coil values |
| `tabwakelna` | `design/tabwakelna.spice` | top level: the four blocks, the two pads, the return diodes between `vss` and `vssrf`, and Lg, Ls, LT |
| package | `design/package.spice` | the bond wires that the datasheet states (benches only) |
| `lna_seq` | `rtl/lna_seq.sv` | wake sequencer with the power-mode flop (`rtl/lna_seq_mode.sv`) and clock gate (SystemVerilog); the benches run its gate netlist from the stock OpenROAD flow on the kit's standard cells (`make flow`) |
| model | `model/tabwakelna.va` | Verilog-A model of the whole IP for OpenVAF, fitted at each corner by the `model` bench |

## Pins and package

| pin | function |
|---|---|
| `rfin`, `rfout` | RF input (through Lg to the `lgo` pad) and output pad, 50 ohm, each on a 1 nH pin wire |
| `iref` | 100 uA reference, off in sleep |
| `on`, `pre`, `lp` | from the sequencer: on, precharge and low power |
| `iok` | to the sequencer: the reference current is present |
| `lg` | gain step: high for about 17 dB less gain, any time while awake; ignored in sleep |
| `clk`, `rst_n`, `en`, `lp_req`, `rdy` | the sequencer's clock (32 MHz), reset, wake request, low-power request and ready |
| `vdd` | 1.08 to 1.32 V, one 2 mm pin wire (2 nH + 0.2 ohm) |
| `vss` | ground of every block but the input stage, two downbonds to the paddle |
| `vssrf` | the input stage's return (end of Ls), four downbonds to the paddle (0.24 nH together), which are part of the source degeneration |

Stability is shown with that package in the `pkg` bench (row `k_pkg`), and
over the wires' spread in `doc/package-spread.md`, which also sweeps one
board return shared by both RF ports: it must stay below 0.3 nH.
The rail clamp between `vdd` and `vss` belongs to the chip's pad ring and is
not part of the IP (`doc/datasheet.md`, Pins).

## Results

The figures below are from `.ci/run` on a clean clone of commit 2f69e50 with
an empty HOME (2026-12-25, 26 minutes on 8 cores), which runs `signoff run
signoff/lna_core.toml` and `signoff run signoff/tabwakelna.toml` over the five
locked corners (tt; ss_hot, ss_cold: 1.08 V, 105 / -40 C, wcs passives;
ff_hot, ff_cold: 1.32 V, 105 / -40 C, bcs passives) and 16 fixed-seed
mismatch samples at tt. The core (`lna_core`) is the extracted layout
(Magic's capacitance, each drawn rfnmos cell one RF device at the model's
`pre_layout=1`); the bias, amplifier, switch, buffer and pad blocks are
schematic with estimated wire loads, so signoff labels the rows "on the
schematic"; the sequencer in the `wake`, `wakelate`, `lpchange` and `supply`
benches is the flow's gate netlist on the kit's standard cells. `signoff run
signoff/lna_core.toml` ends in SIGNOFF PASS (zero DRC errors, LVS match). The
verdict of `signoff run signoff/tabwakelna.toml` is SIGNOFF OPEN: every row is
met, and the one planted fault that its row does not catch stands in
`signoff/pending` with the entry that catches it. `.ci/run` on a clean clone
of 4022036, which adds only records and one extractor function shared
between two benches, gave the same sign-off values line for line
(27 minutes). Most of the 26 minutes are
the transient benches: `lpchange` (three copies of the IP), `wake` and
`wakelate` take about 7, 7 and 3 minutes a corner with eight runs at once.

| row | limit | worst (corner) | range over corners |
|---|---|---|---|
| S21 at 2.44 GHz | >= 10 dB | 13.71 dB (ff_hot) | 13.71 to 15.13 dB |
| S11, 2.40 to 2.4835 GHz | <= -8 dB | -12.77 dB (ss_hot) | -16.25 to -12.77 dB |
| NF at 2.44 GHz | <= 4.5 dB | 2.53 dB (ff_hot) | 1.56 to 2.53 dB |
| Rollett K, 0.1 to 10 GHz | > 1 | 30.5 (ss_hot) | 30.5 to 39.6 |
| wake-up, enable to within 1 dB | <= 150 ns | 62.99 ns (ss_hot) | 62.32 to 62.99 ns |
| power-down current, with the sequencer's gate netlist | <= 5 uA at ff_hot | 2.09 uA |  |
| active power | <= 18 mW at tt | 14.36 mW |  |
| gain after a wake (function_tt, function) | >= 10 dB | 13.70 dB (ff_hot) | 13.70 to 15.01 dB |
| S21, 16 mismatch samples | >= 10 dB | 14.13 dB | 14.13 to 15.19 dB |
| NF, 16 mismatch samples | <= 4.5 dB | 2.06 dB | 1.87 to 2.06 dB |
| model against transistors, S21 at 2.44 GHz | <= 1 dB | 0.024 dB (ss_hot) | 0.007 to 0.024 dB |
| sequencer bench, failed checks | 0 | 0 of 338675 | |
| sequencer reset test, unknown outputs | 0 | 0 of 2700 | |
| sequencer routing violations | 0 | 0 | |
| sequencer slack, slow and fast, 5 % derate | >= 0 ns | 0.361 ns slow, 0.152 ns fast | |
| S11 with the pads, signed model setting (project row `s11_centred`) | <= -10 dB | -12.77 dB (ss_hot) | -16.25 to -12.77 dB |
| S11 at `pre_layout=0` (project row `s11_pl0`) | <= -10 dB | -13.08 dB (ff_cold) | -15.58 to -13.08 dB |
| S22, 2.40 to 2.4835 GHz (project row) | <= -10 dB | -13.09 dB (ff_cold) | -19.22 to -13.09 dB |
| K in the package, RF pin wires included (project row) | > 1 | 3.01 (ff_cold) | 3.01 to 3.43 |
| IIP3, transistor two-tone at -30 dBm a tone (project row `iip3_tr`) | >= -10 dBm | -8.60 dBm (ss_cold) | -8.60 to -4.21 dBm |
| wake final level against the awake copy (project row) | <= 0.1 dB | 0.034 dB (ff_cold) | 0.026 to 0.034 dB |
| core current, the current in Ls (project row `i_core`) | 4.14 to 4.86 mA | 4.67 mA (ff_hot) | 4.55 to 4.67 mA |
| sink current of the follower (project row `i_follower`) | 6.44 to 7.56 mA | 6.78 mA (ss_hot) | 6.78 to 7.08 mA |
| awake power at every corner (project row `p_active_all`) | <= 18 mW | 16.18 mW (ff_hot) | 12.73 to 16.18 mW |
| phase margin of `lna_ota`'s loop (project row `ota_pm`) | >= 60 deg | 72.8 deg (ff_hot) | 72.8 to 86.2 deg |
| low gain: step, S21 at high gain less at low gain (project row `lg_step`) | 14 to 20 dB | 15.88 dB (ff_cold) | 15.88 to 17.56 dB |
| low gain: S11, 2.40 to 2.4835 GHz (`s11_lg`) | <= -8 dB | -17.84 dB (ss_hot) | -24.16 to -17.84 dB |
| low gain: Rollett K (`k_lg`) | > 1 | 503 (ff_hot) | 503 to 1019 |
| low gain: K in the package (`k_pkg_lg`) | > 1 | 4.07 (ff_cold) | 4.07 to 4.26 |
| low gain: NF (`nf_lg`) | <= 10 dB | 7.10 dB (ss_hot) | 4.82 to 7.10 dB |
| low gain: IIP3, two tones at -20 dBm a tone (`iip3_lg`) | >= -5 dBm | -0.87 dBm (ss_cold) | -0.87 to 3.14 dBm |
| `lg` edge to the new level within 1 dB, either way (`lg_settle`) (ideal supply) | <= 20 ns | 2.84 ns (ff_cold) | 2.41 to 2.84 ns |
| power-down current with `lg` held high (`ipd_lg`) | <= 5 uA at ff_hot | 2.12 uA |  |
| low power: S21 (`s21_lp`) | >= 10 dB | 11.69 dB (ff_hot) | 11.69 to 13.40 dB |
| low power: S11, 2.40 to 2.4835 GHz (`s11_lp`) | <= -8 dB | -10.24 dB (ss_hot) | -11.15 to -10.24 dB |
| low power: S22 (`s22_lp`) | <= -10 dB | -11.65 dB (ss_hot) | -17.94 to -11.65 dB |
| low power: NF (`nf_lp`) | <= 4.5 dB | 2.98 dB (ff_hot) | 1.88 to 2.98 dB |
| low power: Rollett K (`k_lp`) | > 1 | 15.2 (ss_hot) | 15.2 to 16.1 |
| low power: K in the package (`k_pkg_lp`) | > 1 | 3.63 (ff_hot) | 3.63 to 3.78 |
| low power: awake power, supply transient (`p_lp`) | <= 6 mW at tt | 4.74 mW |  |
| low power: phase margin of `lna_ota`'s loop (`ota_pm_lp`) | >= 60 deg | 67.5 deg (ff_hot) | 67.5 to 78.1 deg |
| wake straight into low power (`wake_lp`) | <= 150 ns | 68.97 ns (ff_hot) | 62.07 to 68.97 ns |
| `lp_req`'s clock edge to the new level within 1 dB, either way (`lp_change`) | <= 150 ns | 99.17 ns (ff_hot) | 95.06 to 99.17 ns |
| low gain at low power: S11 (`s11_lg_lp`) | <= -8 dB | -12.94 dB (ss_hot) | -15.20 to -12.94 dB |
| low gain at low power: Rollett K, same run (`k_lg_lp`) | > 1 | 336 (ff_cold) | 336 to 647 |
| wake with the reference 40 ns late (`wake_late`) | <= 150 ns | 93.58 ns (ss_hot) | 92.78 to 93.58 ns |
| core input resistance, core alone (lna_core.toml) | 35 to 70 ohm | met at tt, ss_hot, ff_cold | 53.7 to 54.6 ohm |
| the same with the low-gain shunt on (lna_core.toml, `core_rin_lg`) | 35 to 70 ohm | met at tt, ss_hot, ff_cold | 61.5 to 63.5 ohm |
| LU.b and wide-line spacing (lna_core.toml) | 0 violations | 0 | |
| NF at tt (stretch) | <= 3.5 dB | 1.99 dB |  |
| IIP3 from the model (stretch) | >= -10 dBm | -8.99 dBm (ss_cold) | -8.99 to -4.79 dBm |
| input P1dB (recorded, the slow corners) | no limit | -18.6 dBm (ss_cold) | -18.6 to -17.6 dBm |
| output peak within 30 ns after `en` falls, tone included (recorded) | no limit | 90.8 mV (ff_cold) | 60.9 to 90.8 mV |
| output peak within 30 ns after `en` rises, before the wake's own pulse, tone included (recorded) | no limit | 57.2 mV (ff_hot) | 1.8 to 57.2 mV |
| the -40 dBm tone's settled peak at `rfout` (recorded) | no limit |  | 15.4 to 17.9 mV |
| planted faults | each caught | 3 of 4 by their rows; Cex at a tenth caught by `make sizing` (listed miss) | |

The low-gain step is a load switched onto the tank (design notes 57 to 59):
steering part of M1's current past the tank, the first plan, put the
low-gain NF at 11.7 to 12.6 dB. The low-power mode halves every bias leg,
keeps 20 of the sink's 70 fingers and puts Rlp in the tank's load (design
note 61). Its switches cost the high-gain mode 0.07 dB of S21 (13.78 dB at
ff_hot before them), 0.02 dB of NF and 0.17 dB of `iip3_tr` (-8.43 dBm at
ss_cold before them), and the core grew to 126.27 x 131.36 um. The
reference flag and the larger sequencer (39 cells against 18) raised the
power-down current at ff_hot from 1.70 to 2.09 uA. The awake supply current
at high power spans 11.79 to 12.26 mA over the five corners, and the figure
of merit G/((F-1)P) at tt is 3.39 /mW (S21 14.52 dB, NF 1.99 dB, 14.37 mW
from the `sp` bench's operating point). Of the three goals of the re-trim
(design note 56), two stay missed; they are goals, not rows:

| goal | figure (corner) |
|---|---|
| S21 >= 14 dB at the worst corner | 13.71 dB (ff_hot), missed |
| `iip3_tr` >= -8.5 dBm at the worst corner | -8.60 dBm (ss_cold), missed |
| NF <= 2.3 dB at the worst corner | 2.53 dB (ff_hot), missed |

Also in `signoff/pending`: the follower's headroom line of the design review
(out of reach after three recorded attempts; 0.174 V at ss_cold with the sink
held at 6.8 mA), the power-down current above the 2 uA aimed at, and the
crossing corners (`doc/crossings.md`, `make crossings`, outside CI), which
were last run before the low-power mode: there every figure that was measured
met its row, and the `wake` bench at ff_hot_wcs stopped on 'timestep too
small' (design note 60). The datasheet (`doc/datasheet.md`) gives every row
with its source and the run that made it, a table of the modes at their
worst corners, and the comparison with the published design.

## Commands

The project needs these tools on the machine: `ngspice` (45), Icarus
Verilog (`iverilog`), OpenVAF, Yosys with `read_slang`, OpenROAD with
OpenROAD-flow-scripts under `FLOW_HOME`, KLayout, Magic and Netgen, Python 3
with numpy, scikit-rf, gdstk, klayout, matplotlib, pyyaml and pytest, the IHP
SG13G2 kit under `PDK_ROOT`, and `signoff`, the project's sign-off command
(`signoff help`). Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off; `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

The main job, every bench at the typical corner with the table of figures:

    make typical

The tests: pytest on the extractors, then `signoff run` on every configuration
in `signoff/`, then the list of what is not met or not built yet:

    make test

`make sizing` prints the sizing steps; `make layout` draws the core and
extracts it; `make flow` takes the sequencer through the stock OpenROAD flow
and writes its gate netlist; `make datasheet` draws the datasheet's curves and
fills its results table from the last whole `signoff run`; `make cold-start`,
`make crossings` and `make pkg-spread` make the records outside CI; `make
one-cell` compares one drawn M1 cell, extracted by Magic, with the model's
`pre_layout` terms (design note 38); `make tran-gain` holds the wake bench's
integration settings against S21; `make seq-gates` runs the sequencer's gate
netlist at transistor level against the RTL's edges; `python3
benches/dev/lp_split.py` repeats the sweep that chose the low-power split
(design note 61), and `signoff sim benches/dev/iok.toml BENCH` (`iok_trip`,
`iok_wake`, `iok_supply`) characterises the reference flag;
`.ci/run` installs what the project uses and runs `make` and `make test`.

`.ci/run` on a clean clone of 1d8862f with an empty HOME (2026-12-26; that
commit changed documents, one table label of `doc/datasheet.py` and one
comment, no deck) took 42 minutes, over the 30 minutes that CI must keep, on
a machine with other load (15-minute load average 4.7). Every row of
`signoff/tabwakelna.toml` was met and the spec phase took 2007 s. ngspice's logs
print no CPU time, so the table gives each bench's wall seconds, from the
first and last file times of each run's folder, summed over its runs with
eight at once, beside the simulation CPU seconds of the CI run of a8f93c6,
summed over the five corners, as recorded from that run (each bench with no
figure there was under 100 s):

| bench | runs | wall s, 1d8862f | CPU s, a8f93c6 |
|---|---|---|---|
| `lpchange` | 5 | 3824 | 2468 |
| `wake` | 5 | 3482 | 2009 |
| `wakelate` | 5 | 1485 | 956 |
| `twotone` | 5 | 1147 | 732 |
| `p1db` | 2 | 796 | 484 |
| `model` (two decks at once) | 5 | 790 | under 100 |
| `supply` | 4 | 788 | 464 |
| `lgstep` | 5 | 558 | 345 |
| `sp` (16 samples included) | 21 | 311 | 187 |
| `noise` | 21 | 131 | under 100 |
| `flow` | 1 | 110 | under 100 |
| `pkg` | 5 | 42 | under 100 |
| `loop` | 10 | 31 | under 100 |
| `logic` | 1 | 2 | under 100 |

The datasheet for integration is `doc/datasheet.md`.

## Layout of the tree

- `design/`: the SPICE subcircuits, one block a file, and the package model.
- `layout/`: the core's layout script (`lna_core.py`, drawing on the kit's
  layers in `block.py`, kit PCells through `pcells.py`), the extracted netlist regrouped into the drawn RF cells
  (`cells_netlist.py`), the project's own LU.b and wide-line spacing measure
  (`rules.py`), the one-cell comparison (`one_cell.py`) and the layout plot
  (`plot_lna_core.py`).
- `rtl/`: the sequencer with its clock gate and power-mode flop, and those two
  on the kit's cells for the flow.
- `tb/`: the sequencer's self-checking bench and reset test (Icarus), run by
  the `logic` bench (`tabwakelna/logic.py`).
- `flow/`: the sequencer's stock OpenROAD flow settings, its constraints, the
  `flow` bench's script and the gate netlist writer (`gate_spice.py`).
- `model/`: the Verilog-A model and the decks of the `model` bench
  (`tabwakelna/model.py` runs them; `tabwakelna/modelfit.py` holds the
  model's equations, their fits and the two-tone measurement).
- `benches/`: ngspice decks named as the rows name them (`sp`, `pkg`, `noise`,
  `wake`, `wakelate`, `lpchange`, `supply`, `p1db`, `twotone`, `loop`,
  `lgstep`, `core_zin`), shared parts (`awake.inc`, `wakeup.inc`), the cold
  start (`cold_start.sp`), the package spread (`pkg_spread.py`), the one-cell
  deck (`one_cell.sp`), and in `benches/dev/` the runs outside CI: the
  integration check of `make tran-gain`, the reference flag's benches
  (`iok.toml`), the sequencer's gate-netlist check (`seq_gates.sp`) and the
  low-power split sweep (`lp_split.py`).
- `sizing/`: the four sizing steps (`make sizing`).
- `tabwakelna/`: the extractors (S-parameters, K and mu, NF and its
  contributors, wake time and settled gain, the settling of the gain step and of the
  power-mode changes, loop gain and phase margin), Python on numpy and scikit-rf,
  run as the benches' post scripts, and the commands of the `model`, `logic`
  and `flow` benches; their tests are in `tests/`, with inputs
  the project writes in `tests/cases/` and planted faults in `tests/faults/`.
- `signoff/`: the configurations (`tabwakelna.toml` of kind models,
  `lna_core.toml` of kind analog), the locked limits copy and `pending`.
- `crossings/`: the configuration and table script of `make crossings`, run
  outside CI.
- `doc/`: `design_review.rst` (the review table), `design-notes.md` (each
  design failure with its cause and fix), `crossings.md` and
  `package-spread.md` (generated records), `cold-start.md` (the record of
  `make cold-start`), `datasheet.md` with its generator `datasheet.py` (its
  curves in `curves.py`), `img/` (the datasheet's curves and the layout
  plot).
