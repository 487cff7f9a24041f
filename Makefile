# fusesense build, simulation and tests

CONFIG   := signoff/fusesense.toml
CORNER   ?= tt
JOBS     ?= $(shell nproc)
PYTHON   ?= python3
VENV     := build/venv

.PHONY: all rtl read sim signoff check venv clean

all: rtl

# RTL FOR D_COSIM
build/rtl/fs_seq.vvp: rtl/fs_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

rtl: build/rtl/fs_seq.vvp

# WHOLE-CIRCUIT READ AT TYPICAL
read: rtl
	signoff sim $(CONFIG) top --corner tt --at temp=27 -j $(JOBS) --out build/signoff/read

# ONE BENCH AT ONE CORNER
sim: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) -j $(JOBS) --out build/signoff/sim_$(BENCH)

# FULL SIGN-OFF
signoff: rtl
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  signoff run $$config -j $(JOBS) || exit 1; \
	done

# TESTS
$(VENV)/bin/pytest:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet pytest

venv: $(VENV)/bin/pytest

check: rtl venv
	$(VENV)/bin/pytest -q tests

clean:
	rm -rf build
