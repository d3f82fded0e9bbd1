Bench run times
===============

Each ngspice run uses one thread. Two kinds of time are given here, both at
commit 6940286 with the extracted cell array in every bench that holds it:

- The CPU time of one run: ``/usr/bin/time signoff sim signoff/chathresh.toml
  BENCH --corner tt -j 1`` (user plus system time), with up to six runs
  sharing the 8-core machine. Where the command ran more than one run, the
  time is divided by the number of runs.
- The wall time of each run in the clean-clone run of ``.ci/run``, where
  ``signoff run`` keeps eight runs going at once. It is read from the time
  stamps of the files in each run folder, first to last.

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
     - 747 s
     - 50 min
   * - linearity (144 operating points and 3 repeats)
     - 15 (5 samples at 3 corners)
     - 291 s (two samples in 582 s)
     - 309 s / 352 s
     - 30 min
   * - settling (two operating points, 950 ns of the whole channel)
     - 4 (3 corners and ss_cold at 125 C)
     - 76 s (tt and tt at 125 C in 151 s)
     - 70 s / 264 s
     - 20 min
   * - startup (30 us of the whole channel) *new*
     - 7 (3 corners, two supply orders at ss_cold and ff_hot)
     - 299 s (tt, both supplies together)
     - 225 s / 326 s
     - 30 min
   * - scan (whole channel, 800 ns)
     - 35 (N = 1 to 8 at 3 corners, 9 under mismatch, 2 pinned rows)
     - 104 s (three runs at N = 8 in 312 s)
     - 65 s / 248 s
     - 15 min
   * - comparator (bias from vi_bias)
     - 124 (4 nominal, 120 under mismatch)
     - 11.5 s (tt and tt at 125 C in 22.9 s)
     - 9 s / 24 s
     - 5 min
   * - comparator_offset (bias from vi_bias)
     - 90
     - 5.5 s (tt, nominal)
     - 5 s / 10 s
     - 5 min
   * - comparator_top *new*
     - 2
     - 5.4 s (ss_cold, -40 C)
     - 3 s / 5 s
     - 5 min
   * - fs_temp
     - 3
     - 27 s (tt)
     - 19 s / 23 s
     - 5 min
   * - loop_bias, loop_sum, loop_dump
     - 15
     - 14 s (loop_bias, tt); 9 s (loop_sum, two codes at tt in 18 s)
     - 4 s / 36 s
     - 5 min
   * - drivers
     - 3
     - 9 s (tt)
     - 11 s / 12 s
     - 5 min
   * - logic (Icarus)
     - 1
     - 2 s
     - under 1 s
     - 5 min
   * - array (signoff/cell_array.toml) *new*
     - 3
     - 9.2 s (tt)
     - not read
     - 5 min
   * - flow (OpenROAD, one thread)
     - 1
     - 76 s
     - not run in a whole sign-off; 72 s with ``signoff sim``
     - 10 min

The CPU time of logic is from an earlier measurement and was not measured
again; loop_dump was not timed on its own (its deck is loop_sum's with the
probe on the dump loop).

How the time-outs were chosen: each is at least three times the longest wall
time of that bench in a whole sign-off run, and no bench has less than
5 minutes. In the clean-clone run above the ratio is 4.0 for power (50 min
against 747 s), 5.1 for linearity, 4.5 for settling, 3.6 for scan and 5.5 for
start-up. The final clean-clone run at c1f04cf gave longest wall times of
711 s (power), 391 s (linearity), 243 s (settling), 226 s (scan) and 307 s
(start-up), also under a third of each time-out. The longest settling run
(ss_cold) and the longest scan run (ff_hot at -40 C) are the two whose
operating point comes from ngspice's transient fallback, 20 us of the whole
channel at 10 ns steps. The longest runs are listed first in
signoff/chathresh.toml, so that they start first.

Linearity takes 291 s of CPU time a run, against the plan's 240 s. The same
command with ``--schematic`` took 641 s for two samples (320 s a run), so the
extracted array does not cost the time; the first channel took 141 s on the
schematic, and the changes since (summing loop, comparator, ten-digit probes)
were not timed one by one. Power takes 771 s, and 685 s with ``--schematic``,
against 254 s on the first channel; it gave 4.98 and 4.96 mW. Scan and
settling stay inside their allowances.

The whole of ``.ci/run`` on a clean clone, with set-up, build, layout, tests
and both sign-off runs, took 33 min 35 s of wall time and 234 CPU minutes
(232 min 53 s user, 1 min 12 s system). The spec step of
``signoff run signoff/chathresh.toml`` took 1932 s. Of the CPU time,
linearity takes about 83 minutes, the scan 52, the comparator benches 40,
start-up 32 and power 12.5 (sums of the wall times above).

The flow bench was timed alone with ``/usr/bin/time signoff sim
signoff/chathresh.toml flow``, with other runs sharing the 8-core machine
(load average about 4.5): 72 s of wall time and 76 s of CPU time (63.1 s
user, 13.0 s system). No whole sign-off run has included it yet. Its
time-out of 10 minutes is eight times that wall time, to leave room for a
slower run beside eight ngspice jobs.

Runs outside CI:

- ``make margins``: 1 min 5 s of wall time and 2 min 3 s of CPU time
  (two jobs).
- ``make crossings JOBS=7``: 18 min 46 s of wall time for all benches at the
  ten crossing corners.
- ``make layout`` on a fresh clone: 10 s of wall time for Magic's drawing,
  the extraction and the finger merge.

The settling bench lets the step grow to 2 ns where nothing moves
(``tran 0.5n 950n 0 2n``). Both settings were run back to back with
``signoff sim signoff/chathresh.toml settling --corner tt --at temp=27`` on the
schematic, while other work kept six to eight cores busy: the 0.1 ns step took
262.4 s of CPU time and gave settle_ns = 115.16 ns, and the new setting took
64.5 s and gave 115.44 ns.
