# ------------------------------------------------------------------
# Makefile   set-up, generation, sign-off and tests of DAC6
# ------------------------------------------------------------------
PYTHON  ?= python3
VENV    := .venv
BIN     := $(VENV)/bin
TOOL    := $(BIN)/sickle-tap
WORKERS ?= 2
TRIALS  ?= 40
SEED    ?= 1

.PHONY: all venv tools lock netlists layout views build variant characterise model size refine compensate signoff test clean \
        bod-characterise bod-size bod-build

all: signoff

# ==================================================================
# Set-up
# ==================================================================

$(BIN)/activate: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

venv: $(BIN)/activate

tools:
	@for tool in magic netgen ngspice xschem openvaf signoff; do \
	    command -v $$tool >/dev/null || { echo "missing tool: $$tool is not on PATH"; exit 1; }; \
	done
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/sky130A" || { echo "missing kit: PDK_ROOT does not hold sky130A"; exit 1; }

# Developers only; CI compares the lock through signoff run.
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# ==================================================================
# Generation
# ==================================================================

build: venv tools
	$(TOOL) build --workers $(WORKERS)

netlists layout: build

# The 10 uA variant of doc/dac6_stretch.md, for `signoff sim signoff/dac6_10ua.toml`
variant: venv tools
	$(TOOL) build --workers $(WORKERS) --design designs/dac6_10ua/design.toml --cells designs/dac6_10ua/cells \
	    --build build/dac6_10ua --benches designs/dac6_10ua/benches

# The committed views, which signoff's rebuilt check holds equal to build/views
views: build
	mkdir -p views
	cp build/views/dac6.sym build/views/dac6.lef views/

characterise: venv tools
	$(TOOL) characterise --workers $(WORKERS)

size: characterise
	$(TOOL) size

# views/dac6.va, compiled by the build
model: characterise
	$(TOOL) model

refine: characterise
	$(TOOL) refine --trials $(TRIALS) --seed $(SEED) --workers $(WORKERS)

compensate: venv
	$(TOOL) compensate

# ==================================================================
# BOD comparator
# ==================================================================

bod-characterise: venv tools
	$(TOOL) bod characterise --workers $(WORKERS)

bod-size: bod-characterise
	$(TOOL) bod size

bod-build: venv tools
	$(TOOL) bod build --workers $(WORKERS)

# ==================================================================
# Sign-off and tests
# ==================================================================

signoff: build bod-build
	signoff run signoff/dac6.toml
	signoff run signoff/dac6_rc.toml
	signoff run signoff/dac6_crossings.toml
	signoff run signoff/bod.toml

# Two pytest workers, one a core of CI's two
test: venv tools
	$(BIN)/python -m pytest -q -n $(WORKERS)

clean:
	rm -rf build
