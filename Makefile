# ATIL build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
export PDK_ROOT ?= /opt/pdk

.PHONY: check test signoff sim demo crossings clean

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(CONFIGS); do \
	  echo "make: signoff run $$config"; \
	  signoff run $$config; \
	done
	@echo "make: still open (signoff/pending):"; cat signoff/pending

# one bench at one corner while designing: make sim BENCH=gain CORNER=tt
sim:
	signoff sim signoff/atil.toml $(BENCH) --corner $(CORNER)

demo:
	$(PYTHON) -m atil.demo --out doc

# every block bench at the crossings of process, passives, temperature and supply,
# outside CI: about 20 minutes on 2 cores, writes doc/crossings.rst
crossings:
	$(PYTHON) -m atil.crossings --jobs 2

clean:
	rm -rf build
