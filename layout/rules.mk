# ==============================================================================
# rules.mk : the mixer core's GDS from its drawing script
# ==============================================================================

# The script needs the klayout module, which $(PYTHON_EXE) carries here.
LAYOUT_PYTHON := $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
CORE_GDS      := build/layout/mixer_core.gds

.PHONY: layout layout-png

layout: $(CORE_GDS)

$(CORE_GDS): layout/mixer_core.py
	$(LAYOUT_PYTHON) layout/mixer_core.py $@

# The committed picture in doc/, redrawn only on request
layout-png: layout/mixer_core.py
	$(LAYOUT_PYTHON) layout/mixer_core.py $(CORE_GDS) --png doc/layout.png
