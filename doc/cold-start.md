# Cold start

This is the record of one run made outside CI: `make cold-start` at tt (1.2 V,
27 C), on the circuit of commit 4022036 with this deck (it saves the new
sequencer's flops). The deck is
`benches/cold_start.sp`; the core is the extracted layout, the bias, switch
buffer and pad blocks are schematics and the sequencer is the flow's gate netlist
on the kit's standard cells (`make flow`).

## What the run does

- The supply ramps from 0 V to 1.2 V in 200 ns, with the clock running and
  `en` low. The clock and `en` swing to the ramping rail, as they would from a
  radio controller on the same supply.
- `rst_n` is held low until 250 ns, 50 ns after the ramp, and then released.
- `en` rises 2 ns after the clock edge at 10 periods (314.5 ns), falls at 18
  periods and rises again at 21 periods, with `lp_req` low. The reference
  current follows `en` 5 ns later, as in the `wake` bench.
- A second copy of the IP, awake on a steady supply, gives the settled level
  for the wake extractor (`python3 -m tabwakelna.wake`).

## Results

| figure | value | what it shows |
|---|---|---|
| `on` during the ramp and reset, highest | 0.095 V at 75 ns | the amplifier stays off |
| `pre` during the ramp and reset, highest | 0.22 V at 77 ns (vdd 0.46 V) | no precharge is started |
| `rdy` during the ramp and reset, highest | 0.31 V at 77 ns (vdd 0.46 V) | see the note below |
| `lp` during the ramp and reset, highest | 0.21 V at 82 ns | |
| gated clock during the ramp and reset, highest | 0.22 V at 58 ns | |
| count bits and flags (`iok_q`, `iok_fall_q`, `changed_q`) just before the release of reset | all 0 (below 1e-6 of vdd) | the count and the flags start cleared |
| `on` after `en` rising, first wake | 0.23 ns | |
| `iok` after `en` rising, first wake | 34.2 ns | after the first rising edge, before the first falling one |
| `pre` high time, first and second wake | 61.1 ns, 61.1 ns | to the second rising edge, as in the datasheet |
| `rdy` after `en`, first and second wake | 123.6 ns, 123.6 ns | two rising edges after `pre` falls |
| wake time, first and second wake | 62.75 ns, 61.35 ns | the `wake` bench at tt reads 62.75 ns; the bias, with its amplifier and cascode legs, starts from the ramped supply and the reference alone |
| settled gain after the wake | 14.46 dB | the `wake` bench at tt reads 14.46 dB |
| settled level against the awake copy | 0.029 dB | |
| mean supply current from 250 to 312.5 ns | 9.14 uA | the sleep after the reset; see the note below |

Notes:
- While the supply is below about 0.5 V, the gates' outputs are not driven
  to a defined level: `rdy` reached 0.31 V when vdd was 0.46 V. Your
  controller must ignore `rdy` until its own reset is released, as it would on
  a shared supply.
- The mean supply current from the release of reset to the first wake was
  3.56 uA before the follower's source got its sleep pull-up (design note
  45), against 0.69 uA in a settled sleep; it was 0.52 uA after that fix, and
  it was 0.67 uA on the circuit before the low-gain shunt. On this circuit it
  is 9.14 uA (9.07 uA on db26c29, before the low-power mode): the shunt's 3 pF capacitor, from the tank (at `vdd`) to the
  switch's drain, charges through its 31 to 71 kohm pull-up, which is held
  low in sleep, with a time constant of 100 to 200 ns, and the window opens
  only 50 ns after the ramp; this run does not show the settled sleep, which
  the `supply` bench gives (ipd, about 0.5 us after sleep entry).
