# Layout of the core

LAYOUT_DIR := build/layout
LAYOUT_SCRIPTS := $(wildcard layout/*.tcl)
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png

layout: $(LAYOUT_DIR)/core.gds

# Magic ends with status 0 even when the script stops on an error, so the
# log is searched and the GDS must exist.
$(LAYOUT_DIR)/core.gds: $(LAYOUT_SCRIPTS)
	rm -rf $(LAYOUT_DIR)
	mkdir -p $(LAYOUT_DIR)
	cd $(LAYOUT_DIR) && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/core.tcl > magic.log 2>&1
	@grep "^layout:" $(LAYOUT_DIR)/magic.log
	@! grep -iE "^(error|.*invalid command|.*can't read)" $(LAYOUT_DIR)/magic.log
	test -s $@

layout-png: doc/core_layout.png

doc/core_layout.png: $(LAYOUT_DIR)/core.gds layout/core_png.py
	$(PYTHON_EXE) layout/core_png.py $< $@
