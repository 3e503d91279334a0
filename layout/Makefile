# layout/: one Magic Tcl script a drawn block. Called from the top Makefile as `make -C layout`.
#   make            builds ../build/layout/CELL.gds from each CELL.tcl here
#   make CELL       builds one block
#   make clean      removes ../build/layout
# Each script runs in Magic without a display, in ../build/layout, with the kit's magicrc; it draws
# its cell from the kit's device generators (sky130::*_draw), writes CELL.gds there and quits.
MAGIC   ?= magic
RC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BUILD   := ../build/layout
CELLS   := $(basename $(wildcard *.tcl))

.PHONY: all clean $(CELLS)
all: $(CELLS)
$(CELLS): %: $(BUILD)/%.gds

$(BUILD)/%.gds: %.tcl | $(BUILD)
	cd $(BUILD) && $(MAGIC) -dnull -noconsole -rcfile $(RC) $(CURDIR)/$< </dev/null >$*.magic.log 2>&1 \
	    || { tail -n 30 $*.magic.log; exit 1; }
	@test -s $@ || { echo "layout: $< wrote no $@"; tail -n 30 $(BUILD)/$*.magic.log; exit 1; }

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
