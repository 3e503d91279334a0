# logic/: trim_sar RTL, its co-simulation build, its self-checking bench, its reset test and its flow.
# Called from the top Makefile as `make -C logic`, and by signoff's command benches.
#   make            builds ../build/logic/trim_sar_cosim.vvp (Icarus, for ngspice d_cosim ivlng)
#   make sar        the SAR bench around the model (tb_sar.sv, ../model/ldo_model.sv): prints failures, cases, ...
#   make reset      the Icarus reset test (tb_reset.sv): prints unknown_bits, ...
#   make flow       the OpenROAD flow on sky130hd (flow/flow.sh; work in ../build/flow): prints violations,
#                   setup_slack_ns, hold_slack_ns, area, cell count and sar_leak_ff_ua (ff_100C_1v95)
#   make clean      removes what these build in ../build/logic
# sar and reset print only their figures ("name = number") on stdout; the simulator's log goes to
# $SIGNOFF_DIR when signoff runs them, else to ../build/logic. Each fails (non-zero exit) when Icarus
# fails, when a source (the model too) is missing, or when its main figure was not printed.
IVERILOG ?= iverilog
VVP_RUN  ?= vvp -n
BUILD    := ../build/logic
VVP      := $(BUILD)/trim_sar_cosim.vvp
LOGDIR   := $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),$(BUILD))
FIGURES  := '^[A-Za-z_][A-Za-z0-9_]* = -\{0,1\}[0-9][0-9.eE+-]*$$'

.PHONY: all sar reset flow clean
all: $(VVP)

# The wrapper comes first so that its `timescale opens the compilation unit.
$(VVP): trim_sar_cosim.sv trim_sar.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ trim_sar_cosim.sv trim_sar.sv

# Benches are built afresh each run, so a missing or broken source always fails the run.
sar: | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s tb_sar -o $(BUILD)/tb_sar.vvp tb_sar.sv trim_sar.sv ../model/ldo_model.sv \
	    > $(LOGDIR)/tb_sar.build.log 2>&1 || { cat $(LOGDIR)/tb_sar.build.log >&2; exit 1; }
	$(VVP_RUN) $(BUILD)/tb_sar.vvp > $(LOGDIR)/tb_sar.log 2>&1 || { tail -20 $(LOGDIR)/tb_sar.log >&2; exit 1; }
	grep -q '^failures = ' $(LOGDIR)/tb_sar.log || { echo "sar: no failures figure" >&2; exit 1; }
	grep $(FIGURES) $(LOGDIR)/tb_sar.log

reset: | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s tb_reset -o $(BUILD)/tb_reset.vvp tb_reset.sv trim_sar.sv \
	    > $(LOGDIR)/tb_reset.build.log 2>&1 || { cat $(LOGDIR)/tb_reset.build.log >&2; exit 1; }
	$(VVP_RUN) $(BUILD)/tb_reset.vvp > $(LOGDIR)/tb_reset.log 2>&1 || { tail -20 $(LOGDIR)/tb_reset.log >&2; exit 1; }
	grep -q '^unknown_bits = ' $(LOGDIR)/tb_reset.log || { echo "reset: no unknown_bits figure" >&2; exit 1; }
	grep $(FIGURES) $(LOGDIR)/tb_reset.log

flow:
	sh flow/flow.sh

$(BUILD):
	mkdir -p $@

clean:
	rm -f $(VVP) $(BUILD)/tb_sar.vvp $(BUILD)/tb_reset.vvp $(BUILD)/tb_sar*.log $(BUILD)/tb_reset*.log
