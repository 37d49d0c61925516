# make       : set up what is missing, rebuild every cell and its views, verify them
# make test  : the test suite (what .ci/run calls)
PY      := .venv/bin/python
PYTHON3 ?= python3
export PDK ?= ihp-sg13g2
export PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all setup test clean
all: setup
	$(PY) -m lessonfab.build

setup: .venv/.ok
.venv/.ok: pyproject.toml
	@command -v $(PYTHON3) >/dev/null || { echo "error: $(PYTHON3) not found: install Python 3.11"; exit 2; }
	$(PYTHON3) -m venv .venv
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q 'gdstk>=0.9' 'jinja2>=3.1' 'pytest>=7'
	touch $@

test: setup
	$(PY) -m pytest -q

clean:
	rm -rf build

# copy the regenerated views into lib/ (committed; the tests compare the two)
.PHONY: lib
lib:
	cp build/lib/*.lib build/lib/lessonfab.lef build/lib/lessonfab.v lib/

# the routed block (issue 7): ORFS on our site, kit DRC/LVS, OpenSTA, simulations,
# the stock ihp-sg13g2 comparison (cached in build/block/stock); writes reports/block.md
.PHONY: block
block: setup
	$(PY) -m lessonfab.flow
