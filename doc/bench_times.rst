Bench run times
===============

Each ngspice run uses one thread. Two kinds of time are given here:

- The CPU time of one run: ``/usr/bin/time signoff sim signoff/chathresh.toml
  BENCH --corner tt -j 1`` (user plus system time), with up to six runs
  sharing the 8-core machine, at commit 6940286 unless the row says
  otherwise. Where the command ran more than one run, the time is divided by
  the number of runs.
- The wall time of each run in the clean-clone run of ``.ci/run`` at commit
  fe64e55, where ``signoff run`` keeps eight runs going at once. It is read
  from the modification times of the files in each run folder, first to
  last (links left out).

The plan allows 4 minutes a linearity run, 2 minutes a scan point and
3 minutes a settling run.

.. list-table::
   :header-rows: 1

   * - bench
     - runs in sign-off
     - CPU time of one run
     - wall time in sign-off, shortest / longest
     - time-out
   * - power (synthesised decoder, 1250 ns)
     - 1
     - 771 s (before power-down)
     - 896 s
     - 60 min
   * - scan (whole channel, 800 ns)
     - 35 (N = 1 to 8 at 3 corners, 9 under mismatch, 2 pinned rows)
     - 104 s (three runs at N = 8 in 312 s, before power-down)
     - 47 s / 103 s (no run fell back to the transient operating point)
     - 30 min
   * - startup (22 us of the whole channel, 27 us with one supply late)
     - 7
     - 299 s (before power-down)
     - 170 s / 256 s
     - 30 min
   * - pd (16 us of the whole channel since 69f818d, 14.5 us before) *new*
     - 3
     - not measured on its own
     - 320 s / 362 s
     - 30 min
   * - powerup (28 us of the whole channel) *new*
     - 2
     - 324 s (ss_cold, an early form of the circuit)
     - 406 s / 424 s
     - 30 min
   * - pd_logic (synthesised decoder, 1250 ns, pd high) *new*
     - 1
     - not measured on its own
     - 287 s
     - 30 min
   * - linearity (three DC sweeps of 1024 codes)
     - 15 (5 samples at 3 corners)
     - 44 s
     - 40 s / 59 s
     - 30 min
   * - settling (two operating points, 950 ns of the whole channel)
     - 4 (3 corners and ss_cold at 125 C)
     - 76 s
     - 56 s / 85 s
     - 20 min
   * - overload (whole channel, 60 pe and 8 pe flashes) *new*
     - 4
     - not measured on its own
     - 89 s / 120 s
     - 15 min
   * - comparator (bias from vi_bias)
     - 124 (4 nominal, 120 under mismatch)
     - 11.5 s
     - 14 s / 31 s
     - 5 min
   * - comparator_offset (bias from vi_bias)
     - 90
     - 5.5 s
     - 7 s / 10 s
     - 5 min
   * - model (DAC sweep, step through the drivers, tail fit, model sweep and step)
     - 3
     - not measured on its own
     - 81 s / 89 s
     - 12 min
   * - psrr (small-signal sweeps of the analog core: vth, then the trip point) *new*
     - 6 (2 codes at 3 corners)
     - not measured on its own
     - 76 s / 101 s
     - 10 min
   * - trim (DC sweeps of the comparator at 16 fine codes; four comparators with ``channels = 4``) *new*
     - 108 (3 nominal, 90 under mismatch, 15 with four comparators under mismatch)
     - about 22 s (one comparator, tt)
     - up to 45 s (clean-clone run at 990fdee; 19 s / 35 s in ``signoff sim`` at 636ebaa)
     - 5 min
   * - four (whole channel with three more comparators, 800 ns) *new*
     - 6 (3 corners, with and without the 60 pe flash)
     - not measured on its own
     - up to 120 s (clean-clone run at 990fdee)
     - 30 min
   * - settling with ``channels = 4`` *new*
     - 3
     - 182 s (tt, schematic array, before the fine DAC)
     - up to 119 s for every settling run (clean-clone run at 990fdee)
     - 20 min
   * - comparator_top
     - 2
     - 5.4 s (ss_cold, -40 C)
     - 9 s / 10 s
     - 5 min
   * - fs_temp
     - 3
     - 27 s (tt)
     - 30 s / 39 s
     - 5 min
   * - loop_bias, loop_sum, loop_dump
     - 15
     - 14 s (loop_bias, tt); 9 s (loop_sum, two codes at tt in 18 s)
     - 7 s / 58 s
     - 5 min
   * - drivers
     - 3
     - 9 s (tt)
     - 8 s / 9 s
     - 5 min
   * - model (DAC sweep, step through the drivers, tail fit, model sweep and step)
     - 3
     - not measured on its own
     - 57 s / 192 s (``signoff sim signoff/chathresh.toml model --corner tt,ss_cold,ff_hot -j 1``, shared machine)
     - 12 min
   * - logic (Icarus)
     - 1
     - 2 s
     - under 1 s
     - 5 min
   * - flow (OpenROAD, one thread) *new*
     - 1
     - 76 s (at 64fd5cf)
     - 69 s
     - 10 min
   * - array (signoff/cell_array.toml)
     - 3
     - 9.2 s (tt)
     - not read
     - 5 min

The CPU time of logic is from an earlier measurement and was not measured
again; loop_dump was not timed on its own (its deck is loop_sum's with the
probe on the dump loop).

How the time-outs were chosen: each is at least three times the longest wall
time of that bench in a whole sign-off run, and no bench has less than
5 minutes. In the clean-clone run at fe64e55 the ratio is 4.0 for power
(60 min against 896 s), 5.0 for pd, 4.2 for powerup, 6.3 for pd_logic,
7.0 for start-up, 14 for settling, 7.5 for overload, 8.1 for model, 5.9 for
psrr and 17 for the scan. The longest runs are listed first in
signoff/chathresh.toml.

Linearity took 291 s of CPU time a run while it stepped through 147
operating points with ``op``. It now sweeps all 1024 codes three times with
``.dc``, each point starting from the one before, and takes about 44 s
(doc/design_notes.rst).

The whole of ``.ci/run`` on a clean clone at fe64e55, with set-up, build,
layout, tests and both sign-off runs, took 35 min 27 s of wall time and
233 CPU minutes (231 min 51 s user, 1 min 35 s system), against 38 min 37 s
and 261 CPU minutes at 16688dc. The spec step of ``signoff run
signoff/chathresh.toml`` took 1714 s (1898 s at 16688dc), and its fault
step 331 s. Of the CPU time, the comparator benches take about 58 minutes,
the scan 41, start-up 25, pd 17, power 15, powerup 14, linearity 12, psrr 9
and overload 7 (sums of the wall times above). The scan fell from 77
minutes because every run now converges from the reset-state nodesets and
the step may grow to 2 ns. The new rows come after the locked rows and
start late, so the spec step ends with them, and CI stays above the
30 minutes aimed at.

A second clean-clone run, at ea25d60 (documents and plots only after
fe64e55), gave the same figures and verdicts but took 42 min 15 s and
282 CPU minutes. Every bench ran 20 to 35 % longer than at fe64e55 (power
1096 s against 896 s, the scan 2624 s against 2435 s in sum), so the machine
was slower that hour and nothing in the tree changed. Power then had only
2.7 times its wall time under its 50 minutes, so its time-out went to
60 minutes.

Shorter whole-channel decks
---------------------------

The long whole-channel decks were cut where nothing was measured, and every
corner of every row still runs:

- pd: pd rises 1 us after code 184 is loaded instead of 2 us, since vth is
  within 0.5 LSB of the code 0.1 to 0.6 us after the load at every CI corner.
  The flash in power-down, the current window and the second wake keep their
  places 3, 4 and 5 us after pd rose, and the record ends 0.5 us after the
  second flash instead of 1 us. The run is 14.5 us long instead of 16 us.
- powerup: a 22 us deck with vref 4 us after the supply ramp was tried and
  measured below (without vref, vth moved by less than 10 uV and off stayed
  at vdda from 0.5 us after the ramp onwards at ss_cold and ff_hot). The
  deck keeps vref 10 us late, the case that review F1 asks for, and stays
  28 us long.
- startup: the record ends 12 us after both supplies are up instead of
  20 us (22 us and 27 us long instead of 30 us and 35 us). The slowest
  start-up at the CI corners is 6.2 us (ss_cold, vddd first), and the record
  holds start-ups of up to about 11 us with the 1 us settled tail that the
  post script needs. A slower start-up ends unsettled and fails its row.
- scan: the step may grow to 2 ns instead of 1 ns. Away from the flashes
  every step sat at the 1 ns limit, while the truncation-error control keeps
  the steps in the flash windows near 0.15 ns. At tt and N = 8, vth and hit
  agreed within 1.2 uV and 33 uV, and hit rose at 408.83 ns in both runs.

The runs below used ``/usr/bin/time signoff sim signoff/chathresh.toml BENCH
--corner CORNER -j 1 --samples 0``, with ``--at order=0`` or ``order=2`` for
start-up and ``--at pe=8`` or ``pe=1`` for the scan (nine runs each: the
plain point, lsb_high = 5 and -40 C at all three corners). The earlier decks
ran from a copy of 6143ee1 and the shorter ones at 1fc3f2f. The CPU time of
one run moves by up to 30 % with the load of the shared machine, so the pairs
marked "side by side" ran at the same time and give the fairest ratio. The
number of time points does not depend on the load.

.. list-table::
   :header-rows: 1

   * - bench, corner
     - time points
     - CPU time of one run
     - wall time of one run
   * - pd, tt
     - 8189 / 7627
     - 349 s / 341 s; side by side 304 s / 283 s
     - 354 s / 353 s; side by side 304 s / 283 s
   * - pd, ss_cold
     - 8323 / 7762
     - 351 s / 331 s
     - 375 s / 343 s
   * - pd, ff_hot
     - 7804 / 7244
     - 314 s / 304 s
     - 335 s / 307 s
   * - powerup, ss_cold (22 us deck not kept)
     - 11100 / 8846
     - 418 s / 369 s; side by side 346 s / 297 s
     - 422 s / 384 s; side by side 346 s / 296 s
   * - powerup, ff_hot (22 us deck not kept)
     - 10909 / 8660
     - 381 s / 294 s
     - 402 s / 296 s
   * - startup, tt, order 0
     - 6715 / 5115
     - 241 s / 230 s; side by side 208 s / 178 s
     - 245 s / 230 s; side by side 208 s / 177 s
   * - startup, ss_cold, order 2
     - 7598 / 5998
     - 267 s / 192 s
     - 270 s / 192 s
   * - scan, N = 8 set
     - 1455 / 1123 (tt)
     - 119 s / 107 s
     - 122 s / 109 s
   * - scan, N = 1 set
     - not read
     - 104 s / 96 s
     - 107 s / 96 s

A quiet time point costs far less than one on an edge, so the CPU time falls
by less than the number of points. In single ngspice runs of the scan at tt
and N = 8 with ``rusage``, the transient took 49.3 s with 1 ns steps and
41.1 s with 2 ns (1455 and 1123 accepted points), and the operating point
took about 46 to 58 s of each run. The operating point is now the larger
part of a scan run.

Every figure the benches print stayed met and moved little:

.. list-table::
   :header-rows: 1

   * - bench, corner
     - figures, earlier deck / shorter deck
   * - pd, tt
     - idd_a_ua 0.0564 / 0.0565, idd_d_ua 0.0079 / 0.0079, wake_us 2.4924 /
       2.4921, final_v 0.29974 / 0.29974, false_hits 0 / 0, errors 0 / 0
   * - pd, ss_cold
     - idd_a_ua 0.0350 / 0.0347, idd_d_ua 0.0007 / 0.0007, wake_us 2.3110 /
       2.3108, final_v 0.29961 / 0.29961, false_hits 0 / 0, errors 0 / 0
   * - pd, ff_hot
     - idd_a_ua 0.2812 / 0.2817, idd_d_ua 1.5971 / 1.5971, wake_us 2.9121 /
       2.9119, final_v 0.29988 / 0.29988, false_hits 0 / 0, errors 0 / 0
   * - powerup, ss_cold
     - false_hits 0 / 0, vref_late_us 4.4904 / 4.4908, vth_no_ref_mv 3.137 /
       3.137, final_v 0.30009 / 0.30009
   * - powerup, ff_hot
     - false_hits 0 / 0, vref_late_us 5.5776 / 5.6261, vth_no_ref_mv 4.217 /
       4.217, final_v 0.30003 / 0.30004
   * - startup, tt, order 0
     - startup_us 5.3713 / 5.3708, su_mv 4.006 / 4.006, fs_error_pct -0.0034
       / -0.0033, op_fallback 0 / 0
   * - startup, ss_cold, order 2
     - startup_us 6.1991 / 6.1956, su_mv 3.258 / 3.258, fs_error_pct 0 /
       0.0002, op_fallback 0 / 0
   * - scan, N = 8 set
     - errors 0 in all 18 runs, every printed figure unchanged (kick_mv 0.413,
       0.361, 0.473 at tt, ss_cold, ff_hot)
   * - scan, N = 1 set
     - errors 0 in all 18 runs, above_ns moved by up to 0.009 ns, every other
       figure unchanged

Runs outside CI:

- ``make margins``: 1 min 5 s of wall time and 2 min 3 s of CPU time
  (two jobs).
- ``make crossings JOBS=7``: 18 min 46 s of wall time for all benches at the
  ten crossing corners.
- ``make threshold-map``: 31.5 s of wall time and 73 s of CPU time for the
  model bench at three corners (three jobs, at 65da7f3).
- ``make layout`` on a fresh clone: 10 s of wall time for Magic's drawing,
  the extraction and the finger merge.

The settling bench lets the step grow to 2 ns where nothing moves
(``tran 0.5n 950n 0 2n``). Both settings were run back to back with
``signoff sim signoff/chathresh.toml settling --corner tt --at temp=27`` on the
schematic, while other work kept six to eight cores busy: the 0.1 ns step took
262.4 s of CPU time and gave settle_ns = 115.16 ns, and the new setting took
64.5 s and gave 115.44 ns.
