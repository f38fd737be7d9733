# ============================================================================
# Makefile  Intapt build, simulation and checks
# ============================================================================
PDK_ROOT   ?= /opt/pdk
KIT        := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIB        := $(KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CONFIG     := signoff/intapt.toml
PYTHON     ?= python3
LOGIC      := build/logic

.PHONY: all logic sim check test signoff bench clean

all: logic

# ----------------------------------------------------------------------------
# Logic: synthesis, d_cosim image, transistor view
# ----------------------------------------------------------------------------
logic: $(LOGIC)/pfm_cosim.vvp $(LOGIC)/pfm_logic_gates.sp

$(LOGIC)/pfm_ctrl.v: rtl/pfm_ctrl.sv flow/synth.tcl
	mkdir -p $(LOGIC)
	LIB=$(LIB) OUT=$@ yosys -q -l $(LOGIC)/synth.log -c flow/synth.tcl

$(LOGIC)/pfm_cosim.vvp: tb/pfm_cosim.v $(LOGIC)/pfm_ctrl.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s pfm_cosim -o $@ \
	    tb/pfm_cosim.v $(LOGIC)/pfm_ctrl.v $(KIT)/verilog/primitives.v $(KIT)/verilog/sky130_fd_sc_hd.v

$(LOGIC)/pfm_logic_gates.sp: $(LOGIC)/pfm_ctrl.v flow/gates_to_spice.py
	$(PYTHON) flow/gates_to_spice.py $< $(KIT)/spice/sky130_fd_sc_hd.spice $@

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

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
test: logic
	$(PYTHON) -m pytest -q tests

signoff: logic
	signoff run $(CONFIG)

check: test signoff

clean:
	rm -rf build
