PYTHON ?= python3
YOSYS ?= yosys
BUILD_RTL := build/rtl
# The Python that carries KLayout's module, which the layout script needs.
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: setup tools build test main crossings spur-split logic logic-commit ladder ladder-commit clock clock-commit start start-commit layout layout-picture

# SET-UP
setup: tools
	$(PYTHON) -m pip install -q -r requirements.txt

tools:
	@for tool in ngspice yosys signoff magic; do \
	    command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@test -n "$$PDK_ROOT" -a -d "$$PDK_ROOT/sky130A" || { echo "missing kit: PDK_ROOT/sky130A"; exit 1; }
	@$(LAYOUT_PYTHON) -c "import klayout.db" || { echo "missing KLayout's Python module in $(LAYOUT_PYTHON)"; exit 1; }

# BUILD
build: logic ladder clock start layout

# LOGIC
# abc writes its scratch files under TMPDIR, so it is pinned to /tmp.
logic: $(BUILD_RTL)/vga_ctrl.spice $(BUILD_RTL)/vga_ctrl_digital.spice

$(BUILD_RTL)/vga_ctrl.json: rtl/vga_ctrl.sv rtl/synth.tcl
	mkdir -p $(BUILD_RTL)
	TMPDIR=/tmp BUILD_RTL=$(BUILD_RTL) $(YOSYS) -q -l $(BUILD_RTL)/synth.log -c rtl/synth.tcl

$(BUILD_RTL)/vga_ctrl.spice: $(BUILD_RTL)/vga_ctrl.json rtl/spice_netlist.py
	$(PYTHON) rtl/spice_netlist.py $< $@

$(BUILD_RTL)/vga_ctrl_digital.spice: $(BUILD_RTL)/vga_ctrl.json rtl/xspice_netlist.py rtl/spice_netlist.py
	$(PYTHON) rtl/xspice_netlist.py $< $@

logic-commit: logic
	cp $(BUILD_RTL)/vga_ctrl.spice cells/vga_ctrl.spice
	cp $(BUILD_RTL)/vga_ctrl_digital.spice benches/vga_ctrl_digital.spice

# LADDER
ladder: build/cells/ladder.spice

build/cells/ladder.spice: cells/ladder.py
	mkdir -p build/cells
	$(PYTHON) cells/ladder.py > $@

ladder-commit: ladder
	cp build/cells/ladder.spice cells/ladder.spice

# REFRESH CLOCK SOURCES
clock: build/benches/clock.spice

build/benches/clock.spice: benches/clock.py
	mkdir -p build/benches
	$(PYTHON) benches/clock.py > $@

clock-commit: clock
	cp build/benches/clock.spice benches/clock.spice

# LAYOUT
# Magic's generators draw the devices and KLayout's Python module places and wires them.
layout: build/gds/vga_core.gds

build/gds/vga_core.gds: layout/vga_core.py cells/vga_core.spice cells/opamp.spice cells/level_shift.spice cells/level_shift_n.spice
	$(LAYOUT_PYTHON) layout/vga_core.py

layout-picture: layout
	$(LAYOUT_PYTHON) layout/picture.py build/gds/vga_core.gds doc/vga_core_layout.png

# START OF EVERY RUN
start: build/benches/start.spice

build/benches/start.spice: benches/start.py $(wildcard cells/*.spice) benches/fixture.spice
	mkdir -p build/benches
	$(PYTHON) benches/start.py > $@.tmp
	mv $@.tmp $@

start-commit: start
	cp build/benches/start.spice benches/start.spice

# CROSSINGS
# Outside CI: gain, THD, AC and iq2 at the specification's crossings, about an hour on 2 workers.
crossings: setup build
	$(PYTHON) benches/crossings.py

# REFRESH SPUR BY SOURCE
# The THD deck at 18 dB with every shift refreshing, then with each shift refreshing alone
# and the others held (about half an hour at one corner, two runs at a time).
spur-split: setup build
	$(PYTHON) benches/spur_split.py $(CORNERS)

# MAIN JOB
# The whole amplifier at typical: gain at each code, then THD at 18 dB.
main: setup build
	signoff sim signoff/vga.toml gain --corner tt
	signoff sim signoff/vga.toml thd --corner tt

# TESTS
test: setup build
	$(PYTHON) -m pytest -q tests
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending
	@# The two configurations run side by side, the drawn core's report after the amplifier's.
	@# One after the other, the core's runs added about 8 minutes to a CI run of 102.
	signoff run signoff/vga_core.toml > build/vga_core.signoff.log 2>&1 & core=$$!; \
	signoff run signoff/vga.toml; amplifier=$$?; \
	wait $$core; drawn=$$?; \
	echo "signoff run signoff/vga_core.toml"; cat build/vga_core.signoff.log; \
	test $$amplifier -eq 0 -a $$drawn -eq 0
