Design review
=============

The plan of tabwakelna was reviewed before design work (R1 to R13), its first
whole circuit was reviewed on the schematic at the five corners (R14 to R17),
and the changed plan was reviewed again with short runs (R18 to R22). A second
reading of the plan gave one more case (C1). The landed design was reviewed
on the extracted core (R23 to R31), and the plan that answers it was
reviewed again with short runs (R32 to R36). The landed repairs with pads
were reviewed once more for the accuracy of the bias (R37, R38), and the plan
that answers it with short runs (R39 to R43). The low-gain step gave three
findings of its own while it was built (R44 to R46), and the low-power mode
with its reference flag six more (R47 to R52). Each finding below has the case
that failed, its severity, the fix (or the reason for none), the test or run
that covers it, and its state. "Shown" means that the named run was made and
printed what the line says; "later" means that the fix belongs to a step of
the plan not yet built (a mode, a drawn block or the macro).

Severity: *critical* (the IP does not work), *major* (a locked row or a stated
budget is missed, or a figure is untrustworthy), *minor* (a record, the plan
or the style).

The runs are ``signoff run signoff/tabwakelna.toml`` (all corners and the
mismatch samples), ``signoff run signoff/lna_core.toml`` (the drawn core),
``signoff sim signoff/tabwakelna.toml BENCH --corner CORNER`` (one bench) and
``python3 -m pytest tests``. Figures marked *extracted* come from the drawn
core's extracted netlist with the other blocks as schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 25 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R1
     - ``vcas`` had no DC driver, so M2 was off and the core drew no current.
     - critical
     - ``lna_pdwake`` drives ``vcas`` to vss in sleep and to vdd while
       ``pre`` is high; awake, a leg in ``lna_bias`` holds it (since R41);
       Ccas in the core (6 pF since design note 21).
     - ``sp`` prints ``m2_vds_v``; ``supply`` prints ``ipd_ua``
     - shown
   * - R2
     - ``temp=16.85`` on the source resistor reads 317 K in ngspice 45, so
       NF at the hot corner was off by 0.4 to 0.7 dB.
     - major
     - Source and load ``noisy=0``; F = 1 + v_in,added^2 / (4k 290 K 50 ohm).
     - ``tests/test_noise.py``: matched pads at 27 C and 105 C
     - shown
   * - R3
     - The buffer sink's gate came back through an unbypassed filter:
       about 190 ns to within 1 dB.
     - major
     - Own 100 uA buffer leg, Rq bypassed while ``pre``, short sink.
     - ``wake`` prints ``vbs_err1_mv`` and ``vbs_err2_mv``
     - shown
   * - R4
     - The gated counter never got its clearing edge, so the second wake
       had no precharge.
     - critical
     - The count is cleared while ``en`` is low and the clock gate is
       enabled by ``en`` until the count is full (design notes 28 and 33);
       ``wake`` and ``supply`` run
       sleep, wake, sleep, wake; ``wake_ns`` is the worse wake.
     - ``logic`` (``tb/lna_seq_tb.sv``: back-to-back wakes, a sleep of one
       period, ``en`` shorter than ``pre``, ``en`` at every launch phase);
       fault ``rtl_clear_dropped``; ``wake`` prints ``pre1_ns`` and ``pre2_ns``
     - shown: 0 failures in 87953 checks; the fault gives 22315. The first
       fix (enable ``en | busy``) left a race at the clearing edge that the
       logic bench found (design note 28)
   * - R5
     - ``sg13_lv_nmos`` defaults to rfmode=0: no gate resistance, substrate
       or NQS terms.
     - major
     - rfmode=1 on M1, M2 and the follower; the drawn cells are the kit's
       rfnmos, extracted as RF devices.
     - ``noise`` prints ``m1_rgate_pct``
     - shown, schematic and extracted
   * - R6
     - The precharge window depended on the enable's phase, NMOS-only
       switches turned off at ss_cold, and the reference's arrival was the
       most favourable one.
     - major
     - ``en`` launched from a clock edge, ``pre`` of two clock edges,
       transmission gates with their wells on the driven end, reference 5 ns
       after ``en``.
     - ``wake`` prints ``g_err*_mv``, ``vbs_err*_mv`` and ``vcas_err*_mv``
       (against the awake copy) at every corner
     - shown
   * - R7
     - A bare Q = 15 tank on cap_cmim +-10% detuned by 4.5 %.
     - major
     - Loaded Q ~4.2 with Rt (315 ohm across 3.5 nH; 316 ohm of rppd and
       rsil in series since R42).
     - ``s21`` at ss_hot and ff_cold
     - shown, extracted
   * - R8
     - A class-A follower at 6 mA clipped at 0.3 V peak; headroom at
       ss_cold about 0.1 V.
     - major
     - Buffer at 7 mA, wide follower, wide short sink. The headroom line
       (>= 0.3 V at ss_cold) was tried three times and is out of reach with
       an NMOS follower at 7 mA (design notes 17 and 23).
     - ``sp`` prints ``buf_headroom_v``; ``p1db`` at the slow corners
     - open: 0.21 V at ss_cold (``signoff/pending``)
   * - R9
     - A wake extractor that takes the final level from the run's end passes
       a dead or drifting circuit.
     - major
     - I/Q on a uniform grid, final level from the awake reference copy,
       drift, sleep and spur checks, last entry into +-1 dB.
     - ``tests/test_wake.py``
     - shown
   * - R10
     - The NF budget added dB per contributor.
     - minor
     - Budget in noise factor; ``noise`` prints each group's share.
     - ``noise`` prints ``noise_*_pct``
     - shown, extracted
   * - R11
     - The model's compression came from ``p1db``, which runs at the slow
       corners only.
     - minor
     - The ``model`` command makes its own compression runs at each corner.
     - ``model`` at every corner prints the transistors' and the model's
       P1dB and IIP3 beside each other (design notes 35 and 36)
     - shown
   * - R12
     - The power-down figure ran the sequencer as RTL, without its own
       supply current.
     - major
     - ``supply`` and ``wake`` run the flow's gate netlist on the kit's
       standard cells from the IP's ``vdd``; the clock gate is the kit's
       cell, placed by hand, with the tree's buffers after it (design
       notes 30 and 31).
     - ``supply`` at ff_hot with the gate netlist
     - shown: 1.78 uA at ff_hot (0.82 uA without the sequencer)
   * - R13
     - Planned fault (2) fed the buffer from ``mid``, which is no port.
     - minor
     - Fault (2) feeds the buffer from ``g``.
     - fault ``buffer_from_g`` caught by ``model_s21`` in ``signoff run``
     - shown
   * - R14
     - S22 was -2.8 to -4.9 dB: the follower's ~10 ohm drove a 50 ohm port.
     - major
     - 27 ohm rppd back-termination after the follower; project row
       ``s22`` at every corner (design note 19).
     - ``sp`` prints ``s22_max_db``; ``tests/test_sparams.py``
     - shown, extracted
   * - R15
     - With bond wires on ``vdd`` and ``vss`` K fell to 0.89 at tt.
     - major
     - The input stage returns on its own pin ``vssrf``; a stated package
       model in the ``pkg`` bench; project row ``k_pkg`` at every corner;
       the wire spread recorded outside CI (``make pkg-spread``).
     - ``pkg``; ``doc/package-spread.md``
     - shown, extracted
   * - R16
     - The settled transient gain after a wake read 0.35 dB below S21 at tt.
     - major
     - Cause found: gear integration at 27 steps a cycle damps the input
       network and tank (design note 18).
     - ``benches/dev/tran_gain.sp``; ``wake`` against ``sp``
     - shown
   * - R17
     - Source files opened with port summaries and cited the review; the
       review table had no severity.
     - minor
     - Title-only headers, reasons beside devices, this table.
     - the opening lines of every source scanned for a title-only header;
       the design blocks, the benches and the files added with the model,
       the logic bench and the flow read for reasons and labels
     - done
   * - R18
     - The back-termination and the separate return spent the same S21
       margin twice: 9.80 dB at ss_hot.
     - major
     - LT from 2 to 3.5 nH at the same loaded Q; Ls sized with its return
       (design notes 20 and 21).
     - ``s21`` at every corner; ``p1db`` at the slow corners
     - shown, extracted
   * - R19
     - Damped decoupling across ``vdd`` and ``vss`` lowered K with a single
       vss wire.
     - major
     - 20 pF + 3 ohm from vdd to vss, with two vss downbonds; kept because
       ``pkg`` shows K > 1 at every corner and over the wire spread
       (design note 22).
     - ``pkg``; ``doc/package-spread.md``
     - shown
   * - R20
     - A separate supply and return for the buffer oscillated.
     - critical
     - The buffer stays on the core's ``vdd`` and ``vss``.
     - ``pkg``
     - shown
   * - R21
     - A 1 nH return wire was larger than the whole Ls, and its +-20 %
       moved S11 to -7.6 dB.
     - major
     - Ls = coil plus four parallel vssrf downbonds (0.24 nH of about
       0.97 nH), sized together in sizing steps 3 and 4.
     - ``make sizing``; ``doc/package-spread.md``
     - shown
   * - R22
     - A follower near 20 mS cannot swing at ss_cold.
     - major
     - Back-termination with the follower at its first-cut current.
     - ``p1db`` at the slow corners
     - shown
   * - C1
     - A slow bias tail can pass as final: a late window 200 ns after
       ``pre`` reads 0.97 dB low but drifts only 0.05 dB.
     - major
     - The final level comes from a second copy of the IP held awake;
       ``final_diff_db`` is held to 0.1 dB by the project row
       ``wake_final``.
     - ``tests/test_wake.py``; ``wake`` at every corner
     - shown
   * - R23
     - The extracted core's RF cells ran at ``pre_layout=0``, which drops
       the model's overlap and fringe capacitance that Magic does not
       restore: at ``=1`` S21 read 14.72 dB and S11 -9.63 dB at ss_hot.
     - major
     - ``make one-cell`` compares one drawn cell with the model: ``=0``
       left out about 6.1 of 8.4 fF between gate and channel (design note
       38). The cells run at ``pre_layout=1``; the ``sp`` bench sweeps
       again at 0.
     - ``make one-cell``; rows ``s11_centred`` and ``s11_pl0``
     - shown, extracted
   * - R24
     - No pin had ESD protection; with the kit's pair and a pad at ``lgo``
       S11 fell to -6.3 dB at ss_hot.
     - major
     - ``lna_esd`` at ``lgo`` and ``rfout`` in the top level; Lg 7.2 nH and
       the Ls coil 1.2 nH re-sized with them (design note 39).
     - every row, with the pads in place
     - shown, extracted
   * - R25
     - A reference 40 ns late stretched the wake to 164 ns at tt and 238 ns
       at ss_cold.
     - major
     - A reference-present flag ``iok`` and a window counted from it, with
       the low-power mode's sequencer (R48).
     - row ``wake_late`` (the ``wakelate`` bench): 92.8 to 93.6 ns
     - shown, extracted
   * - R26
     - The supply current decayed slowly after sleep entry (29, 13, 8.7 uA
       in the 10 ns slices after the first).
     - major
     - The follower's source floated in sleep; a 4 um PMOS pulls it to vdd
       (design note 45). The supply bench prints the charge of one sleep
       entry.
     - ``supply`` prints ``q_sleep_pc``; ``make cold-start``
     - shown, extracted
   * - R27
     - The package bonded only the supplies; one board return shared by
       both RF ports made the IP unstable.
     - major
     - Wires on ``rfin`` and ``rfout`` in ``pkg``; the shared return swept
       in ``doc/package-spread.md`` and its limit stated in the datasheet
       (design note 47).
     - ``pkg`` at every corner; ``make pkg-spread``
     - shown, extracted
   * - R28
     - IIP3 on the transistors was -12.70 dBm at ss_cold, below the stretch
       -10 dBm.
     - major
     - The ``twotone`` bench and the row ``iip3_tr``; the gain that the re-
       centred Ls gives up is the trade, Rt stays near 315 ohm (design note
       42).
     - row ``iip3_tr`` at every corner
     - shown, extracted
   * - R29
     - The model had no enable, supply, reverse path or modes.
     - minor
     - Pins ``on``, ``lg``, ``lp`` and ``vdd``, S12 and a fitted set per
       mode, with the macro.
     - ``model_s21`` in each mode
     - later
   * - R30
     - NF rests on coils of Q = 15.
     - minor
     - A curve of NF and S21 against Lg's Q in the datasheet, from a bench
       sweep.
     - the datasheet's curve
     - later
   * - R31
     - M3 is a non-RF device against M1's RF cells, and mismatch runs only
       at tt.
     - major
     - M3 from M1's drawn finger when ``lna_bias`` is drawn; mismatch
       samples at ss_hot.
     - ``s21`` over samples at ss_hot
     - later
   * - R32
     - A zap from ``lgo`` to ``vssrf`` had no path, and the kit's rail
       clamp leaks 25.4 uA at ff_hot.
     - major
     - Back-to-back kit diodes between ``vss`` and ``vssrf``; the input pad
       returns on ``vssrf``; the rail clamp is the pad ring's, named in the
       datasheet with its leakage, outside the IP's power-down figure.
     - ``supply`` at ff_hot with the pads; the datasheet's ESD paragraph
     - shown
   * - R33
     - A sequencer whose clock stops at full count never samples a mode
       request after ``rdy``.
     - major
     - ``lp_req`` launched from a clock edge; the clock gate also enabled
       while a change is pending.
     - ``logic`` bench cases; row ``lp_change``: 95.1 to 99.2 ns
     - shown, extracted
   * - R34
     - A reference-present flag at half the reference is false in low
       power.
     - major
     - ``iok`` senses the total diode current against about a quarter of
       the reference, with hysteresis, latched once per wake; the low-power
       split chosen from one sweep.
     - rows ``wake_lp`` and ``lp_change``; a logic case with ``iok`` never
       coming; the sweep in design note 61
     - shown, extracted
   * - R35
     - A 12 dB gain step leaves the chain's IIP3 near -6.5 dBm; ``lg`` high
       in sleep unstacks the core.
     - major
     - A step of 14 to 20 dB, built as a load on the tank (R44); the
       switch's gate driven by AND(``on``, ``lg``), so it is off in sleep.
     - rows ``lg_step``, ``iip3_lg`` and ``ipd_lg``
     - shown, extracted
   * - R36
     - M3 as M1's 9-finger cell makes the ratio 1:15; only the core's RF
       fingers are regrouped.
     - major
     - M3, M4 and the low-power diode from M1's 2 um finger in cells of 3
       or 4 fingers; every drawn RF cell regrouped; the repairs and the
       modes in separate steps.
     - ``lna_bias`` LVS and its row; CI time in the README
     - later
   * - R37
     - With the reference fixed, the awake supply current ran 9.27 mA at
       ss_cold to 14.44 mA at ff_hot: the core 3.53 to 4.89 mA against 4.5,
       the follower's sink 21 % under and 32 % over its 7.0 mA, since each
       copy's drain followed vdd while its diode sat at its own Vgs.
     - major
     - Cascodes on M3 and M4 with ``vcb`` equal to ``vcas``, so that M1, M3
       and M4 share one low drain; ``lna_ota`` holds M5's drain at a follower
       replica's source; Rsrc for M1's source drop (design note 49).
     - rows ``i_core``, ``i_follower`` and ``p_active_all`` at every corner;
       ``sp`` prints each copy's drain beside its diode's
     - shown, extracted
   * - R38
     - When ``en`` falls, the sleep pull-up takes ``sfo`` to vdd and Cout
       passes the step to the port (64 to 94 mV peak), and nothing states it.
     - minor
     - The ``wake`` bench prints the peak at ``rfout`` within 30 ns after each
       ``en`` edge beside the tone's settled peak; the datasheet states them.
     - recorded rows ``glitch_sleep``, ``glitch_wake`` and ``tone_peak``
     - shown, extracted
   * - R39
     - M4's drain (``vpm``) against ``vbd`` was the largest error of the
       follower's chain (-12 / +19 %), and M1's source sat 5.2 mV up on Ls
       and the downbonds.
     - major
     - M4 under the same cascode as M3; Rsrc, 21 ohm under the eight bias
       fingers, 45 times the 1.24 ohm of Ls and the downbonds per finger.
     - ``sp`` prints ``v_d3`` and ``v_d4``; rows ``i_core`` and
       ``i_follower``
     - shown, extracted
   * - R40
     - No passive replica holds the buffer leg at both ends of the corners.
     - major
     - ``lna_ota``, a PMOS-input amplifier that drives M5's gate until its
       drain equals ``sfr``, the source of one follower finger at the
       follower's density. It rests while ``pre`` is high, when TGD makes M5
       a diode, so the loop runs with ``pre`` low only (design note 50); its
       legs draw nothing in sleep. The headroom line reads 0.174 V at ss_cold
       with the sink at 6.8 mA.
     - row ``ota_pm`` (phase margin, ``loop`` bench); ``wake`` prints
       ``vbs_err1_mv`` and ``vbs_err2_mv``; ``make cold-start``; the wake
       with the reference 40 ns late; ``ipd``
     - shown, extracted
   * - R41
     - ``vcas`` below vdd puts Ccas on the wake, and its replica forms a
       start-up loop through the mirrored leg.
     - major
     - ``vcas`` pulled to vdd while ``pre`` is high and brought to its level
       after it by its own leg; ``vcb`` for the bias cascodes from a leg of
       its own, fed through an uncascoded finger (M6), so that the legs start
       from the reference alone and ``g`` is precharged to its final value.
     - ``wake`` prints ``vcas_err1_mv``; rows ``wake`` and ``wake_final``
     - shown, extracted
   * - R42
     - Giving back the degeneration fights the linearity goal.
     - minor
     - Currents held and measured first; then Rt of rppd and rsil in series,
       which narrows the gain's spread over temperature; the degeneration is
       not given back. The goals stay missed at S21 13.87 dB, ``iip3_tr``
       -8.56 dBm and NF 2.50 dB at the worst corner (design note 56).
     - ``s21``, ``nf`` and ``iip3_tr`` at every corner
     - shown, extracted
   * - R43
     - The rows as first worded misread the currents and the glitch.
     - minor
     - ``i_core`` as the current in Ls, ``i_follower`` as the sink's drain
       current (``[ids]``), 14.5 mW at tt, the glitch printed beside the
       tone's peak.
     - the rows' definitions in ``signoff/tabwakelna.toml``
     - shown
   * - R44
     - Steering M1's current past the tank raises the noise of everything
       after the core by the square of the step: low-gain NF 11.7 to 12.6 dB
       against 10 dB (three trials, design note 57).
     - major
     - The step is a load switched onto the tank: Cb (3 pF), Rsh and an NMOS
       switch to vss; M1, every bias and the input match stay as they are.
     - rows ``nf_lg``, ``lg_step``, ``s11_lg``, ``lg_settle``; ``core_rin_lg``
       in ``signoff/lna_core.toml``
     - shown, extracted
   * - R45
     - A PMOS switch from the tank to vdd distorts the high-gain mode: held
       hard at vdd it clipped the tank's peaks; fed through 5 kohm its gate
       capacitance near threshold put the two-tone slope at 3.25 dB/dB at
       ff_hot (design note 58).
     - major
     - The tank's DC blocked by Cb, so that the switch is an NMOS with its
       source on vss and its drain held near vdd while awake at high gain.
     - ``twotone`` (``iip3_tr`` and its slope check) at every corner; the
       ``model`` bench
     - shown, extracted
   * - R46
     - The off shunt adds about 0.08 pF to the tank, and its pull-up loads
       it (design note 59).
     - minor
     - CT cut from 0.57 to 0.49 pF on the extracted core; the pull-up made
       31 to 71 kohm. About 0.1 dB of S21 is left as the shunt's cost.
     - ``s21`` and ``lg_step`` at every corner
     - shown, extracted
   * - R47
     - At the planned split (a second diode beside M3, the follower at about
       2.9 mA) the low-power mode read 6.85 mW at tt and S21 11.56 dB at tt,
       with its least S21 at ff_hot; nothing gave back the gain that the
       core's gm lost, since the tank is loaded to 227 ohm for its Q.
     - major
     - Rlp (212 ohm) in the tank's load at low power, bridged by MPR
       otherwise, and the split chosen from one sweep: M3L a copy of M3 and
       20 of the sink's 70 fingers, 4.74 mW at tt with S21 of 11.69 dB or
       more (design note 61). The switches cost the high-gain mode 0.07 dB of
       S21 and 0.17 dB of IIP3 at the worst corners.
     - rows ``s21_lp``, ``s11_lp``, ``s22_lp``, ``nf_lp``, ``k_lp``,
       ``k_pkg_lp``, ``p_lp``, ``s11_lg_lp``, ``k_lg_lp``, ``ota_pm_lp``;
       ``python3 benches/dev/lp_split.py``
     - shown, extracted
   * - R48
     - ``iok`` rises 28 to 39 ns after ``en`` in a normal wake, after the
       first clock edge at four corners: counted from rising edges only,
       every wake would end its precharge a period later (about 94 ns).
     - major
     - The sequencer also samples ``iok`` at the falling gated edges, and
       ``pre`` falls at the first rising edge after the first edge that found
       it (design note 65).
     - row ``wake`` (62.3 to 63.0 ns); ``logic`` cases ``iok_at_first_fall``
       and ``iok_sweep``
     - shown, extracted
   * - R49
     - A copy of the diode with its drain on the sense node tripped 23 %
       lower at low power, and an rhigh load spread the trip from 18 to
       40 uA.
     - minor
     - A cascoded sixth-scale copy of both diodes into 216 kohm of rppd and
       a Schmitt trigger: 20 to 28 uA rising, 12 to 18 uA falling (design
       note 66).
     - ``benches/dev/iok.toml`` (``iok_trip``, ``iok_wake``, ``iok_supply``)
     - shown, extracted
   * - R50
     - Hold repair in the flow put a delay cell on ``en`` (ahead of ``on``)
       for removal checks that no gated edge can violate; the logic bench
       first missed two planted changes (design notes 62 and 63).
     - minor
     - Those removal checks waived in ``flow/constraint.sdc`` (recovery
       stays timed); the bench's cases widened until every planted change
       but one that reaches no output fails it.
     - rows ``flow_drc``, ``flow_slack_slow``, ``flow_slack_fast``,
       ``logic_bench``
     - shown
   * - R51
     - The sequencer grew from 18 to 39 cells and the IP gained the flag and
       the mode switches: the power-down current at ff_hot rose from 1.70 to
       2.09 uA, above the 2 uA aimed at (the locked limit is 5 uA).
     - minor
     - None yet; the aim is stated as missed in ``signoff/pending``.
     - row ``ipd``
     - open
   * - R52
     - After a change of power mode, and after a wake into low power, the
       output sits 0.2 to 0.33 dB under its settled level 94 to 125 ns
       after ``pre`` falls (0.09 to 0.17 dB at high power): the kick on the
       input device's gate when ``pre`` falls decays through the bias filter
       (design note 67).
     - minor
     - None; it lies inside the rows' 1 dB band and is stated with the
       low-power figures in the datasheet.
     - ``lpchange`` (``final_diff_db``, printed)
     - stated
   * - R53
     - The pulse after ``en`` rises is read over 30 ns, before the wake's own
       pulse; ``lg_settle`` holds with an ideal supply only.
     - minor
     - Both conditions stated in the datasheet and README.
     - ``glitch_wake``, ``lg_settle``
     - stated
