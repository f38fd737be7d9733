# ============================================================================
# Makefile  Intapt build, simulation and checks
# ============================================================================
PDK_ROOT   ?= /opt/pdk
KIT        := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIB        := $(KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CONFIG     := signoff/intapt.toml
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON     ?= python3
LOGIC      := build/logic
LAYOUT     := build/layout
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all logic layout png sim check test signoff release bench datasheet clean

all: logic

# ----------------------------------------------------------------------------
# Logic: synthesis, d_cosim image, transistor view
# ----------------------------------------------------------------------------
logic: $(LOGIC)/pfm_cosim.vvp $(LOGIC)/pfm_logic_gates.sp $(LOGIC)/pfm_logic_ready.ic

$(LOGIC)/pfm_ctrl.v: rtl/pfm_ctrl.sv flow/synth.tcl
	mkdir -p $(LOGIC)
	LIB=$(LIB) OUT=$@ yosys -q -l $(LOGIC)/synth.log -c flow/synth.tcl

$(LOGIC)/pfm_cosim.vvp: tb/pfm_cosim.v $(LOGIC)/pfm_ctrl.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s pfm_cosim -o $@ \
	    tb/pfm_cosim.v $(LOGIC)/pfm_ctrl.v $(KIT)/verilog/primitives.v $(KIT)/verilog/sky130_fd_sc_hd.v

$(LOGIC)/pfm_logic_gates.sp: $(LOGIC)/pfm_ctrl.v flow/gates_to_spice.py
	$(PYTHON) flow/gates_to_spice.py $< $(KIT)/spice/sky130_fd_sc_hd.spice $@

# the flops' state after the wake-up, where the standby bench starts
$(LOGIC)/pfm_logic_ready.ic: $(LOGIC)/pfm_ctrl.v flow/ready_state.py flow/gates_to_spice.py
	$(PYTHON) flow/ready_state.py $< $(KIT)/verilog/primitives.v $(KIT)/verilog/sky130_fd_sc_hd.v xdut.xlogic $@

# ----------------------------------------------------------------------------
# Layout: the drawn driver, and its picture for the datasheet
# ----------------------------------------------------------------------------
layout: $(LAYOUT)/drv.gds $(LAYOUT)/drv_merged.spice

# Magic exits 0 after a script error, so the GDS is removed first and checked
$(LAYOUT)/drv.gds: layout/drv.tcl layout/drv_vg.tcl
	mkdir -p $(LAYOUT)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/drv.tcl < /dev/null > $(LAYOUT)/magic.log 2>&1
	test -s $@ || { tail -20 $(LAYOUT)/magic.log; exit 1; }

# the extracted driver for the macro's benches, parallel fingers merged
$(LAYOUT)/drv_merged.spice: $(LAYOUT)/drv.gds flow/merge_fingers.py cells/drv.sp signoff/drv.toml
	signoff extract signoff/drv.toml drv
	$(PYTHON) flow/merge_fingers.py build/extracted/drv.spice $@ --hierarchy xlsp,xlsn

png: doc/drv_layout.png

doc/drv_layout.png: $(LAYOUT)/drv.gds layout/drv_png.py
	klayout -zz -t -r layout/drv_png.py -rd gds=$< -rd png=$@

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------
# the whole loop at the typical corner
sim: logic
	signoff sim $(CONFIG) loop --corner tt

# one bench while designing: make bench BENCH=start CORNER=ss_hot
BENCH   ?= start
CORNER  ?= tt
SAMPLES ?= 0
bench: logic
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

# block benches at the crossed corners, outside CI; figures in build/crossed
CROSSED         := ss_cold_hv,ff_hot_lv,ss_rc_low,ff_rc_high,tt_lv_hv
CROSSED_BENCHES := blk_bias blk_fbcmp blk_fbcmp_pulse blk_zcd blk_pkdet blk_drv blk_drv_novdd isense
JOBS            ?= 3

.PHONY: crossed
crossed: logic layout
	signoff sim benches/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED) \
	    --samples 0 -j $(JOBS) --out build/crossed

# whole-converter peak current over 20 mismatch samples at ss_hot and
# ff_cold, outside CI; figures in build/mismatch, and their values kept in
# doc/mismatch_values.csv for the datasheet
.PHONY: mismatch
mismatch: logic layout
	@status=0; signoff sim benches/mismatch.toml start lowvout --corner ss_hot,ff_cold \
	    --samples 20 -j $(JOBS) --out build/mismatch || status=$$?; \
	commit=$$(git describe --always --dirty) && \
	    { echo "# written by make mismatch (benches/mismatch.toml) on commit $$commit"; \
	      cat build/mismatch/spec/values.csv; } > doc/mismatch_values.csv && exit $$status

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
test: logic
	$(PYTHON) -m pytest -q tests

# every configuration (the macro, the drawn driver); all run, any failure fails
signoff: logic layout
	@status=0; for c in $(CONFIGS); do signoff run $$c || status=1; done; exit $$status

check: test signoff

# the release bars on every configuration: nothing may be open but rows
# recorded as out of reach
release: logic layout
	@status=0; for c in $(CONFIGS); do signoff run $$c --release || status=1; done; exit $$status

# the datasheet and its curves, from the figures of the last sign-off run
datasheet:
	commit=$$(git describe --always --dirty) && \
	    $(PYTHON) doc/make_datasheet.py --run "make check on commit $$commit"

clean:
	rm -rf build
