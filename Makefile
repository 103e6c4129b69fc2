PYTHON ?= python3
CONFIG := signoff/lna.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TT_BENCHES := gm_unit mirror sparam noise det cmp kick startup startup_high twotone loop_step loop_ramp

.PHONY: all test unit signoff sim layout netlist rules crossings ramp-reference rating model records datasheet clean

all: test

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# every configuration is run and pending is printed, whatever the status of each
test: unit netlist rules build/model/lna.osdi
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; \
	echo "run time of each bench, summed over its runs:"; $(PYTHON) tools/bench_times.py build/signoff/lna || status=1; \
	exit $$status

# stands in for the rules rows of signoff/lna_core.toml, which signoff cannot judge
rules: layout
	$(PYTHON) layout/rules.py build/gds/lna_core.gds --cell lna_core --check

sim:
	@for bench in $(TT_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
		cat build/signoff/lna.sim.$$bench/spec/table.md 2>/dev/null; echo; \
	done

# outside CI: loop_ramp beside the same ramp at a quarter of its rate, at the corners of least and typical hysteresis
ramp-reference:
	signoff sim $(CONFIG) loop_ramp --corner tt,ff_cold --samples 0 -j 2 --out build/signoff/lna.ramp_reference.fast
	signoff sim datasheet/lna.toml loop_ramp_slow --corner tt,ff_cold --samples 0 -j 2 --out build/signoff/lna.ramp_reference.slow

# outside CI: largest Vce in the overload state from 0 to +12 dBm at every corner and at 85 C, for the input ratings
rating:
	signoff sim datasheet/lna.toml rating --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 3 --out build/signoff/lna.rating
	signoff sim datasheet/lna.toml rating --corner ff_cold --at temp=85 --samples 0 --out build/signoff/lna.rating_hot

# outside CI: short benches at the specification's crossings, recorded in doc/crossings.rst
crossings:
	$(PYTHON) crossings/run.py --jobs 3 --output doc/crossings.rst

# the kit's PCells load from KLAYOUT_PATH; the picture is drawn with -rd png=1
# The kit's PCell library writes and deletes a fixed file in the temporary folder, so two layouts built at
# once (two faults' copies) break each other. Each build gets its own temporary folder.
layout:
	mkdir -p build/tmp
	TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/lna_core.py

# magic gives a device a finger, which slows the transients some 37 times, so the fingers are merged
netlist: layout
	signoff extract layout/extract.toml lna_core
	$(PYTHON) layout/merge_fingers.py build/extracted/lna_core.spice build/netlist/lna_core.spice

model: build/model/lna.osdi

build/model/lna.osdi: model/lna.va
	mkdir -p build/model
	openvaf model/lna.va -o $@

# outside CI: one agreement run at tt extracts the parameters and gives the transistor two-tone points
AGREEMENT := build/signoff/lna.sim.agreement/spec/agreement/tt
records: build/model/lna.osdi
	@status=0; \
	signoff sim $(CONFIG) agreement --corner tt --samples 0 || status=1; \
	$(PYTHON) -m model.records.twotone $(AGREEMENT)/extraction/parameters.json --agreement $(AGREEMENT)/agreement.json || status=1; \
	$(PYTHON) -m model.records.ramp $(AGREEMENT)/extraction/parameters.json || status=1; \
	$(PYTHON) -m model.records.step $(AGREEMENT)/extraction/parameters.json || status=1; \
	$(MAKE) record-iip3-current || status=1; \
	exit $$status

# outside CI: the datasheet's own runs and plots, with the figures of a whole `make test` in FULL_RUN
FULL_RUN ?= build/signoff
datasheet: records
	$(PYTHON) datasheet/build.py --full-run $(FULL_RUN)

clean:
	rm -rf build

# outside CI: the model's IIP3 against Q1's current at tt, with the transistors' two-tone points at scaled
# reference currents, recorded in doc/records/iip3_current.rst
.PHONY: record-iip3-current
record-iip3-current:
	signoff sim $(CONFIG) model --corner tt
	signoff sim datasheet/lna.toml twotone_current --corner tt
	$(PYTHON) model/records/iip3_current.py build/signoff/lna.sim.model/spec/model/tt \
		--transistors build/signoff/lna_datasheet.sim.twotone_current/spec/twotone_current/tt
