PYTHON ?= python3
SIGNOFF_CONFIG := signoff/toboggan_bias.toml
CORNER ?= tt

.PHONY: setup rtl test function bench trim solver-check crossings switch-table signoff clean

setup: rtl
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check pytest
	@for tool in ngspice iverilog vvp signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "missing kit: PDK_ROOT/ihp-sg13g2"; exit 1; }

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

test: setup
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# main job: the whole circuit with its sequencer at one corner
function: setup
	signoff sim benches/design.toml function --corner $(CORNER)

# any bench at one corner, e.g. make bench BENCH=settle CORNER=ss_cold
bench: setup
	signoff sim $(SIGNOFF_CONFIG) $(BENCH) --corner $(CORNER)

trim: setup
	signoff sim benches/design.toml trim_search --corner tt

# solver setting against a converged reference at every corner (doc/notes/solver.md)
solver-check: setup
	for corner in tt ss_cold ff_hot; do \
	  signoff sim benches/design.toml solver_check --corner $$corner || exit 1; done

# the shortest bench of each block at the crossings of benches/crossings.toml, outside CI
# (doc/notes/crossings.md); make -k -j4 crossings runs four at a time
CROSSINGS := ss_cold_typical_passives ss_hot_low_supply ff_hot_low_supply ff_cold_high_supply \
  ss_fast_passives ff_slow_passives
CROSSING_BENCHES := phase_gen leakage charge startup settle
CROSSING_LOGS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),build/crossings/$(bench).$(corner).log))

crossings: $(CROSSING_LOGS)
	@grep -H "^row \|^exit " $(CROSSING_LOGS)

# A run that fails is kept with its exit status, so that the others still run.
build/crossings/%.log: | setup
	mkdir -p build/crossings
	signoff sim benches/crossings.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
	  --out build/crossings/$* > $@.part 2>&1; echo "exit $$?" >> $@.part
	mv $@.part $@

switch-table:
	$(PYTHON) scripts/switch_char.py

signoff: setup
	signoff run $(SIGNOFF_CONFIG)

clean:
	rm -rf build
