# akasha-column build

COSIM_DIR := build/cosim
COSIM_LIBS := $(COSIM_DIR)/column_ctrl.so $(COSIM_DIR)/row_ctrl.so
COSIM_SOURCES := rtl/row_ctrl.sv rtl/column_ctrl.sv

.PHONY: all cosim stimulus column row crossings powerup logic flow model image noise plots test pytest signoff clean

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: cosim layout

cosim: $(COSIM_LIBS)

# vlnggen builds in the working folder and names its library after the first
# argument that ends in .v, and a build from .sv files alone comes out as a
# hidden ".so". Link each wrapper in as column_ctrl.v or row_ctrl.v to fix
# the name, and build each library in its own folder.
# --x-initial-edge applies the reset at time zero, because rst_n starts low
# and Verilator would otherwise wait for the first clock edge.
$(COSIM_DIR)/%.so: rtl/%_cosim.sv $(COSIM_SOURCES)
	rm -rf $(COSIM_DIR)/$*_work
	mkdir -p $(COSIM_DIR)/$*_work
	ln -s $(abspath $<) $(COSIM_DIR)/$*_work/$*.v
	cd $(COSIM_DIR)/$*_work && ngspice vlnggen -- --x-initial-edge \
		--top-module $*_cosim $*.v $(abspath $(COSIM_SOURCES))
	cp $(COSIM_DIR)/$*_work/$*.so $@

# Regenerate the operand stimulus of the column and row benches
stimulus:
	python3 -m akasha.kernels stimulus --start 303.5e-6 > benches/column_stimulus.spice
	python3 -m akasha.row stimulus --start 303.5e-6 > benches/row_stimulus.spice

# Run the whole column at typical and print its codes
column: cosim layout
	signoff sim signoff/akasha_column.toml column --corner tt

# Run the row of four at typical and print its figures
row: cosim layout
	signoff sim signoff/row.toml row --corner tt

# Run the benches once at the crossings of the ranges, outside CI.
# The rows held to tt alone report a miss at these corners, so make goes on
# past a non-zero exit and the figures are read from the output.
crossings: cosim layout
	-signoff sim signoff/akasha_column.toml column intermod droop --corner ff_hot --at vdd=1.71
	-signoff sim signoff/crossings/crossings.toml column intermod droop --corner ss_cold_caplow,ff_hot_caphigh
	signoff sim signoff/crossings/column_grid.toml column
	-signoff sim signoff/crossings/row_hot.toml row --corner tt_hot_caphigh_lowvdd,ss_hot_caphigh,ff_hot_caphigh_lowvdd

# Ramp supply and reference from zero at ss_cold with rst_n released as vdd
# is valid, outside CI, and compare the trim with a later calibration
powerup: cosim layout
	signoff sim signoff/crossings/crossings.toml powerup --corner ss_cold

# Run the testbenches of the conversion control in Icarus
logic:
	python3 -m akasha.logic

# Route the conversion control through the stock flow and print its figures
flow:
	signoff sim signoff/akasha_column.toml flow --corner tt

# Fit the model at typical and compare it with the transistor column
model: cosim layout
	signoff sim signoff/akasha_column.toml model --corner tt

# Run the 16 by 16 edge image through the row model fitted at typical, outside CI
image: layout
	signoff sim signoff/crossings/row_datasheet.toml image --corner tt

# Estimate the noise of the core and the comparator from .noise, outside CI
noise: layout
	signoff sim signoff/crossings/datasheet.toml noise --corner tt,ss_cold,ff_hot

# Make the datasheet's plots in doc/ from their own runs, outside CI.
# model_timing_error is missed and listed in signoff/pending, so make goes
# on past the model run's exit and the plot reads its records.
plots: cosim layout layout-png
	signoff sim signoff/akasha_column.toml intermod --corner tt
	signoff sim signoff/akasha_column.toml droop --corner tt,ss_cold,ff_hot --at temp=70
	signoff sim signoff/akasha_column.toml column --corner tt,ss_cold,ff_hot
	-signoff sim signoff/akasha_column.toml model --corner tt
	signoff sim signoff/crossings/row_datasheet.toml image --corner tt
	python3 -m akasha.plots spectrum droop kernels transfer image

# Run every test: pytest, then the sign-off of each configuration
test: pytest signoff

pytest:
	python3 -m pytest -q

# The long configurations run side by side with four cores each, and the
# short ones follow each other on one more. A run given every core of a
# shared machine can pass its time-out, which fails its checks.
SIGNOFF_LONG := signoff/akasha_column.toml signoff/row.toml $(wildcard signoff/row4.toml)
SIGNOFF_SHORT := $(filter-out $(SIGNOFF_LONG),$(CONFIGS))
SIGNOFF_LONG_CORES := 4

signoff: cosim layout
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^$$' || echo "none"
	@mkdir -p build/logs
	@rm -f build/logs/*.log build/logs/*.status
	@for config in $(SIGNOFF_LONG); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config, logged in build/logs/$$name.log"; \
		( signoff run $$config -j $(SIGNOFF_LONG_CORES) > build/logs/$$name.log 2>&1; \
		  echo $$? > build/logs/$$name.status ) & \
	done; \
	( for config in $(SIGNOFF_SHORT); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config, logged in build/logs/$$name.log"; \
		signoff run $$config -j 1 > build/logs/$$name.log 2>&1; \
		echo $$? > build/logs/$$name.status; \
	done ) & \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "==== signoff run $$config"; \
		cat build/logs/$$name.log; \
		[ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build

# Core layout and its picture
include layout/layout.mk
