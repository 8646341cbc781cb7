PYTHON ?= python3

.PHONY: all views test signoff clean

# every GDS, SPICE and LEF view into build/
all:
	$(PYTHON) -m pumrect.build --out build

# refresh the committed SPICE and LEF views of the generated cells
views: all
	$(PYTHON) -m pumrect.build --out build --commit-views

test:
	$(PYTHON) -m mypy pumrect
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/rectifier.toml

clean:
	rm -rf build
