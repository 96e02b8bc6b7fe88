# Fogbank-Droop

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
export TMPDIR ?= /tmp

.PHONY: run test netlist build-netlist layout layout-png signoff crossings records datasheet clean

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

build/running_state.sp: build/fd_ctrl.sp rtl/fd_ctrl.sv benches/control.py
	$(PYTHON) benches/control.py --netlist build/fd_ctrl.sp $@

build-netlist: build/fd_ctrl.sp build/running_state.sp

# the .ic lines of fd_ctrl's running state follow its flop instances, so they are rewritten too
netlist: build/fd_ctrl.sp
	cp build/fd_ctrl.sp ip/fd_ctrl.sp
	$(PYTHON) benches/control.py benches/running_state.sp

# fd_core drawn by Magic from the kit's device generators; signoff/core.toml reads the GDS.
# Magic goes on reading its input after a failed script, so it reads /dev/null and the GDS is checked.
build/layout/fd_core.gds: layout/fd_core.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/fd_core.tcl fd_core.gds \
		< /dev/null > magic.log 2>&1
	@grep -q "^fd_core " build/layout/magic.log && test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

layout: build/layout/fd_core.gds

doc/fd_core_layout.png: build/layout/fd_core.gds tools/layout_png.py
	$(KLAYOUT_PYTHON) tools/layout_png.py build/layout/fd_core.gds $@

layout-png: doc/fd_core_layout.png

signoff: layout build-netlist
	for config in signoff/droop.toml signoff/core.toml; do signoff run $$config || exit 1; done

# each block's shortest bench at the crossings of the specification's ranges, outside CI;
# runs/crossings.md records what it printed
JOBS ?= $(shell nproc)
crossings:
	signoff sim benches/crossings.toml divider latch kickback delay trim disabled por -j $(JOBS) --out build/crossings

# long droop records of the model at each corner, with the regeneration, offset and noise of one
# run of the model, noise and trim benches; runs/droop-records.md records what it wrote
records: layout build-netlist
	signoff sim signoff/droop.toml model noise trim -j $(JOBS) --out build/records
	$(PYTHON) tools/records.py build/records/spec --out runs/droop-records.md \
		--note "Parameters from build/records, made by make records."

# datasheet plots from the spec folder of a sign-off run, by default the last make signoff;
# RUN names that run under each plot
SPEC ?= build/signoff/droop/spec
RUN ?= make signoff
datasheet:
	$(PYTHON) tools/datasheet.py $(SPEC) --run "$(RUN)"

clean:
	rm -rf build
