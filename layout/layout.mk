# Layout of the drawn blocks

LAYOUT_DIR := build/layout
LAYOUT_BLOCKS := core bias comparator ramp ramp_row drivers drivers_row column row4
LAYOUT_SCRIPTS := $(wildcard layout/*.tcl)
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png

layout: $(LAYOUT_DIR)/layout.done

# Magic ends with status 0 even when the script stops on an error, so the
# log is searched and every GDS must exist.
$(LAYOUT_DIR)/layout.done: $(LAYOUT_SCRIPTS)
	rm -rf $(LAYOUT_DIR)
	mkdir -p $(LAYOUT_DIR)
	cd $(LAYOUT_DIR) && BLOCKS="$(LAYOUT_BLOCKS)" magic -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/layout/build.tcl > magic.log 2>&1
	@grep "^layout:" $(LAYOUT_DIR)/magic.log
	@! grep -iE "^(error|.*invalid command|.*can't read)" $(LAYOUT_DIR)/magic.log
	for block in $(LAYOUT_BLOCKS); do test -s $(LAYOUT_DIR)/$$block.gds || exit 1; done
	touch $@

layout-png: doc/core_layout.png doc/column_layout.png doc/row4_layout.png

doc/core_layout.png: $(LAYOUT_DIR)/layout.done layout/core_png.py
	$(PYTHON_EXE) layout/core_png.py $(LAYOUT_DIR)/core.gds $@

doc/column_layout.png: $(LAYOUT_DIR)/layout.done layout/core_png.py
	$(PYTHON_EXE) layout/core_png.py $(LAYOUT_DIR)/column.gds $@ 1200

doc/row4_layout.png: $(LAYOUT_DIR)/layout.done layout/core_png.py
	$(PYTHON_EXE) layout/core_png.py $(LAYOUT_DIR)/row4.gds $@
