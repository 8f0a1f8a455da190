# akasha-column build

COSIM_DIR := build/cosim
COSIM_WORK := $(COSIM_DIR)/work
COSIM_LIB := $(COSIM_DIR)/column_ctrl.so
COSIM_SOURCES := rtl/column_ctrl.sv rtl/column_ctrl_cosim.sv

.PHONY: all cosim stimulus column crossings powerup logic flow model image noise plots test pytest signoff clean

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: cosim layout

cosim: $(COSIM_LIB)

# vlnggen builds in the working folder and names its library after the first
# argument that ends in .v, and a build from .sv files alone comes out as a
# hidden ".so". Link the wrapper in as column_ctrl.v to fix the name.
# --x-initial-edge applies the reset at time zero, because rst_n starts low
# and Verilator would otherwise wait for the first clock edge.
$(COSIM_LIB): $(COSIM_SOURCES)
	rm -rf $(COSIM_WORK)
	mkdir -p $(COSIM_WORK)
	ln -s $(abspath rtl/column_ctrl_cosim.sv) $(COSIM_WORK)/column_ctrl.v
	cd $(COSIM_WORK) && ngspice vlnggen -- --x-initial-edge \
		--top-module column_ctrl_cosim column_ctrl.v $(abspath rtl/column_ctrl.sv)
	cp $(COSIM_WORK)/column_ctrl.so $@

# Regenerate the operand stimulus of the column bench
stimulus:
	python3 -m akasha.kernels stimulus --start 62e-6 > benches/column_stimulus.spice

# Run the whole column at typical and print its codes
column: cosim layout
	signoff sim signoff/akasha_column.toml column --corner tt

# Run the benches once at the crossings of the ranges, outside CI.
# The rows held to tt alone report a miss at these corners, so make goes on
# past a non-zero exit and the figures are read from the output.
crossings: cosim layout
	-signoff sim signoff/akasha_column.toml column intermod droop --corner ff_hot --at vdd=1.71
	-signoff sim signoff/crossings/crossings.toml column intermod droop --corner ss_cold_caplow,ff_hot_caphigh

# Ramp supply and reference from zero at ss_cold, outside CI, and print the
# trim of calibrations started every 30 us from 10 to 777 us after power-up
powerup: cosim layout
	signoff sim signoff/crossings/crossings.toml powerup --corner ss_cold --at hold_us=10,40,70

# Run the testbenches of the conversion control in Icarus
logic:
	python3 -m akasha.logic

# Route the conversion control through the stock flow and print its figures
flow:
	signoff sim signoff/akasha_column.toml flow --corner tt

# Fit the model at typical and compare it with the transistor column
model: cosim layout
	signoff sim signoff/akasha_column.toml model --corner tt

# Run the 16 by 16 edge image through the model fitted at typical, outside CI
image: layout
	signoff sim signoff/crossings/datasheet.toml image --corner tt

# Estimate the noise of the core and the comparator from .noise, outside CI
noise: layout
	signoff sim signoff/crossings/datasheet.toml noise --corner tt,ss_cold,ff_hot

# Make the datasheet's plots in doc/ from their own runs, outside CI.
# matplotlib is needed here only, and is not installed by CI.
plots: cosim layout layout-png
	@python3 -c "import matplotlib" || { echo "plots need matplotlib (python3 -m pip install matplotlib)"; exit 1; }
	signoff sim signoff/akasha_column.toml intermod --corner tt
	signoff sim signoff/akasha_column.toml droop --corner tt,ss_cold,ff_hot --at temp=70
	signoff sim signoff/akasha_column.toml column --corner tt,ss_cold,ff_hot
	signoff sim signoff/akasha_column.toml model --corner tt
	signoff sim signoff/crossings/datasheet.toml image --corner tt
	python3 -m akasha.plots spectrum droop kernels transfer image

# Run every test: pytest, then the sign-off of each configuration
test: pytest signoff

pytest:
	python3 -m pytest -q

signoff: cosim layout
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^$$' || echo "none"
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

# Core layout and its picture
include layout/layout.mk
