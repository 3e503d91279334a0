# logic/: trim_sar RTL and its co-simulation build. Called from the top Makefile as `make -C logic`.
#   make            builds ../build/logic/trim_sar_cosim.vvp (Icarus, for ngspice d_cosim ivlng)
#   make clean      removes it
IVERILOG ?= iverilog
BUILD    := ../build/logic
VVP      := $(BUILD)/trim_sar_cosim.vvp

.PHONY: all clean
all: $(VVP)

# The wrapper comes first so that its `timescale opens the compilation unit.
$(VVP): trim_sar_cosim.sv trim_sar.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ trim_sar_cosim.sv trim_sar.sv

$(BUILD):
	mkdir -p $@

clean:
	rm -f $(VVP)
