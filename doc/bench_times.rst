Bench run times
===============

Each ngspice run uses one thread. The CPU time of one run was measured with
``signoff sim`` at one corner, with at most four runs on the 8-core machine.
The sign-off column gives the wall time of each run in one
``signoff run signoff/chathresh.toml``, where eight runs go at once and each
takes 1.3 to 2 times longer. The plan allows 4 minutes a linearity run,
2 minutes a scan point and 3 minutes a settling run.

.. list-table::
   :header-rows: 1

   * - bench
     - runs in sign-off
     - CPU time of one run
     - wall time in sign-off, tt / longest
     - allowance
   * - linearity (144 operating points and 3 repeats)
     - 15 (5 samples at 3 corners)
     - 141 s (tt, sample 1), 156 s (ss_cold, nominal)
     - 197 to 210 s / 337 s (ss_cold)
     - 240 s
   * - scan (whole channel, 800 ns)
     - 24 (N = 1 to 8 at 3 corners)
     - 52 s (tt, N = 8)
     - 68 to 80 s / 99 s (ff_hot)
     - 120 s
   * - settling (two operating points, 950 ns of the whole channel)
     - 4 (3 corners and ss_cold at 125 C)
     - 69 s (tt, 0.1 ns step); 64.5 s (tt, step up to 2 ns, loaded machine)
     - 117 s / 117 s (0.1 ns step)
     - 180 s
   * - power (synthesised decoder, 1250 ns)
     - 1
     - 254 s (tt)
     - 274 s
     -
   * - comparator (bias from vi_bias)
     - 124 (4 nominal, 120 under mismatch)
     - 15 s (tt), 18 to 21 s (crossings)
     - not measured
     -
   * - comparator_offset (bias from vi_bias)
     - 90
     - 7 s (tt)
     - not measured
     -
   * - comparator_top
     - 2
     - 5 s (ss_cold, both temperatures)
     - not measured
     -
   * - fs_temp, loop_bias, loop_sum, loop_dump, drivers
     - 21
     - 4 to 9 s (tt)
     - 2 to 12 s
     -
   * - logic (Icarus)
     - 1
     - 2 s
     - under 1 s
     -

Every run stays inside its allowance on CPU time. Under the full load of a
sign-off run the linearity runs at ss_cold reach 337 s of wall time. The
sign-off run of the table took 17 min 7 s of wall time and 115 CPU minutes.
The whole of ``.ci/run`` on a clean clone, with set-up, build and tests, took
16 min 17 s and 102 CPU minutes, before row scan_code_high added one scan run
of about a minute.

The settling bench now lets the step grow to 2 ns where nothing moves
(``tran 0.5n 950n 0 2n``). Both settings were run back to back with
``signoff sim signoff/chathresh.toml settling --corner tt --at temp=27`` on the
schematic, while other work kept six to eight cores busy: the 0.1 ns step took
262.4 s of CPU time and gave settle_ns = 115.16 ns, and the new setting took
64.5 s and gave 115.44 ns. The sign-off wall times above predate the change.
