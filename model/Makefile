# model/: the real-number model of VOUT (ldo_model.sv). Its parameters are fitted and checked against the
# transistors by the model bench, benches/model.py, which signoff runs (bench "model"); this Makefile only
# compiles the model on its own, as the SAR bench and the model bench compile it (Icarus, -g2012). The defaults are
# written from a tt run of the model bench by set_defaults.py (python3 model/set_defaults.py PARAMS_TXT "RUN").
#   make        compiles ldo_model.sv into build/model/ldo_model.vvp (a syntax and elaboration check)
#   make clean  removes build/model/
BUILD := ../build/model

.PHONY: all clean
all: $(BUILD)/ldo_model.vvp

$(BUILD)/ldo_model.vvp: ldo_model.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ ldo_model.sv

clean:
	rm -rf $(BUILD)
