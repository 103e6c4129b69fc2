PYTHON ?= python3
CONFIG := signoff/lna.toml
TT_BENCHES := mirror gm_unit sparam noise det cmp kick twotone startup startup_high loop_step loop_ramp

.PHONY: all test unit signoff sim clean

all: test

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

test: unit
	@signoff run $(CONFIG); status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

sim:
	@for bench in $(TT_BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

clean:
	rm -rf build
