PYTHON     ?= python3
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LEAVES     := bias_ota cell_array lvlshift swdrv fc_amp comparator
NETLISTS   := $(patsubst %,build/xschem/%.spice,$(LEAVES))
IVERILOG   ?= iverilog
VVP        ?= vvp
YOSYS      ?= yosys
STDCELL    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY    := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
RTL        := rtl/chathresh_dec.sv
CLOCK_GATE := build/rtl/sg13g2_lgcp_1.v $(STDCELL)/verilog/sg13g2_udp.v
LOGIC_TBS  := chathresh_dec_tb chathresh_dec_reset_tb

.PHONY: all setup netlists layout rtl logic cosim synth model threshold-map flow sim test plots crossings margins conditions summing clean

all: netlists rtl layout model

# PYTHON PACKAGES
setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# WHOLE CHANNEL AT TYPICAL
sim: setup all
	signoff sim signoff/chathresh.toml scan --corner tt

# MEASUREMENT TESTS AND LOGIC BENCH
test: setup
	$(PYTHON) -m pytest -q tests
	$(MAKE) -s logic

# XSCHEM NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(abspath $(@D)) $<
	@tail -n 2 $@ | grep -q '^\.ends' || { echo "$@: netlist cut off"; rm -f $@; exit 1; }

# ARRAY LAYOUT
# Magic reads the script at start-up and takes stdin afterwards, so a script that
# stops on an error leaves no GDS and ends at the closed stdin.
layout: build/layout/cell_array.spice

build/layout/cell_array.gds: layout/cell_array.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(@D)/cell_array.log 2>&1 < /dev/null
	@test -s $@ || { tail -n 20 $(@D)/cell_array.log; exit 1; }

# Magic's extraction as signoff makes it, which must match the schematic, with the
# parallel fingers of each device joined so that the benches run faster
build/layout/cell_array.spice: build/layout/cell_array.gds build/xschem/cell_array.spice scripts/merge_fingers.py
	signoff extract signoff/cell_array.toml cell_array -D own= --to build/layout/magic
	$(PYTHON) scripts/merge_fingers.py build/layout/magic/cell_array.spice $@

# VERILOG-A MODEL
OPENVAF ?= openvaf

model: build/veriloga/chathresh.osdi

build/veriloga/chathresh.osdi: veriloga/chathresh.va
	@mkdir -p $(@D)
	$(OPENVAF) $< -o $@

# Threshold map of the model at every CI corner, outside CI
MAP_RUN := signoff sim signoff/chathresh.toml model --corner tt,ss_cold,ff_hot -j 3 --out build/model

threshold-map: setup all
	$(MAP_RUN)
	$(PYTHON) scripts/threshold_map.py build/model/spec/model build/threshold_map doc/threshold_map.png \
	    --corners tt,ss_cold,ff_hot --command '$(MAP_RUN)'

# DECODER
rtl: cosim synth

# The kit's clock-gate cell alone, for Icarus: the whole cell library holds
# timing checks that Icarus does not support.
build/rtl/sg13g2_lgcp_1.v: $(STDCELL)/verilog/sg13g2_stdcell.v
	@mkdir -p $(@D)
	{ echo '`timescale 1ns / 10ps'; awk '/^module sg13g2_lgcp_1 /,/^endmodule/' $<; } > $@
	@grep -q '^endmodule' $@ || { echo "$@: clock gate not found in the kit"; rm -f $@; exit 1; }

# Both testbenches are rebuilt from source on every run, and a run that
# prints no figure is an error.
logic: build/rtl/sg13g2_lgcp_1.v
	@mkdir -p build/tb
	@for tb in $(LOGIC_TBS); do \
	    $(IVERILOG) -g2012 -Wall -o build/tb/$$tb.vvp $(RTL) $(CLOCK_GATE) tb/$$tb.sv || exit 1; \
	    $(VVP) -n build/tb/$$tb.vvp > build/tb/$$tb.log 2>&1 || { cat build/tb/$$tb.log; exit 1; }; \
	    grep -E '^(failures|reset_unknowns) = [0-9]+$$' build/tb/$$tb.log || { cat build/tb/$$tb.log; exit 1; }; \
	done

# Image that ngspice's d_cosim runs through Icarus. The Icarus shim passes
# each port as one 32-bit word, so t is split in two words for it.
cosim: build/cosim/chathresh_dec.vvp

build/cosim/chathresh_dec.vvp: $(RTL) build/rtl/sg13g2_lgcp_1.v
	@mkdir -p $(@D)
	printf '%s\n' '`timescale 1ns / 1ps' \
	    'module chathresh_dec_cosim (input clk, input rst_n, input pd, input [9:0] code,' \
	    '    input [3:0] fine, output [62:32] t_high, output [31:0] t_low, output [3:0] b,' \
	    '    output [3:0] f);' \
	    '  chathresh_dec decoder (.clk, .rst_n, .pd, .code, .fine, .t({t_high, t_low}), .b, .f);' \
	    'endmodule' > $(@D)/chathresh_dec_cosim.v
	$(IVERILOG) -g2012 -Wall -s chathresh_dec_cosim -o $@ $(RTL) $(CLOCK_GATE) $(@D)/chathresh_dec_cosim.v

# Gate netlist in kit cells for the power bench. The cell stubs take their
# port order from the kit's SPICE, and VDD and VSS are appended to every
# instance because the Liberty views carry no power pins.
synth: build/synth/chathresh_dec.spice

MAP_SCRIPT := read_liberty -lib $(LIBERTY); read_slang $(RTL); \
    synth -top chathresh_dec -flatten; dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); \
    opt_clean -purge; hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
    insbuf -buf sg13g2_buf_1 A X; opt_clean -purge; check -assert; \
    tee -q -o build/synth/area.txt stat -liberty $(LIBERTY); write_verilog -noattr build/synth/mapped.v

SPICE_SCRIPT := read_verilog -noblackbox build/synth/cells.v; read_verilog build/synth/mapped.v; \
    rename chathresh_dec chathresh_dec_core; add -global_input VDD 1; add -global_input VSS 1; \
    setattr -mod -set blackbox 1 sg13g2_*; read_verilog -sv build/synth/wrapper.v; \
    hierarchy -top chathresh_dec_gates; setattr -mod -unset top chathresh_dec_gates; \
    write_spice -big_endian build/synth/chathresh_dec.spice

build/synth/chathresh_dec.spice: $(RTL)
	@mkdir -p $(@D)
	$(YOSYS) -q -l $(@D)/map.log -p '$(MAP_SCRIPT)'
	awk '/^\.subckt/ && NF > 4 { ports = $$3; for (i = 4; i <= NF - 2; i++) ports = ports ", " $$i; \
	    print "module " $$2 "(" ports "); inout " ports "; endmodule" }' \
	    $(STDCELL)/spice/sg13g2_stdcell.spice > $(@D)/cells.v
	printf '%s\n' 'module chathresh_dec_gates (inout vddd, inout vss, input clk, input rst_n,' \
	    '    input pd, input [9:0] code, input [3:0] fine, output [62:0] t, output [3:0] b,' \
	    '    output [3:0] f);' \
	    '  chathresh_dec_core core (.VDD(vddd), .VSS(vss), .clk, .rst_n, .pd, .code, .fine, .t, .b, .f);' \
	    'endmodule' > $(@D)/wrapper.v
	$(YOSYS) -q -l $(@D)/spice.log -p '$(SPICE_SCRIPT)'
	@! grep -q '_NC' $@ || { echo "$@: unconnected cell pins"; rm -f $@; exit 1; }

# STOCK OPENROAD FLOW
# Synthesis to routing in build/flow, then slack at the slow and fast corners
# and the router's violations. It runs on one thread beside the ngspice jobs.
flow:
	bash flow/run.sh

# CROSSINGS, OUTSIDE CI
JOBS ?= 4
crossings: setup all
	$(PYTHON) scripts/crossings.py --jobs $(JOBS)

# CONDITIONS OF USE, OUTSIDE CI
# Shortest front-end pole at N = 8 and settling after code changes at the CI
# corners, written to doc/conditions.rst. Each run takes one core.
conditions: setup all
	$(PYTHON) scripts/conditions.py --jobs 2

clean:
	rm -rf build

# DATASHEET PLOTS FROM THE LAST SIGN-OFF RUN
plots: doc/cell_array_layout.png
	$(PYTHON) scripts/plots.py

doc/cell_array_layout.png: build/layout/cell_array.gds scripts/layout_png.py
	klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=$@

# SATURATION MARGINS AT THE CI AND CROSSING CORNERS
# Outside CI: the margins bench reads devices by name, which only --schematic keeps.
MARGIN_CORNERS := tt,ss_cold,ff_hot,ss_cold_hv,ss_hot_lv,ff_hot_lv,ff_cold_hv,sf_cold,sf_hot,fs_cold,fs_hot,ss_bcs,ff_wcs
MARGIN_CODES   := 0,512,1023
MARGIN_RUN     := signoff sim benches/crossings.toml margins --corner $(MARGIN_CORNERS) --at code=$(MARGIN_CODES) --schematic -j 2 --out build/margins

margins: netlists
	$(MARGIN_RUN)
	$(PYTHON) scripts/margins_doc.py build/margins/spec/margins doc/margins.rst \
	    --corners $(MARGIN_CORNERS) --codes $(MARGIN_CODES) --command '$(MARGIN_RUN)'

# SUMMING NODE AGAINST A PLAIN CURRENT-STEERING DAC, OUTSIDE CI
# Variant netlists are copies made in build/summing; the product netlists stay as they are.
SUMMING_SIM  := signoff sim benches/summing.toml
SUMMING_RUNS := \
    "$(SUMMING_SIM) lin_summing lin_plain --corner tt,ff_hot -j 2 --out build/summing/linearity" \
    "$(SUMMING_SIM) lin_summing_nocasc lin_plain_nocasc --corner tt,ff_hot --schematic -j 2 --out build/summing/nocasc" \
    "$(SUMMING_SIM) span_summing span_plain --corner ss_cold --at rl_scale=1,1.1,1.2,1.3,1.4,1.5 -j 2 --out build/summing/span" \
    "$(SUMMING_SIM) span_summing span_plain --corner ss_cold --at rl_scale=1.6,1.7,1.8 -j 2 --out build/summing/span_high" \
    "$(SUMMING_SIM) span_summing span_plain --corner ss_cold --at temp=125 --at rl_scale=1.3,1.4,1.5,1.6 -j 2 --out build/summing/span_hot" \
    "$(SUMMING_SIM) glitch_summing glitch_plain --corner tt -j 2 --out build/summing/glitch" \
    "$(SUMMING_SIM) supply_summing supply_plain supply_summing_nocasc supply_plain_nocasc --corner tt,ss_cold -j 2 --out build/summing/supply"

summing: netlists layout
	$(PYTHON) scripts/summing_variants.py
	@for run in $(SUMMING_RUNS); do echo "$$run"; $$run || exit 1; done
	$(PYTHON) scripts/summing_doc.py doc/summing_node.rst $(SUMMING_RUNS)
