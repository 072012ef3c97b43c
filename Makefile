CONFIG := signoff/uluwa.toml
CORNER := tt_27c_1v20
PYTHON := python3

.PHONY: all chain test pytest signoff pending patterns install

# MAIN JOB
all: chain

chain:
	signoff sim $(CONFIG) rx10k_100mv --corner $(CORNER)

# WHAT CI RUNS
test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q

signoff:
	@status=0; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "OPEN ITEMS (signoff/pending)"
	@cat signoff/pending

# GENERATED FIXTURES
patterns:
	$(PYTHON) -m uluwa.pattern --bits 0110 --rate 10e3 --edge 100e-9 --lead 1 --tail 1 > benches/fixtures/pattern_0110_10k.sp
	$(PYTHON) -m uluwa.pattern --bits 0110 --rate 100e3 --edge 100e-9 --lead 1 --tail 1 > benches/fixtures/pattern_0110_100k.sp

install:
	$(PYTHON) -m pip install --quiet '.[test]'
