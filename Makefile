CONFIG := signoff/uluwa.toml
CORNER := tt_27c_1v20
PYTHON := python3
# The kit's PCells write a scratch module under TMPDIR, so each tree keeps
# its own. Two layout builds sharing /tmp broke one of them.
KLAYOUT := TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all chain test pytest signoff pending patterns install layout picture

# MAIN JOB
all: chain

# The chain simulates the drawn core extracted, so the layout comes first.
chain: install layout
	signoff sim $(CONFIG) rx10k_100mv --corner $(CORNER)

# WHAT CI RUNS
# install comes first, so make test works as the first command on a fresh clone
test: install
	$(MAKE) pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q

# The two configurations run side by side, each printing its own block.
# The core's short run fills cores that the main run leaves idle.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: layout
	$(MAKE) -k -j2 --output-sync=target $(CONFIGS:signoff/%.toml=signoff-%)

signoff-%:
	signoff run signoff/$*.toml

pending:
	@echo "OPEN ITEMS (signoff/pending)"
	@cat signoff/pending

# LAYOUT
# The GDS is built from the script, never committed.
layout:
	mkdir -p build/tmp
	$(KLAYOUT) -r layout/preamp.py
	signoff extract signoff/uluwa_preamp.toml uluwa_preamp
	$(PYTHON) layout/merge_fingers.py build/extracted/uluwa_preamp.spice build/extracted/uluwa_preamp.merged.spice

picture: layout
	$(KLAYOUT) -r layout/preamp_png.py

# GENERATED FIXTURES
patterns:
	$(PYTHON) -m uluwa.pattern --bits 0110 --rate 10e3 --edge 100e-9 --lead 1 --tail 1 > benches/fixtures/pattern_0110_10k.sp
	$(PYTHON) -m uluwa.pattern --bits 0110 --preamble 8 --rate 100e3 --edge 100e-9 --lead 1 --tail 1 > benches/fixtures/pattern_0110_100k.sp
	$(PYTHON) -m uluwa.pattern --bits 0110 --preamble 26 --rate 100e3 --lead 2 --tail 1 --start 10e-6 > benches/fixtures/pattern_quiet_start_100k.sp
	$(PYTHON) -m uluwa.pattern --bits 01 --rate 10e3 --lead 1 --tail 1 --start 10e-6 > benches/fixtures/pattern_return_10k.sp

install:
	$(PYTHON) -m pip install --quiet '.[test]'
