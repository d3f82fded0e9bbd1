# chathresh

chathresh is a 10-bit current-steering threshold DAC with its discriminator, for SiPM photon
counting on IHP SG13G2. A 10-bit code sets a threshold between 12.5 mV and 1.611 V in steps of
1.5625 mV, and a continuous-time comparator fires while the SiPM pulse on sig is above it, for
pulses that stand at least about 3.6 ns above the threshold (doc/datasheet.rst, Conditions of use,
from `make conditions` on the extracted array before power-down went in).

The cell currents sum into a node s that a common-gate PMOS (CG_S) holds at V_S = vdda - 0.9 V,
because a folded-cascode amplifier drives its gate. The summed current leaves through CG_S into a
4 kOhm rppd load, so vth swings over 1.6 V while every cell drain stays at V_S. Cells that are off
dump into a node d that a second copy of the loop holds at V_S too. The cell drains therefore see
the same voltage at every code and in both switch states.

pd (1.2 V, high asserted) powers the channel down without a clock. The decoder keeps its code
behind the kit's clock gate, every analog branch stops, vth falls to vss and hit is held low.
hit is also held low until the reference current is valid, and nothing starts without vref. vth
is still settling when hit is released, so a count is valid only after the start-up or wake time
(doc/datasheet.rst, Power-up and power-down).

The analog blocks use sg13_hv MOS at 3.0 to 3.6 V over -40 to 125 C, and the decoder uses
sg13g2_stdcell at 1.2 V.

```
   1.2 V domain                 |                  3.0 .. 3.6 V domain
                                |
 code[9:0] -> chathresh_dec -t[62:0],b[3:0]-> lvlshift x67 -> swdrv x67 -> cell_array
 clk, rst_n   (decode and       |                                 63 x 16 + 8,4,2,1 units
               retiming)        |                                 + 2 x 8 keep-alive
                                |                                    |s           |d
 vref ---------------------------> vi_bias (bias_ota, follower, R_B, master of 64 units)
                                |      | vbp, vbc, bias currents     v            v
                                |      +--------------------> sum_stage: CG_S + fc_amp, CG_D + fc_amp
                                |                                    | vth (R_L 4 kOhm, 2 pF)
 sig ------------------------------------------------------> comparator (+ sig, - vth) -> hit
```

V_TH(code) = (code + 8) x I_U x R_L with I_U = V_REF / (64 R_B), R_B = 48 kOhm and R_L = 4 kOhm,
both built from the same 4 kOhm rppd unit.

## Comparator

The discriminator departs from the specification's continuous-time two-stage PMOS-input
comparator with inverter output. Its PMOS input devices are source followers at constant
current, not a pair, and three gain stages follow them before the output:

| stage | devices | current with 11.25 uA on ibias |
|---|---|---|
| input followers | PMOS 400u/1u, bodies at vdda, on sig and vth | 157.5 uA each |
| first stage | NMOS pair 120u/1u with 10.3 kOhm rppd loads, gain about 7, sources apart across the fine DAC's RT | 180 uA tail, 90 uA of it steered by the fine code |
| second stage | NMOS pair with a PMOS mirror, to single-ended | 112.5 uA tail |
| third stage | PMOS common-source with a current-source load | 22.5 uA sink |
| output | an inverter and a NOR that holds hit low while off is high and for about 0.5 us after | |

A direct PMOS pair kicked vth by 8.2 mV as its vth-side device turned on, against the 2 mV share of
the scan budget, and neutralising capacitors only brought that to 2.2 to 2.8 mV. Behind the
followers, with the vth follower's gate behind 19 kOhm and its current source on its own gate
net behind 240 kOhm (so that a 60 pe flash on sig does not reach vth), the kick is 0.46, 0.40 and
0.53 mV at tt, ss_cold and ff_hot with the fine DAC (comparator bench, schematic), where it was 0.40,
0.34 and 0.48 mV before. The followers
also lift a 0 V input far enough for the NMOS pair's tail to stay saturated. The design notes
(doc/design_notes.rst) list the designs that were tried, with their figures. The comparator takes
its 11.25 uA bias from xncm in vi_bias and draws 668 uA at tt with its fine DAC (comparator bench,
`signoff sim signoff/chathresh.toml comparator --corner tt --samples 0`, schematic), 30 uA more than
the 638 uA it drew before.

### Fine DAC

Each comparator moves its own trip point at sig by (fine - 8) x 1.5625 mV, so that up to four
channels that share one vth can each be trimmed for their own offset (doc/datasheet.rst,
Threshold equalisation). The fine code (fine3 to fine0 with their complements, static 3.3 V
levels from four level shifters) acts on the first-stage pair and draws nothing from vth or sig.
M1 and M2 have their own sources, s1 and s2, with RT between them (25 of R_B's 4 kOhm rppd units
in parallel, 160 Ohm). Each source carries four fixed tail units (MT1, MT1B). The rest of the tail
is 16 units of 5.6 uA (MTS0 to MTS4, 20u/4u), mirrored from a 5.6 uA copy of ibias (MTF into
MTD). Bit k sends its 2^k units to s2 when set and to s1 when clear, through MTAk and MTBk, and
MTS4 always sits on s1, so fine 8 puts eight units on each source and no current through RT.
Each unit moved makes the pair balance with fp - fn higher by I_T x RT times the pair's body
factor (about 1.22), and the followers' gain divides that at sig. I_T is a fixed share of
V_REF / R_B and RT is made of R_B's units, so the step follows the coarse LSB. In power-down MTO
holds MTD's gate at vss. The follower gain falls by 5 % from code 5 to code 1023, so a trim moves
with the threshold (trim_tracking, in signoff/pending). The design notes give the forms that were
rejected and the flat-gain followers that starve the tail units.

The bias block has three spare comparator sinks (icmp1 to icmp3), and the core brings them out
with off, so that three more comparators can hang on vth. The four-channel bench
(benches/four.py) and the settling bench with `--at channels=4` hold four comparators on vth, and
the trim bench with `--at channels=4` trims four comparators of each mismatch sample.

## Results

All figures come from one clean-clone run of `bash .ci/run` at commit fe64e55, which ran
`signoff run signoff/chathresh.toml` and `signoff run signoff/cell_array.toml`. Its verdicts were
SIGNOFF OPEN for chathresh (the three rows that failed, comparator_offset, psrr and psrr_trip, are in
signoff/pending) and SIGNOFF PASS for cell_array, and it caught all six planted faults. It took
35 min 27 s of wall time and 233 CPU minutes on 8 cores. The corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, vddd
1.08 V) and ff_hot (3.6 V, 125 C, vddd 1.32 V). The datasheet (doc/datasheet.rst) holds the same
figures with the conditions of use, the model and the comparison of the summing node with a plain
current-steering DAC.

The source column says what was simulated. "Extracted array" means that the bench ran the netlist
extracted from the drawn cell array (build/layout/cell_array.spice: devices and wiring
capacitance, no wire resistance), with every other block from its schematic. signoff prints
"met on the schematic" for these rows too, because its wording follows the kind of the
configuration; the run folders' cells.spice hold the extracted array. "Schematic" means that
the bench holds no part of the array, and "model" that the figure is the Verilog-A model's.

| row | limit | tt | ss_cold | ff_hot | source | status |
|---|---|---|---|---|---|---|
| inl (LSB, worst of 5 samples) | at most 1.0 | 0.184 | 0.219 | 0.161 | extracted array | met |
| dnl (LSB, worst of 5 samples) | at most 0.5 | 0.122 | 0.145 | 0.096 | extracted array | met |
| inl_source (LSB, worst of 5 samples) | at most 0.25 | 0.022 | 0.014 | 0.034 | extracted array | met |
| inl_stretch (LSB, worst of 5 samples) | at most 0.5 | 0.184 | 0.219 | 0.161 | extracted array | met (stretch) |
| settling (ns) | at most 200 | 113.1 | 121.8 | 109.2 | extracted array | met |
| settling_ss_hot, ss_cold at 125 C (ns) | at most 200 | | 137.8 | | extracted array | met |
| op_fallback_settling (0 or 1) | 0 | | 0 | | extracted array | met |
| threshold_scan, N = 1 to 8, 5 ns front-end pole (errors) | 0 | 0 | 0 | 0 | extracted array | met |
| channel_tt, N = 1 to 8 (errors) | 0 | 0 | | | extracted array | met |
| scan_mismatch, N = 8, 3 samples (errors) | 0 | 0 | 0 | 0 | extracted array | met |
| scan_code_high, N = 8 with the code 5 LSB high (errors) | 0 | | 0 | | extracted array | met |
| scan_ff_cold, N = 8 at ff_hot and -40 C (errors) | 0 | | | 0 | extracted array | met |
| op_fallback_scan, ff_hot at -40 C (0 or 1) | 0 | | | 0 | extracted array | met |
| op_fallback_scan_mismatch, N = 8, 3 samples (0 or 1) | 0 | 0 | 0 | 0 | extracted array | met |
| fs_temp (%) | at most 0.5 | 0.0024 | 0.0022 | 0.0027 | extracted array | met |
| power (mW) | at most 6.0 | 5.25 | | | extracted array, decoder as gates | met |
| startup (us) | at most 20 | 5.37 | 5.81 | 5.64 | extracted array | met |
| startup_supply_order, vdda / vddd 5 us first (us) | at most 20 | | 2.94 / 6.20 | 0.65 / 5.65 | extracted array | met |
| startup_release, kick gate at the end (mV) | at most 100 | 4.01 | 3.26 | 4.68 | extracted array | met |
| powerup_false_hits, vref 10 us late (rising edges) | 0 | | 0 | 0 | extracted array | met |
| powerup_vref_late, from vref to vth within 0.5 LSB (us) | at most 20 | | 4.49 | 5.58 | extracted array | met |
| pd_current_vdda, pd_current_vdda_hot (uA) | at most 1 (tt), 10 (ff_hot) | 0.057 | | 0.282 | extracted array | met |
| pd_current_vddd, clock running (uA) | at most 1 | 0.184 | | | extracted array, decoder as gates | met |
| wake, pd low to vth within 0.5 LSB (us) | at most 20 | 2.49 | 2.31 | 2.91 | extracted array | met |
| wake_false_hits, wake_count (rising edges, errors) | 0 | 0, 0 | 0, 0 | 0, 0 | extracted array | met |
| psrr, codes 184 / 1023, worst of 0.1, 1 and 10 MHz (LSB) | at most 1 | 1.71 / 1.68 | 1.83 / 2.09 | 1.60 / 1.24 | extracted array, small-signal | missed at 10 MHz, listed in signoff/pending |
| psrr_trip, trip point referred to sig, codes 184 / 1023, worst of 0.1, 1 and 10 MHz (LSB) | at most 1 | 11.84 / 11.76 | 12.74 / 12.93 | 11.28 / 11.01 | extracted array, small-signal | missed at 1 and 10 MHz, listed in signoff/pending |
| stability_bias (deg) | at least 45 | 84.5 | 84.5 | 84.5 | extracted array | met |
| stability_sum, codes 0 / 1023 (deg) | at least 45 | 98.6 / 68.4 | 99.0 / 61.4 | 92.6 / 95.5 | extracted array | met |
| stability_dump, codes 0 / 1023 (deg) | at least 45 | 60.8 / 99.4 | 51.6 / 99.4 | 89.5 / 93.7 | extracted array | met |
| comparator_fire (mV) | at least 308 | 312.5 | 310.9 | 312.5 | schematic | met |
| comparator_fire_mismatch (mV, worst of 30 samples) | at least 305 | 307.8 | 307.8 | 307.8 | schematic | met |
| comparator_fire_hot, ss_cold at 125 C (mV) | at least 308 | | 309.4 | | schematic | met |
| comparator_fire_mismatch_hot, ss_cold at 125 C (mV, worst of 30 samples) | at least 305 | | 306.3 | | schematic | met |
| comparator_top, ss_cold at -40 and 125 C (errors) | 0 | | 0, 0 | | schematic | met |
| comparator_offset (mV, mean + 3 sigma of 30 samples) | at most 3 | 4.33 | 4.12 | 4.68 | schematic | missed, listed in signoff/pending |
| overload_kick, 60 pe flash (mV) | at most 2 | 1.27 | 1.04 | 1.58 | extracted array | met |
| overload_kick_hot, ss_cold at 125 C (mV) | at most 2 | | 1.20 | | extracted array | met |
| overload_count, 8 pe flash 200 ns later (errors) | 0 | 0 | 0 | 0 | extracted array | met |
| drivers (errors) | 0 | 0 | 0 | 0 | schematic | met |
| model_agreement, model against transistors at 64 codes (LSB) | at most 0.25 | 0.00056 | | | model against extracted array | met |
| model_inl (LSB) | at most 1.0 | 0.0215 | 0.0138 | 0.0334 | model | met |
| model_dnl (LSB) | at most 0.5 | 0.0006 | 0.0004 | 0.0009 | model | met |
| model_gain (%) | within 1 | 0.0018 | 0.0033 | -0.0004 | model | met |
| model_settling, model against transistors, full-scale steps (%) | at most 10 | 0.23 | | | model against extracted array | met |
| logic_bench, logic_reset (failures, unknown bits) | 0 | 0, 0 | | | RTL in Icarus | met |
| flow_setup, flow_hold, worst of slow and fast with 5 % derate (ns) | at least 0 | 4.552, 0.152 | | | routed decoder (OpenROAD) | met |
| flow_route (violations) | 0 | 0 | | | routed decoder (OpenROAD) | met |
| cell_array full_scale (%, signoff/cell_array.toml) | within 0.5 | -0.0002 | -0.0002 | -0.0001 | extracted array | met |

The rows of threshold equalisation, and the rows that the fine DAC and the four-channel
arrangement touched, come from the clean-clone run of `bash .ci/run` at commit 990fdee, which
ran after the fine DAC went in. The table above keeps the figures of the run at fe64e55; the run
at 990fdee gave the same verdicts for those rows with small moves (for example power 5.35 mW,
start-up 4.64, 5.11 and 4.48 us, pd_current_vddd 0.187 uA, psrr_trip 11.96 LSB at tt and code
184, and wake 2.42, 3.64 and 2.84 us, read later on the slow tail since the pd record grew to 16 us), and its spec/values.csv holds every figure:

| row | limit | tt | ss_cold | ff_hot | source | status |
|---|---|---|---|---|---|---|
| fine_step, codes 5 and 1023 (mV) | at most 0.4 | 0.083 | 0.089 | 0.080 | schematic | met |
| fine_span, codes 5 and 1023 (%) | within 10 | -2.50 | 5.07 | -2.50 | schematic | met |
| trim_tracking (mV) | at most 0.4 | 0.57 | 0.81 | 0.38 | schematic | missed, listed in signoff/pending |
| trim_residual, worst of 30 samples | at most 1.0 | 0.938 | 0.927 | 0.888 | schematic | met |
| comparator_fire_trim, fine 0 / 15 (mV) | at least 308 | 312.75 / 312.30 | 311.09 / 310.79 | 312.80 / 312.25 | schematic | met |
| equalised_spread, worst of 5 samples | at most 1.0 | 0.59 | 0.64 | 0.91 | schematic | met |
| settling_four (ns) | at most 200 | 166.7 | 186.2 | 149.6 | extracted array | met |
| scan_four, cross_overload (errors) | 0 | 0, 0 | 0, 0 | 0, 0 | extracted array | met |
| fine_model_agreement (mV) | at most 0.1 | 0.000 | | | model against schematic | met |
| comparator_fire_mismatch (mV, worst of 30) | at least 305 | 309.4 | 309.4 | 309.4 | schematic | met |
| comparator_fire_mismatch_hot (mV, worst of 30) | at least 305 | | 307.8 | | schematic | met |
| comparator_offset (mV) | at most 3 | 4.24 | 4.11 | 4.43 | schematic | missed, listed in signoff/pending |
| overload_kick (mV) | at most 2 | 1.28 | 1.05 | 1.60 | extracted array | met |

fine_model_agreement is zero to the printed digit because the model's fifteen steps are taken
from the same comparator run at code 184; it checks the model's bit order, sign and offset
binary.

Other figures of the same run, all with the extracted array: full scale 1.6110 V and zero scale
12.50 mV at tt (settling bench, nominal); excursion of s on the full-scale step up 365 mV (tt), 346 mV
(ss_cold), 392 mV (ff_hot) and 381 mV (ss_cold at 125 C); vdda 1.574 mA and vddd 44.9 uA in the power
bench. The kick on vth at the N = 8 crossing is 0.41, 0.36 and 0.47 mV in the scan. The model
settles to 0.5 LSB in 100.2 / 114.0 ns (up / down) at tt, where the transistors take 100.1 /
113.8 ns, because its step now comes through the level shifters and drivers and it carries a fitted
slow part for each direction. Every whole-channel run at the CI corners, the nine mismatch
samples of the scan at N = 8 among them, converged from the nodesets of benches/lib/op_reset.sp
without ngspice's transient fallback (op_fallback 0).The
vref-less part of the power-up run kept vth under 3.1 mV (ss_cold) and 4.2 mV (ff_hot) until vref
arrived, and in power-down at ff_hot vddd drew 1.6 uA with the decoder as RTL (its buffers and the
shifters' inputs only).

The drawn array (`make layout`, signoff/cell_array.toml) passed DRC with no error and matched its
schematic in LVS. It is 307 um x 139 um, 42,673 um2, and its wiring adds 175 fF to s, 163 fF to d,
4.7 pF to vbp and 406 fF to vbc. The routed decoder, with its clock gate, takes a 139.2 um square die with
5,441 um2 of cells at 51 % utilisation. The plots in doc/
(`make plots`, scripts/plots.py) are drawn from the same run: INL and DNL of the worst sample at
each corner (doc/inl_dnl.png), the model's map (doc/threshold_map.png), the full-scale steps
(doc/settling_tt.png), the scan at N = 8 (doc/scan_tt_pe8.png), the supply ripple (doc/psrr.png) and the layout
(doc/cell_array_layout.png).

Outside CI, the corners beyond the three of CI were run once (`make crossings`, 10 corners,
extracted array, no miss, doc/crossings.rst), the saturation margins of every block at 13 corners
are in doc/margins.rst (`make margins`, schematic, at least 118 mV); both come from the tree before
power-down, the PMOS-input bias OTA and the supply filters, and were not run again. The conditions of use are in
doc/conditions.rst (`make conditions`) and the comparison with a plain current-steering DAC is in
doc/summing_node.rst (`make summing`).

The row limits and their wording are in signoff/chathresh.limits.toml (the specification's, locked)
and signoff/chathresh.toml (the project's own rows: comparator_fire, comparator_fire_mismatch,
comparator_fire_hot, comparator_fire_mismatch_hot, comparator_top, comparator_offset,
scan_code_high, scan_mismatch, scan_ff_cold, settling_ss_hot, startup_supply_order,
startup_release, drivers, model_inl, model_dnl, model_gain, model_settling, op_fallback_settling,
op_fallback_scan, op_fallback_scan_mismatch, overload_kick, overload_count, overload_kick_hot,
powerup_false_hits, powerup_vref_late, pd_current_vdda, pd_current_vdda_hot, pd_current_vddd, wake,
wake_false_hits, wake_count, psrr, psrr_trip, fine_step, fine_span, trim_tracking, trim_residual,
comparator_fire_trim, settling_four, scan_four, cross_overload, equalised_spread and
fine_model_agreement). Every row that is not met stands in
signoff/pending with its reason.

## Set-up and use

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make sim` | installs the Python packages, netlists the schematics, draws and extracts the array, builds the decoder image for co-simulation and its gate netlist, and runs the whole channel at tt (`signoff sim signoff/chathresh.toml scan --corner tt`: N = 1 to 8, and the scan's own rows with tt in place of their corners) |
| `make test` | installs the Python packages, runs the measurement tests (pytest) and the decoder's logic benches in Icarus |

Other targets:

| command | what it does |
|---|---|
| `make layout` | draws the cell array with Magic (layout/cell_array.tcl), writes build/layout/cell_array.gds and extracts the netlist that the benches simulate; part of `make all` |
| `make crossings JOBS=4` | outside CI: each block's shortest bench at the ten crossing corners of benches/crossings.toml, written to doc/crossings.rst |
| `make margins` | outside CI: operating points of the DAC path at codes 0, 512 and 1023 at the CI and crossing corners (schematic), and the smallest saturation margin of each block in doc/margins.rst |
| `make model` | compiles the Verilog-A model veriloga/chathresh.va with OpenVAF to build/veriloga/chathresh.osdi; part of `make all` |
| `make threshold-map` | outside CI: runs the model bench at tt, ss_cold and ff_hot and writes the model's 1024-code map of each corner to build/threshold_map/CORNER.csv, with its INL and DNL in doc/threshold_map.png |
| `make flow` | the decoder through the kit's stock OpenROAD flow at 10 MHz (flow/run.sh), timed at the slow and fast corners with a 5 % derate; CI runs it as the flow bench |
| `make conditions` | outside CI: the shortest front-end pole at which the channel still counts N = 8, and the time after a code change until vth is within 0.5 and 1 LSB, at tt, ss_cold and ff_hot (extracted array), written to doc/conditions.rst |
| `make summing` | outside CI: the DAC against a plain current-steering variant without CG_S (linearity, cells without cascodes, span at 3.0 V, switch glitch), into doc/summing_node.rst |

`bash .ci/run` does what CI does: it installs what it uses, builds everything, runs `make test`,
then `signoff run` on each configuration in signoff/. `make plots` draws doc/*.png from the last
sign-off run.

The project needs these tools on the PATH: `signoff` (the sign-off command; only a last line of
SIGNOFF PASS is signed off, and SIGNOFF OPEN means that all that failed is listed in
signoff/pending), ngspice 45 with OSDI, xschem, Magic, Icarus Verilog (iverilog, vvp), Yosys with
read_slang, OpenVAF, OpenROAD with the stock OpenROAD flow under $FLOW_HOME, KLayout, and the IHP
SG13G2 PDK under $PDK_ROOT. Python 3 with numpy, scipy, pytest and
matplotlib is installed by `make setup`.

## Files

| path | contents |
|---|---|
| xschem/ | leaf schematics: bias_ota, cell_array, lvlshift, swdrv, fc_amp, comparator |
| spice/ | hand-written parents: vi_bias, sum_stage, dac, chathresh_core |
| layout/cell_array.tcl | Magic script that draws the current-cell array (`make layout`, GDS and extracted netlist in build/layout) |
| rtl/chathresh_dec.sv | binary-to-thermometer decoder with its 71-bit retiming register (code and fine code) |
| flow/ | the decoder's run of the stock OpenROAD flow: script, flow configuration, SDC and timing script |
| veriloga/chathresh.va | Verilog-A model of the DAC for OpenVAF |
| tb/ | self-checking decoder bench and reset test (Icarus) |
| benches/ | ngspice decks, command benches and their post scripts; benches/lib holds the SiPM source, the co-simulation wrapper, the channel fixture and the reset-state nodesets (op_reset.sp) |
| chathresh/ | measurements: INL and DNL, the model's parameters and agreement, settling, start-up, pulse counting, phase margin, saturation margins, flow reports, conditions of use, power-down and power-up, overload kick, supply rejection, operating-point fallback, fine-code trip points and trim search, the four-channel fixture, offset shares |
| tests/ | tests of the measurements; tests/cases holds their own inputs, tests/faults the planted faults (patches that signoff applies to a copy) |
| scripts/ | crossings, margins and conditions runners, the finger merge of the extracted array, the threshold map, the plots and the layout picture, the nodeset writer (op_reset.py), the supply-ripple transient (psrr_tran.py) and the comparator's offset by device group (offset_shares.py) |
| signoff/ | sign-off configurations (chathresh.toml for the channel, cell_array.toml for the drawn array), the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, bench run times, crossings, saturation margins and conditions of use (generated), plots |
