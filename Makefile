CONFIG := signoff/tobquad.toml
CORNER := tt
BENCH := quad
PDK := ihp-sg13g2
export PDK

.PHONY: test quad sim signoff blocks record crossings clean

# Measurement code against signals with known answers
test:
	python3 -m pytest -q -p no:cacheprovider tests

# Main job: both ranges at mid tuning, typical corner
quad:
	signoff sim $(CONFIG) quad --corner tt

# One bench at one corner while designing, e.g. make sim BENCH=tune CORNER=slow
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Every configuration in signoff/, as CI runs it
signoff:
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || exit 1; \
	done

# Block benches at typical, outside sign-off
blocks:
	mkdir -p build/blocks
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit build/blocks/
	cd build/blocks && for deck in buf bias; do \
	  ngspice -b ../../benches/blocks/$$deck.sp > $$deck.log 2>&1 || exit 1; \
	  grep -E '^[a-z_]+ = ' $$deck.log; \
	done

# Copy the last whole run's table into runs/ with the day it was made
record:
	python3 tools/record_run.py build/signoff/tobquad/spec/table.md runs/tobquad_signoff.md

clean:
	rm -rf build

# Crossings outside CI; the table goes to runs/crossings.md with the day it was run
CROSSINGS := ffw_cold:tune ffw_hot:tune ssb_cold:tune ssb_hot:tune ss_hot_low:startup ff_hot_low:startup ff_hot_low:quad
crossings:
	python3 tools/crossings.py benches/crossings.toml runs/crossings.md $(CROSSINGS)
