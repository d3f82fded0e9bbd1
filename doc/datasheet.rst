chathresh datasheet
===================

chathresh is a 10-bit threshold DAC with its discriminator for SiPM photon
counting, on IHP SG13G2. A 10-bit code sets a threshold vth from 12.5 mV to
1.611 V in steps of 1.5625 mV, and a continuous-time comparator holds hit
high while the SiPM pulse on sig stands above vth. The analog blocks use
sg13_hv MOS on a 3.0 to 3.6 V supply, and the decoder uses sg13g2_stdcell on
1.2 V.

The DAC is current-steering, with 63 unary MSB segments of 16 units and
binary segments of 8, 4, 2 and 1 units. The cell currents sum into a node s
that a common-gate PMOS (CG_S) holds at V_S = vdda - 0.9 V, because a
folded-cascode amplifier drives its gate. The summed current leaves through
CG_S into a 4 kOhm rppd load R_L on vth, so vth swings over 1.6 V while every
cell drain stays at V_S. Cells that are off dump into d, which a second copy
of the loop holds at V_S too.

Block diagram
-------------

::

      1.2 V domain            |              3.0 to 3.6 V domain
                              |
   code[9:0] -> chathresh_dec -> lvlshift x67 -> swdrv x67 -> cell_array
   clk, rst_n  (decoder and   |    t[62:0], b[3:0]             63 x 16 + 8, 4, 2, 1 units
                retiming)     |                                and 2 x 8 keep-alive units
                              |                                   | s           | d
   vref ------------------------> vi_bias --- vbp, vbc ------> sum_stage: CG_S, CG_D, 2 x fc_amp
                              |   (bias_ota, R_B = 48 kOhm,       | vth (R_L = 4 kOhm)
                              |    master of 64 units)            v
   sig ------------------------------------------------------> comparator --> hit

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - domain
     - function
   * - vdda
     - supply
     - 3.0 to 3.6 V
     - analog supply: bias, array, summing stage, level shifters, switch
       drivers and comparator
   * - vddd
     - supply
     - 1.2 V +- 10 %
     - decoder supply
   * - vss
     - ground
     -
     - common ground
   * - vref
     - input
     - 1.2 V
     - reference; a gate input, driven in every bench through 1 kOhm
   * - clk
     - input
     - vddd
     - 10 MHz clock; the code is registered on the rising edge
   * - rst_n
     - input
     - vddd
     - asynchronous reset, active low; clears every segment (code 0)
   * - code[9:0]
     - input
     - vddd
     - threshold code
   * - fine[3:0]
     - input
     - vddd
     - the comparator's fine code, offset binary, registered with the code;
       rst_n sets 8
   * - pd
     - input
     - vddd
     - power-down, active high; needs no clock, keeps the registered codes
   * - sig
     - input
     - 0 to 1.611 V
     - front-end output, driven through 50 Ohm in the benches
   * - vth
     - output
     - 12.5 mV to 1.611 V
     - threshold, for observation; it carries the comparator and 2 pF in every
       bench, and any further load slows its settling
   * - hit
     - output
     - vdda
     - comparator output, high while sig is above vth
   * - icmp1 to icmp3
     - output
     - vdda
     - bias sinks of 11.25 uA for up to three more comparators on vth; an
       open pin draws nothing
   * - off
     - output
     - vdda
     - high while the bias is not valid or pd is high; the off input of
       those comparators

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
     - corners simulated in CI
   * - vdda
     - 3.0 to 3.6 V
     - 3.3 V (tt), 3.0 V (ss_cold), 3.6 V (ff_hot)
   * - vddd
     - 1.08 to 1.32 V
     - 1.2 V (tt), 1.08 V (ss_cold), 1.32 V (ff_hot)
   * - temperature
     - -40 to 125 C
     - 27 C (tt), -40 C (ss_cold), 125 C (ff_hot)
   * - vref
     - 1.2 V
     - 1.2 V
   * - clk
     - 10 MHz
     - 10 MHz, 1 ns edges through 50 Ohm
   * - load on vth
     - the comparator and 2 pF
     - the comparator and 2 pF

Process, resistor and capacitor corners are slow with ss_cold and fast with
ff_hot. Ten more crossings of these ranges (for example ss at 3.0 V and
125 C, ff at 3.0 V and 125 C, sf and fs) were run once outside CI, and are
listed in doc/crossings.rst.

Transfer function
-----------------

.. math::

   V_{TH}(code) = (code + 8)\, I_U R_L, \qquad I_U = \frac{V_{REF}}{64\, R_B}

With V_REF = 1.2 V, R_B = 48 kOhm and R_L = 4 kOhm the LSB I_U R_L is
1.5625 mV, so code 0 gives 12.5 mV and code 1023 gives 1.611 V. The offset of
8 LSB is the keep-alive segment that always flows through CG_S. R_B and R_L
are built from the same 4 kOhm rppd unit, so the gain follows V_REF and not
the sheet resistance. For N photoelectrons at 40 mV each, the code for a
threshold of (N - 0.5) x 40 mV is round(25.6 (N - 0.5)) - 8, which is 184
for N = 8.

The code is registered on the rising edge of clk. The decoder's retiming
register then switches the level shifters and latched switch drivers, and
vth moves to its new value. rst_n clears every segment, which leaves vth at
12.5 mV.

Threshold equalisation
----------------------

One chathresh DAC can set vth for up to four discriminator channels. The
channel's own comparator and three more hang on vth, each with its own sig
input and fine code. The bias block gives the three more their bias
(icmp1 to icmp3, 11.25 uA each) and their off signal, and each further
comparator needs four level shifters for its fine bits. Each comparator
carries a 4-bit fine DAC that moves its trip point as seen at sig:

.. math::

   V_{TRIP}(sig) = V_{TH} + \sum_{k=9}^{fine} s_k - \sum_{k=fine+1}^{8} s_k + V_{OS},
   \qquad s_k \approx 1.5625\,\text{mV}

fine[3:0] is offset binary, so fine = 8 leaves the trip point on vth (plus
the comparator's own offset V_OS), and rst_n sets 8. The range is
-12.5 to +10.9 mV. The DAC steers tail current between the sources of the
comparator's first-stage pair, across a resistor made of R_B's units, with
units of current that are a fixed share of V_REF / R_B, so a step follows the
coarse LSB. It draws nothing from vth or sig and adds 30 uA a channel. The fine
bits are static, so they pass through level shifters but no switch drivers,
and they are registered with the code.

A channel is trimmed at the threshold where it is used (for example code 184,
N = 8): with a quiet front end, find the fine code at which the trip point at
sig lies nearest vth, for example by stepping a test level on sig around vth
at each fine code, and keep that code. The offset left is at most half a step
plus the resolution of the search. The trim follows the threshold only as far
as trim_tracking allows, because the step reaches sig through the input
follower, whose gain falls by 5 % from code 5 to code 1023.

The steps and spans at sig, from the trim bench on the schematic
(``signoff sim signoff/chathresh.toml trim``, nominal devices, at commit
82e6ef5), are:

.. list-table::
   :header-rows: 1

   * - corner
     - steps at code 5 (mV)
     - steps at code 184 (mV)
     - steps at code 1023 (mV)
     - span at codes 5 / 184 / 1023 (mV)
   * - tt
     - 1.479 to 1.527
     - 1.527 to 1.576
     - 1.598 to 1.642
     - 22.85 / 22.95 / 24.02
   * - ss_cold
     - 1.527 to 1.577
     - 1.495 to 1.545
     - 1.602 to 1.652
     - 22.95 / 23.12 / 24.63
   * - ff_hot
     - 1.482 to 1.527
     - 1.485 to 1.527
     - 1.563 to 1.611
     - 22.85 / 22.85 / 23.59

The span against 23.44 mV is within 5.1 % at codes 5 and 1023 at every
corner, and no step departs from 1.5625 mV by more than 0.09 mV. A trim at
fine 0 held from code 184 to code 1023 moves by 0.57, 0.81 and 0.38 mV at
tt, ss_cold and ff_hot, so a channel trimmed at one threshold should be
trimmed again far from it. Over 30 mismatch samples a corner the search left
at most 0.94 of half the largest step plus 0.05 mV (trim_residual), and
four comparators on one vth, each trimmed, lay within 0.59, 0.64 and 0.91
(tt, ss_cold, ff_hot) of the largest step plus 0.1 mV (equalised_spread, five samples a corner).

Power-up and power-down
-----------------------

hit is held low by the bias block until the reference current is valid. A
copy of I_REF charges 1 pF against 1 MOhm, and a NAND of that node and the
inverted pd drives the comparator's off input. With no reference current the
node sits at vss at any supply, so hit stays low through a supply ramp, and
it is released about 0.7 us after the current arrives, once the comparator's
own bias has started, while vth is still settling. Until vth has settled,
hit follows sig against a threshold that can stand far from its code, so
counts made in that time can be wrong. The start-up kick and the V-to-I
follower only act while vref is above about 0.7 V, so no threshold is made
without a reference: vth stays within a few mV of 0 V until vref arrives.

The power-up sequence is therefore free. vdda, vddd and vref may come in any
order, the decoder must be reset (rst_n low) once vddd is up, and the code
is loaded on clk as usual. The first count is valid once both of the
following hold:

- after power-up, the start-up time has passed since the last of vdda, vddd
  and vref reached its level, and after power-down, the wake time has
  passed since pd fell. Both are given in the table below, and after
  power-up the longest start-up figure of the table (6.20 us) applies;
- a code has been registered after that time, and 200 ns have passed since
  its clock edge (see Conditions of use).

These times hold at the CI corners with the 10 us supply ramp of the
benches. A faster ramp can take longer to reach a high code, and at ss,
3.0 V and 125 C the start-up takes longer too. No start-up row runs either
case, so no time is given for them.

pd (vddd level, no clock needed) stops every analog branch. vbp is pulled
to vdda, so the array and every copy of the master stop, the NMOS reference
and its sinks are pulled to vss, the kick and its pull-up are cut, the bias
OTA's tail and driver are off and the follower is cut in its drain, both
fc_amp lose their bias and CG_S and CG_D are cut, so vth falls to vss through
R_L. The comparator is off with hit held low. The decoder gates its register
clock through the kit's sg13g2_lgcp_1, so the registered code is kept and
the flip-flops draw no clock power. The code inputs must be held static in
power-down, because the decoder's thermometer logic follows them: a code
toggling every clock cycle drew 11.7 uA from vddd at tt. When pd falls the bias starts as on a
supply ramp, and vth returns to the kept code within the wake time. A flash
on sig during power-down, and the wake itself, give no hit.

.. list-table::
   :header-rows: 1

   * - figure (clean-clone run, extracted array)
     - tt
     - ss_cold
     - ff_hot
   * - start-up, both supplies ramped together in 10 us: from their final
       value to vth within 0.5 LSB at code 1023 (us, run at 990fdee)
     - 4.64
     - 5.11
     - 4.48
   * - start-up with vdda / vddd 5 us ahead of the other: from the later
       supply's final value to vth within 0.5 LSB at code 1023 (us, run at
       fe64e55)
     -
     - 2.94 / 6.20
     - 0.65 / 5.65
   * - power-up with vref 10 us late: vref to vth within 0.5 LSB at code
       184 (us, run at fe64e55)
     -
     - 4.49
     - 5.58
   * - the same: largest vth before vref arrives (mV, run at fe64e55)
     -
     - 3.1
     - 4.2
   * - wake after 5 us in power-down: pd low to vth within 0.5 LSB at code
       184 (us, run at 990fdee)
     - 2.42
     - 3.64
     - 2.84
   * - vdda current with pd high (uA, run at fe64e55)
     - 0.057
     - 0.035
     - 0.282
   * - vddd current with pd high, clock running, code static (uA, run at
       fe64e55)
     - 0.184
     -
     -
   * - rising edges of hit during power-up, power-down and wake, sig quiet
       but for an N = 8 flash in power-down (run at fe64e55)
     - 0 (no power-up run)
     - 0
     - 0

The run at 990fdee, with the fine DAC in the comparator, met the rows
behind the fe64e55 figures as well, and its figures for them are not given
here. The wake was run after 5 us in power-down only, and after a shorter
power-down the wake can take longer than the table gives. The ss_cold
figure of the vdda current is the pd bench's, whose row holds only tt and
ff_hot. The vddd current was taken with the decoder as its synthesised gate
netlist in transistors; the other rows run its RTL.

Results
-------

Every figure below comes from one clean-clone run of ``bash .ci/run`` at
commit fe64e55, which ran ``signoff run signoff/chathresh.toml`` (verdict
SIGNOFF OPEN: the rows that failed, comparator_offset, psrr and psrr_trip, stand in
signoff/pending) and ``signoff run signoff/cell_array.toml`` (SIGNOFF PASS).
The source column says what was simulated. "Extracted array" means the
netlist extracted from the drawn cell array (devices and wiring capacitance,
no wire resistance) with every other block from its schematic; signoff's
report calls these rows "met on the schematic" because its wording follows
the kind of the configuration. "Schematic" means that the bench holds no part
of the array, and "model" that the figure is the Verilog-A model's. Mismatch
rows give the worst of their fixed-seed samples.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_cold
     - ff_hot
     - source
   * - inl (LSB, worst of 5 samples)
     - at most 1.0
     - 0.184
     - 0.219
     - 0.161
     - extracted array
   * - dnl (LSB, worst of 5 samples)
     - at most 0.5
     - 0.122
     - 0.145
     - 0.096
     - extracted array
   * - inl_source (LSB, worst of 5 samples)
     - at most 0.25
     - 0.022
     - 0.014
     - 0.034
     - extracted array
   * - inl_stretch (LSB, worst of 5 samples)
     - at most 0.5
     - 0.184
     - 0.219
     - 0.161
     - extracted array
   * - settling (ns)
     - at most 200
     - 113.1
     - 121.8
     - 109.2
     - extracted array
   * - settling_ss_hot, ss_cold at 125 C (ns)
     - at most 200
     -
     - 137.8
     -
     - extracted array
   * - op_fallback_settling (0 or 1)
     - 0
     -
     - 0
     -
     - extracted array
   * - threshold_scan, N = 1 to 8, 5 ns front-end pole (errors)
     - 0
     - 0
     - 0
     - 0
     - extracted array
   * - channel_tt, N = 1 to 8 (errors)
     - 0
     - 0
     -
     -
     - extracted array
   * - scan_mismatch, N = 8, 3 samples (errors)
     - 0
     - 0
     - 0
     - 0
     - extracted array
   * - scan_code_high, N = 8 with the code 5 LSB high (errors)
     - 0
     -
     - 0
     -
     - extracted array
   * - scan_ff_cold, N = 8 at ff_hot and -40 C (errors)
     - 0
     -
     -
     - 0
     - extracted array
   * - op_fallback_scan, ff_hot at -40 C (0 or 1)
     - 0
     -
     -
     - 0
     - extracted array
   * - fs_temp (%)
     - at most 0.5
     - 0.0024
     - 0.0022
     - 0.0027
     - extracted array
   * - power (mW)
     - at most 6.0
     - 5.25
     -
     -
     - extracted array, decoder as gates
   * - startup (us)
     - at most 20
     - 5.37
     - 5.81
     - 5.64
     - extracted array
   * - startup_supply_order, vdda / vddd 5 us first (us)
     - at most 20
     -
     - 2.94 / 6.20
     - 0.65 / 5.65
     - extracted array
   * - startup_release, kick gate at the end (mV)
     - at most 100
     - 4.01
     - 3.26
     - 4.68
     - extracted array
   * - powerup_false_hits, vref 10 us late (rising edges)
     - 0
     -
     - 0
     - 0
     - extracted array
   * - powerup_vref_late, from vref to vth within 0.5 LSB (us)
     - at most 20
     -
     - 4.49
     - 5.58
     - extracted array
   * - pd_current_vdda, pd_current_vdda_hot (uA)
     - at most 1 (tt), 10 (ff_hot)
     - 0.057
     -
     - 0.282
     - extracted array
   * - pd_current_vddd, clock running (uA)
     - at most 1
     - 0.184
     -
     -
     - extracted array, decoder as gates
   * - wake, pd low to vth within 0.5 LSB (us)
     - at most 20
     - 2.49
     - 2.31
     - 2.91
     - extracted array
   * - wake_false_hits, wake_count (rising edges, errors)
     - 0
     - 0, 0
     - 0, 0
     - 0, 0
     - extracted array
   * - psrr, codes 184 / 1023, worst of 0.1, 1 and 10 MHz (LSB)
     - at most 1
     - 1.71 / 1.68
     - 1.83 / 2.09
     - 1.60 / 1.24
     - extracted array, small-signal, **missed**
   * - psrr_trip, trip point referred to sig, codes 184 / 1023 (LSB)
     - at most 1
     - 11.84 / 11.76
     - 12.74 / 12.93
     - 11.28 / 11.01
     - extracted array, small-signal, **missed**
   * - stability_bias (deg)
     - at least 45
     - 84.5
     - 84.5
     - 84.5
     - extracted array
   * - stability_sum, codes 0 / 1023 (deg)
     - at least 45
     - 98.6 / 68.4
     - 99.0 / 61.4
     - 92.6 / 95.5
     - extracted array
   * - stability_dump, codes 0 / 1023 (deg)
     - at least 45
     - 60.8 / 99.4
     - 51.6 / 99.4
     - 89.5 / 93.7
     - extracted array
   * - comparator_fire (mV)
     - at least 308
     - 312.5
     - 310.9
     - 312.5
     - schematic
   * - comparator_fire_mismatch (mV, worst of 30 samples)
     - at least 305
     - 307.8
     - 307.8
     - 307.8
     - schematic
   * - comparator_fire_hot, ss_cold at 125 C (mV)
     - at least 308
     -
     - 309.4
     -
     - schematic
   * - comparator_fire_mismatch_hot, ss_cold at 125 C (mV, worst of 30 samples)
     - at least 305
     -
     - 306.3
     -
     - schematic
   * - comparator_top, ss_cold at -40 and 125 C (errors)
     - 0
     -
     - 0, 0
     -
     - schematic
   * - comparator_offset (mV, mean + 3 sigma of 30 samples)
     - at most 3
     - 4.33
     - 4.12
     - 4.68
     - schematic, **missed**
   * - overload_kick, 60 pe flash (mV)
     - at most 2
     - 1.27
     - 1.04
     - 1.58
     - extracted array
   * - overload_kick_hot, ss_cold at 125 C (mV)
     - at most 2
     -
     - 1.20
     -
     - extracted array
   * - overload_count, 8 pe flash 200 ns later (errors)
     - 0
     - 0
     - 0
     - 0
     - extracted array
   * - drivers (errors)
     - 0
     - 0
     - 0
     - 0
     - schematic
   * - model_agreement, model against transistors at 64 codes (LSB)
     - at most 0.25
     - 0.00056
     -
     -
     - model against extracted array
   * - model_inl (LSB)
     - at most 1.0
     - 0.0215
     - 0.0138
     - 0.0334
     - model
   * - model_dnl (LSB)
     - at most 0.5
     - 0.0006
     - 0.0004
     - 0.0009
     - model
   * - model_gain (%)
     - within 1
     - 0.0018
     - 0.0033
     - -0.0004
     - model
   * - model_settling, model against transistors, full-scale steps (%)
     - at most 10
     - 0.23
     -
     -
     - model against extracted array
   * - logic_bench, logic_reset (failures, unknown bits)
     - 0
     - 0, 0
     -
     -
     - RTL in Icarus
   * - flow_setup, flow_hold, worst of slow and fast with 5 % derate (ns)
     - at least 0
     - 4.552, 0.152
     -
     -
     - routed decoder (OpenROAD)
   * - flow_route (violations)
     - 0
     - 0
     -
     -
     - routed decoder (OpenROAD)
   * - cell_array full_scale (%, signoff/cell_array.toml)
     - within 0.5
     - -0.0002
     - -0.0002
     - -0.0001
     - extracted array

The rows of the locked limits are the specification's. Two rows are not
met, and both stand in signoff/pending with their best figures:

- **comparator_offset.** Six comparator designs gave 8.45, 3.40, 4.35,
  4.52, 4.52 and 4.33 mV at tt, and their follower and pair sizes are tied
  to the fire limit. The offset is inside every mismatch sample of the fire
  and scan rows: the fire limit stayed at 306.3 mV or above in all 120
  samples, and the whole channel under mismatch (3 samples a corner) fired
  once on N = 8 and stayed silent on N = 7 in every sample.
- **psrr at 10 MHz.** vth ripple for 20 mV peak on vdda is 0.03 to 0.10 LSB
  at 100 kHz and 0.21 to 0.62 LSB at 1 MHz, within the row, but 1.24 to
  2.09 LSB at 10 MHz (doc/psrr.png). The remaining path is the body effect
  of the comparator's vth follower, carried into vth through its gate.
- **Trip point under supply ripple.** The comparator's trip point, referred
  to sig, ripples by 1.6 to 2.3 LSB at 1 MHz and 11.0 to 12.9 LSB at 10 MHz
  for 20 mV peak on vdda (0.18 to 0.34 LSB at 100 kHz). The vth follower's
  gate sits behind 19 kOhm against overload kicks and follows its source,
  which moves with vdda by body effect. A supply that carries ripple above
  100 kHz must be filtered ahead of vdda until the comparator is redesigned.

Six planted faults were each caught by their row in the same run: a Miller
capacitor a tenth of its size (stability_bias), the bias resistor R_B closed
after eleven of its twelve units (model_gain), an off-by-one in the
thermometer decode (logic_bench), the start-up kick left enabled in
power-down (pd_current_vdda), the comparator's follower sources on one gate
again (overload_kick_hot), and the keep-alive switch gates swapped in the
layout (LVS of signoff/cell_array.toml).

Power and area
~~~~~~~~~~~~~~

At tt the channel draws 5.25 mW with the code toggling between 0 and 1023
every cycle: 1.574 mA from vdda and 44.9 uA from vddd (power bench, decoder
as its synthesised gate netlist in transistors). In power-down it draws
0.057 uA from vdda (0.282 uA at ff_hot) and 0.184 uA from vddd with the
clock running and the code static. The drawn cell array is 307 um x 139 um
(42,673 um2) and passes DRC with no error and LVS. The routed decoder, with
its clock gate, takes a 139.2 um square die with 5,441 um2 of cells at 51 %
utilisation (flow bench of the same run). The bias, summing stage, level
shifters, drivers and comparator are not drawn yet.

Crossings and margins
~~~~~~~~~~~~~~~~~~~~~

Each block's shortest bench was run once at ten crossings of the operating
ranges that the CI corners do not reach (``make crossings``, extracted array,
doc/crossings.rst), with no miss. The saturation margin of every block at
codes 0, 512 and 1023 at thirteen corners is at least 118 mV (``make
margins``, schematic, doc/margins.rst). Both were run on an earlier tree
(the files name their commands). Since then the bias OTA, fc_amp, the
comparator, the bias and the summing stage have changed, and neither was
run again.

Conditions of use
-----------------

Two limits of use bound the front end and the time after a code change.

- **Shortest pulse.** The benches shape the SiPM current with a 5 ns
  first-order pole, which holds the N = 8 pulse 7.5 ns above its 300 mV
  threshold. With a shorter pole, and the gain raised so that one
  photoelectron still peaks at 40 mV, the channel still fires once on N = 8
  and stays silent on N = 7 down to a 2.5 ns pole at tt, ss_cold and
  ff_hot. The N = 8 pulse then stands 3.6 ns above its threshold (3.58 to
  3.59 ns). With a 2.25 ns pole it missed N = 8 at all three corners. A
  front end whose N = 8 pulse stands less than about 3.6 ns above
  threshold is therefore outside the use of this comparator. These figures
  come from whole-channel runs outside CI (``make conditions``, extracted
  array, every other block from its schematic, one nominal run a point,
  doc/conditions.rst), made before the changes for power-down, supply
  rejection and the fine DAC and not made again.
- **Time after a code change.** Counts taken within 200 ns of the clock edge
  that registers a new code must be discarded. 200 ns is the limit of every
  settling row, which times full-scale steps, up and down, from that edge
  until vth stays within 0.5 LSB of its final value. They took at most
  113.1, 121.8 and 109.2 ns at tt, ss_cold and ff_hot, and 137.8 ns at ss,
  3.0 V and 125 C (settling and settling_ss_hot, clean-clone run at
  fe64e55), and 166.7, 186.2 and 149.6 ns with four comparators on vth
  (settling_four, clean-clone run at 990fdee), all with the extracted
  array. Smaller steps were not timed on the current tree.

Verilog-A model
---------------

veriloga/chathresh.va (module chathresh) is a behavioural model of the DAC
for OpenVAF. ``make`` compiles it to build/veriloga/chathresh.osdi, which
ngspice loads with ``osdi``. Its terminals are vddd, vss, vref, vth, t62 to
t0 and b3 to b0, the analog pins of chathresh_core that carry the code in
and the threshold out, so that a bench can put it in place of the array,
drivers and summing stage. It has no comparator.

The model computes

.. math::

   V_{TH} = I_U R_L \Big(8 + e_0 + 16\,n + \sum_{i} t_i e_i
            + \sum_{n} b_n \big(2^n + (1 - n/63)\, w_{n,low} + (n/63)\, w_{n,high}\big)\Big)

where n is the number of MSB segments that are on, e_i is the error of MSB
segment t[i] and w_n the error of binary segment b[n] above codes 0 and
1008, all in LSB, and I_U R_L follows V(vref). vth then follows after a dead
time (four equal poles) through R_L and the model's own capacitance c_out,
beside whatever load the bench puts on vth.

The model bench (``python3 benches/model.py``, bench model of
signoff/chathresh.toml) makes the parameters at the corner it runs at. It
sweeps the DAC's transistors over all 1024 codes (switch gates from sources,
the comparator and 2 pF on vth), takes the errors from the 72 codes 16 j,
1, 2, 4, 8, 1009, 1010, 1012 and 1016, and takes the delay and c_out from a
full-scale step up and down. It writes the model card into its run folder,
sweeps the model over all 1024 codes and prints the model's INL and DNL, and
compares model and transistors at 64 other codes (16 j plus one of 3, 5 to 7
or 9 to 15). ``make threshold-map`` writes the model's map at every corner
to build/threshold_map/CORNER.csv and doc/threshold_map.png.

The model's figures at each corner come from the sign-off run named under
Results (bench model, nominal, extracted array in the transistor runs):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - source
   * - INL of the model's map (LSB)
     - 0.0215
     - 0.0138
     - 0.0334
     - model
   * - DNL of the model's map (LSB)
     - 0.0006
     - 0.0004
     - 0.0009
     - model
   * - gain error of the model's map (%)
     - 0.0018
     - 0.0033
     - -0.0004
     - model
   * - largest difference from the transistors at 64 codes (LSB)
     - 0.00056
     - 0.00035
     - 0.00088
     - model against extracted array
   * - delay (ns)
     - 0.00
     - 0.00
     - 0.42
     - fitted to the extracted array's step
   * - time constant with the bench load (ns)
     - 12.59
     - 14.09
     - 10.83
     - fitted to the extracted array's step
   * - c_out (pF)
     - 1.146
     - 1.523
     - 0.707
     - fitted to the extracted array's step
   * - settling of a full-scale step up / down to 0.5 LSB, model (ns)
     - 100.2 / 114.0
     - 111.2 / 122.5
     - 90.2 / 121.9
     - model
   * - the same, transistors through the shifters and drivers (ns)
     - 100.1 / 113.8
     - 111.2 / 122.3
     - 90.2 / 110.0
     - extracted array

The model reproduces the map to well under a thousandth of an LSB at codes
it was not built from, because the thermometer code switches whole segments
and each binary segment's weight drifts only with the output voltage. Its
step is fitted to a transistor step that comes through the kit's buffers,
the level shifters and the switch drivers, so the fitted delay and c_out now
include the drivers. Besides the delay and the time constant, the model has
a slow part for each direction (a band-pass response with its own size,
period and quality), fitted to the tail of the transistor step. At tt, the
row's corner, it settles within 0.23 % of the transistors' time. At ff_hot
the fit of the step down settles on its 32 LSB bound and is 10.8 % slow;
ss_cold agrees within 0.2 %. Use the transistor figures (Conditions of use)
for the time after a code change.

Decoder
-------

rtl/chathresh_dec.sv decodes code[9:4] into the thermometer t[62:0], passes
code[3:0] to b[3:0] and fine[3:0] to f[3:0], and retimes all 71 bits in one
register on clk. rst_n sets f to 8, the fine code that leaves the trip point
on vth. The
register's clock passes through the kit's clock gate sg13g2_lgcp_1, which pd
closes, so the code is kept in power-down. A self-checking bench
(tb/chathresh_dec_tb.sv) runs every code and compares with its own model,
holds the code over three edges in power-down and takes the new one on the
first edge after it, and a reset test (tb/chathresh_dec_reset_tb.sv) fails
on any unknown output bit after reset, with pd unknown until reset is
released. In the channel benches the RTL runs in
ngspice's d_cosim with Icarus and drives the level shifters through the
kit's buffer cells; the power bench runs its synthesised gate netlist as
transistors.

The decoder goes through the kit's stock OpenROAD flow by ``make flow``
(flow/run.sh, flow/config.mk and flow/chathresh_dec.sdc) at 10 MHz, with
the slow and fast corners repaired together and a 5 % derate.

In the run named under Results the worst setup slack over both corners was
4.552 ns and the worst hold slack 0.152 ns, each with its corner's Liberty
loaded alone in OpenROAD on the routed design and its extracted
parasitics, and the detailed router left no violation. The flow's own
``make lvs`` is not used.

What the summing node buys
--------------------------

The specification's rows do not show what the common-gate summing node is
worth, so ``make summing`` compares the DAC with a plain current-steering
DAC built from the same array, R_L and load, with CG_S replaced by a short
from s to vth. Every run is nominal, and doc/summing_node.rst lists each
figure with its command; the design notes give the reasoning.

.. list-table::
   :header-rows: 1

   * - case
     - corner
     - summing node
     - plain
     - source
   * - INL with the cascoded cells (LSB)
     - tt / ff_hot
     - 0.0215 / 0.0334
     - 0.0207 / 0.0323
     - extracted array
   * - INL with the cell cascodes shorted (LSB)
     - tt / ff_hot
     - 0.0216 / 0.0335
     - 0.194 / 0.180
     - schematic
   * - widest full scale with INL within 1 LSB (V)
     - ss_cold / ss at 125 C
     - 2.57 / 2.41
     - 2.57 / 2.41
     - extracted array
   * - glitch at the major carry 511 to 512 (LSB ns)
     - tt
     - 0.008
     - 8.1
     - extracted array
   * - glitch at the carry back 512 to 511 (LSB ns)
     - tt
     - 0.98
     - 11.8
     - extracted array
   * - vth against vdda at code 1023, cascodes shorted (LSB/V)
     - tt / ss_cold
     - 0.029 / 0.045
     - 1.47 / 1.81
     - schematic

With cascoded cells at a 1.6 V span the summing node buys neither INL nor
span, because the cascodes already hold the output-impedance bend far below
a tenth of an LSB and the cells' own headroom sets the widest span in both
variants. What it buys is a major-carry glitch 12 to 1000 times smaller in
area, because s and d stand at the same voltage and the switched cell's
cascode drain no longer moves by about V_S - vth, and an INL and supply
rejection that no longer depend on the cells' output resistance. The glitch
was measured with the switch gates driven by 1 ns ramps, not through the
decoder and drivers, and at tt only.

Plots
-----

``make plots`` draws these from the sign-off run named under Results.

.. figure:: inl_dnl.png

   INL and DNL on R_L of the worst mismatch sample at each corner (extracted
   array).

.. figure:: threshold_map.png

   The model's INL and DNL at each corner, and its difference from the
   transistors at the 64 check codes.

.. figure:: settling_tt.png

   Full-scale steps up and down through the decoder at tt, with s and d
   (extracted array).

.. figure:: scan_tt_pe8.png

   Scan at N = 8, tt: the N = 8 pulse fires, the N = 7 pulse does not
   (extracted array).

.. figure:: psrr.png

   Ripple of vth (left) and of the comparator's trip point referred to sig
   (right) for a 20 mV peak sine on vdda against frequency at codes 184 and
   1023, tt, ss_cold and ff_hot (psrr bench, small-signal, extracted array).
   The limit of rows psrr and psrr_trip is 1 LSB at 100 kHz, 1 MHz and
   10 MHz.

.. figure:: cell_array_layout.png

   The drawn cell array.
