Design review
=============

The plan was reviewed before design work by reading and calculation only. The
table keeps each fault that the review showed, in our words, with the fix that
went into the plan and the run that covers it. A second review of the plan
added case S1, a review of the first whole channel added cases C1 to C7, and
reviews of the plan for power-down and of the landed channel added E1 to E5
and F1 to F6 (E5 belongs to later work and is not listed yet).
Figures are from the clean-clone run of ``.ci/run`` at commit 5b246e5
(``signoff run signoff/chathresh.toml``) that the README's results table
gives, unless a row says otherwise. In that run the linearity, settling,
scan, fs_temp, power, start-up and loop benches simulate the extracted cell
array with every other block from its schematic; the comparator and driver
benches hold no part of the array and run on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 34

   * - id
     - failing case
     - severity
     - fix
     - covered by, and the figure
   * - R1
     - With a single keep-alive unit, CG_S carries only 390 nA at code 0. The
       pole at s then holds the loop to a few MHz, and after a 1023 to 0 step s
       refills so slowly that settling misses 200 ns. CG_D at code 1023 is the
       same.
     - serious
     - Keep-alive segments of 8 units on s and on d, so the transfer is
       (code + 8) LSB.
     - settling in both directions at every corner: 107.0 ns (tt), 111.2 ns
       (ss_cold), 109.5 ns (ff_hot); loop_sum at code 0: 97.2, 99.1 and
       90.2 degrees; loop_dump at code 1023: 98.0, 99.5 and 91.2 degrees.
   * - R2
     - The Miller bias OTA drove vbp, the 36 pF gate line of the array, inside
       a loop with gain after it. 45 degrees at ss_cold needed a Miller
       capacitor near 90 pF and start-up slewed at 0.08 V/us.
     - serious
     - The OTA drives an NMOS follower that forces V_REF across R_B, and vbp
       hangs on the diode of a cascoded master of 64 units, outside the loop.
     - loop_bias with the extracted array's gate load: 76.2 (tt), 76.7
       (ss_cold), 76.0 (ff_hot) degrees. Start-up from a 10 us ramp of both
       supplies to vth within 0.5 LSB at code 1023: 1.50, 1.28 and 1.85 us;
       with one supply 5 us ahead, 0.61 to 1.85 us (startup,
       startup_supply_order).
   * - R3
     - At 3.0 V and 125 C the overdrives grow by half, the cell stack no longer
       fits below V_S, the array leaves saturation while the master does not,
       and full scale moves by 0.7 to 2.6 %.
     - serious
     - V_S at vdda - 0.9 V, source overdrive 0.30 V and cascode 0.10 V cold,
       CG_S under 0.35 V overdrive hot.
     - fs_temp at every corner with margins printed at 125 C: 0.0035 (tt),
       0.0034 (ss_cold) and 0.0038 (ff_hot) %. ``make margins``
       (doc/margins.rst, schematic) gives every block at least 118 mV of
       saturation margin at 13 corners, and ``make crossings``
       (doc/crossings.rst, extracted array) no miss at ten crossing corners.
   * - R4
     - Taking R_L out for the 0.1 V case changes the netlist, so the mismatch
       draws move and the two INL curves come from different samples, with
       about 0.35 LSB of sampling noise in their difference.
     - moderate
     - R_L stays, and a bench source holds vth at 0.1 V beside it, switched in
       by alterparam within the same ngspice run.
     - the linearity bench switches back after the 0.1 V case, sweeps all
       1024 codes again, and fails if any of them moved by more than 1 nV. inl_source on the extracted array: 0.022 (tt), 0.014
       (ss_cold) and 0.034 (ff_hot) LSB, worst of 5 samples.
   * - R5
     - The vth-side input device takes 10 to 20 fC from vth as it turns on,
       lifting the threshold by 3 to 7 mV with 2 pF and up to 23 mV without.
     - serious
     - A 2 mV share for the kick, the input charge kept off vth, and vth
       loaded with the comparator and 2 pF in every bench.
     - The comparator has PMOS source followers on both inputs. Kick on vth
       at N = 8 in the scan: 1.11 (tt), 0.99 (ss_cold), 1.28 (ff_hot) mV; in
       the comparator bench 1.15, 1.02 and 1.35 mV.
   * - R6
     - The comparator waits 300 mV below threshold with its first stage
       saturated, and the N = 8 pulse offers only about 45 mV ns above
       threshold, which a 50 uA first stage cannot turn into a firing.
     - serious
     - A first stage whose swing is clamped by its resistor loads, about
       400 uA for the comparator, and the budget stated as overdrive times
       time.
     - comparator row (highest threshold that still fires on N = 8, at least
       308 mV): 312.5 mV at tt, ss_cold and ff_hot. Row scan_code_high
       runs the whole channel at ss_cold with the code 5 LSB above the N = 8
       scan code (vth at 307.8 mV): it fires once on N = 8 and stays silent
       on N = 7.
   * - R7
     - R_L dissipates 0.64 mW at full scale. In a 0.5 um unit it heats by
       about 12 K and bows INL by 0.6 LSB against the 0.1 V case, and the
       kit's rppd has self-heating off by default.
     - serious
     - R_L of four 4 kOhm units 2 um wide, R_B of twelve, sw_et = 1 on every
       rppd of the DAC in linearity, settling and fs_temp, and a 0.1 LSB
       share.
     - linearity with sw_et = 1 at every corner: inl_source at most
       0.034 LSB. The comparator's own load resistors run without
       self-heating in these benches, because its leaf schematic has no
       parameter to pass it.
   * - R8
     - With the decoder as RTL in co-simulation, the power bench counts none
       of its supply current, and the plan had no share for 67 shifters and
       drivers toggling every cycle.
     - moderate
     - The power bench runs the synthesised decoder in transistors, and the
       budget holds the dynamic power.
     - power at tt with the code toggling between 0 and 1023 every cycle:
       4.98 mW, of which vddd carries 37.9 uA and vdda 1.495 mA.
   * - R9
     - A full-scale step up lifts s by up to 0.4 V for a few nanoseconds,
       takes the cells out of saturation and kicks vbp by about 1 mV.
     - moderate
     - A settling share for the recovery of s, and the excursions of s, d and
       vbp printed by the settling bench.
     - settling at every corner. Excursion of s on the step up: 367 (tt),
       345 (ss_cold), 399 (ff_hot) mV; of vbp: 0.80, -0.50 and 1.58 mV.
       Settling 107.0 to 111.2 ns at the CI corners and 137.1 ns at ss_cold,
       125 C (settling_ss_hot, see C2).
   * - S1
     - The scan budget allows 3 mV of comparator offset, but the plan ran
       mismatch only on the linearity rows. An input pair small enough for
       speed and low kick has an offset of several mV at 3 sigma, so a part
       can miss the N = 8 pulse while the nominal scan passes.
     - serious
     - The comparator runs with 30 fixed-seed mismatch samples at every
       corner, with a row that holds its input-referred offset, loads
       included, to 3 mV at 3 sigma, and a row that holds its fire limit
       under mismatch.
     - comparator_offset: 4.52 (tt), 4.37 (ss_cold) and 5.02 (ff_hot) mV,
       missed and listed in signoff/pending (the first design gave 8.45 mV at
       tt, the second 3.40 mV, the third 4.35 mV). comparator_fire_mismatch,
       the worst of 30 samples against 305 mV: 309.4 mV at tt, ss_cold and
       ff_hot, so every sample still fires on the N = 8 pulse with a 300 mV
       threshold. scan_mismatch runs the whole channel at N = 8 with three
       samples at each corner, DAC and comparator mismatch together: no
       error.
   * - C1
     - At ss, 3.0 V and 125 C the N = 8 pulse fired only up to 307.8 mV,
       because the gm of every stage falls by about a fifth. The bench fed
       the comparator from an ideal 10 uA, while the channel's bias from
       V_REF over rppd is about a tenth lower at res wcs.
     - serious
     - The comparator benches take their bias from vi_bias with vref at
       1.2 V through 1 kOhm. The NMOS pair is 1 um long, the first stage
       runs at 140 uA and the second at 100 uA, so the comparator draws
       566 uA at tt. Power at tt went from 4.20 to 4.41 mW (``signoff
       sim`` power at tt, schematic).
     - comparator_fire_hot and comparator_fire_mismatch_hot at ss_cold with
       temp 125: 310.9 mV nominal and 307.8 mV in the worst of 30 samples.
       At the ten crossing corners the fire limit is 310.9 to 314.1 mV
       (``make crossings``).
   * - C2
     - At ss, 3.0 V, 125 C with slow resistors the full-scale step took
       171 ns (158 ns at ff, 3.6 V, 125 C, res wcs): vth overshot by 13 LSB
       58 ns after the step up and decayed with about 28 ns. Extraction will
       add capacitance on s and d.
     - serious
     - The summing loop's amplifier runs at twice the current with a wider
       input pair, and a 7 kOhm rppd in series with its 1.35 pF CC puts a
       zero near the pole at s at code 0 (doc/design_notes.rst, summing
       loop). Power at tt is 4.98 mW with the extracted array, 4.96 mW
       with the schematic, against 4.41 mW before.
     - Own row settling_ss_hot (ss_cold at 125 C), with the extracted
       array: 137.1 ns, overshoot 2.3 LSB; ff_wcs 132.4 ns (``make
       crossings``); settling at tt, ss_cold, ff_hot: 107.0, 111.2,
       109.5 ns. With the schematic array (``signoff sim --schematic``
       before the array was drawn) 149.2, 141.5, 115.4, 122.9 and
       112.3 ns.
   * - C3
     - The output cascode of fc_amp kept 32 mV of saturation margin at ff,
       3.6 V, 125 C on the keep-alive current, with the loop gain down to
       56.7 dB, and the NMOS mirror 59 mV at ss_cold.
     - moderate
     - vcn from a diode at MN7's current density on a 39 kOhm rppd, so b1
       and b2 sit near 0.5 V, wider NMOS cascodes and a new vcp diode.
     - ``make margins``, doc/margins.rst: every block keeps at least 118 mV
       at the 13 corners and codes 0, 512 and 1023 (schematic). Loop gain
       of the summing and dump loops 68.4 to 74.8 dB at the CI corners.
   * - C4
     - With both comparator inputs at 1.611 V at 3.0 V, the follower current
       sources keep only 128 mV above saturation at ss_cold.
     - moderate
     - None needed. They keep 128 mV at -40 C and 146 mV at 125 C, and the
       comparator decides correctly there.
     - comparator_top at ss_cold, -40 and 125 C: vth at 1.611 V through
       4 kOhm with 2 pF, sig 3 mV above and below it through 50 Ohm, no
       wrong decision; also none at the ten crossing corners.
   * - C5
     - The linearity bench echoed vth with six significant digits, steps of
       10 uV above 1 V (0.006 LSB), so at tt the nominal DNL read 0.011 LSB
       where a sweep of all 1024 codes on the same circuit gave 0.0001 LSB.
     - minor
     - The bench now sweeps all 1024 codes and writes them with ``wrdata``
       at ten digits (before that, every probe was printed with ``print``),
       and it fails on a file it cannot read.
     - linearity at every corner, worst of 5 samples on the extracted
       array: DNL 0.143 (tt), 0.165 (ss_cold) and 0.119 (ff_hot) LSB. The
       nominal DNL of a DC sweep of all 1024 codes at tt is 0.0001 LSB
       (scratch deck of the linearity fixture, extracted array), and the
       model bench's nominal map at tt gives 0.0006 LSB.
   * - C6
     - The comparator is PMOS followers and three gain stages, not the
       specified two-stage PMOS-input comparator with inverter output.
     - moderate
     - Kept, with the deviation and its reason written in the design notes
       and the README. A direct PMOS pair kicked vth by 8.2 mV and a
       neutralised one by 2.2 to 2.8 mV, against the 2 mV share.
     - kick on vth in the scan at N = 8 (R5): 0.99 to 1.28 mV.
   * - C7
     - On a machine shared with other work the sign-off run passed its
       10-minute time-outs (linearity at ss_cold, settling at tt), and on
       an idle one a scan point took 3.5 minutes of wall time: every
       transient was capped at a 0.1 ns step.
     - moderate
     - The steps grow where nothing moves: scan ``tran 0.1n 800n 0 1n``,
       power ``tran 0.1n 1250n 0 1n``, settling ``tran 0.5n 950n 0 2n``,
       start-up at most 5 ns. Each bench has a time-out of at least three
       times its longest wall time in a whole sign-off run
       (doc/bench_times.rst).
     - ``signoff sim`` runs with both settings at the same corner, before
       the comparator was mended (C1): kick on vth in the scan at N = 8
       1.812 to 1.817 mV at tt and 1.638 to 1.640 mV at ss_cold,
       scan_code_high's kick 1.351 to 1.377 mV, power 4.2000 to 4.2015 mW,
       settle time at tt 115.16 to 115.44 ns; each moved by less than a
       tenth of its margin, and no scan decision changed. In the
       clean-clone run at 5b246e5 the longest wall times were 46 s
       (linearity), 592 s (power), 201 s (settling), 202 s (scan) and 245 s
       (start-up), against time-outs of 30, 50, 20, 15 and 30 minutes.
       Linearity now sweeps all 1024 codes with ``.dc`` in about 44 s of CPU
       time a run, where its 147 operating points took 291 s, and the whole
       of ``.ci/run`` took 20 min 38 s and 135 CPU minutes (doc/bench_times.rst).
   * - E2
     - With pd high vbp is pulled up and nref falls, so the start-up
       pull-up lifts su and the two kick devices sink tens of uA from vbp
       and vbc, against a 1 uA budget.
     - serious
     - pd holds su at vss through xpd4 and cuts the pull-up xsu1 through
       xsu6, and both are released when pd falls, so the kick still starts
       the bias on a wake. The planted fault kick_on_in_power_down puts the
       pull-up back on vdda and drops xpd4.
     - Clean-clone run at fe64e55. pd_current_vdda and pd_current_vdda_hot (pd bench): 0.057 uA at tt
       and 0.282 uA at ff_hot; wake: 2.49, 2.31 and 2.91 us; the planted fault fails
       pd_current_vdda.
   * - E3
     - With pd high and clk still at 10 MHz the 72 flip-flops would draw
       about 22 uA from vddd.
     - moderate
     - The decoder clocks its register through the kit's sg13g2_lgcp_1,
       enabled by the inverted pd, and keeps its code. The self-checking
       bench holds the code over three edges in power-down and takes the
       new one on the first edge after, also with pd moving while the clock
       is high, and the reset test starts with pd unknown.
     - Clean-clone run at fe64e55. pd_current_vddd (pd_logic bench, synthesised decoder in
       transistors): 0.184 uA at tt; logic_bench and logic_reset 0 and 0;
       flow setup and hold slack 4.552 and 0.152 ns, no route violation.
   * - E1
     - A trim voltage added behind the vth follower reaches sig divided by
       the follower's gain (0.76 at 0 V), so a 1.5625 mV step becomes
       2.06 mV at sig, and the gain falls near 1.6 V, so a trim moves
       with the code.
     - serious
     - Every fine figure is taken at sig, at codes 5 and 1023. The fine DAC
       steers tail units across RT between the first-stage sources, with
       RT scaled for the followers' gain (25 units), and a row holds a trim
       found at code 184 at codes 5 and 1023. Followers with a flat gain
       (bodies on their sources) starved the tail units at low thresholds
       and are not in the tree.
     - Clean-clone run at 990fdee (trim and comparator benches, schematic).
       fine_step 0.083, 0.089 and 0.080 mV; fine_span -2.50, +5.07 and
       -2.50 %; comparator_fire_trim at fine 0 / 15: 312.75 / 312.30,
       311.09 / 310.79 and 312.80 / 312.25 mV; trim_tracking 0.57, 0.81 and
       0.38 mV, missed at tt and ss_cold and listed in signoff/pending.
   * - E4
     - With two steps at the allowed 1.96 mV the residual can reach 0.98 mV,
       beyond a fixed 0.8 mV, and two ideal channels at +0.78 and -0.78 mV
       are already a full step apart.
     - moderate
     - The residual is judged against half the largest measured step of
       its own sample plus the search's resolution, and four channels on
       one vth against the largest step plus twice the resolution. The bias
       block has three spare comparator sinks and brings off out, so four
       comparators share one vth in the benches.
     - Clean-clone run at 990fdee. trim_residual, worst of 30 samples: 0.938,
       0.927 and 0.888; equalised_spread, worst of 5 samples of four
       comparators: 0.59, 0.64 and 0.91; scan_four and cross_overload: 0
       errors at every corner; settling_four 166.7, 186.2 and 149.6 ns
       (whole channel, extracted array).
   * - F1
     - Supplies ramped together at ss_cold with the clock running and vref
       late: hit rose once while vdda passed 1.1 to 1.86 V, and with vref
       still at 0 V the loaded code 184 gave vth = 141 mV, because the
       start-up kick held the array on without a reference.
     - serious
     - A detector on an 8-unit copy of I_REF (1 MOhm of rhigh with 1 pF)
       drives the comparator's off input, so hit is held low until the
       current is valid. The kick flows only through xsu5, whose gate is
       vref, and xvr1 to xvr3 cut the V-to-I follower while vref is under
       about 0.7 V. The datasheet gives the power-up sequence and the first
       valid count.
     - Clean-clone run at fe64e55. powerup bench (10 us ramp, vref 10 us late, code 184): no rising
       edge of hit at ss_cold and ff_hot; vth within 0.5 LSB 4.49 and
       5.58 us after vref arrives; vth under 4.2 mV before it.
   * - F2
     - A 20 mV peak sine on vdda moved vth by 3.25 LSB peak to peak at code
       184 and 5.4 at code 1023 at 10 MHz, and by 0.87 LSB at 100 kHz at
       code 1023, against a DC figure of 0.029 LSB/V.
     - serious
     - Four paths mended: the bias OTA now has PMOS inputs and an NMOS
       driver, fc_amp's zero resistor returns to vdda, and V_S and vbc are
       bypassed to vdda by 5 pF each (doc/design_notes.rst, Supply
       rejection). The comparator's vth follower remains, and its gate behind
       19 kOhm (the F3 mend) makes the trip point at sig ripple far more than
       vth. Three comparator designs that met both rows missed the fire or
       overload rows and are not in the tree.
     - Clean-clone run at fe64e55. psrr_trip (trip point referred to sig):
       11.0 to 12.9 LSB at 10 MHz and 1.6 to 2.3 LSB at 1 MHz, pending.
       psrr (small-signal, whole analog core):
       met at 100 kHz and 1 MHz at every corner and both codes, missed at
       10 MHz (1.24 to 2.09 LSB worst), listed in signoff/pending. A
       transient at 10 MHz agreed with the sweep at tt, code 1023, to 0.1 %
       on the current tree (1.6820 against 1.6838 LSB, doc/design_notes.rst).
   * - F3
     - A 60 pe flash at ss, 3.0 V, 125 C pushed the sig follower's current
       source into triode; the shared gate icmp rose by 49 mV and vth moved
       by +9.0 mV, then -5 mV, for about 35 ns.
     - moderate
     - The vth follower's current source has its own gate net behind
       240 kOhm, and its gate sits behind 19 kOhm, because the flash also
       lifts the first-stage tail into fn. The planted fault
       overload_shared_gate undoes both.
     - Clean-clone run at fe64e55. overload_kick: 1.27, 1.04 and 1.58 mV at tt, ss_cold and ff_hot, 1.20 mV at
       ss_cold and 125 C (overload_kick_hot); the 8 pe flash 200 ns later
       counts at every corner; the planted fault fails overload_kick_hot.
   * - F4
     - Settling at ss_cold and the scan at ff, 3.6 V, -40 C took their
       operating point from ngspice's transient fallback.
     - moderate
     - benches/lib/op_reset.sp holds nodesets of the reset state for every
       whole-channel bench, generated by scripts/op_reset.py, and each of
       those benches prints op_fallback read from its log.
     - Clean-clone run at fe64e55. op_fallback_settling (ss_cold), op_fallback_scan (ff_hot at
       -40 C) and op_fallback_scan_mismatch (nine samples): 0 in every run.
       In the run at 16688dc two mismatch samples had fallen back, before
       op_reset.sp was written again from the current channel
       (doc/design_notes.rst).
   * - F5
     - The model bench drove the switch gates from ideal ramps, and the
       model settled in 74 ns against 118 ns on transistors at tt.
     - moderate
     - The transistor step comes through the kit's buffers, the level
       shifters and the switch drivers, and the model has a band-pass slow
       part for each direction, fitted to that step.
     - Clean-clone run at fe64e55. model_settling at tt: 0.23 %.
   * - F6
     - Documents claimed no count in power-up or wake, gave stale wake times
       and 120 ns after a code change, and no pulse length.
     - moderate
     - Datasheet rules rewritten, README points to them.
     - Clean-clone runs at fe64e55 and 990fdee, extracted array.
