Bench run times
===============

Each ngspice run uses one thread. Two kinds of time are given here:

- The CPU time of one run: ``/usr/bin/time signoff sim signoff/chathresh.toml
  BENCH --corner tt -j 1`` (user plus system time), with up to six runs
  sharing the 8-core machine, at commit 6940286 unless the row says
  otherwise. Where the command ran more than one run, the time is divided by
  the number of runs.
- The wall time of each run in the clean-clone run of ``.ci/run`` at commit
  16688dc, where ``signoff run`` keeps eight runs going at once. It is read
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
     - 821 s
     - 50 min
   * - scan (whole channel, 800 ns)
     - 35 (N = 1 to 8 at 3 corners, 9 under mismatch, 2 pinned rows)
     - 104 s (three runs at N = 8 in 312 s, before power-down)
     - 91 s / 510 s (the longest two are the mismatch samples that fell back to the transient operating point)
     - 30 min
   * - startup (30 us of the whole channel)
     - 7
     - 299 s (before power-down)
     - 212 s / 260 s
     - 30 min
   * - pd (16 us of the whole channel) *new*
     - 3
     - not measured on its own
     - 301 s / 323 s
     - 30 min
   * - powerup (28 us of the whole channel) *new*
     - 2
     - 324 s (ss_cold, an early form of the circuit)
     - 367 s / 370 s
     - 30 min
   * - pd_logic (synthesised decoder, 1250 ns, pd high) *new*
     - 1
     - not measured on its own
     - 254 s
     - 30 min
   * - linearity (three DC sweeps of 1024 codes)
     - 15 (5 samples at 3 corners)
     - 44 s
     - 53 s / 64 s
     - 30 min
   * - settling (two operating points, 950 ns of the whole channel)
     - 4 (3 corners and ss_cold at 125 C)
     - 76 s
     - 81 s / 119 s
     - 20 min
   * - overload (whole channel, 60 pe and 8 pe flashes) *new*
     - 4
     - not measured on its own
     - 73 s / 99 s
     - 15 min
   * - comparator (bias from vi_bias)
     - 124 (4 nominal, 120 under mismatch)
     - 11.5 s
     - 13 s / 31 s
     - 5 min
   * - comparator_offset (bias from vi_bias)
     - 90
     - 5.5 s
     - 7 s / 11 s
     - 5 min
   * - model (DAC sweep, step through the drivers, tail fit, model sweep and step)
     - 3
     - not measured on its own
     - 64 s / 75 s
     - 12 min
   * - psrr (small-signal sweep of the analog core) *new*
     - 6 (2 codes at 3 corners)
     - not measured on its own
     - 32 s / 37 s
     - 10 min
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
5 minutes. In the clean-clone run at 16688dc the ratio is 3.7 for power
(50 min against 821 s), 5.6 for pd, 4.9 for powerup, 7.1 for pd_logic,
6.9 for start-up, 10 for settling, 9.1 for overload, 9.6 for model and 16
for psrr. The scan had 15 minutes in that run, and its two mismatch samples
that fell back to ngspice's transient operating point took 510 s, a ratio
of only 1.8. Its time-out was raised to 30 minutes after the run (3.5
times), and the clean-clone run of ``.ci/run`` at a915a34, with that change
and the documents, passed in 39 min 15 s with the same verdicts. The longest
runs are listed first in signoff/chathresh.toml.

Linearity took 291 s of CPU time a run while it stepped through 147
operating points with ``op``. It now sweeps all 1024 codes three times with
``.dc``, each point starting from the one before, and takes about 44 s
(doc/design_notes.rst).

The whole of ``.ci/run`` on a clean clone at 16688dc, with set-up, build,
layout, tests and both sign-off runs, took 38 min 37 s of wall time and
261 CPU minutes (259 min 17 s user, 1 min 31 s system), against 20 min
38 s and 135 CPU minutes at 5b246e5. The spec step of ``signoff run
signoff/chathresh.toml`` took 1898 s, and its fault step 342 s. Of the CPU
time, the scan takes about 77 minutes, the comparator benches 56, start-up
28, pd 16, linearity 14, power 14, powerup 12 and overload 6 (sums of the
wall times above). The new power-down, power-up and overload rows come
after the locked rows and start late, so the spec step ends with them. CI
is therefore above the 30 minutes aimed at; shorter power-down and
power-up decks have not been tried.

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
