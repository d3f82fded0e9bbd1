Design notes
============

Each entry is a failure met while the channel was built, with its cause and
the fix that went in. Figures come through ``signoff sim`` on the bench
named, from the schematic unless an entry names the extracted array, a
``make`` target or the clean-clone run of ``.ci/run``, or calls its run a
scratch deck (a plain ngspice deck of the block outside the project's
benches).

Bias and DAC core
-----------------

- **vi_bias did not start.** The first start-up device pulled only vbp down.
  Every copy of the master is cascoded at vbc, and vbc only comes down once the
  NMOS reference carries current, so the loop stayed dead. A second kick device
  on vbc, gated by the same node, starts both lines. A scratch deck with a
  supply ramp of 10 us at code 1023 then reached 1.6108 V at all three
  corners.
- **Tian's probe gave a wrong loop gain one way round.** The two-run formula
  holds only with the probe source positive on the loop-input side and the
  current injected on the driver side. The orientation was fixed against a
  scratch deck of an RC loop with a known answer (gain 10, phase
  -84.3 degrees).
- **fs_temp read empty vectors.** Vectors made with ``let`` after an operating
  point live in that point's plot, so they are read back as ``op1.`` and
  ``op2.``. ngspice's echo has no ``$&{expr}`` form, so each value is computed
  with ``let`` first.

Array layout
------------

``layout/cell_array.tcl`` draws the array from the kit's Magic generators, and
``make layout`` writes the GDS and the netlist that the benches simulate. The
8 x 8 grid has cells of 34.5 um x 9.6 um, each one MSB segment in four strips of
four 1.5u x 8u fingers. The group of binary cells sits at row 3, column 3. A
dummy strip row above and below the grid and a dummy finger at each end of
every strip form the ring, and the keep-alive segments take two strips each of
the bottom dummy row. Under the grid, a band of three tiers holds each
segment's cascode and switch pair, four slots to a column, so that every drain
track runs straight down in Metal4. The switch pair is one device of two
fingers, and its middle pad is the cascode drain. Well ties run between grid
rows 1/2, 3/4 and 5/6, above the band and inside it, because the kit's extra
rules (LU.a) want every device within 20 um of one. A ptap ring ties the
substrate to vss.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - source
   * - area
     - 42,673 um2
     - cell_array.area_um2, ``signoff run signoff/cell_array.toml``
   * - bounding box
     - 307.0 um x 139.0 um, (-15.5, -48.6) to (291.5, 90.4)
     - the built GDS
   * - wiring capacitance of s, d, vbp, vbc
     - 175, 163, 4745, 406 fF
     - build/layout/cell_array.spice (51 fF of it between s and d)

The wire loads estimated in the schematic were 0.2, 0.2, 0.5 and 0.2 pF. Of
vbp's 4.7 pF, 3.9 pF is to vdda.

We met these failures on the way:

- **Thick-oxide marker of the wrong size.** ``property MASKHINTS_THKOX`` takes
  its values in the current units, which the kit's magicrc sets to microns.
  Values in internal units gave a marker that did not cover the array. Magic
  also saves the property empty in a .mag, so the script writes only GDS.
- **NW.e1.** The ntap ring stood 0.6 um inside the well edge, where thick oxide
  needs 0.62 um. The well now reaches 0.7 um beyond it.
- **Cnt.c, Cnt.g2 and M1.c1 on every tie.** A painted tie contact fills its
  whole area with cuts, so the cuts had no diffusion, pSD or Metal1 enclosure.
  Each tie is now diffusion with its contact held 0.1 um inside and Metal1 over
  the whole.
- **M3.e in every slot.** The cascode source line ran 0.225 um from the vbc line
  over more than 1 um, where 0.24 um is needed. It moved to 0.275 um.
- **M3.b.** The vss and vdda buses under the band were 0.2 um apart; now 0.3 um.
- **s and d coupled by 165 fF.** Their lines ran 0.25 um apart through all
  three tiers. The d line now runs over the switch pads, 0.9 um from s, which
  leaves 51 fF.
- **M2.d.** With the d line over the pads, the drain pad of each 0.5 um switch
  (b1, b0) held 0.09 um2 of Metal2 against 0.144 um2. A short stub was added.
- **fs_temp lost its saturation margins.** The deck read vdss from the b3
  devices by name, and the extracted array has no device names. The margins
  now take vdss from the master in vi_bias, which has the same gate voltages
  and current density. On the schematic at tt they give 178.8 and 209.2 mV,
  where the b3 devices gave 178.8 and 209.1 mV.
- **Linearity ran out of time on the extracted array.** Magic gives one device
  a finger, 1555 in all. One linearity sample passed only 36 of its 147
  operating points in the 10 minutes allowed, and fs_temp took 94 s against
  12 s on the schematic. ``scripts/merge_fingers.py`` joins the fingers that
  share all four nets and their length into one device with the summed width,
  junction areas and perimeters, and leaves out the 117 dummies whose
  terminals are all on vdda. That gives 276 devices and every capacitor, and
  linearity then takes about as long as on the schematic. signoff still runs
  LVS and DRC on the drawn GDS, and checks that the joined netlist matches the
  schematic and holds Magic's capacitance.

Summing loop
------------

- **Overshoot after the full-scale step at slow, hot corners.** At ss, 3.0 V,
  125 C with slow resistors the step took 171.0 ns
  (``signoff sim signoff/chathresh.toml settling --corner ss_cold --at temp=125``).
  On the step up, s rose by 0.45 V until CG_S carried the new current, because
  the gate of CG_S has to fall by about 0.47 V and the amplifier moved it with
  25 uA into 1 pF. Its 2u/1u input pair had a gm near 50 uS there, so the loop
  crossed over at 6.6 MHz. As s came back, its charge (about 2 pF at code
  1023) drained into vth, 13 LSB over the final value, with the loop's time
  constant of about 25 ns. The amplifier now runs at twice the current with an
  8u/1u pair, and CC is 1.35 pF in series with a 7 kOhm rppd. The zero sits
  near the pole at s at code 0, where CG_S carries only the keep-alive. At code
  1023 that pole is far out, and the loop crosses over at 35 to 104 MHz. The
  drop across the resistor also moves the gate before CC has charged. On the
  schematic array the same run now gives 149.2 ns with 2.2 LSB of overshoot,
  and the CI corners give 112.3 to 122.9 ns. With the extracted array the same
  commands give 137.1 ns at ss, 125 C (2.3 LSB of overshoot) and 107.0,
  111.2 and 109.5 ns at tt, ss_cold and ff_hot.
- **Step down limited by the keep-alive.** On the step down s falls by about
  0.43 V and only the 3.1 uA keep-alive refills it, while the integrator of the
  amplifier winds the gate up past its final value. vth drops about 6 LSB
  below 12.5 mV and then rises through it, and this sets the settling figure at
  every corner. A small NMOS between d and s, which lets the excess on d
  refill s, brought the step down at ss, 125 C from 151 to 79 ns in a scratch
  deck. Its gate must sit a body-affected threshold above s, which is above
  vdda at 3.0 V, so its idle current ranged from 4 to 73 nA over the corners
  and it is not in the tree.
- **Extra capacitance on s and d.** Before the array was drawn we allowed
  1 pF more on s and on d. With that load (scratch decks, ss, 3.0 V, 125 C)
  the old amplifier kept 43 to 48 degrees at code 0, and the step down took
  397 ns, because the keep-alive then needs four times as long to refill s.
  The new amplifier keeps 54.6 to 69.3 degrees with that load at tt,
  ss_cold, ff_hot and ss, 125 C, but the step still takes about 250 ns up and
  330 ns down there. The drawn array adds only 175 and 163 fF of wiring to s
  and d, and with it the loops keep 64.7 degrees or more at the CI corners.
  The keep-alive refill is the first thing to grow if s or d gain
  capacitance.
- **fc_amp cascodes near the edge of saturation.** MP4 kept 32 mV of margin at
  ff, 3.6 V, 125 C with CG_S on the keep-alive, and MN5/MN6 kept 59 mV at
  ss_cold. vcn came from a long 1u/4u diode, whose overdrive grows hot while
  the gate voltage of MN5 shrinks, and the window left between MN5 and MN7 is
  only about 0.3 V at ff, 125 C. vcn is now a diode at the current density of
  MN7 on top of 12.5 uA in a 39 kOhm rppd, so b1 and b2 sit near 0.5 V at
  every corner. MN7 and MN8 are twice as wide for a lower saturation voltage,
  and the vcp diode moves f1 and f2 up to give MP4 room. doc/margins.rst
  holds the smallest margin of each block at every corner (``make margins``).
- **Whole-channel operating point lost again at ss_cold.** With the new
  amplifier, gmin and source stepping failed in the settling and scan decks at
  ss_cold, and the transient operating point stopped with a time step too
  small. A serpentine rppd (b = 9) in the vcn branch was enough to lose it, and
  so was one combination of sizes whose single changes each converged. A
  straight 300 um resistor and a 2u/5u vcp diode converge in every
  whole-channel deck that was run (settling at the CI corners and at ss_hot_lv
  and ff_wcs, scan at ss_cold with three mismatch samples, power at tt, and
  operating points of the scan deck at tt and ff_hot), with the schematic and
  with the extracted array, on the tree of that time. The whole-channel operating
  point stays fragile: the two entries below lost it again at ff, 3.6 V,
  -40 C and, with the drawn array, in the settling run at ss_cold.

What the summing node buys
--------------------------

We compared the DAC with a plain current-steering DAC built from the same
array, R_L and load. In the plain variant a short from s to vth takes the place
of CG_S, so the on-side cell drains follow vth, while the s amplifier and the
whole dump side stay as they are. ``make summing`` writes the variant copies to
build/summing/netlists (scripts/summing_variants.py), runs the benches of
benches/summing.toml on both variants and generates doc/summing_node.rst, which
lists every figure below with its command. Every run is nominal. The product
netlists and the benches that CI runs are unchanged.

- **Linearity with the cascoded cells.** With the extracted array the nominal
  INL is 0.0215 LSB (summing node) against 0.0207 LSB (plain) at tt, and
  0.0334 against 0.0323 LSB at ff_hot (``signoff sim benches/summing.toml
  lin_summing lin_plain --corner tt,ff_hot``). The 0.1 V source delta equals
  the INL to four digits in every case, because the map with vth held at
  0.1 V is nearly straight. Both variants bend alike, so the bend does not
  come from the cell drain voltage. The same runs with ``--schematic`` give
  the same figures at tt (not kept in ``make summing``). Note that ``signoff sim signoff/chathresh.toml linearity --corner tt`` runs
  the five mismatch samples of the locked rows and no nominal point, so the
  nominal summing figures come from the variant copy, which differs from the
  product only in its include paths and an R_L scale parameter left at 1.
- **Cells without cascodes.** With the 69 cascode devices of the array shorted
  (a copy of the array's schematic, since the extracted array cannot be
  changed that way) the summing node keeps INL at 0.0216 and 0.0335 LSB at tt
  and ff_hot. The plain variant reaches 0.194 and 0.180 LSB, with source
  deltas of 0.194 and 0.180 LSB (``signoff sim benches/summing.toml
  lin_summing_nocasc lin_plain_nocasc --corner tt,ff_hot --schematic``). The
  summing node thus makes INL independent of the cells' output resistance,
  which the cascodes already do at this span.
- **Span at 3.0 V.** R_L was lengthened in the variant copies (every unit by
  the same factor) and the load case run at ss_cold with the extracted array
  (``signoff sim benches/summing.toml span_summing span_plain --corner ss_cold
  --at rl_scale=1,1.1,1.2,1.3,1.4,1.5``, then ``1.6,1.7,1.8``). Both variants
  hold INL within 1 LSB up to 2.57 V of full scale (0.95 LSB with the summing
  node, 0.77 LSB plain) and miss at 2.71 V (5.8 and 4.0 LSB). Above about
  2.0 V the amplifier can no longer hold s (s moves by 26 mV at 2.09 V), CG_S
  runs out of headroom, and s follows vth. The summing variant then behaves
  like the plain one with the drop of CG_S added, and its INL rises first
  (0.086 against 0.043 LSB at 2.41 V). The summing node therefore buys no span
  here, because the cells' own headroom sets it in both variants. INL was the
  only test of saturation, and its rise from 0.01 to 0.8 LSB between 2.25 and
  2.57 V shows the top cells leaving saturation in both. At ss, 3.0 V, 125 C
  (the same command with ``--at temp=125 --at rl_scale=1.3,1.4,1.5,1.6``) both
  hold 2.41 V (0.30 and 0.17 LSB) and miss at 2.56 V (3.1 and 1.9 LSB).
- **Switch feedthrough at a code change.** The glitch bench drives the
  changing switch gates with 1 ns PWL ramps that cross at half of vdda, inside
  the crossing that the drivers row allows, and measures the part of vth
  outside the band between the settled levels before and after the step
  (chathresh/glitch.py). At tt with the extracted array (``signoff sim
  benches/summing.toml glitch_summing glitch_plain --corner tt``) the major
  carry from 511 to 512 gives a peak of -0.02 mV and 0.008 LSB ns with the
  summing node, against 1.16 mV and 8.1 LSB ns plain, and the carry back from
  512 to 511 gives 0.95 mV and 0.98 LSB ns against 3.09 mV and 11.8 LSB ns.
  In the plain variant d sits at V_S while s follows vth, so the cascode drain
  of the switched thermometer cell has to move by about V_S - vth (1.56 V at
  mid-scale at tt), and its charge lands on vth. With the summing node s and
  d sit at the same voltage. The one-LSB steps between 512 and 513 are small
  in both (peaks of 0.22 to 0.27 mV and 0.32 to 0.43 LSB ns with the summing
  node, where the loops answer the step, and under 0.01 mV and 0.07 LSB ns
  plain).
- **Supply sensitivity.** Operating points 50 mV either side of vdda at tt
  and ss_cold (``signoff sim benches/summing.toml supply_summing supply_plain
  supply_summing_nocasc supply_plain_nocasc --corner tt,ss_cold``) move vth at
  code 1023 by 0.021 LSB/V with the summing node and 0.028 LSB/V plain at tt
  (extracted array), and by at most 0.038 LSB/V at ss_cold. Without the
  cascodes (schematic array) the summing node holds 0.029 LSB/V at tt, while
  the plain variant moves by 1.47 LSB/V (1.81 at ss_cold), so about 0.9 LSB
  over the 0.6 V supply range.

In short, at the present 1.6 V span with cascoded cells, the summing node buys
no INL and no span. What it buys is a smaller major-carry glitch (12 times
less area on the carry down and about 1000 times on the carry up), and INL
and supply rejection that do not depend on the cells' output resistance, so
the array would still be linear without its cascodes. Its cost at 3.0 V is the
drop of CG_S, which makes its INL rise slightly earlier near the edge of the
span.

- **The plain variant did not take the DC sweep.** Once the linearity bench
  moved to a DC sweep of all 1024 codes, the plain variant fell back to
  dynamic gmin stepping at every point (400 codes in more than 5 minutes at
  tt, where the product takes 1024 in about 14 s), most likely because the
  s amplifier's output is left driving nothing. The variants therefore keep
  the composition from 72 operating points with ``op``, which the figures
  above came from (scripts/summing_linearity.py); its rerun of the plain
  variant at tt gave INL 0.0207 LSB again (``signoff sim benches/summing.toml
  lin_plain --corner tt``).

Not run: mismatch samples of either variant, the glitch through the whole
channel (decoder, level shifters and drivers) or at any corner but tt, span
steps finer than 0.1 of R_L (about 0.16 V of full scale), and device
saturation margins of the variants.

Comparator
----------

- **Output stuck mid-rail.** The second stage of the first comparator could not
  rise above its tail node (about 1.8 V), so the output inverter sat in
  contention and hit stayed at 0.2 V (comparator bench). A common-source stage
  with a 40 uA pull-up swings rail to rail ahead of the inverter.
- **Singular matrix from rppd bodies.** The body node ``sub!`` became a local
  node inside the subcircuit and floated. The bodies are tied to vss.
- **Kick of 8.2 mV on vth.** With a plain PMOS pair the tail follows inp as it
  rises, and the vth-side device draws charge from vth as it turns on
  (comparator bench). 70 fF neutralising cross capacitors brought it to 2.2 to
  2.8 mV, still over the 2 mV share. Input source followers at constant current
  (second design) keep vth's device still and give 1.2 to 1.3 mV.
- **Kick from a large direct input pair.** A PMOS pair folded into NMOS
  common-gate devices kicked vth by 15 to 33 mV in scratch decks, because the
  vth-side gate follows the tail while sig is below vth. The followers stay.
- **Follower body on its source lifted a 0 V input too little.** At ss_cold it
  left 0.07 to 0.13 V across the first-stage tail, which sat in triode
  (scratch operating points). The follower bodies go to vdda, which lifts a
  0 V input by 1.44 V at a follower gain of 0.76.
- **Slow follower.** 80u/2.5u followers at 40 uA had 0.41 mS against about 1 pF
  of pair gate, and lagged the input by 50 to 150 mV. 200u/1u at 100 uA with
  the body at vdda gives 1.24 mS, still a pole near 65 MHz (scratch AC run).
- **Low first-stage gain sets offset and speed.** The first two designs had a
  first-stage gain of 3 to 5, so the second stage's mismatch dominated the
  offset and a firing needed 11 to 31 mV of peak overdrive on the N = 8 pulse.
- **Offset outliers with 0.5 um followers.** The PDK adds a length mismatch
  that does not shrink with area, which gave samples up to 5 mV in a scratch
  run of 10 samples. The followers are 1 um long.
- **Slow firing edge.** The node ahead of the output inverters was pulled down
  from vdda by a 20 uA sink. The second-stage inputs are swapped so that the
  PMOS stage drives the firing edge at full overdrive, and a second inverter
  restores the polarity.
- **Miller loading of the first stage, open.** The second-stage input devices
  cut the first-stage bandwidth from about 190 MHz to 63 MHz (scratch AC run).
  A cascode does not fit the headroom with any bias in the cell.
- **Too slow at slow process and heat.** At ss, 3.0 V and 125 C the N = 8
  pulse fired only up to 307.8 mV, against 308 mV, because the gm of every
  stage falls by about a fifth there. The bench also fed the comparator from an
  ideal 10 uA, while xncm in vi_bias gives 9.2 uA at ss and 125 C and 10.3 uA
  at tt (scratch operating points with vref at 1.2 V through 1 kOhm). The
  comparator benches now take their bias from vi_bias, and the comparator was
  made faster at the same topology. The NMOS pair is 1 um long instead of 2 um,
  which halves its gate load on the followers and cuts the kick. The first-stage
  tail is 140 uA with 10.3 kOhm loads, so the drop stays at 0.72 V. The second
  stage runs at 100 uA with a 5 um mirror. Scratch fire-limit searches at ss,
  3.0 V and 125 C gave 307.9 mV before, then 309.6 mV with the short pair,
  310.0 mV with the narrow mirror and 311.0 mV with both currents raised. The
  bench now reads 310.9 mV there, and 307.8 mV in the worst of 30 samples.
  The comparator draws 566 uA at tt, against about 500 uA before.
- **A narrow mirror moved the trip point.** Narrowing M5 and M6 alone left M9
  denser than M6, so o3 tripped before the second stage balanced. That is a
  systematic offset of -0.5 mV, which made the fire limit look 0.6 mV better
  in scratch decks. M9 is scaled with the mirror so that it keeps the current
  density of M6.
- **Bias chain in the benches costs run time.** vi_bias carries 32 rppd units,
  and every transient of the comparator bench runs about four times slower
  with it. The pulse now fires at 10 ns and the run stops at 35 ns, since
  nothing moves before the pulse or after it has fallen. A run takes 15 to 21 s
  of CPU time. A larger time step was tried and dropped, because at 0.1 ns the
  SiPM source peaks 0.7 mV lower (319.2 against 319.9 mV at 5 ps), while 20 ps
  stays within 0.2 mV.
- **Top of the input range.** With both inputs at 1.611 V at 3.0 V, the
  follower current sources keep 128 mV above saturation at ss, -40 C and
  146 mV at ss, 125 C (scratch operating points). They stay saturated, and the
  comparator_top bench shows correct decisions with sig 3 mV above and below
  the full-scale threshold at both temperature ends, so nothing was changed.
- **Overload kick on vth (review F3).** A 60 pe flash (2.39 V on sig) drives
  the sig follower's source fp to within a few tens of mV of vdda, and its
  current source MSP enters triode. MSP and MSN shared the gate net ibias, so
  the charge of MSP's gate-drain capacitance lifted ibias by 49 mV for about
  15 ns. MSN then lost about a quarter of its current, fn fell by 21 mV and
  pulled vth down through the gate of MFN. A second path was found ahead of
  that one. As sig rises at about 1 V/ns, tail1 jumps with fp, pushes fn up by
  32 mV through the gate of M2, and that also reaches vth through MFN. In a
  scratch deck of the comparator at ss, 3.0 V and 125 C (vi_bias, vth through
  4 kOhm with 2 pF) vth moved by +8.5 mV 1.2 ns after the flash and by
  -5.3 mV 7.5 ns after it. nb rises by 17 mV through the drain of MT1, but it
  reaches vth only through the same tail1 path. Two changes mend it. MSN's
  gate is its own net gn, fed from ibias through RGN (rhigh, about 240 kOhm).
  RGN carries no DC, so MSN still copies ibias exactly and the offset does
  not move, while the 0.6 pF of MSN's gate filters the kick. ibias now rises
  by 79 mV in the flash, but gn moves by 3.8 mV. MFN's gate is fed from inn
  through RGI (rppd, about 19 kOhm), so the charge that the pair pushes into
  fn leaves through RGI over tens of ns and vth sees little of it. In the
  same scratch deck vth moves by +1.18 / -0.39 mV. The overload bench gave
  8.184 mV before the change and 1.167 mV after it
  (``signoff sim signoff/chathresh.toml overload --corner ss_cold --at
  temp=125 --schematic``, whole channel with the schematic array). With the
  extracted array it reads 1.237, 1.011 and 1.540 mV at tt, ss_cold and
  ff_hot and 1.162 mV at ss, 3.0 V, 125 C, and each flash fired exactly once
  (``signoff sim signoff/chathresh.toml overload --corner
  tt,ss_cold,ff_hot``). The offset does not move: 4.52, 4.37 and 5.02 mV at
  tt, ss_cold and ff_hot, mean plus three sigma of 30 samples, as before
  (``signoff sim signoff/chathresh.toml comparator_offset --corner C``).
- **Separate follower gates cost fire limit.** The shared gate had helped the
  N = 8 pulse, because MSP's kick on ibias also weakened MSN and lowered fn
  as sig rose. In scratch searches of the fire limit at ss, 3.0 V and 125 C
  (steps of 0.1 mV, vi_bias bias), the old comparator fired up to
  311.05 mV, with MSN's gate behind 1 MOhm 308.89 mV and with MSP's gate
  behind 1 MOhm 308.12 mV. A capacitor on gi made it worse (0.5 pF 308.07 mV,
  1 pF 307.89 mV), and so did a larger RGI (39 kOhm, 309.0 mV against 309.65
  mV with 19 kOhm). A smaller RGI (about 10 kOhm) reached 310.06 mV but let
  2.0 mV onto vth in the overload. Wider M8, a stronger o3 stage and a
  120 uA second stage each moved the limit by 0.2 mV or less. With MSN
  behind RGN and RGI at about 19 kOhm the scratch search gives 309.53 mV at
  ss, 3.0 V, 125 C and 312.23, 311.82 and 312.29 mV at tt, ss_cold and
  ff_hot. With MSP behind its resistor instead it gave 308.77 mV, which the
  bench's 1.5625 mV steps read as 307.8 mV, under the 308 mV row. The
  comparator bench now reads 310.94 mV at tt, ss_cold and ff_hot (312.5 mV
  before) and 309.38 mV at ss, 3.0 V, 125 C (310.9 mV before), and the worst
  of 30 samples there reads 306.25 mV (307.8 mV before), against the 305 mV
  row (``signoff sim signoff/chathresh.toml comparator --corner
  tt,ss_cold,ff_hot --samples 0`` and ``--corner ss_cold --at temp=125``,
  schematic). The margin of that row has shrunk to one step of the search.
  The worst of 30 samples reads 309.38 mV at tt and 307.81 mV at ff_hot
  (``--corner tt --at temp=27`` and ``--corner ff_hot --at temp=125``); the
  samples at ss_cold were not run.
- **hit fired at start with MSN behind RGN.** When off fell, gn came down
  from vdda through RGN (a time constant of about 150 ns), so for several
  hundred ns MSN carried less than MSP, fn sat low and the comparator saw sig
  above vth. In a scratch deck (ideal 10 uA sink switched on with off, sig at
  0 V, vth rising from 0 V to 12.5 mV) hit rose as soon as the hold was
  released, 0.52 to 0.54 us after off fell, at every CI corner. MSW now
  shorts RGN while hit is held, so gn starts with ibias, and hit stayed under
  0.2 mV at tt, ss_cold, ff_hot and ss, 3.0 V, 125 C with vth ramps of 100 ns
  and 2 us.

The off input (high asserted, vdda level) stops the comparator. MOB pulls
ibias to vdda, which turns off MB, MBP, MSP and, through MSW, MSN. MON pulls nb
to vss, which turns off every NMOS tail. MO2 and MO3 hold o2 high and o3 low,
so that no gate is left floating. The output stage is a NOR of o4 and hold,
so hit stays low. When off falls, the bias restarts from the sink in vi_bias,
and hold stays high until MD1, a tenth of MBN, has discharged CD. That ties
the release to the comparator's own bias and adds about 0.5 us. In the scratch
deck above, the comparator drew 0.01 nA with off high at tt, 11 nA at ss,
3.0 V, 125 C and 24 nA at ff_hot (at 125 C), and hold fell 0.53 to 0.56 us
after off. No bench of the signoff configuration drives off yet. Every
instance ties it to vss, and in chathresh_core that net goes to the bias
block's output later.

The specification names a continuous-time two-stage PMOS-input comparator
with inverter output. The comparator in the tree departs from it. Its PMOS
input devices are source followers at constant current, not a pair, and three
gain stages follow them before the inverters:

- PMOS source followers on sig and vth, bodies at vdda, the vth side's gate
  and current-source gate each behind a resistor;
- an NMOS pair with rppd loads (gain about 7, swing clamped by the loads);
- an NMOS pair with a PMOS mirror, to single-ended;
- a PMOS common-source stage with a current-source load;
- an inverter and a NOR that holds hit low while off is high and shortly after.

The reason is the charge that a direct PMOS pair kicks onto vth as its
vth-side device turns on. The first design, a plain PMOS pair, kicked vth by
8.2 mV, against the 2 mV share of the scan budget. Neutralising capacitors
brought that to 2.2 to 2.8 mV, and a large pair folded into common-gate
devices gave 15 to 33 mV in scratch decks. Behind the followers the kick was
1.02 to 1.35 mV at tt, ss_cold and ff_hot in the comparator bench
(``signoff sim signoff/chathresh.toml comparator --corner C``) and 0.99 to
1.29 mV in the whole channel
(``signoff sim signoff/chathresh.toml scan --corner C --at pe=8``), both on
the schematic. With MFN's gate behind RGI the comparator bench reads 0.40,
0.34 and 0.48 mV at tt, ss_cold and ff_hot, but the scan at tt still reads
1.108 mV (``signoff sim signoff/chathresh.toml scan --corner tt --at pe=8
--samples 0``, extracted array). Where the rest of the whole channel's kick
comes from was not traced, and the scan was not rerun at the other corners. The resistor-loaded first stage never saturates deeply, which
the N = 8 pulse needs (review case R6), and its low gain is why two more
stages follow.

The offset row (3 mV at 3 sigma) is still missed after four designs, each
run through ``signoff sim`` on the schematic:

.. list-table::
   :header-rows: 1

   * - design
     - fire limit tt / ss_cold / ff_hot (mV)
     - kick (mV)
     - offset at tt, mean + 3 sigma of 30 (mV)
   * - PMOS pair with rppd loads to vss, PMOS second stage, neutralising caps
     - 309.4 / 314.1 / 296.9
     - 2.2 to 2.8
     - 8.45
   * - PMOS followers at 100 uA, NMOS pair 200u/2u with 4 kOhm loads
     - 301.6 / 304.7 / 296.9
     - 1.2 to 1.3
     - 3.40
   * - PMOS followers 400u/1u at 140 uA, NMOS pair 120u/2u with 12 kOhm
       loads, NMOS second stage, PMOS stage and two inverters, ideal 10 uA bias
     - 310.9 / 309.4 / 309.4
     - 1.75 to 1.95
     - 4.35
   * - as the third, with the NMOS pair 120u/1u at 140 uA and 10.3 kOhm loads,
       the second stage at 100 uA with a 5u mirror, bias from vi_bias
     - 312.5 / 312.5 / 312.5
     - 1.02 to 1.35
     - 4.52
   * - as the fourth, with MSN's gate behind RGN, MFN's gate behind RGI and
       the off input (in the tree)
     - 310.9 / 310.9 / 310.9
     - 0.34 to 0.48
     - 4.52

The fourth and fifth designs give 4.37 mV at ss_cold and 5.02 mV at ff_hot
(``signoff sim signoff/chathresh.toml comparator_offset --corner C``). The
follower and pair sizes are tied to speed. Variants with larger
second-stage devices or longer followers reached 2.7 to 3.1 mV on 16
samples in scratch decks, but were 0.5 to 1.2 ns slower and lost the fire limit at ss_cold
and ff_hot. Halving the offset at the same speed needs about four times the
follower current, beyond the power share of the comparator.

- **The fire limit of one mismatch sample fell under 305 mV once every block
  was in.** With the supply-rejection repairs, the power-down devices and the
  comparator's off input together, sample 28 of comparator_fire_mismatch_hot
  (ss, 3.0 V, 125 C) fired only up to 304.69 mV in the clean-clone run of
  ``.ci/run`` at 4864113, one 1.56 mV search step under its row. Halving RGI
  to about 10 kOhm left it at 304.69 mV. The comparator's bias from xncm went
  from 1.6 to 1.8 times the NMOS reference (10 to 11.25 uA), and the sample
  then fired up to 306.25 mV, with the nominal limit at 309.38 mV
  (``signoff sim signoff/chathresh.toml comparator --corner ss_cold --at
  temp=125``, schematic). The comparator draws 12.5 % more.

Level shifter, driver and decoder
---------------------------------

- **Level shifter did not flip at ss_cold.** With 1.08 V on the gate against a
  3.6 V pull-up, 0.6 um input NMOS did not flip in a scratch deck. 2 um
  devices flip in 2.4 ns (drivers bench at ss_cold).
- **63-bit port lost in d_cosim.** ngspice's Icarus link passes each port as one
  32-bit word. ``make cosim`` wraps the decoder in a top module that splits t
  into ``t_high[62:32]`` and ``t_low[31:0]``; the bit order seen by SPICE is
  unchanged.
- **Bracketed node names rejected.** The XSPICE parser refuses names such as
  ``code[9]`` inside the bracketed port lists of a bridge, also when they reach
  it through a subcircuit port. Code nets are named ``code9`` to ``code0``.
- **Gate netlist without power pins.** The Liberty views have no power pins and
  a different pin order from the PDK's SPICE. ``make synth`` builds cell stubs
  from the SPICE pin lists and adds VDD and VSS to every instance, and fails if
  any pin is left unconnected.
- **Clock root drove 16 buffers.** In the first run of the stock OpenROAD flow
  (``make flow``) with 100 um between clock buffers, the tree had two levels and
  its root drove all 16 leaf buffers, against Liberty's fanout limit of 8. The
  repair after the tree left it, and the slack figures did not show it, but
  the fanout check in the timing report of the routed layout did
  (build/flow/timing_slow.rpt). At 50 um the tree has three levels and every
  clock buffer drives 4 to 6 pins.
- **Timing run found no Liberty file.** The flow's platform holds two slow
  views (1.08 V and 1.35 V) and two fast ones, so a file pattern by corner
  matched two files and OpenROAD stopped with ``cannot read file``. The run
  script names the 1.08 V, 125 C and the 1.32 V, -40 C views, the ones the
  flow repairs against. These copies are revision 0.1.3 of the kit's Liberty,
  and the PDK holds 0.1.4. On the same routed layout the 0.1.4 views moved
  the worst setup slack by 1.5 ps and the worst hold slack by 0.4 ps, in
  scratch runs of flow/timing.tcl.

Benches
-------

- **Command benches could not find the parents.** A command bench runs ngspice
  in its own folder without signoff's ``.spiceinit``, so the project root was
  not on the source path and the OSDI models were not loaded. The measurement
  package writes its own ``.spiceinit`` into the run folder.
- **``$ROOT`` left unexpanded.** signoff fills in ``$ROOT`` only in its own
  decks. The settling bench copies the co-simulation wrapper into its folder
  with the path filled in.
- **SiPM tail under the second flash.** 200 ns after an 8 pe flash the source
  still sat 4.4 mV above its baseline (a tail of about 88 ns, scratch deck of
  the source alone), which would have
  lifted the N - 1 pulse. The N - 1 flash comes 300 ns after the N flash, when
  the tail is under 0.5 mV.
- **An operating point of the linearity bench failed.** In one mismatch sample
  at tt the point at code 272 with vth held at 0.1 V ran out of gmin and source
  stepping, with singular-matrix warnings on the inner nodes of the
  self-heating rppd model. A shunt of 1e12 Ohm on every node (0.0016 nA at
  1.6 V, against 390 nA a unit) lets every point converge.
- **Whole-channel operating point failed at ss_cold.** With the decoder's
  kit buffers in the netlist, Newton, dynamic and true gmin stepping and source
  stepping all failed at -40 C, and ngspice fell back to a transient operating
  point that sometimes failed and otherwise took 20 minutes or more. The DAC
  with the drivers alone converged by gmin stepping. A smaller gmin stepping
  factor (gminfactor=3, from 10) converges the whole channel in about 8 s.
- **show cuts device names.** ngspice's ``show`` prints each device in a
  column of 21 characters, so an instance path from deep in the hierarchy is
  cut off. The margins bench places vi_bias, the array and sum_stage at the top
  level, and chathresh/margins.py takes the path from the model row
  (``path:model``) and refuses one that is cut off. Sources print no model
  row at all.
- **Settling ran at a 0.1 ns step throughout.** ``tran 0.1n 950n`` caps the
  step at 0.1 ns over the whole 950 ns. With ``tran 0.5n 950n 0 2n`` the step
  grows to 2 ns where nothing moves, and the edges keep their short steps
  through the truncation-error control. At tt settle_ns moved from 115.16 to
  115.44 ns, against a tenth of the margin of 8.5 ns, and the CPU time of the
  run fell from 262.4 to 64.5 s (doc/bench_times.rst).
- **Start-up stopped with a time step too small.** With steps of up to 20 ns,
  the start-up run at ss_cold with vdda 5 us ahead of vddd stopped at 3.6 us,
  with vdda near 1.1 V and the trouble reported on vref
  (``signoff sim signoff/chathresh.toml startup --corner ss_cold --at order=1``).
  With 10 ns it ran through there, but the first whole sign-off run then
  stopped the same way at tt at 4.98 us. A dump of every node around that time
  showed all 67 switch-driver outputs swinging by the full 1.68 V of vdda
  within 150 ns: the level shifters resolve together once vddd nears 0.6 V, and
  every latch flips at once. Scratch copies of that run passed with 7 ns, with
  5 ns and with trapezoidal integration, and failed with ``maxord=2`` or
  ``itl4=50``. The bench now steps by 5 ns at most, and the nine start-up runs
  of the CI corners passed with it (``signoff sim signoff/chathresh.toml
  startup --corner tt,ss_cold,ff_hot``, which runs both supplies together and
  each supply order at each corner), as did the ten crossing corners.
  Start-up at tt moved from 1.3606 us (20 ns) to 1.367 us (10 ns) on the
  schematic array; with 5 ns steps and the extracted array the clean-clone
  run of ``.ci/run`` gave 1.50, 1.28 and 1.85 us at tt, ss_cold and
  ff_hot.
- **Start-up figure taken as a missing unit prefix.** At fs_cold, fs_hot and
  ss_bcs the gate of the start-up kick devices read 2.8 to 3.2 mV against the
  100 mV row, and signoff refused it as a figure that seemed to lack its
  prefix (``make crossings``). A reading of a few mV is what a released
  start-up branch gives, so the bench lists su_mv under ``as_printed``.
- **Whole-channel operating point lost at ff, 3.6 V, -40 C.** The scan at N = 8
  failed there (``make crossings``): dynamic and true gmin stepping and source
  stepping failed, and ngspice's transient operating point, 10 us at 100 ns
  steps with the supplies at their final values, stopped with a time step too
  small on vref. gminfactor 2 or 5 in place of 3 converged in a scratch copy,
  which shows how chaotic the stepping is rather than a cure. The scan, power
  and settling decks now set ``optran 1 1 1 10n 20u 10u``, so where stepping
  fails the operating point comes from 20 us at 10 ns steps with the supplies
  ramped over 10 us, as in the start-up bench. The scan at ff, 3.6 V, -40 C then
  fires once on N = 8 and stays silent on N = 7. Where stepping converges the
  option changes nothing. The case is kept as row scan_ff_cold (ff_hot at
  -40 C).
- **Settling at ss_cold lost its stepped operating point with the drawn
  array.** In the final clean-clone run of ``.ci/run`` (c1f04cf) the settling
  bench's step deck at ss_cold failed dynamic and true gmin stepping and
  source stepping, and its operating point came from the supply ramp of
  ``optran`` (settling/ss_cold/steps.log). The same command with
  ``--schematic`` converges by dynamic gmin stepping, and with the extracted
  array the run at ss_cold, 125 C needs source stepping (``signoff sim
  signoff/chathresh.toml settling --corner ss_cold --samples 0``, with and
  without ``--schematic``). The cause inside the extracted netlist was not
  found. The ramp gives the same point as the bench's deck of final values,
  which converges by gmin stepping: in the ``signoff sim`` run, vth at the
  start of the step run reads 12.49857 mV against 12.4986 mV there, and s
  2.0782 V. The settle time reads 111.24 ns, and 86.84 ns with
  ``--schematic``. It costs time: 243 s of wall time in that run against 65 to
  87 s for the other settling runs. signoff's report notes the fallback of the
  scan deck but not this one of a command bench, so the settling case is
  written here and in the README.
- **Whole-channel operating point from the reset state.** With the nodesets
  of benches/lib/op_reset.sp the whole channel converges by Newton from the
  reset state (code 0), and the transient fallback is no longer met. The
  first file held 792 nodes of the channel: bias lines, summing stage,
  comparator, shifter and driver latches and the inner nodes of the extracted
  array. scripts/op_reset.py wrote it from the initial transient solutions of
  the settling run at ss_cold (3.0 V) and the scan at ff, 3.6 V, -40 C, both
  taken from the fallback: a node that followed vdda between the two points
  keeps its offset from vdda, any other node its mean, and one block of
  plain values is written for each of 3.0, 3.3 and 3.6 V. On scratch copies
  of the two failing runs (an ``op`` alone, extracted array) the fallback
  took 132 s at ss_cold, and the nodesets converged by Newton in 7.0 s there
  and 7.2 s at ff, 3.6 V, -40 C. Through the benches, with the extracted
  array, ``signoff sim signoff/chathresh.toml settling --corner ss_cold``
  reads op_fallback 0 and 110.57 ns (111.24 ns with the fallback) in 71 to
  100 s of wall time against 243 s, and ss_cold at 125 C reads 0 and
  137.07 ns. At tt and ff_hot it reads 0 and 106.98 and 109.47 ns, and the
  start-up bench at tt reads 0 and 1.4968 us (``signoff sim
  signoff/chathresh.toml startup --corner tt``, supplies together; the two
  supply orders were not run). ``signoff sim signoff/chathresh.toml scan --corner ff_hot --at
  pe=8 --at temp=-40 --at lsb_high=0 --samples 0`` reads op_fallback 0 and no
  error in 65 s. Runs with the same values written as offsets from vdda
  (a form ruled out below) gave op_fallback 0 and no error in the scan at
  N = 8 at tt, ss_cold and ff_hot, at tt at -40 C, with the code 5 LSB high at
  each of the three corners and at ff, 3.6 V, -40 C, and in three mismatch
  samples at ff, 3.6 V, -40 C, and the power bench at tt gave 4.9789 mW with
  its operating point
  from dynamic gmin stepping (``signoff sim signoff/chathresh.toml power
  --corner tt``). Every whole-channel bench prints op_fallback, read from its
  ngspice log (chathresh/oplog.py), and keeps
  ``optran`` as the last resort. Rows op_fallback_settling (ss_cold) and
  op_fallback_scan (ff_hot at -40 C) hold it at 0 where it was met.
- **Nodesets written again for the current channel.** The first file
  predated the PMOS-input bias OTA, the fc_amp zero returned to vdda, the pd
  pin with its bias-valid detector and the comparator's off input. 305 nodes
  of the channel had no nodeset (pd, pdh, pdhb, off, the detector, the
  comparator's hold delay), the bias OTA's inner nodes x1 and o1 stood 2.1 V
  above their solution and the fc_amp ccz nodes 3.6 V below it. Nominal runs
  still converged by gmin stepping, but in ``signoff sim
  signoff/chathresh.toml scan --corner ff_hot --at pe=8 --samples 3 --out
  build/sim/opfall_ff`` (and ``--corner ss_cold``, build/sim/opfall_ss)
  ff_hot sample 1 and ss_cold sample 3 failed dynamic and true gmin stepping
  and source stepping, and took 525 s and 516 s against 103 to 125 s for the
  other runs. Their points from the ramp equal those that Newton finds with
  the new file, to 1.4 mV and 26 uV, except the floating pd_top nodes of the
  switch drivers at -40 C. scripts/op_reset.py now writes 832 nodes from the
  nominal scans at N = 8 at ss_cold (3.0 V, -40 C) and ff_hot (3.6 V,
  125 C), and leaves pd to the stimulus like rst_n. On scratch copies (an
  ``op`` alone) the end points matter:

  .. list-table::
     :header-rows: 1

     * - run
       - ss_cold and ff, 3.6 V, -40 C
       - ss_cold and ff_hot
     * - tt
       - Newton, 6.9 s
       - Newton, 7.1 s
     * - ff_hot
       - true gmin stepping, 52.8 s
       - Newton, 7.5 s
     * - ff, 3.6 V, -40 C
       - Newton, 6.6 s
       - Newton, 6.7 s
     * - ff_hot sample 1
       - Newton, 7.6 s
       - Newton, 7.2 s
     * - ss_cold sample 3
       - Newton, 6.9 s
       - dynamic gmin stepping, 35.8 s

  ff_hot is a CI corner of every scan point, so the hot end point was kept.
  The file without its comparator nodes let ff_hot sample 1 fall back again
  and took 67 s of gmin stepping at ss_cold sample 3, so the file must be
  written again whenever the comparator changes. Row op_fallback_scan_mismatch
  reads the runs of scan_mismatch and shows a stale file. In ``signoff sim
  signoff/chathresh.toml scan --corner tt,ss_cold,ff_hot --at pe=8 --samples 3
  -j 2 --out build/sim/opfall_mm`` every run read op_fallback 0 and no error,
  with Newton at tt, at ff_hot and at ff, 3.6 V, -40 C (59 to 92 s of wall
  time a run) and dynamic gmin stepping at ss_cold and at tt, -40 C (92 to
  124 s). signoff ran the three samples of each corner once for both
  mismatch rows (18 runs in all). ``signoff sim signoff/chathresh.toml settling --corner ss_cold
  --samples 0 --out build/sim/opfall_settling`` read op_fallback 0 at 3.0 V
  and -40 C (dynamic gmin stepping) and at 125 C (Newton), with 121.79 and
  137.76 ns.
- **Too few nodesets.** Nodesets on the 469 shifter and driver nodes alone,
  or on 16 bias and summing nodes (vbp, vbc, s, d, gs, gd, vth and the bias
  currents), still fell back at ss_cold (scratch copy of the settling run,
  172 s). 118 nodes of the bias, summing stage and comparator, with every
  node above 1.5 V at ss_cold taken as an offset from vdda, converged there
  in 5.4 s but fell back in the scan at ff, 3.6 V, -40 C: vbc, gs, gd and the
  fc_amp tails lie below 1.5 V at 3.0 V and still follow vdda, and the bias
  OTA output (gate) lies above it and does not. The two-point rule on those
  118 nodes converged at ss_cold only by true gmin stepping (65.7 s) and fell
  back at ff, 3.6 V, -40 C. Every node of the channel was needed.
- **A nodeset written as an expression stops ngspice on a missing node.**
  ngspice warns and goes on for ``.nodeset v(node)=0.3`` on a node that does
  not exist, but stops with a syntax error for ``.nodeset v(node)={vdd-0.6}``
  (a three-line scratch deck). The inner nodes of a drawn block differ from
  its schematic, so the include holds plain values in ``.if`` blocks on vdd.
- **Linearity read to six digits.** ngspice's ``echo`` of ``$&v(vth)`` prints
  six significant digits, 10 uV steps above 1 V (0.006 LSB), so at tt the
  nominal DNL read 0.011 LSB where the review's sweep of all 1024 codes on the
  same circuit gave 0.0001 LSB. The bench now prints every probe with
  ``print``, which follows ``numdgt = 10``. We did not rerun the nominal
  case, because every linearity row runs under mismatch.
- **A shorter front-end pole with the gain held fired on N = 7.** With
  pole_ns made a parameter of the SiPM source and fegain left at 90.93, the
  pulse grew as well as shortened. At 2 ns the N = 8 flash peaked at
  432.6 mV (tt) and 432.5 mV (ss_cold), and at 3.5 ns at 360.7 mV (ss_cold),
  so the N = 7 flash crossed the 300 mV threshold and the channel counted it
  (``signoff sim signoff/chathresh.toml scan --corner ss_cold --samples 0
  --at pe=8 --at lsb_high=0 --at temp=-40 --at pole_ns=2``, extracted array).
  fegain is now a parameter too, and ``make conditions`` sets it for each
  pole from a run of the bare source, so that one photoelectron peaks as
  with the 5 ns pole.

Model and linearity sweep
-------------------------

- **An operating point at code 1023 alone did not converge.** A scratch deck
  of the DAC fixture at tt that stepped from code to code with ``alter`` and
  ``op`` took about 12 s a point, and its point at code 1023 failed gmin and
  source stepping. A DC sweep of one source, with behavioural gate sources
  that decode its voltage into the switch gates, walks up from code 0 and
  starts every point from the one before: all 1024 codes took 10.5 s, and the
  points that ``op`` reached (codes 3, 6, 7, 15 and 512) agreed with it to the
  last printed digit.
- **The same sweep run downwards gave wrong codes.** Swept from 1023 to 0, the
  map differed from the upward sweep by 4 to 12 LSB at codes such as 3, 7 and
  1023, so the binary gates had not followed the code at those points (scratch
  deck). Every sweep now runs up from code 0, and the model and linearity
  benches read back all 67 switch gates of every point and fail on any gate
  that does not belong to its code.
- **The Verilog-A model stopped one iteration early.** In the model's sweep,
  vth at code 992 repeated the value of code 991: a 1 LSB step (1.56 mV) lies
  within ngspice's default relative tolerance at full scale (1e-3 of 1.56 V),
  and the model's linear equations met the test before they had seen the new
  gates. ``op`` at code 992 gave the right value. The model decks set
  ``reltol=1e-6``, and the bench checks the model's map against its own
  equations to 0.001 LSB. The transistor sweeps use ``reltol=1e-5``, which
  moved no code by more than 4e-6 LSB against the default (scratch deck at tt).
- **The transistor step has a slow tail that one pole cannot follow.** After the
  full-scale step up at tt, with the gates switched by sources, vth passes its
  final value, stands 0.9 LSB high 80 ns after the edge and comes back within
  0.5 LSB only at 118 ns (model bench, extracted array). A delay and one pole
  fitted to the crossing of half the step and to the 0.5 LSB settling time
  would need a negative delay. The model now takes its delay and time constant
  from half the step and from the entry into 16 LSB, and puts the time constant
  on R_L against its load: the bench's 2 pF and the DAC's own capacitance
  c_out (0.33 pF at tt). It settles to 0.5 LSB in 74 ns, where the transistors
  take 118 ns, and the bench prints both (settle_ns and
  transistor_settle_ns).
- **Linearity took 291 s a run.** The bench stepped through its 147 operating
  points with ``op``. It now runs the same DC sweep as the model bench over all
  1024 codes, three times (on R_L, with vth held at 0.1 V, and on R_L again to
  show that every draw survived ``alterparam``), and reads INL and DNL from the
  whole map instead of composing it from 72 points. Five samples at tt took
  3 min 40 s of CPU time in all, about 44 s a run (``signoff sim
  signoff/chathresh.toml linearity --corner tt``), and gave INL 0.2859, DNL
  0.1429 and an INL delta of 0.0219 LSB for the worst samples, against 0.286,
  0.143 and 0.022 from the composition in the last clean-clone run. At ss_cold
  and ff_hot the worst samples gave 0.3487 / 0.1649 / 0.0140 and
  0.2153 / 0.1194 / 0.0340 LSB, against 0.349 / 0.165 / 0.014 and
  0.216 / 0.120 / 0.034.

Power-down and power-up
-----------------------

pd reaches the analog blocks through its own level shifter (xls_pd in
chathresh_core) as pdh and pdhb. In power-down vbp is pulled to vdda, the
NMOS reference nref and every sink on it are pulled to vss, su is held at vss
and its pull-up is cut, the follower is cut in its drain and its gate is held
high, the bias OTA's tail is off and its first-stage output is held low, both
amplifiers' bias diodes and the CG gates are pulled to vdda, and the
comparator gets off. The decoder
stops its register clock through sg13g2_lgcp_1 and keeps the code. off comes
from a NAND of pdhb and ok, where ok is an 8-unit copy of I_REF into 1 MOhm
of rhigh and 1 pF. It stays high at any supply while there is no reference
current, and for about 0.7 us after the current arrives, so hit is held low
through a supply ramp and through the start of the comparator after a wake.
We met these failures on the way:

- **The bias stayed off after power-down.** The first design held the bias
  OTA's first-stage output o1 at vdda in power-down and pulled the follower
  gate to vss. After pd fell, the kick pulled vbp to 2.57 V and let go as soon
  as nref carried current, but the OTA, biased only from that weak current,
  took microseconds to slew o1 down to where its output stage conducts. vth
  stayed near 8 mV at code 184 (``signoff sim signoff/chathresh.toml pd
  --corner tt``, schematic, with vdda drawing 50 uA instead of about 1.5 mA).
  o1 is now held low in power-down, the OTA's output (the follower gate) is
  held high, and the follower is cut in its drain by xpd2 instead. (The bias
  OTA was redesigned with PMOS inputs for supply rejection afterwards; the
  same scheme serves it, with xpd5 holding its output high.) It conducts as soon as pd
  falls, as on a supply ramp, and vth then settled at code 184 within 2.94 us
  at tt, 2.61 us at ss_cold and 3.30 us at ff_hot (same bench).
- **The bias ran without vref.** With the kick gated by vref (xsu5) the first
  power-up run at ss_cold (``signoff sim signoff/chathresh.toml powerup
  --corner ss_cold``, schematic) still gave vth = 0.307 V once code 184 was
  loaded, 145 mV at the end of the 10 us without vref, and a low off, so hit
  would have counted against a threshold with no reference. With vref at 0 V
  the OTA's NMOS pair has no headroom, and its output stage held the follower
  on at a current set by chance. xvr1 to xvr3 now cut the follower while vref
  is under about 0.7 V. In the same run vth then stayed under 0.97 mV until
  vref arrived and settled 2.13 us after it, and hit had no rising edge.
- **vddd current with the code moving in power-down.** The first pd_logic
  deck toggled the code between 0 and 1023 every clock cycle while pd was
  high, and vddd drew 11.7 uA at tt (``signoff sim signoff/chathresh.toml
  pd_logic --corner tt``, synthesised decoder in transistors). The register
  kept its outputs at reset, so the current is the thermometer logic
  following its inputs, which no clock gate stops. The row is about the clock
  with a static code, so the deck now holds the code at 1023, and the
  datasheet asks for a static code in power-down.
- **The planted kick fault gave an error instead of a failed row.** In the
  clean-clone run at 4864113 the patched copy drew 54.6 uA in power-down,
  but vth then never settled after the wake, and the pd post script stopped
  before it printed any figure, so signoff saw no value for pd_current_vdda.
  The script now prints the currents and hit counts first and leaves only
  wake_us out when the wake does not settle (tests/test_pd_post.py); in the
  run at 16688dc the fault failed pd_current_vdda.
- **Current left in power-down.** With the comparator's bias lines left to
  float after its sink stopped, vdda drew 1.12 uA at tt, 4 us after pd
  (``signoff sim signoff/chathresh.toml pd --corner tt``, schematic), and
  was still falling: the NMOS diode nb of the comparator decayed slowly and
  held its tails in weak inversion. The comparator now pulls its own bias
  lines off with off, and vdda then drew 0.056 uA at tt (same bench).

- **The model left out the slow part of the step.** The model bench now
  steps the transistors through chathresh_core, with every t and b driven by
  the kit's sg13g2_buf_1 from 100 ps edges as in the decoder's co-simulation,
  and the model from the same edges. Through the shifters and drivers the
  transistors take 99.68 ns (up) and 107.95 ns (down) to 0.5 LSB at tt,
  against 94.8 and 118.5 ns with ideal 1 ns ramps on the switch gates
  (extracted array). The step up ends in a hump of 0.8 LSB that decays over
  about 50 ns, and the step down undershoots by 4.4 LSB at 60 ns and then
  rings back by 0.9 LSB. The model adds a slow part: a band-pass of centre
  1 / tail_period and quality tail_q, whose step response is scaled by tail,
  with its own values after a step up and after a step down. A lagging copy
  of the step picks the set, because it never overshoots. The bench fits the
  three values of each direction by least squares to the transistors' error
  from the last time it stands outside 2 LSB until 1.25 times its settling
  time, with delay and tau held (chathresh/model.py, ``fit_tail``). With
  ``signoff sim signoff/chathresh.toml model --corner tt,ss_cold,ff_hot``
  (extracted array) the model settles in 101.26 / 107.08 ns at tt against
  99.68 / 107.95 ns (settle_error_pct 1.58), 112.32 / 121.52 ns at ss_cold
  against 110.41 / 110.41 ns (10.06) and 96.37 / 109.71 ns at ff_hot against
  95.27 / 110.39 ns (1.16). Row model_settling holds the figure at tt. At
  ss_cold the fit of the step down takes a ring of the other sign, with
  its share at the bound of 32 LSB, and misses by 10 %. The model's map,
  INL, DNL and gain are unchanged, because the slow part carries no DC.
- **A slow part of two exponentials could not follow the step down.** The
  first slow part was tail times exp(-t / fall) - exp(-t / rise), which is a
  hump of one sign. Fitted to the tt step of the model bench (scratch fit on
  its step.dat), it gave 106.6 ns against 99.68 ns up, but 78.2 ns against
  107.95 ns down, because the step down rings through zero before its last
  0.9 LSB. The band-pass of the present model covers both shapes.
- **The fit ran on every core.** scipy's ``signal.step`` of the seventh-order
  response at every iteration took 86 s of wall time and 9.6 min of CPU time
  for three fits, on threads of the linear-algebra library. The fit now
  computes the main poles' step once and convolves the slow part with it,
  about 5 s a fit, and the bench sets one thread for numpy.
- **Fits at their bound.** With the share bounded at 32 LSB, and with the
  window running to the end of the record, the model missed by 8.66 % at tt
  (117.30 ns down against 107.95 ns), because the last tenths of an LSB of the
  step up decay more slowly than the part that sets the crossing. Ending the
  window at 1.25 times the settling time brought tt to 1.58 %.

Supply rejection
----------------

The psrr bench (benches/psrr.sp) sweeps the small-signal transfer from vdda
to vth of the whole analog core from 10 kHz to 100 MHz. The code lines are
DC levels on vddd, so the level shifters and switch drivers are in the path,
and vth carries the comparator and 2 pF. Its figure is the vth ripple in LSB
peak to peak for a 20 mV peak sine on vdda, the largest of 100 kHz, 1 MHz and
10 MHz. Every figure in this section comes from the extracted array with the
other blocks from their schematics, through
``signoff sim signoff/chathresh.toml psrr --corner CORNER --at code=184,1023``,
unless it is called a scratch deck. The scratch decks are copies of a psrr or
loop run folder in which one element was changed or made ideal (tt, code 1023
unless named).

We found four paths in the DAC and mended each:

- **Bias loop, 100 kHz to 1 MHz.** bias_ota was a two-stage Miller OTA with
  NMOS inputs and a PMOS second stage. Above its dominant pole the Miller
  capacitor holds the PMOS driver diode-connected, so the follower gate
  followed vdda and the loop could only pull it back by its own gain. The top
  of R_B moved by 0.025 V/V at 100 kHz and 0.24 V/V at 1 MHz, and I_REF moved
  with it into vbp and every cell. With the OTA on an ideal clean supply,
  code 1023 fell from 0.87 to 0.029 LSB at 100 kHz and from 3.31 to 0.21 LSB
  at 1 MHz (scratch deck). vbp itself does not lag. Bypassed to vdda by an
  ideal 1 uF it gave about the same relief below 1 MHz and none at 10 MHz,
  and a series resistor of 40 or 100 kOhm between the master and the array
  line still left 0.9 or 0.7 LSB at 1 MHz. The OTA now has PMOS inputs with
  their bodies on their source, an NMOS mirror and an NMOS second stage with
  a PMOS current-source load, so its output is tied to vss through the Miller
  capacitor. The currents, the 1 pF capacitor and the current densities are
  as before.
- **Compensation of the summing loops, 10 MHz.** CC and RZ of fc_amp
  returned to vss, so above the loop's bandwidth the gate of CG_S stayed near
  vss while vdda moved, and s followed vdda by only 0.70 at -57 degrees at
  10 MHz. RZ now returns to vdda. Alone, this took code 1023 at 10 MHz from
  5.31 to 3.00 LSB (scratch deck).
- **V_S reference, 1 to 10 MHz.** The capacitance of the 96 kOhm string to
  substrate made V_S lag vdda by 37 degrees at 10 MHz. A 5 pF MIM capacitor
  from V_S to vdda (sum_stage, SUPPLY FILTER) keeps it within 0.98 of vdda.
  An ideal 1 uF in its place gains only 0.12 LSB more at code 1023.
- **vbc, 10 MHz.** The cascode gate line followed vdda by 0.91 at 10 MHz, so
  the cascode sources moved against vdda. A 5 pF MIM capacitor from vbc to
  vdda (vi_bias, SUPPLY FILTER) took code 1023 at tt from 0.74 to 0.40 LSB
  and code 184 from 2.11 to 2.05 LSB.

The review's first candidate, the capacitance of s to vss charged from the
output, depends on the code. With s held still (V_S on an ideal 1 uF to vss),
the bias ideal and the comparator off vth, s let in about 0.7 pF worth of
current from vdda at code 1023 (0.46 LSB at 1 MHz and 4.1 LSB at 10 MHz,
scratch deck), so holding s still is the wrong mend. s must follow vdda,
which suits code 184, where most switches are off with their gates at vdda.
At code 1023 the on switches hold their gates at vss, and the current that
charges them from s is taken from vth (see the comparator path below).

The psrr row, worst of the three frequencies (LSB), before the mends (an
export of 77466fe with the psrr bench added, build/before) and after
(build/sim/m2_psrr_tt, m2_psrr_ss_cold and m2_psrr_ff_hot):

.. list-table::
   :header-rows: 1

   * - corner
     - code 184 before
     - code 184 after
     - code 1023 before
     - code 1023 after
   * - tt
     - 3.24
     - 2.05
     - 5.31
     - 0.40
   * - ss_cold
     - 3.55
     - 2.22
     - 5.82
     - 0.64
   * - ff_hot
     - 3.01
     - 1.91
     - 5.08
     - 0.27

Every figure after the mends is set at 10 MHz. At 100 kHz they are 0.027 to
0.049 LSB, against 0.18 to 0.92 LSB before, and at 1 MHz 0.12 to 0.28 LSB,
against 0.59 to 3.81 LSB. At ff_hot and code 184 gmin stepping failed and
source stepping found the operating point, in both trees. No psrr run used
the transient fallback. doc/psrr.png shows the sweeps of the current tree,
vth and the trip point, from the same sign-off run as the README.

A transient with a 20 mV peak sine on vdda at 10 MHz agrees with the sweep.
``python3 scripts/psrr_tran.py build/sim/m2_psrr_tt/spec/psrr/tt_code_1023.0
build/psrr_tran/tt_code_1023`` runs the netlist of that psrr run for 2 us and
fits the sine over the last 5 periods. It gave 0.4045 LSB against 0.4044 LSB
from the sweep at code 1023, and 2.0547 against 2.0542 LSB at code 184, tt,
both after the mends. It ran outside CI, in about 1 min 50 s a code.
On the current tree the same script, run on
build/sim/p5_psrr/spec/psrr/tt_code_1023.0, gave 1.6820 LSB against 1.6838
LSB from the sweep, in 2 min 49 s.

The row is still missed at code 184 because of a fifth path, in the
comparator:

- **Comparator input follower, open.** The vth-side follower has its body at
  vdda, so body effect moves its source by 0.24 of vdda at constant current,
  and its 400u/1u gate capacitance carries that into vth. With the comparator
  inputs on an ideal source, code 184 at tt falls from 2.08 to 0.39 LSB (V_S
  ideal), and with both follower bodies on their sources to 0.26 LSB
  (scratch decks). The bodies went to vdda because a body on the source
  lifted a 0 V input too little at ss_cold (see Comparator), so the mend
  belongs in the comparator. At code 1023 the same injection cancels most of
  the on-switch path above. With the follower bodies on their sources, code
  1023 rises from 0.40 to 2.42 LSB (scratch deck with every mend), and with
  the comparator off vth it is 2.53 LSB. Code 1023 therefore meets the row by
  that cancellation, and a mend of the comparator must come with one for the
  on-switch path, for example a V_S that follows vdda by less at full scale.

The threshold that counts is the comparator's trip point at sig, not vth.
The comparator decides on fn - fp, so the psrr bench now also holds sig at
the operating-point vth, sweeps |fn - fp| for 1 V on vdda and the gain from
sig to fp for 1 V on sig, and prints their ratio as ``trip_lsb`` (row
psrr_trip). On the current comparator the trip point ripples far more than
vth (``signoff sim signoff/chathresh.toml psrr --corner tt,ss_cold,ff_hot
--at code=184,1023`` into build/sim/p5_psrr, extracted array):

.. list-table::
   :header-rows: 1

   * - corner
     - code 184, 1 / 10 MHz
     - code 1023, 1 / 10 MHz
   * - tt
     - 1.75 / 11.8
     - 1.99 / 11.8
   * - ss_cold
     - 1.92 / 12.7
     - 2.33 / 12.9
   * - ff_hot
     - 1.58 / 11.3
     - 1.60 / 11.0

At 100 kHz it is 0.18 to 0.34 LSB. The cause is RGI, the 19 kOhm that the
overload mend put in front of the vth follower's gate gi. The follower's
source fn moves with vdda by body effect, and at 10 MHz gi follows it through
the 1.3 pF of gate rather than holding to vth through RGI. A scratch deck at
tt, code 1023, showed gi at 0.53 V and fn at 0.61 V per volt on vdda, against
0.25 V for fp. The sig-side follower has no such resistor, so the two sides
no longer cancel.

The first trip runs stopped in ngspice with "&vth_dc: no such variable",
because a vector made in the operating-point plot is gone once the ac plot
is current. The bench keeps the level in a control variable instead. The
trip sweeps take ten points a decade and no operating point of their own,
which brought a pair of runs from 95 s to 74 s at tt.

We tried three comparator designs against both rows, each together with two
DAC mends, 20 kOhm of rppd between the master's gate node and the array's vbp
(the master's node moved from vdda by 2.6 mV per volt at 10 MHz, and the
array's 40 pF of gate then holds the line) and a 3.4 pF lower arm on V_S,
which lets s follow vdda by about 0.6 above 1 MHz so that the on-switch path
and the cells' capacitance to vdda cancel at full scale:

- **Follower wells filtered to vdda** (250 kOhm of rhigh and 2 pF each, a
  well of its own for each follower). psrr read 0.30 and 0.72 LSB at tt and
  0.30 to 0.74 LSB at the other corners, and the trip point 0.21 to 0.68 LSB
  (scratch decks, gain taken as 0.76). But fp couples into its own well
  through the source junction and the channel, so a fast pulse sees a higher
  follower gain than vth does. comparator_fire read 329.7 mV against a pulse
  peak of 320 mV, so a pulse fires at about 0.95 of vth. We set it aside.
- **Follower bodies on their sources**, with 150 fF of estimated well to
  substrate on fp and fn. The gain is flat at about 1.0 and nothing moves by
  body effect. psrr read 0.32 to 0.70 LSB at every corner and psrr_trip 0.45 and 0.50 LSB at
  tt. comparator_fire rose to 315.6, 314.1 and 315.6 mV (310.9 mV at ss,
  3.0 V, 125 C), comparator_offset fell to 3.37 mV at tt and comparator_top
  and the scan at N = 1 at ss_cold passed, with tail1 at 0.10 V for a 12.5 mV
  input at ss_cold. But overload_kick read 5.38, 4.71 and 6.28 mV, because fp
  now swings 2.33 V in the flash (1.76 V before), and gi follows fn more
  closely (+119 mV against +51 mV).
- **The same with 1 pF on gi.** psrr read 0.27 to 0.67 LSB and psrr_trip
  0.28 to 0.54 LSB at every corner, and the overload kick 1.37 mV at ff_hot.
  But comparator_fire fell to 309.4, 309.4 and 307.8 mV and to 304.7 mV at
  ss, 3.0 V, 125 C, against 308 mV. Even 25 fF on gi costs 3 mV of fire
  limit there, and so did a larger RGI (295.3 mV with 80 kOhm) or 1 pF on fn
  (298.4 mV). A comparator bias of 2.6 times reached only 307.8 mV, and a
  clamp from fp to vss gated by fn made the kick larger (7.2 mV).

The runs were ``signoff sim`` of comparator, psrr, overload,
comparator_offset, comparator_top and scan (``--at pe=1``) into
build/sim/p1_* to p4_*, and scratch copies of their run folders. None of the
three is in the tree, so psrr and psrr_trip stay in signoff/pending. The
comparator is redesigned next for the fine DAC, and the bodies on their
sources give the flat gain that it needs, so the overload kick of that design
is the part to solve there.

The other rows after the mends, against the clean-clone run at 5b246e5 (the
settling and linearity folders are named m1 but hold the final netlists):

.. list-table::
   :header-rows: 1

   * - row (limit)
     - tt
     - ss_cold
     - ff_hot
     - before (tt / ss_cold / ff_hot)
   * - stability_bias (45 deg)
     - 84.5
     - 84.4
     - 84.5
     - 76.2 / 76.7 / 76.0
   * - stability_sum, codes 0 / 1023 (45 deg)
     - 98.7 / 67.2
     - 99.1 / 60.1
     - 92.7 / 95.1
     - 97.2 / 83.3, 99.1 / 73.2, 90.2 / 109.3
   * - stability_dump, codes 0 / 1023 (45 deg)
     - 60.7 / 99.4
     - 51.5 / 99.4
     - 89.3 / 93.7
     - 77.3 / 98.0, 64.7 / 99.5, 108.2 / 91.2
   * - settling (200 ns)
     - 105.5
     - 107.7
     -
     - 107.0 / 111.2 / 109.5
   * - settling_ss_hot, ss_cold at 125 C (200 ns)
     -
     - 135.4
     -
     - 137.1
   * - startup, order 0 / 1 / 2 (20 us)
     - 4.62 / 0.60 / 4.62
     - 5.35 / 0.67 / 5.35
     - 5.74 / 0.81 / 5.74
     - 1.50 / 1.28 / 1.85 for order 0
   * - startup_release (100 mV)
     - 4.06
     - 3.31
     - 4.73
     - 4.06 / 3.31 / 4.73
   * - inl / dnl / inl_source, worst of 5 samples (LSB)
     - 0.236 / 0.120 / 0.022
     -
     -
     - 0.286 / 0.143 / 0.022 at tt

The commands were ``signoff sim signoff/chathresh.toml BENCH --corner CORNER
-j 1 --out build/sim/m2_BENCH_CORNER`` for the loops and start-up,
``... settling --corner tt`` and ``--corner ss_cold`` and ``--corner ss_cold
--at temp=125`` into build/sim/m1_settling_*, and ``... linearity --corner
tt`` into build/sim/m1_linearity_tt. The INL figures moved because the new
OTA changes the order of the mismatch draws. Not run after the mends: power,
scan, fs_temp, model, the comparator benches, settling and linearity at
ff_hot, linearity at ss_cold, and ``make margins``
(the saturation margins of the new OTA).

We met these failures on the way:

- **Phase margin lost to the two filter capacitors.** With V_S and vbc tied
  to vdda by 5 pF, both stop following the loop at 100 MHz, the summing and
  dump loops cross over higher (140.6 MHz against 135.4 MHz for the dump loop
  at code 0, ss_cold) and lose margin. At ss_cold and code 0 the dump loop
  keeps 51.5 degrees with both capacitors, 55.2 without the one on vbc and
  61.4 without the one on V_S (scratch decks of the loop_dump run), against
  64.7 before. Every loop keeps 45 degrees at the CI corners, but not the
  60 degrees that we design for. A resistor of 20 or 50 kOhm between the V_S
  capacitor and each fc_amp input gave 47.9 or 54.2 degrees there (scratch
  decks), so it is not in the tree.
- **Slower start-up.** Start-up takes 4.62, 5.35 and 5.74 us at tt, ss_cold
  and ff_hot, against 1.50, 1.28 and 1.85 us before, and 2.97 us at tt with
  every mend but the vbc capacitor (startup bench). We expect that the kick
  now has to pull 5 pF more down from vdda on vbc, which was not run apart.
- **A series resistor on vbp was not enough.** 40 or 100 kOhm between the
  master and the array gates, with the array's 36 pF, left 0.9 or 0.7 LSB at
  1 MHz, and I_REF still moved V_S through nref (scratch decks). The bias
  loop was mended in the OTA instead.
- **The follower bodies on their sources worsened full scale.** See the
  comparator path above.

Threshold equalisation
----------------------

Each comparator moves its own trip point at sig by (fine - 8) x 1.5625 mV. M1
and M2 have sources of their own, s1 and s2, with RT between them (25 of
R_B's 4 kOhm rppd units in parallel, 160 Ohm). Each source carries four fixed
tail units, and 16 more units of 5.6 uA (20u/4u, mirrored from half of the
comparator's ibias) are steered by the bits to s2 when set and to s1 when
clear, one unit always on s1. Fine 8 leaves eight units on each side and no
current in RT. Each unit moved makes the pair balance with fp - fn higher by
I_T RT times the pair's body factor (about 1.22), and the followers' gain
divides that at sig. I_T is a fixed share of V_REF / R_B and RT is made of
R_B's units, so the step follows the coarse LSB.

Four channels can share one vth. The bias block has three more 11.25 uA
sinks on nref (icmp1 to icmp3), and the core brings them out with off, so
that each further comparator is biased and held off as the channel's own.
The four-channel bench (benches/four.py) hangs three comparators with their
own fine codes and level shifters on the channel's vth, and the settling bench
does the same with ``--at channels=4``.

- **The DAC fixture lagged behind the comparator's pins.** When the comparator
  got its eight fine pins, chathresh/bench.py kept the old instance, and
  linearity, settling and model stopped with "Too few parameters for
  subcircuit type comparator". The fixture now ties the pins to fine 8, and a
  test compares its node count with the schematic's pins.
- **Planted decoder fault out of date.** thermometer_off_by_one.patch still
  expected the retiming comment right after the thermometer loop, where the
  clock gate now stands. GNU patch applied it only with fuzz and
  ``git apply --check`` refused it. The hunk now carries the present context.
- **Exported nets lose their inner names.** Once off and the spare sinks became
  ports of the core, v(xch.xcore.off) no longer existed, so the power-up bench
  probes v(off), and the nodesets of benches/lib/op_reset.sp were written again.
- **Wake record too short at ss_cold.** With the fine DAC in, vth overshot
  to 396 mV on the wake at ss_cold (386 mV before) and crept up from
  298.7 mV back to its final value over several us, so it still moved by
  0.44 mV in the last microsecond before the second flash at 14 us, and the
  pd bench's settled-value check (LSB/4) left wake_us out (clean-clone run at
  69f818d). The second flash and the end of the record move 1.5 us later
  (16 us long).
- **Three more comparators slow the step.** With four comparators on vth the
  full-scale step took 167.1, 186.5 and 149.8 ns at tt, ss_cold and ff_hot,
  against 113.1, 121.8 and 109.2 ns with one (``signoff sim
  signoff/chathresh.toml settling --samples 0 --at channels=4``, schematic
  array, landed comparator). Each comparator loads vth with its follower gate
  behind 19 kOhm.
- **A resistor between follower and pair gate was too slow.** With the units
  steered through 2 kOhm between each follower and its first-stage gate, the
  fire limit at tt fell from 312.8 to 304.6 mV (scratch bisection to 0.05 mV),
  and even 100 Ohm cost 0.26 mV, because the followers already drive the
  pair's 120 um2 gates through about 600 Ohm. 4 kOhm on the vth side alone
  gave 303.9 mV, and 2 or 5 pF across it 298.6 and 304.5 mV. The trim went
  between the pair's sources instead.
- **First scale too large.** With 20 RT units the step at sig was 1.91 mV
  against 1.54 mV expected, because the pair's body effect multiplies the
  offset between its sources. RT has 25 units.
- **Trim units on nb at 2 um length.** Their current moved by 5.9 % over the
  1.2 V swing of s1 and s2 from code 0 to 1023, which adds to the tracking
  error. They now have a diode of their own and are 4 um long (2.9 %).
- **The source degeneration took fire margin.** RT cost about 0.3 mV of fire
  limit, and the worst sample of comparator_fire_mismatch_hot (seed 28) fell
  from 306.27 to 305.98 mV, against 305 mV only in steps of the bench's
  search, so its step below 306.25 mV failed the row. Two more tail units
  (23 uA) bring it back to 306.29 mV.
- **Trim bench too slow.** 96 separate DC sweeps, each starting with gmin
  stepping of the bias loop, took 52 s. Nested sweeps with the fine code as the
  outer source take 22 s.
- **Comparator bench read back fine 8.** ``reset`` evaluates ``.csparam`` again
  after ``alterparam``, and the measured vectors went with their plot. The
  code and the measures are copied into control variables first.
- **trim_tracking misses with the landed followers.** The trim reaches sig
  divided by the followers' gain, which body effect lowers from 0.763 at
  20 mV to 0.721 at 1.6 V (tt). A trim at fine 0 held from code 184 to code
  1023 moves by 0.57 mV at tt and 0.81 mV at ss_cold, against 0.4 mV (trim
  bench, schematic), and the spans at codes 5 and 1023 are 22.85 and 24.02 mV.
- **Flat-gain followers starve the trim units.** The comparator core below,
  with follower bodies on their sources, has a gain of 0.998 at every vth. With
  the fine DAC in it the span at tt was 13.5 mV at code 5 and 17.3 mV at code
  1023, and trim_tracking read 2.24 mV (trim bench, schematic, RT still scaled
  for the landed gain). The followers then lift a 20 mV input only to 0.81 V,
  so s1 and s2 sit at 0.09 V and the steered units (drain at 0.08 V, gate at
  0.72 V) are in triode (scratch operating point). The landed followers keep
  s1 and s2 near 0.6 V. The tree keeps the landed followers, and trim_tracking
  stays open.

Offset of the comparator itself
-------------------------------

comparator_offset reads 4.33 mV at tt before the fine DAC. Each device group's
share was measured with that group's mismatch alone and every other device,
the bias blocks' too, at mm_ok=0, over the same 30 samples at tt (``signoff
sim signoff/chathresh.toml comparator_offset --corner tt --schematic``, then
``python3 scripts/offset_shares.py`` on its run folders). The offset is the
largest of three absolute values a sample, so the shares do not add in
quadrature.

.. list-table::
   :header-rows: 1

   * - group, its own mismatch alone
     - mean (mV)
     - sigma (mV)
     - mean + 3 sigma (mV)
   * - followers MFP, MFN
     - 0.731
     - 0.482
     - 2.178
   * - their current sources MSP, MSN
     - 0.297
     - 0.222
     - 0.963
   * - first-stage pair M1, M2
     - 1.218
     - 0.916
     - 3.965
   * - first-stage loads XRL*
     - 0.170
     - 0.125
     - 0.546
   * - second stage M3 to M6
     - 0.698
     - 0.551
     - 2.352
   * - rest of the comparator
     - 0.063
     - 0.028
     - 0.148
   * - vi_bias with bias_ota (the nominal offset)
     - 0.075
     - 0.000
     - 0.075
   * - every device
     - 1.077
     - 1.085
     - 4.330

The pair is the largest share. Its mismatch reaches sig divided by the
followers' gain, so the design aimed at it gives the followers a gain of 1.0:

- **Follower bodies on their sources** lower the pair's share by that gain
  but kicked vth by 5.38 mV at tt in the 60 pe flash. As the pair switches,
  tail1 rises 1.25 V and d2 1.63 V, and M2's gate capacitances push fn up
  120 mV, which gi follows (scratch probes of the overload run). The same path
  lifts fn by 23 mV as an N = 8 pulse crosses the threshold, so the comparator
  fired late.
- **Cross capacitors of about 60 fF** (MIM, d1 to fn and d2 to fp) cancel that
  charge. 30 fF left 2.42 mV of kick. With 60 fF the first stage latched near
  balance (comparator_top: 1 error at -40 C, 2 at 125 C), because with gi free
  behind RGI fn has no restoring current at mid frequencies and the capacitors
  close a positive loop. 0.5 pF of MIM on gi ends that; 1 pF left the fire limit
  at 309.45 mV at ss, 3.0 V, 125 C.
- **That design** (bodies on sources, the cross capacitors, 0.5 pF on gi,
  150 fF of well estimated on fp and fn) met overload_kick (0.37, 0.27 and
  0.50 mV, 0.41 mV at ss, 3.0 V, 125 C), comparator_fire (312.5, 312.5 and
  310.9 mV, 309.4 mV hot), comparator_fire_mismatch (309.4, 309.4 and
  307.8 mV, 306.25 mV hot), comparator_top and the scan at N = 1 at ss_cold,
  and psrr_trip at tt (0.28 and 0.85 LSB), but comparator_offset read 3.37,
  3.19 and 3.82 mV and psrr at code 1023 rose to 2.36 LSB at tt
  (``signoff sim`` of each bench, schematic, without the fine DAC). A pair of
  180u/1u in it gave 2.94 mV of offset at tt but 2.46 mV of kick (scratch).
- The design starves the fine DAC's units at low thresholds (above), so it is
  not in the tree. Its schematic is in the history at commit e43a6ba.
