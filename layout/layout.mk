#-----------------------------------------------------------------------------------------------
# layout.mk   core_array GDS and its datasheet picture
#-----------------------------------------------------------------------------------------------
#   make layout       build/gds/core_array.gds from layout/core_array.py (gdstk)
#   make layout-png   doc/core_array.png, a generated file, from the GDS (KLayout's module)
PY         ?= python3
PYTHON_EXE ?= python3

.PHONY: layout layout-png
# always redrawn (under a second): a planted fault's patch must never meet a stale GDS
layout:
	mkdir -p build/gds
	$(PY) layout/core_array.py build/gds/core_array.gds

layout-png: layout
	$(PYTHON_EXE) layout/plot_array.py build/gds/core_array.gds doc/core_array.png
