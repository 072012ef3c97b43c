CONFIG := signoff/uluwa.toml
CORNER := tt_27c_1v20
# Everything runs from a virtual environment under build/. The benches'
# post scripts call python3, so its bin folder comes first on the path.
VENV := $(CURDIR)/build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(VENV)/bin:$(PATH)
# The kit's PCells write a scratch module under TMPDIR, so each leaf keeps
# its own folder in the tree. Two layout builds sharing /tmp broke one of them.
KLAYOUT = mkdir -p build/tmp_$(1) && TMPDIR=$(CURDIR)/build/tmp_$(1) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all chain test pytest signoff pending patterns pattern ber install layout model picture plots

# MAIN JOB
all: chain

# The chain simulates the drawn core extracted, so the layout comes first.
chain: install layout model
	signoff sim $(CONFIG) rx10k_100mv --corner $(CORNER)

# WAKE FRAME RECORD
# The whole frame from quiet at the three main corners, one signoff sim a
# job. The 10 kb/s frame takes about 37 minutes of CPU a corner, so start
# make pattern in the background. Failed runs are still written to the record.
# A 10 kb/s frame holds 5 GB (100 mV) to more than 7 GB (0.5 V) by its end.
# Three of them side by side ran out of memory on a 23 GB machine, so at
# most two jobs run at once.
# Each run gets its own --out folder. signoff sim locks and empties the
# folder of a bench, so corners of one bench can neither run side by side
# nor keep their results one after the other.
RECORDS := signoff/records/uluwa_records.toml
FRAMES := frame_10k_100mv frame_100k_100mv frame_10k_500mv frame_100k_500mv
FRAME_CORNERS := tt_27c_1v20 ss_0c_1v08 ff_70c_1v32
FRAME_RUNS := $(foreach bench,$(FRAMES),$(FRAME_CORNERS:%=frame-$(bench).%))

pattern: install layout model
	-$(MAKE) -k -j2 --output-sync=target $(FRAME_RUNS)
	$(PYTHON) -m uluwa.record --output doc/pattern_record.rst

frame-%:
	@mkdir -p build/pattern
	/usr/bin/time -f '%U %S' -o build/pattern/$*.cpu signoff sim $(RECORDS) $(basename $*) --corner $(patsubst .%,%,$(suffix $*)) --out build/signoff/uluwa_records.sim.$*

# WHAT CI RUNS
# install comes first, so make test works as the first command on a fresh clone
test: install
	$(MAKE) pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q

# The two configurations run side by side, each printing its own block.
# The core's short run fills cores that the main run leaves idle.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: layout model
	$(MAKE) -k -j2 --output-sync=target $(CONFIGS:signoff/%.toml=signoff-%)

signoff-%:
	signoff run signoff/$*.toml

pending:
	@echo "OPEN ITEMS (signoff/pending)"
	@cat signoff/pending

# LAYOUT
# The GDS is built from the script, never committed. Each leaf is drawn,
# extracted by its own configuration and merged finger by finger.
LEAVES := preamp detector bias schmitt

layout: $(LEAVES:%=layout-%)

layout-%:
	$(call KLAYOUT,$*) -r layout/$*.py
	signoff extract signoff/uluwa_$*.toml uluwa_$*
	$(PYTHON) layout/merge_fingers.py build/extracted/uluwa_$*.spice build/extracted/uluwa_$*.merged.spice

# ENVELOPE MODEL
model:
	mkdir -p build/model
	openvaf model/uluwa.va -o build/model/uluwa.osdi

# BIT-ERROR RECORD
# The model's bit errors over 2000 bits a range at each amplitude, with its
# input noise and fixed seeds, at the three main corners.
BER_CORNERS := tt_27c_1v20 ss_0c_1v08 ff_70c_1v32

ber: install layout model
	-$(MAKE) -k -j3 --output-sync=target $(BER_CORNERS:%=ber-%)
	$(PYTHON) -m pip install --quiet '.[plot]'
	$(PYTHON) doc/plots/ber_vs_amplitude.py $(BER_CORNERS)

ber-%:
	signoff sim $(RECORDS) ber --corner $* --out build/signoff/uluwa_records.sim.ber.$*

picture: layout
	$(call KLAYOUT,picture) -rd leaves="$(LEAVES)" -r layout/picture.py

# DATASHEET PLOTS
# One signoff sim a bench runs the three corners into one folder, which the
# scripts read. signoff sim exits 1 when a row misses, so its status is
# ignored and the scripts stop on any file that a run did not write.
PLOT_CORNERS := tt_27c_1v20,ss_0c_1v08,ff_70c_1v32

plots: layout model
	-signoff sim $(CONFIG) delay --corner $(PLOT_CORNERS)
	-signoff sim $(CONFIG) gm --corner $(PLOT_CORNERS)
	-signoff sim $(CONFIG) model_fit --corner $(PLOT_CORNERS)
	$(PYTHON) -m pip install --quiet '.[plot]'
	$(PYTHON) doc/plots/delay_vs_cm.py
	$(PYTHON) doc/plots/gm_vs_cm.py
	$(PYTHON) doc/plots/hold_vs_amplitude.py

# GENERATED FIXTURES
patterns:
	$(PYTHON) -m uluwa.pattern --bits 0110 --rate 10e3 --edge 100e-9 --lead 1 --tail 1 > benches/fixtures/pattern_0110_10k.sp
	$(PYTHON) -m uluwa.pattern --bits 0110 --preamble 8 --rate 100e3 --edge 100e-9 --lead 1 --tail 1 > benches/fixtures/pattern_0110_100k.sp
	$(PYTHON) -m uluwa.pattern --bits 0110 --preamble 26 --rate 100e3 --lead 2 --tail 1 --start 10e-6 > benches/fixtures/pattern_quiet_start_100k.sp
	$(PYTHON) -m uluwa.pattern --bits 01 --rate 10e3 --lead 1 --tail 1 --start 10e-6 > benches/fixtures/pattern_return_10k.sp
	$(PYTHON) -m uluwa.pattern --hex C5A9 --preamble 26 --rate 10e3 --lead 2 --tail 1 > benches/fixtures/pattern_frame_10k.sp
	$(PYTHON) -m uluwa.pattern --hex C5A9 --preamble 26 --rate 100e3 --lead 2 --tail 1 > benches/fixtures/pattern_frame_100k.sp

install:
	test -x $(PYTHON) || python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check '.[test]'
