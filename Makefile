# Fogbank-Droop

PYTHON ?= python3
export TMPDIR ?= /tmp

.PHONY: run test netlist build-netlist signoff clean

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

# the .ic lines of fd_ctrl's running state follow its flop instances, so they are rewritten too
netlist: build/fd_ctrl.sp
	cp build/fd_ctrl.sp ip/fd_ctrl.sp
	$(PYTHON) model/control.py benches/running_state.sp

signoff:
	signoff run signoff/droop.toml

clean:
	rm -rf build
