# tabwakelna

tabwakelna is a duty-cycled 2.44 GHz low-noise amplifier, hard IP for IHP
SG13G2 at 1.2 V, for the receiver of an industrial wireless sensor node that
wakes, listens and sleeps. It is an inductively degenerated cascode on
sg13_lv_nmos devices, sized by power-constrained noise matching (an added
gate-source capacitor Cex), with a ratioed-mirror bias whose RC filters are
bypassed while a sequencer's precharge pulse lasts, so that every wake from
power-down reaches full gain in about 60 ns.

## Block diagram

```
          Lg (coil, Q=15)          lna_core                              lna_buf
rfin ─50Ω─┤L├─ lgo ─Cdc─┬─ g ──┤M1├─ mid ─┤M2├─ tank ─┬──────── SF ──┬─ Cout ─ rfout ─50Ω
                        │ Cex g–src │src  vcas(Ccas)  │ CT ║ Rt ║ LT   sink (gate vbs)
                   Rb ──┤           Ls (coil)         vdd              footer (gate on)
 iref ► lna_bias: M3 diode (vbd) ─Rf─ vbf(Cf) ─Rb─► g    buffer leg: vsd ─Rq─ vbs(Cq) ─► sink
 clk rst_n en ► lna_seq ─ on, pre ─► lna_pdwake: drivers; vcas high when on; g, vbs low in sleep;
                          rdy ◄──                 Rf, Rb, Rq bypassed by transmission gates while pre
```

| block | file | what it is |
|---|---|---|
| `lna_core` | `design/lna_core.spice` | M1 and M2 (15 unit cells each, rfmode=1), Cex, Cdc, CT, Rt, Ccas: the block to be drawn |
| `lna_bias` | `design/lna_bias.spice` | M3 diode (1:45 to M1), Rf/Cf, Rb; the buffer leg (1:70 to the sink) with Rq/Cq |
| `lna_pdwake` | `design/lna_pdwake.spice` | drivers, vcas driver, sleep pull-downs, precharge transmission gates |
| `lna_buf` | `design/lna_buf.spice` | source follower, sink with its footer switch, Cout |
| `coil` | `design/coil.spice` | lumped coil, Q = 15 at 2.44 GHz (not drawn) |
| `tabwakelna` | `design/tabwakelna.spice` | top level: the four blocks and Lg, Ls, LT |
| `lna_seq` | `rtl/lna_seq.sv` | wake sequencer (SystemVerilog), run in the benches through d_cosim (Icarus) |

Sizes trace to `make sizing` (`sizing/steps.py`, on tables swept from the kit
in ngspice), which prints every size it chose and why.

## Results

All figures below are from the schematic (transistors with estimated wire
loads; no layout is drawn yet), made by `signoff run signoff/tabwakelna.toml`
inside `.ci/run` on a clean clone of commit 8960f56, 2026-12-24, over the five
locked corners (tt; ss_hot, ss_cold: 1.08 V, 105 / -40 C, wcs passives; ff_hot,
ff_cold: 1.32 V, 105 / -40 C, bcs passives) and 16 fixed-seed mismatch samples
at tt. The verdict of that run is SIGNOFF OPEN: every row with a bench is met,
and the rows whose bench is not built yet stand in `signoff/pending`.

| row | limit | worst (corner) | range over corners | source |
|---|---|---|---|---|
| S21 at 2.44 GHz | >= 10 dB | 15.13 dB (ss_hot) | 15.13 to 16.04 dB | schematic |
| S11, 2.40 to 2.4835 GHz | <= -8 dB | -13.42 dB (ss_cold) | -15.52 to -13.42 dB | schematic |
| NF at 2.44 GHz | <= 4.5 dB | 2.30 dB (ss_hot) | 1.45 to 2.30 dB | schematic |
| Rollett K, 0.1 to 10 GHz | > 1 | 14.97 (ff_hot) | 14.97 to 18.46 | schematic |
| wake-up, enable to within 1 dB | <= 150 ns | 62.2 ns (ss_cold) | 62.1 to 62.2 ns | schematic, sequencer RTL in d_cosim |
| power-down current | <= 5 uA at ff_hot | 0.84 uA (ff_hot) | | schematic, sequencer as RTL (its own leakage not in it, R12) |
| active power | <= 18 mW at tt | 14.03 mW (tt) | | schematic |
| gain after a wake (function_tt) | >= 10 dB at tt | 15.54 dB (tt) | | schematic, transient |
| gain after a wake (function) | >= 10 dB | 14.57 dB (ss_hot) | 14.57 to 15.85 dB | schematic, transient |
| S21, 16 mismatch samples | >= 10 dB | 15.62 dB | 15.62 to 16.47 dB | schematic |
| NF, 16 mismatch samples | <= 4.5 dB | 1.86 dB | 1.75 to 1.86 dB | schematic |
| wake final level against the awake copy (project row) | <= 0.1 dB | 0.0036 dB (ff_hot) | 0.0013 to 0.0036 dB | schematic |
| model agreement, logic bench, reset test, flow | see the specification | not built | | pending |
| NF at tt (stretch) | <= 3.5 dB | 1.83 dB (tt) | | schematic |
| IIP3 (stretch, model) | >= -10 dBm | not built | | pending |
| input P1dB (recorded) | no limit | -16.2 dBm (ss_hot) | -18.3 dBm at ss_cold | schematic, short transients |

## Commands

The project needs these tools on the machine: `ngspice` (45, with XSPICE
d_cosim and Icarus), `iverilog`, Python 3 with numpy, scikit-rf and pytest, the
IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the project's sign-off command
(`signoff help`). Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off; `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

The main job, every bench at the typical corner with the table of figures:

    make typical

The tests: pytest on the extractors, then `signoff run` on every configuration
in `signoff/`, then the list of what is not met or not built yet:

    make test

`make sizing` prints the sizing steps; `.ci/run` installs what the project uses
and runs `make` and `make test`.

## Layout of the tree

- `design/`: the SPICE subcircuits, one block a file.
- `rtl/`: the sequencer.
- `benches/`: ngspice decks named as the specification's rows name them (`sp`,
  `noise`, `wake`, `supply`, `p1db`), shared parts (`awake.inc`, `wakeup.inc`, `seq.inc`), and
  development decks (`benches/dev/`) that no row uses.
- `tabwakelna/`: the extractors (S-parameters, K and mu, NF and its contributors,
  wake time and settled gain), Python on numpy and scikit-rf, run as the
  benches' post scripts; their tests are in `tests/`, with inputs the project
  writes in `tests/cases/`.
- `signoff/`: the configuration (`tabwakelna.toml`), the locked limits copy and
  `pending`.
- `doc/`: `review.md` (the design review's findings and what shows each),
  `design-notes.md` (each design failure with its cause and fix).
