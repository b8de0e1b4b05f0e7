# ==============================================================================
# rules.mk : the GDS of the core and the analog level
# ==============================================================================

# The scripts need the klayout module, which $(PYTHON_EXE) carries here.
LAYOUT_PYTHON := $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
CORE_GDS      := build/layout/mixer_core.gds
LEVEL_GDS     := build/layout/mixer.gds

.PHONY: layout layout-png resistance

layout: $(CORE_GDS) $(LEVEL_GDS)

$(CORE_GDS): layout/mixer_core.py
	$(LAYOUT_PYTHON) layout/mixer_core.py $@

# The level draws the core again from its script, so a forced remake of the
# level remakes the core's GDS too.
$(LEVEL_GDS): layout/mixer.py layout/mixer_core.py $(CORE_GDS)
	$(LAYOUT_PYTHON) layout/mixer.py $@

# The committed pictures in doc/, redrawn only on request
layout-png: layout/mixer_core.py layout/mixer.py
	$(LAYOUT_PYTHON) layout/mixer_core.py $(CORE_GDS) --png doc/layout.png
	$(LAYOUT_PYTHON) layout/mixer.py $(LEVEL_GDS) --png doc/layout-level.png

# Squares and cuts of the vdd, sense, rep and tap paths, counted from the
# scripts' own coordinates with the kit's typical sheet and via values
resistance:
	$(LAYOUT_PYTHON) layout/mixer.py --resistance
