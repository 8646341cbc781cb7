# Every target runs in a virtual environment made from $(BASE_PYTHON) with the packages pinned in
# pyproject.toml. It is made again whenever pyproject.toml is newer than it.
BASE_PYTHON ?= python3
VENV ?= .venv
PYTHON := $(VENV)/bin/python
PINNED := import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; print(*project["dependencies"], *project["optional-dependencies"]["test"])

.PHONY: all views test signoff kept kept-reverse datasheet clean distclean

# every GDS, SPICE and LEF view into build/, and the rectifier's extracted netlist with its parallel
# fingers merged, which the rect rows simulate. A layout that does not match its schematic leaves no
# netlist, so that signoff's lvs reports it and no rect row runs on an old one.
NETLIST := build/netlists/pumrect_rectifier.spice
all: $(VENV)/installed
	$(PYTHON) -m pumrect.build --out build
	rm -f $(NETLIST)
	if signoff extract -D rectifier_netlist= signoff/rectifier.toml pumrect_rectifier --out build/extracted/log; then \
	    $(PYTHON) -m pumrect.extracted build/extracted/pumrect_rectifier.spice $(NETLIST); \
	else \
	    echo "make: pumrect_rectifier was not extracted, so $(NETLIST) is missing" >&2; \
	fi

# refresh the committed SPICE and LEF views of the generated cells
views: all
	$(PYTHON) -m pumrect.build --out build --commit-views

test: $(VENV)/installed
	$(PYTHON) -m mypy pumrect
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/rectifier.toml

# the rect samples that once stopped, rerun outside CI and judged against their draws
CORES ?= 2
kept: $(VENV)/installed
	$(PYTHON) -m pumrect.kept tests/cases/kept_runs.csv --out build/kept -j $(CORES)

# the rect samples whose reverse charge once went past the reverse row's limit, rerun outside CI on a
# freshly extracted rectifier and judged against that limit
kept-reverse: all
	$(PYTHON) -m pumrect.kept_reverse tests/cases/kept_reverse.csv --out build/kept_reverse -j $(CORES)

# the datasheet's sweeps on the extracted rectifier, outside CI, then their plots in doc/plots and their
# tables in doc/datasheet.md (make datasheet CORES=8 for more cores)
datasheet: all
	$(PYTHON) -m pumrect.datasheet -j $(CORES)

$(VENV)/installed: pyproject.toml
	$(BASE_PYTHON) -m venv --clear $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check $$($(PYTHON) -c '$(PINNED)')
	touch $@

clean:
	rm -rf build

distclean: clean
	rm -rf $(VENV)
