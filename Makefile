# ATIL build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
export PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: check test signoff records sim demo layout extract crossings clean

check: layout extract test signoff

# atil_core from layout/atil_core.tcl, finished with the resistor layers that Magic leaves out
layout:
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/atil_core.tcl > magic.log 2>&1 < /dev/null
	@grep "atil_core:" build/layout/magic.log
	$(KLAYOUT_PYTHON) layout/finish.py build/layout/atil_core_magic.gds build/layout/atil_core.gds doc/atil_core_layout.png

# the core's netlist from Magic, matched to its schematic, and reduced for the macro's benches
extract:
	signoff extract signoff/atil_core.toml atil_core
	mkdir -p build/reduced
	$(PYTHON) -m atil.reduce build/extracted/atil_core.spice build/reduced/atil_core.spice

test:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, because the block and
# core configurations keep only two or three cores busy for a few minutes. The logs
# are printed once all have ended, and a failure of any fails the target.
signoff:
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); rm -f build/logs/$$name.status; \
	  (signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "make: signoff run $$config"; cat build/logs/$$name.log; \
	  test "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 || status=1; \
	done; \
	echo "make: still open (signoff/pending):"; cat signoff/pending; exit $$status

# The long records, outside CI: over an hour of runs. The page is written from the
# run's table even when records fail, and the target then exits with signoff's status.
records:
	@mkdir -p build/logs
	@rm -f build/signoff/atil_records/spec/table.md build/logs/atil_records.status
	@commit=$$($(PYTHON) -m atil.records commit) || exit 1; \
	{ signoff run records/atil_records.toml; echo $$? > build/logs/atil_records.status; } 2>&1 | tee build/logs/atil_records.log; \
	$(PYTHON) -m atil.records write --commit "$$commit" || exit 1; \
	status=$$(cat build/logs/atil_records.status 2>/dev/null); exit $${status:-1}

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
