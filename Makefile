# Fogbank-Droop

PYTHON ?= python3
export TMPDIR ?= /tmp

.PHONY: run test netlist build-netlist signoff crossings clean

# whole detector at tt on a short droop record
run:
	$(PYTHON) benches/demo.py

test:
	$(PYTHON) -m pytest -q tests

# gate netlist of fd_ctrl, typed out from the synthesized RTL into build/; signoff compares
# it with the committed ip/fd_ctrl.sp
build/fd_ctrl.sp: rtl/fd_ctrl.sv logic/synth.tcl logic/spice_netlist.py
	yosys -q -c logic/synth.tcl
	$(PYTHON) logic/spice_netlist.py build/fd_ctrl.json build/fd_ctrl.sp

build-netlist: build/fd_ctrl.sp

netlist: build/fd_ctrl.sp
	cp build/fd_ctrl.sp ip/fd_ctrl.sp

signoff:
	signoff run signoff/droop.toml

# each block's shortest bench at the crossings of the specification's ranges, outside CI;
# runs/crossings.md records what it printed
JOBS ?= $(shell nproc)
crossings:
	signoff sim benches/crossings.toml divider latch kickback delay trim disabled -j $(JOBS) --out build/crossings

clean:
	rm -rf build
