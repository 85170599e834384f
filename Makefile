VENV ?= .venv
PYTHON := $(VENV)/bin/python
SETUP := $(VENV)/.installed
export PDK := ihp-sg13g2

DESIGNS := $(filter-out %.currents.toml,$(wildcard cells/*/*.toml))
CELLS := $(basename $(notdir $(DESIGNS)))
SPIRAL_CELLS := $(basename $(notdir $(wildcard cells/spiral/spiral_*.toml)))
CONFIGS := tiles output_stage cbdpa

.PHONY: all setup build extract guard space em coupling route bypass feed route-check route-check-small loadpull loadpull-short mc signoff $(addprefix signoff-,$(CONFIGS)) lock test clean

all: build extract guard space em coupling route bypass feed route-check signoff

# PYTHON ENVIRONMENT
setup: $(SETUP)

$(SETUP): pyproject.toml
	python3.11 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -e ".[test,plot]"
	touch $@

# BUILD
build: $(SETUP)
	$(PYTHON) -m phenix_tiles.build $(DESIGNS) --out build

# OWN EXTRACTION
# Magic cannot extract an inductor, so every cell that holds a spiral gets our own netlist.
extract: build
	@echo "make: own extraction of $(SPIRAL_CELLS)"
	$(PYTHON) -m phenix_tiles.extract $(SPIRAL_CELLS) --build build

# OWN LAYOUT CHECKS
guard: build
	@echo "make: guard ring check on $(CELLS)"
	$(PYTHON) -m phenix_tiles.guard_check $(addprefix build/gds/,$(addsuffix .gds,$(CELLS)))

space: build
	@echo "make: wide-line space check on $(CELLS)"
	$(PYTHON) -m phenix_tiles.space_check $(addprefix build/gds/,$(addsuffix .gds,$(CELLS)))

em: build
	@for design in $(DESIGNS); do \
		cell=$$(basename $$design .toml); \
		table=$$(dirname $$design)/$$(sed -n 's/^currents = "\(.*\)"/\1/p' $$design); \
		echo "make: EM check on $$cell with $$table"; \
		$(PYTHON) -m phenix_tiles.em_check build/gds/$$cell.gds $$table || exit 1; \
	done

coupling: build
	@echo "make: spiral coupling check on $(SPIRAL_CELLS)"
	@for cell in $(SPIRAL_CELLS); do $(PYTHON) -m phenix_tiles.coupling build/gds/$$cell.gds || exit 1; done

route: build
	@for gds in build/gds/hbt_array_*.gds; do \
		cell=$$(basename $$gds .gds); \
		echo "make: route netlist of $$cell"; \
		$(PYTHON) -m phenix_tiles.route $$gds build/schematic/$$cell.spice --out build/route --reduced benches/route.toml || exit 1; \
	done

bypass: build
	@for gds in build/gds/hbt_array_*.gds; do \
		cell=$$(basename $$gds .gds); \
		echo "make: bypass check on $$cell"; \
		$(PYTHON) -m phenix_tiles.bypass_check $$gds cells/hbt_array/$$cell.toml || exit 1; \
	done

# The reduced route netlists against the full ones: small signal alone, or with the load-pull points.
route-check: route extract
	@echo "make: reduced route netlists against the full ones, whole"
	$(PYTHON) -m phenix_tiles.route_check --full build/route --reduced build/route/reduced --out build/route_check --part whole --pending signoff/pending

route-check-small: route extract
	@echo "make: reduced route netlists against the full ones, small signal"
	$(PYTHON) -m phenix_tiles.route_check --full build/route --reduced build/route/reduced --out build/route_check --part small --pending signoff/pending

# Each array's feed check runs ngspice in its own folder under build/feed.
feed: route
	@for netlist in build/route/hbt_array_*.spice; do \
		cell=$$(basename $$netlist .spice); \
		echo "make: feed check on $$cell"; \
		$(PYTHON) -m phenix_tiles.feed_check $$netlist cells/hbt_array/$$cell.toml --out build/feed/$$cell || exit 1; \
	done

# LOAD-PULL
# Each load point runs in its own folder under build/loadpull, on as many cores as the machine has.
# The plot and its tables are drawn whatever the bench's verdict, which make then returns.
loadpull: build extract
	@echo "make: load-pull of both CB stages at three corners"
	$(PYTHON) -m phenix_tiles.loadpull; verdict=$$?; $(PYTHON) doc/plot_loadpull.py && exit $$verdict

loadpull-short: build extract
	@echo "make: short load-pull of the main stage at the typical corner"
	$(PYTHON) -m phenix_tiles.loadpull --short --stage main --corner typical --out build/loadpull_short

# SIGNOFF
signoff: $(addprefix signoff-,$(CONFIGS))

$(addprefix signoff-,$(CONFIGS)): signoff-%: build extract
	@echo "make: signoff run on $*"
	signoff run signoff/$*.toml

# LONG MISMATCH RUNS
mc: build
	@echo "make: 300 mismatch samples of the mirror bench"
	signoff sim signoff/tiles.toml mirror --samples 300

lock:
	signoff lock

test: $(SETUP)
	$(PYTHON) -m pytest -q

clean:
	rm -rf build *.egg-info
