# tobulkldo: build and test.
#   make        builds what the benches co-simulate and the drawn blocks' GDS (layout/), then runs the whole-circuit trim bench at typical
#               and prints its figures
#   make test   builds, runs the project's own logic case, then `signoff run`, whole, on each
#               configuration in signoff/, printing each configuration's wall time, then draws the
#               datasheet's plots from that run's output into build/plots/ and prints signoff/pending
#   make plots  redraws the committed plots in docs/img/ from the output of the last `signoff run`
#               of signoff/tobulkldo.toml (build/signoff/tobulkldo/spec)
#   make clean  removes build/
# signoff is the project's sign-off command; only its last line SIGNOFF PASS is signed off.

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build trim test cases signoff plots check-plots clean
all: trim

build:
	$(MAKE) -C logic
	$(MAKE) -C model
	$(MAKE) -C layout

trim: build
	signoff sim signoff/tobulkldo.toml trim --corner tt

cases: build
	sh tests/cases/cosim_order.sh

signoff: build
	@set -e; for c in $(CONFIGS); do \
	    echo "== signoff run $$c"; \
	    start=$$(date +%s); \
	    signoff run $$c; \
	    echo "== $$c: wall time $$(( $$(date +%s) - start )) s"; \
	done

plots:
	sh docs/plots/draw.sh build/signoff/tobulkldo/spec docs/img

# the same scripts on the run just made, into build/: a plot whose data is missing fails the test
check-plots:
	sh docs/plots/draw.sh build/signoff/tobulkldo/spec build/plots

test: cases signoff
	$(MAKE) check-plots
	@echo "== signoff/pending: every row, cell and fault not met or not built yet"
	@cat signoff/pending

clean:
	rm -rf build
	$(MAKE) -C logic clean
	$(MAKE) -C model clean
	$(MAKE) -C layout clean
