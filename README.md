# chathresh

chathresh is a 10-bit current-steering threshold DAC with its discriminator, for SiPM photon
counting on IHP SG13G2. A 10-bit code sets a threshold between 12.5 mV and 1.611 V in steps of
1.5625 mV, and a continuous-time comparator fires while the SiPM pulse on sig is above it.

The cell currents sum into a node s that a common-gate PMOS (CG_S) holds at V_S = vdda - 0.9 V,
because a folded-cascode amplifier drives its gate. The summed current leaves through CG_S into a
4 kOhm rppd load, so vth swings over 1.6 V while every cell drain stays at V_S. Cells that are off
dump into a node d that a second copy of the loop holds at V_S too. The cell drains therefore see
the same voltage at every code and in both switch states.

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

| stage | devices | current with 10 uA on ibias |
|---|---|---|
| input followers | PMOS 400u/1u, bodies at vdda, on sig and vth | 140 uA each |
| first stage | NMOS pair 120u/1u with 10.3 kOhm rppd loads, gain about 7 | 140 uA tail |
| second stage | NMOS pair with a PMOS mirror, to single-ended | 100 uA tail |
| third stage | PMOS common-source with a current-source load | 20 uA sink |
| output | two inverters | |

A direct PMOS pair kicked vth by 8.2 mV as its vth-side device turned on, against the 2 mV share of
the scan budget, and neutralising capacitors only brought that to 2.2 to 2.8 mV. Behind the
followers the kick is 1.02 to 1.35 mV at tt, ss_cold and ff_hot (comparator bench). The followers
also lift a 0 V input far enough for the NMOS pair's tail to stay saturated. The design notes
(doc/design_notes.rst) list the designs that were tried, with their figures. The comparator takes
its 10 uA bias from xncm in vi_bias and draws 566 uA at tt (comparator bench,
`signoff sim signoff/chathresh.toml comparator --corner tt`, schematic).

## Results

All figures are from the schematic, from a run made before the array was drawn. They come from one run of
`signoff run signoff/chathresh.toml`, the configuration that CI runs, at tt (3.3 V, 27 C), ss_cold
(3.0 V, -40 C, vddd 1.08 V) and ff_hot (3.6 V, 125 C, vddd 1.32 V). Its verdict was SIGNOFF OPEN:
every row that failed is in signoff/pending. The comparator was mended after that run. Its rows,
power and the scan at N = 8 come from `signoff sim signoff/chathresh.toml BENCH --corner C` runs
of the mended comparator (for the scan, `--at pe=8`); the scan at N = 1 to 7 and the other
benches were not rerun.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| inl (LSB, worst of 5 samples) | at most 1.0 | 0.247 | 0.263 | 0.221 | met on the schematic |
| dnl (LSB, worst of 5 samples) | at most 0.5 | 0.123 | 0.143 | 0.101 | met on the schematic |
| inl_source (LSB, worst of 5 samples) | at most 0.25 | 0.031 | 0.023 | 0.038 | met on the schematic |
| settling (ns) | at most 200 | 119.5 | 123.0 | 123.9 | met on the schematic |
| threshold_scan, N = 1 to 8 (errors) | 0 | 0 | 0 | 0 | met on the schematic |
| channel_tt, N = 1 to 8 (errors) | 0 | 0 | | | met on the schematic |
| fs_temp (%) | at most 0.5 | 0.0035 | 0.0034 | 0.0038 | met on the schematic |
| power (mW) | at most 6.0 | 4.41 | | | met on the schematic |
| stability_bias (deg) | at least 45 | 76.2 | 76.7 | 76.0 | met on the schematic |
| stability_sum, codes 0 / 1023 (deg) | at least 45 | 68.8 / 82.5 | 70.4 / 82.9 | 67.3 / 81.9 | met on the schematic |
| stability_dump, codes 0 / 1023 (deg) | at least 45 | 82.9 / 68.9 | 83.4 / 70.5 | 82.3 / 67.4 | met on the schematic |
| logic_bench, logic_reset (failures, unknown bits) | 0 | 0, 0 | | | met (RTL in Icarus) |
| comparator_fire (mV) | at least 308 | 312.5 | 312.5 | 312.5 | met on the schematic |
| comparator_fire_mismatch (mV, worst of 30 samples) | at least 305 | 309.4 | 309.4 | 309.4 | met on the schematic |
| comparator_fire_hot, ss_cold at 125 C (mV) | at least 308 | | 310.9 | | met on the schematic |
| comparator_fire_mismatch_hot, ss_cold at 125 C (mV, worst of 30 samples) | at least 305 | | 307.8 | | met on the schematic |
| comparator_top, ss_cold at -40 and 125 C (errors) | 0 | | 0, 0 | | met on the schematic |
| comparator_offset (mV, mean + 3 sigma of 30 samples) | at most 3 | 4.52 | 4.37 | 5.02 | missed, listed in signoff/pending |
| scan_code_high, N = 8 with the code 5 LSB high (errors) | 0 | | 0 | | met on the schematic |
| drivers (errors) | 0 | 0 | 0 | 0 | met on the schematic |
| startup, model_agreement, flow_setup, flow_hold, flow_route | | | | | not built yet, listed in signoff/pending |
| inl_stretch (LSB, worst of 5 samples) | at most 0.5 | 0.247 | 0.263 | 0.221 | met on the schematic (stretch) |

Other figures of the same run: full scale 1.6109 V and zero scale 12.50 mV at tt (nominal operating
points of the settling bench); excursion of s on the full-scale step up 391 mV (tt), 342 mV
(ss_cold) and 466 mV (ff_hot); vddd current in the power bench 37.7 uA. The kick on vth at the
N = 8 crossing is 1.11, 0.99 and 1.29 mV (scan at N = 8 with the mended comparator). The SiPM
source peaks at 320 mV at N = 8 and stays above 300 mV for 7.75 ns (comparator bench). The plots
in doc/ (`make plots`, scripts/plots.py) are drawn from the sign-off run.

The row limits and their wording are in signoff/chathresh.limits.toml (the specification's, locked)
and signoff/chathresh.toml (the project's own rows: comparator_fire, comparator_fire_mismatch,
comparator_fire_hot, comparator_fire_mismatch_hot, comparator_top, comparator_offset,
scan_code_high and drivers). Every row that is not met or not built stands in signoff/pending
with its reason.

## Set-up and use

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make sim` | installs the Python packages, netlists the schematics, builds the decoder image for co-simulation and its gate netlist, and runs the whole channel at tt (`signoff sim signoff/chathresh.toml scan --corner tt`, N = 1 to 8) |
| `make test` | installs the Python packages, runs the measurement tests (pytest) and the decoder's logic benches in Icarus |
| `make margins` | outside CI: operating points of the DAC path at codes 0, 512 and 1023 at the CI and crossing corners (schematic), and the smallest saturation margin of each block in doc/margins.rst |

`bash .ci/run` does what CI does: it installs what it uses, builds everything, runs `make test`,
then `signoff run` on each configuration in signoff/. `make plots` draws doc/*.png from the last
sign-off run.

The project needs these tools on the PATH: `signoff` (the sign-off command; only a last line of
SIGNOFF PASS is signed off, and SIGNOFF OPEN means that all that failed is listed in
signoff/pending), ngspice 45 with OSDI, xschem, Magic, Icarus Verilog (iverilog, vvp) and Yosys with
read_slang, and the IHP SG13G2 PDK under $PDK_ROOT. `make plots` also needs KLayout. Python 3 with numpy, scipy, pytest and
matplotlib is installed by `make setup`.

## Files

| path | contents |
|---|---|
| xschem/ | leaf schematics: bias_ota, cell_array, lvlshift, swdrv, fc_amp, comparator |
| spice/ | hand-written parents: vi_bias, sum_stage, dac, chathresh_core |
| layout/cell_array.tcl | Magic script that draws the current-cell array (`make layout`, GDS and extracted netlist in build/layout) |
| rtl/chathresh_dec.sv | binary-to-thermometer decoder with its 67-bit retiming register |
| tb/ | self-checking decoder bench and reset test (Icarus) |
| benches/ | ngspice decks, command benches and their post scripts; benches/lib holds the SiPM source, the co-simulation wrapper and the channel fixture |
| chathresh/ | measurements: INL and DNL, composition of the 1024-code map, settling, pulse counting, phase margin, saturation margins |
| tests/ | tests of the measurements; tests/cases holds their own inputs |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes, bench run times, saturation margins (generated), plots |
