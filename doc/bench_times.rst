Bench run times
===============

Each ngspice run uses one thread. Two kinds of time are given here:

- The CPU time of one run: ``/usr/bin/time signoff sim signoff/chathresh.toml
  BENCH --corner tt -j 1`` (user plus system time), with up to six runs
  sharing the 8-core machine, at commit 6940286 unless the row says
  otherwise. Where the command ran more than one run, the time is divided by
  the number of runs.
- The wall time of each run in the clean-clone run of ``.ci/run`` at commit
  5b246e5, where ``signoff run`` keeps eight runs going at once. It is read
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
     - 771 s
     - 592 s
     - 50 min
   * - linearity (three DC sweeps of 1024 codes)
     - 15 (5 samples at 3 corners)
     - 44 s (5 samples in 220 s, before 016f9bb was committed)
     - 40 s / 46 s
     - 30 min
   * - settling (two operating points, 950 ns of the whole channel)
     - 4 (3 corners and ss_cold at 125 C)
     - 76 s (tt and tt at 125 C in 151 s)
     - 60 s / 201 s
     - 20 min
   * - startup (30 us of the whole channel)
     - 7 (3 corners, two supply orders at ss_cold and ff_hot)
     - 299 s (tt, both supplies together)
     - 171 s / 245 s
     - 30 min
   * - scan (whole channel, 800 ns)
     - 35 (N = 1 to 8 at 3 corners, 9 under mismatch, 2 pinned rows)
     - 104 s (three runs at N = 8 in 312 s)
     - 56 s / 202 s
     - 15 min
   * - comparator (bias from vi_bias)
     - 124 (4 nominal, 120 under mismatch)
     - 11.5 s (tt and tt at 125 C in 22.9 s)
     - 8 s / 20 s
     - 5 min
   * - comparator_offset (bias from vi_bias)
     - 90
     - 5.5 s (tt, nominal)
     - 4 s / 5 s
     - 5 min
   * - comparator_top
     - 2
     - 5.4 s (ss_cold, -40 C)
     - 3 s / 3 s
     - 5 min
   * - fs_temp
     - 3
     - 27 s (tt)
     - 17 s / 19 s
     - 5 min
   * - loop_bias, loop_sum, loop_dump
     - 15
     - 14 s (loop_bias, tt); 9 s (loop_sum, two codes at tt in 18 s)
     - 4 s / 32 s
     - 5 min
   * - drivers
     - 3
     - 9 s (tt)
     - 8 s / 8 s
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
     - 65 s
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
5 minutes. In the clean-clone run at 5b246e5 the ratio is 5.1 for power
(50 min against 592 s), 6.0 for settling, 4.5 for scan, 7.3 for start-up,
12 for model and 9 for flow. Linearity keeps its 30 minutes from the time
when a run took 300 to 390 s; it now takes under a minute. The longest
settling run (ss_cold) and the longest scan run (ff_hot at -40 C) were the
two whose operating point came from ngspice's transient fallback, 20 us of
the whole channel at 10 ns steps. With the nodesets of
benches/lib/op_reset.sp the settling run at ss_cold took 71 s of wall time
(``signoff sim signoff/chathresh.toml settling --corner ss_cold -j 1``). The longest runs are listed first in
signoff/chathresh.toml, so that they start first.

Linearity took 291 s of CPU time a run while it stepped through 147
operating points with ``op``. It now sweeps all 1024 codes three times with
``.dc``, each point starting from the one before, and takes about 44 s
(doc/design_notes.rst). Power takes 771 s, and 685 s with ``--schematic``,
against 254 s on the first channel; it gave 4.98 and 4.96 mW. Scan and
settling stay inside their allowances.

The whole of ``.ci/run`` on a clean clone at 5b246e5, with set-up, build,
layout, tests and both sign-off runs, took 20 min 38 s of wall time and
135 CPU minutes (134 min 2 s user, 1 min 9 s system). The spec step of
``signoff run signoff/chathresh.toml`` took 1148 s, and its fault step
46 s. Of the CPU time, the scan takes about 41 minutes, the comparator
benches 34, start-up 23, linearity 11 and power 10 (sums of the wall times
above). The power run of 592 s, which starts first, sets the shortest
possible length of the spec step. The clean-clone run at 215a083, before the
sweep code was shared between the benches, gave the same figures in
23 min 21 s and 154 CPU minutes (the cause of the difference was not
looked for), and the run at
c1f04cf, with linearity by operating points, took 31 min 48 s and 222 CPU
minutes.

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
