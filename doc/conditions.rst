Conditions of use
=================

This file is written by ``make conditions`` (scripts/conditions.py). Every
figure comes from ``signoff sim`` runs of the whole channel at the CI corners
of signoff/chathresh.toml, with the extracted cell array (build/layout/cell_array.spice) and
every other block from its schematic. The logs of the runs are kept in
build/conditions.

Shortest pulse at N = 8
-----------------------

The scan bench loads code 184 (a threshold of 300 mV) and sends an N = 8 flash
and then an N = 7 flash from the SiPM source. The pole of the source's front
end (pole_ns, 5 ns by default) is shortened, and its gain (fegain) is set for
each pole so that one photoelectron still peaks as with the 5 ns pole and
90.93. Only the pulse gets shorter. The gains come from one ngspice run of
the bare source at N = 1 with 10 ps steps (gain.sp in the run folder).
A pole passes when the channel fires once on
N = 8 and stays silent on N = 7 and between the flashes. We bisect over a
0.25 ns grid from 2 to 5 ns, both ends tried first, and take passing to be
monotonic in the pole. Each point is one run of

``signoff sim signoff/chathresh.toml scan --corner CORNER --samples 0 --at pe=8 --at lsb_high=0 --at temp=TEMP --at pole_ns=POLE --at fegain=GAIN -j 1``

with the corner and pole filled in. The time above the threshold is the time
that sig spends above vth as it stood before the N = 8 flash, from the
deck's samples (steps of up to 1 ns).

.. list-table::
   :header-rows: 1

   * - corner
     - shortest pole (ns)
     - time above threshold (ns)
     - peak of sig (mV)
     - longest failing pole (ns)
     - poles tried (ns)
   * - tt
     - 2.5
     - 3.59
     - 319.2
     - 2.25
     - 5 fires, 2 misses, 3.5 fires, 2.75 fires, 2.25 misses, 2.5 fires
   * - ss_cold
     - 2.5
     - 3.58
     - 319.1
     - 2.25
     - 5 fires, 2 misses, 3.5 fires, 2.75 fires, 2.25 misses, 2.5 fires
   * - ff_hot
     - 2.5
     - 3.59
     - 319.2
     - 2.25
     - 5 fires, 2 misses, 3.5 fires, 2.75 fires, 2.25 misses, 2.5 fires

Gains of the front end, with the peak of one photoelectron at unit gain:

.. list-table::
   :header-rows: 1

   * - pole (ns)
     - fegain
     - 1 pe peak at unit gain (mV)
   * - 2
     - 67.05
     - 0.5965
   * - 2.25
     - 69.53
     - 0.5752
   * - 2.5
     - 71.90
     - 0.5563
   * - 2.75
     - 74.16
     - 0.5394
   * - 3
     - 76.32
     - 0.5241
   * - 3.25
     - 78.40
     - 0.5102
   * - 3.5
     - 80.40
     - 0.4975
   * - 3.75
     - 82.32
     - 0.4859
   * - 4
     - 84.17
     - 0.4752
   * - 4.25
     - 85.95
     - 0.4654
   * - 4.5
     - 87.67
     - 0.4562
   * - 4.75
     - 89.33
     - 0.4478
   * - 5
     - 90.93
     - 0.4399

Time to use the threshold after a code change
---------------------------------------------

The settling bench registers a new code through the decoder and measures
from the clock edge that registers it (clk at the decoder crossing half of
vddl) until vth stays within 0.5 LSB, and within 1 LSB, of its final value.
The final values come from operating points of the DAC at each code. The
deck starts at 0.5 ns steps and lets them grow to 2 ns where
nothing moves, and crossings between samples are interpolated. With the
default code_low = 0 the steps are those of the settling row, and with
code_low = 184 the low code is registered 400 ns ahead of the step up.
Each corner is one run of

``signoff sim signoff/chathresh.toml settling --corner CORNER --samples 0 --at temp=TEMP --at code_low=0,184 -j 1``

.. list-table::
   :header-rows: 1

   * - corner
     - step (code)
     - to 0.5 LSB (ns)
     - to 1 LSB (ns)
   * - tt
     - 0 to 1023
     - 100.5
     - 56.6
   * - tt
     - 184 to 1023
     - 63.8
     - 60.7
   * - tt
     - 1023 to 0
     - 107.0
     - 74.4
   * - tt
     - 1023 to 184
     - 72.1
     - 67.0
   * - ss_cold
     - 0 to 1023
     - 111.2
     - 65.0
   * - ss_cold
     - 184 to 1023
     - 72.0
     - 68.3
   * - ss_cold
     - 1023 to 0
     - 109.4
     - 73.8
   * - ss_cold
     - 1023 to 184
     - 79.5
     - 73.9
   * - ff_hot
     - 0 to 1023
     - 96.1
     - 80.0
   * - ff_hot
     - 184 to 1023
     - 76.0
     - 52.5
   * - ff_hot
     - 1023 to 0
     - 109.5
     - 96.4
   * - ff_hot
     - 1023 to 184
     - 65.1
     - 60.7

Misses and failed runs
----------------------

None.
