# Laufold: 6-bit 250 kS/s switched-capacitor folding ADC on SKY130.
# `make help` lists the targets.

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
PDK        ?= sky130A
export PDK_ROOT PDK
PYTHON     ?= python3
BUILD      := build
NETDIR     := $(BUILD)/netlist
CELLS      := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(addprefix $(NETDIR)/,$(addsuffix .spice,$(CELLS)))
XSCHEM_TCL := set undo_type memory; set top_is_subckt 1
CONFIG     := signoff/laufold.toml
JOBS       ?= 4
CORNERS    := tt ss_cold ss_hot ff_hot
CORNER     ?= tt
HD         := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd
HD_LIB     := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_SPICE   := $(HD)/spice/sky130_fd_sc_hd.spice

.PHONY: help netlists flow gates cosim logic logic-bench model-vvp model-check model sim corners mc wake sine hold hold_loose converter-prep \
        poweron ota cmp bias noc pd power power_blocks test ci-prep check-corner check-seed signoff clean stage1 crossings \
        sch-match datasheet

help:
	@echo "make netlists            leaf netlists from xschem into $(NETDIR)/"
	@echo "make flow                the sequencer through the OpenROAD flow into $(FLOW_OUT)/ (prints slack, DRC)"
	@echo "make gates               the flow's final netlist as SPICE (the pd and power benches) into $(BUILD)/gates/"
	@echo "make logic               the sequencer's Icarus bench on the core's model: the RTL and both gate netlists"
	@echo "                         (failures = N)"
	@echo "make model               the model bench's nominal run at each corner: the fit into model/fit/CORNER.json;"
	@echo "                         SEEDS=N: the model bench at tt over N mismatch samples (design review DR4)"
	@echo "make model-check         the core's real-number model: ramp, sine, residue and thresholds on"
	@echo "                         MODEL_PARAMS (default model/ideal.params)"
	@echo "make sim CORNER=tt       the 256-sample ramp on the transistor converter; prints the codes"
	@echo "make corners             the ramp at every corner: $(CORNERS)"
	@echo "make mc SEED=1           the ramp at every corner, two mismatch draws of seed SEED (missing codes,"
	@echo "                         non-monotonic steps, ramp DNL)"
	@echo "make wake CORNER=tt      power-down release to the first settled code, its six cases"
	@echo "make sine|poweron|ota|cmp|bias|noc|hold|hold_loose|pd|power CORNER=tt   one bench at one corner"
	@echo "make test                the Python tests and the sequencer's bench"
	@echo "make signoff             signoff run $(CONFIG) (every row, every corner: long)"
	@echo "make stage1              draw stage 1 in Magic ($(S1_DIR)/fold_stage1.gds), match and extract it"
	@echo "make sch-match SCH_REV=R the drawn leaf schematics against the same cells at git revision R (netgen)"
	@echo "make datasheet DS_RUN='words'  doc/datasheet.md and its plots from the last sign-off in $(BUILD)/signoff/"
	@echo "                         (needs matplotlib); BLOCKS=DIR: the power_blocks run, where the sign-off has none"

# ---------------------------------------------------------------- netlists
netlists: $(NETLISTS)

# One xschem run a leaf; a private HOME folder for xschem's settings keeps parallel runs apart.
$(NETDIR)/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(NETDIR) $(BUILD)/xschem_home/.xschem
	HOME=$(abspath $(BUILD)/xschem_home) xschem --rcfile xschem/xschemrc -n -s -q -x \
	  --tcl '$(XSCHEM_TCL)' -o $(abspath $(NETDIR)) $< > $(BUILD)/xschem_home/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see $(BUILD)/xschem_home/$*.log)"; rm -f $@; exit 1; }

# ota_fc's netlist holds ota_fc_core's subcircuit too
$(NETDIR)/ota_fc.spice: xschem/ota_fc_core.sch xschem/ota_fc_core.sym

# The redrawn leaf schematics against the same cells at a git revision (default HEAD): netgen must match each
# uniquely, with the same ports in the same order and the same device lines (the leaf schematics record).
SCH_REV   ?= HEAD
SCH_CELLS := ota_fc_core ota_fc comparator_s1 comparator bias_cgm

sch-match: netlists
	$(PYTHON) scripts/sch_match.py $(SCH_REV) $(SCH_CELLS)

# ---------------------------------------------------------------- the sequencer
# The sequencer through the kit's stock OpenROAD flow (flow/run.sh: ORFS at FLOW_HOME, platform sky130hd,
# then KLayout DRC and timing at the slow and fast corners; it prints its figures, kept in figures.txt). Its
# final netlist, every placed cell with supply pins, becomes the SPICE gate netlist of the power and
# power-down benches; the same netlist without supply pins goes to the Icarus bench.
FLOW_OUT   := $(BUILD)/flow
FLOW_SRC   := rtl/laufold_seq.sv flow/config.mk flow/laufold_seq.sdc flow/laufold_icg_cell.v \
              flow/laufold_icg_cell.tcl flow/run.sh flow/sta.tcl flow/flow_report.py
# the port order of the sequencer's instance in spice/laufold.spice (S.5 is S[6], S.0 is S[1])
SEQ_PORTS  := CLK D.5 D.4 D.3 D.2 D.1 D.0 EN S.5 S.4 S.3 S.2 S.1 S.0 PD BIAS_OK CLKG VALID VDD VSS

gates: $(BUILD)/gates/laufold_seq.spice $(BUILD)/gates/hd_cells.spice

flow: $(FLOW_OUT)/figures.txt

$(FLOW_OUT)/figures.txt: $(FLOW_SRC)
	@mkdir -p $(@D)
	flow/run.sh $(FLOW_OUT) | tee $@.tmp; test $${PIPESTATUS[0]} -eq 0
	@mv $@.tmp $@

$(BUILD)/gates/hd_stubs.v: scripts/stdcells.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/stdcells.py stubs $(HD_SPICE) $@

$(BUILD)/gates/hd_cells.spice: $(BUILD)/gates/laufold_seq.spice scripts/stdcells.py
	$(PYTHON) scripts/stdcells.py subset $(HD_SPICE) $< $@

# figures.txt is written last: it stands for the flow's netlists too
$(BUILD)/gates/laufold_seq.spice: $(FLOW_OUT)/figures.txt flow/final_spice.tcl $(BUILD)/gates/hd_stubs.v
	@mkdir -p $(@D)
	STUBS=$(BUILD)/gates/hd_stubs.v IN=$(FLOW_OUT)/laufold_seq_final_pg.v OUT=$@ yosys -q -l $(BUILD)/gates/final_spice.log -c flow/final_spice.tcl
	$(PYTHON) scripts/stdcells.py order $@ laufold_seq $(SEQ_PORTS)

# The Yosys gate netlist (no flow), for the Icarus bench.
$(BUILD)/gates/laufold_seq_gates.v: rtl/laufold_seq.sv flow/synth_gates.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp TERM=xterm LIB=$(HD_LIB) OUTV=$@ yosys -q -l $(BUILD)/gates/synth.log -c flow/synth_gates.tcl

cosim: $(BUILD)/logic/laufold_seq_cosim.vvp

$(BUILD)/logic/laufold_seq_cosim.vvp: rtl/laufold_seq.sv benches/laufold_seq_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s laufold_seq_cosim -o $@ $^

# The sequencer's bench drives the sequencer from the core's real-number model (model/laufold_model.sv).
$(BUILD)/logic/tb_laufold_seq.vvp: rtl/laufold_seq.sv model/laufold_model.sv benches/logic/tb_laufold_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s tb_laufold_seq -o $@ $^

# The same bench on the Yosys gate netlist and on the flow's final netlist, with the kit's cell models
# (functional, unit delay).
HD_V := $(HD)/verilog
$(BUILD)/logic/tb_laufold_seq_gates.vvp: $(BUILD)/gates/laufold_seq_gates.v model/laufold_model.sv \
                                          benches/logic/tb_laufold_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s tb_laufold_seq -o $@ \
	  $(HD_V)/primitives.v $(HD_V)/sky130_fd_sc_hd.v $^ 2> $(BUILD)/logic/gates_iverilog.log \
	  || { cat $(BUILD)/logic/gates_iverilog.log; exit 1; }

$(BUILD)/logic/tb_laufold_seq_flow.vvp: $(FLOW_OUT)/figures.txt model/laufold_model.sv benches/logic/tb_laufold_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -DFLOW_NETLIST -s tb_laufold_seq -o $@ \
	  $(HD_V)/primitives.v $(HD_V)/sky130_fd_sc_hd.v $(FLOW_OUT)/laufold_seq_final.v model/laufold_model.sv \
	  benches/logic/tb_laufold_seq.sv 2> $(BUILD)/logic/flow_iverilog.log \
	  || { cat $(BUILD)/logic/flow_iverilog.log; exit 1; }

# The Icarus bench, driven by the core's model, on the RTL, the Yosys gate netlist and the flow's final netlist:
# prints each failed check of each, then `failures = N` (the sum); the command bench `logic` of signoff.
logic-bench: $(BUILD)/logic/tb_laufold_seq.vvp $(BUILD)/logic/tb_laufold_seq_gates.vvp \
             $(BUILD)/logic/tb_laufold_seq_flow.vvp
	@$(PYTHON) scripts/logic_bench.py --params model/ideal.params $^

logic: logic-bench

# ---------------------------------------------------------------- the core's real-number model
# The harness (model/tb_model.sv) around the sequencer's RTL and the model, compiled once; model/run_model.py
# runs it in each mode on a parameter file and prints the figures.
MODEL_PARAMS ?= model/ideal.params

model-vvp: $(BUILD)/model/tb_model.vvp

$(BUILD)/model/tb_model.vvp: rtl/laufold_seq.sv model/laufold_model.sv model/tb_model.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s tb_model -o $@ $^

model-check: $(BUILD)/model/tb_model.vvp
	$(PYTHON) model/run_model.py --params $(MODEL_PARAMS) all

# The model fitted at each corner (the `model` bench's nominal run, signoff sim): model/fit/CORNER.json,
# committed and generated. With SEEDS=N, the model bench at tt over N mismatch samples of seed 1 (design
# review DR4; outside CI): signoff prints each figure's spread, dnl_31_lsb and dnl_32_lsb among them.
SEEDS ?=
model: ci-prep stage1
ifeq ($(SEEDS),)
	@for c in $(CORNERS); do signoff sim $(CONFIG) model --corner $$c --samples 0 --out $(BUILD)/runs/model_$$c \
	  && $(PYTHON) model/save_fit.py $(BUILD)/runs/model_$$c/spec/model/$$c $$c || exit 1; done
else
	signoff sim $(CONFIG) model --corner tt --samples $(SEEDS) --seed 1 -j $(JOBS) --out $(BUILD)/runs/model_seeds
endif

# ---------------------------------------------------------------- converter benches
check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "unknown CORNER '$(CORNER)'; the corners are: $(CORNERS)"; exit 2;; esac

ci-prep: netlists gates cosim model-vvp

# The converter benches simulate stage 1 as drawn and extracted (design review RV18): they draw it first.
converter-prep: ci-prep stage1

sim: check-corner converter-prep
	signoff sim $(CONFIG) ramp --corner $(CORNER)

corners: converter-prep
	@for c in $(CORNERS); do signoff sim $(CONFIG) ramp --corner $$c --out $(BUILD)/runs/ramp_$$c || exit 1; done

check-seed:
	@case "$(SEED)" in ''|*[!0-9]*) echo "SEED must be a whole number, as in make mc SEED=1"; exit 2;; esac

# The whole ramp with mismatch at each corner. `signoff sim` takes no single sample (--samples is 0, or 2 or
# more), so seed SEED gives two draws, samples SEED*10000+1 and +2, beside the corner's nominal run; the three
# run at once (-j 3), and the corners one after the other. Each run prints missing codes, non-monotonic steps
# and ramp DNL.
mc: check-seed converter-prep
	@for c in $(CORNERS); do signoff sim $(CONFIG) ramp --corner $$c --samples 2 --seed $(SEED) -j 3 \
	  --out $(BUILD)/runs/mc$(SEED)_$$c || exit 1; done

wake sine poweron pd power power_blocks: check-corner converter-prep
	signoff sim $(CONFIG) $@ --corner $(CORNER) --out $(BUILD)/runs/$@_$(CORNER)

ota cmp bias noc hold hold_loose: check-corner ci-prep
	signoff sim $(CONFIG) $@ --corner $(CORNER) --out $(BUILD)/runs/$@_$(CORNER)

# ---------------------------------------------------------------- stage 1 drawn
# One Magic run a leaf, then the top; each script checks its own wiring and Magic's DRC and prints
# "DRC CELL: N". signoff extract then matches the layout against the schematic (netgen) and writes the
# extracted netlist, build/extracted/fold_stage1.spice. `signoff run signoff/stage1.toml` is the whole check.
S1_DIR     := $(BUILD)/stage1
S1_LEAVES  := tgate_in1 tgate_loop tgate_s cap_s1 ota_fc bit_driver comparator_s1
MAGIC_RUN  := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

stage1: $(S1_DIR)/fold_stage1.gds netlists
	signoff extract signoff/stage1.toml fold_stage1

$(S1_DIR)/%.mag: layout/%.tcl layout/lib.tcl
	@mkdir -p $(S1_DIR)
	cd $(S1_DIR) && LAYOUT_OUT=. $(MAGIC_RUN) $(abspath $<) < /dev/null > $*.log 2>&1
	@grep -q '^DRC $*: 0$$' $(S1_DIR)/$*.log || { grep -A20 '^DRC\|CHECK' $(S1_DIR)/$*.log; echo "$*: not drawn clean (see $(S1_DIR)/$*.log)"; exit 1; }

$(S1_DIR)/tgate_in1.mag $(S1_DIR)/tgate_loop.mag $(S1_DIR)/tgate_s.mag: layout/tgate.tcl
# one Magic run at a time: the leaves write the kit's device cells that they share into the same folder
$(S1_DIR)/tgate_loop.mag: | $(S1_DIR)/tgate_in1.mag
$(S1_DIR)/tgate_s.mag: | $(S1_DIR)/tgate_loop.mag
$(S1_DIR)/cap_s1.mag: | $(S1_DIR)/tgate_s.mag
$(S1_DIR)/ota_fc.mag: | $(S1_DIR)/cap_s1.mag
$(S1_DIR)/bit_driver.mag: | $(S1_DIR)/ota_fc.mag
$(S1_DIR)/comparator_s1.mag: | $(S1_DIR)/bit_driver.mag

$(S1_DIR)/fold_stage1.gds: layout/stage1.tcl layout/lib.tcl $(addprefix $(S1_DIR)/,$(addsuffix .mag,$(S1_LEAVES)))
	cd $(S1_DIR) && LAYOUT_OUT=. $(MAGIC_RUN) $(abspath layout/stage1.tcl) < /dev/null > stage1.log 2>&1
	@grep -q '^DRC fold_stage1: 0$$' $(S1_DIR)/stage1.log && grep -q 'conflicts: 0$$' $(S1_DIR)/stage1.log \
	  || { grep -A20 '^DRC\|TCHECK' $(S1_DIR)/stage1.log; echo "fold_stage1: not drawn clean (see $(S1_DIR)/stage1.log)"; exit 1; }

# ---------------------------------------------------------------- tests and sign-off
test: logic-bench model-vvp
	$(PYTHON) -m pytest -q tests

signoff: converter-prep
	signoff run $(CONFIG)

# The datasheet (doc/datasheet.md, generated, committed) and its plots (doc/plots/ds_*.png) from the last
# sign-off's folders; DS_RUN names that sign-off in the datasheet's words (which commit, machine and date).
# signoff run leaves out the power_blocks bench (no row reads it): BLOCKS is the folder of its run at tt,
# `make power_blocks CORNER=tt`.
SIGNOFF_DIR ?= $(BUILD)/signoff/laufold
STAGE1_DIR  ?= $(BUILD)/signoff/stage1
DS_RUN      ?= the last sign-off in $(SIGNOFF_DIR)
BLOCKS      ?= $(BUILD)/runs/power_blocks_tt
DS_OUT      ?= doc/datasheet.md
DS_PLOTS    ?= doc/plots
datasheet: $(S1_DIR)/fold_stage1.gds
	@test -f $(SIGNOFF_DIR)/spec/values.csv || { echo "make datasheet: no sign-off in $(SIGNOFF_DIR): run 'make signoff' first (and 'make power_blocks CORNER=tt' for the supply current by block)"; exit 2; }
	@mkdir -p $(DS_PLOTS) $(dir $(DS_OUT))
	$${PYTHON_EXE:-python3} layout/plot.py $(S1_DIR)/fold_stage1.gds $(DS_PLOTS)/stage1_layout.png
	$(PYTHON) scripts/datasheet.py --signoff $(SIGNOFF_DIR) --stage1 $(STAGE1_DIR) --run "$(DS_RUN)" \
	  --out $(DS_OUT) --plots $(DS_PLOTS) $(if $(BLOCKS),--blocks $(BLOCKS))

clean:
	rm -rf $(BUILD)
