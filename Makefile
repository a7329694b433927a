PDK_ROOT ?= /opt/pdk
KIT      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY  := $(KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE := $(KIT)/spice/sky130_fd_sc_hd.spice
BUILD    := build
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

SAR_RTL  := rtl/rhosa_sar.sv
COSIM    := $(BUILD)/rhosa_sar_cosim.so
SYNTH    := $(BUILD)/rhosa_sar_synth.v
GATES    := $(BUILD)/rhosa_sar.spice

# Multi-power-domain and probe cells stay out of the netlist, as in the kit's flow
DONT_USE := -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*

LAYOUTS  := $(patsubst layout/%.tcl,$(BUILD)/layout/%.gds,$(wildcard layout/*.tcl))

.PHONY: all cosim synth generated layout layout-png plots convert test crossings convergence flow fft powerup reference clean
.DELETE_ON_ERROR:

STIMULI  := benches/stress.stim.inc benches/track.stim.inc benches/thd.stim.inc \
            benches/model_frontend.stim.inc benches/over_range.stim.inc
GENERATED := spice/rhosa_cdac.spice $(STIMULI) benches/stress.probes.inc

all: cosim synth generated layout

cosim: $(COSIM)

synth: $(GATES)

generated: $(GENERATED)

layout: $(LAYOUTS)

layout-png: doc/rhosa_bootswitch_layout.png doc/rhosa_cmswitch_layout.png \
            doc/rhosa_comparator_layout.png doc/rhosa_cdac_layout.png

# The gate-level tests read the synthesised netlist and its SPICE, so the
# test command builds them first on a fresh clone.
test: synth
	tclsh tests/all.tcl

# The whole converter at tt, printing the eight codes
convert: all
	signoff sim signoff/rhosa.toml convert --corner tt

# thd and track at reltol 1e-3, 1e-4 and 1e-5, at tt and ss_cold, outside CI
# (about three hours of CPU)
convergence: all
	tclsh scripts/convergence.tcl

# The control logic through the OpenROAD flow in $(BUILD)/flow, printing
# its slack at the slow and fast corners and its route violations
flow:
	tclsh scripts/flow.tcl

# Stress, track and convert at the crossings of the supply, process and
# passive corners, outside CI (about an hour of CPU), JOBS runs at a time
JOBS ?= 8
crossings: all
	tclsh scripts/crossings.tcl $(JOBS)

# The whole converter's FFT at tt in PARTS parallel runs of CONVERSIONS, outside CI
PARTS ?= 8
CONVERSIONS ?= 16
fft: all
	tclsh scripts/fft.tcl $(PARTS) $(CONVERSIONS)

# Power-up with the references and vcm ahead of vdda (design review R4), outside CI
powerup: all
	tclsh scripts/powerup.tcl

# The convert bench at tt with the references through 50 and 200 ohm, as from
# an on-chip buffer (design review P6), outside CI
reference: all
	tclsh scripts/reference.tcl 50 200

# GENERATED SOURCES
# Committed beside their generators; CI rebuilds them and checks that
# nothing changed.
spice/rhosa_cdac.spice: scripts/gen_cdac.tcl
	tclsh scripts/gen_cdac.tcl

benches/%.stim.inc: benches/%.stim.tcl scripts/stimulus.tcl
	tclsh scripts/stimulus.tcl $<

benches/stress.probes.inc: scripts/stress_probes.tcl spice/rhosa_bootswitch.spice spice/rhosa_cmswitch.spice spice/rhosa_cdac.spice spice/rhosa_analog.spice
	tclsh scripts/stress_probes.tcl

# CO-SIMULATION LIBRARY
# vlnggen names its output after the first source ending in .v, so the wrapper
# is passed through a link of that name. It also exits 0 when Verilator or g++
# fails, hence the checks on the output. --x-initial-edge gives the reset,
# low from time zero, its falling edge on the first evaluation.
$(COSIM): rtl/rhosa_sar_cosim.sv $(SAR_RTL)
	mkdir -p $(BUILD)
	rm -f $@ $(BUILD)/rhosa_sar_cosim_obj_dir/outputs.h
	ln -sf ../rtl/rhosa_sar_cosim.sv $(BUILD)/rhosa_sar_cosim.v
	cd $(BUILD) && ngspice vlnggen -- -sv --x-initial-edge -Wall -Wno-DECLFILENAME \
		--top-module rhosa_sar_cosim rhosa_sar_cosim.v ../$(SAR_RTL) > vlnggen.log 2>&1
	@test -f $@ || { cat $(BUILD)/vlnggen.log; echo "cosim: vlnggen built no $@" >&2; exit 1; }
	@ports="$$(grep -ho 'VL_DATA([^)]*)' $(BUILD)/rhosa_sar_cosim_obj_dir/inputs.h \
		$(BUILD)/rhosa_sar_cosim_obj_dir/outputs.h | tr '\n' ' ')"; \
	expected="VL_DATA(8,pins,2,0) VL_DATA(16,result,10,0) VL_DATA(,drive,23,0) "; \
	if [ "$$ports" != "$$expected" ]; then \
		rm -f $@; \
		echo "cosim: ports of the library are '$$ports', benches/logic.inc expects '$$expected'" >&2; \
		exit 1; \
	fi

# LAYOUT
# Each layout/NAME.tcl runs in batch Magic inside $(BUILD)/layout and writes
# NAME.gds there. Magic exits 0 after a script error, hence the check.
$(BUILD)/layout/%.gds: layout/%.tcl
	mkdir -p $(BUILD)/layout
	rm -f $@
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< \
		< /dev/null > $*.log 2>&1
	@test -f $@ || { cat $(BUILD)/layout/$*.log; echo "layout: Magic wrote no $@" >&2; exit 1; }

# Every script sources the shared shapes and vias of layout/common, and the
# DAC's its driver row from layout/cdac
$(LAYOUTS): $(wildcard layout/common/*.tcl)
$(BUILD)/layout/rhosa_cdac.gds: $(wildcard layout/cdac/*.tcl)

# The datasheet's curves from the model bench at tt and the record of
# make fft; committed, and CI does not redraw them
plots: all
	$(PYTHON_EXE) -c 'import matplotlib' 2>/dev/null || $(PYTHON_EXE) -m pip install -q matplotlib
	tclsh scripts/datasheet_data.tcl
	$(PYTHON_EXE) scripts/plots.py $(BUILD)/datasheet doc

# Committed pictures; CI does not redraw them
doc/%_layout.png: $(BUILD)/layout/%.gds scripts/render_layout.py
	$(PYTHON_EXE) -c 'import klayout.lay' 2>/dev/null || $(PYTHON_EXE) -m pip install -q klayout
	$(PYTHON_EXE) scripts/render_layout.py $< $@

# GATE-LEVEL NETLIST
$(SYNTH): $(SAR_RTL)
	mkdir -p $(BUILD)
	yosys -q -l $(BUILD)/yosys.log -p " \
		read_liberty -lib $(LIBERTY); \
		read_slang -D SYNTHESIS --top rhosa_sar $(SAR_RTL); \
		hierarchy -check -top rhosa_sar; \
		synth -top rhosa_sar -flatten; \
		dfflibmap -liberty $(LIBERTY) $(DONT_USE); \
		abc -liberty $(LIBERTY) $(DONT_USE); \
		opt_clean -purge; \
		setundef -zero; \
		hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
		insbuf -buf sky130_fd_sc_hd__buf_2 A X; \
		opt_clean -purge; \
		check -assert; \
		tee -o $(BUILD)/rhosa_sar_synth.stat stat -liberty $(LIBERTY); \
		write_verilog -noattr -noexpr -nohex -nodec $@"

$(GATES): $(SYNTH) tcl/netlist_to_spice.tcl $(KIT_SPICE)
	tclsh tcl/netlist_to_spice.tcl $(SYNTH) $(KIT_SPICE) $(LIBERTY) $@

clean:
	rm -rf $(COSIM) $(BUILD)/rhosa_sar_cosim.v $(BUILD)/rhosa_sar_cosim_obj_dir $(BUILD)/vlnggen.log \
		$(SYNTH) $(GATES) $(BUILD)/rhosa_sar_synth.stat $(BUILD)/yosys.log $(BUILD)/layout
