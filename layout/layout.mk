#-----------------------------------------------------------------------------------------------
# layout.mk   the drawn leaves' GDS and their datasheet picture
#-----------------------------------------------------------------------------------------------
#   make layout       build/gds/LEAF.gds from layout/LEAF.py (gdstk), every leaf
#   make layout-png   doc/core_array.png and doc/leaves.png, generated files, from the GDS
#                     (KLayout's module)
PY         ?= python3
PYTHON_EXE ?= python3
LEAVES     := core_array cil_mirror out_branch out_filter pdown startup

.PHONY: layout layout-png
# always redrawn (a few seconds): a planted fault's patch must never meet a stale GDS
layout:
	mkdir -p build/gds
	set -e; for c in $(LEAVES); do $(PY) layout/$$c.py build/gds/$$c.gds; done

layout-png: layout
	$(PYTHON_EXE) layout/plot_leaves.py --size=1200x600 doc/core_array.png build/gds/core_array.gds
	$(PYTHON_EXE) layout/plot_leaves.py doc/leaves.png build/gds/core_array.gds \
	  build/gds/cil_mirror.gds / build/gds/out_branch.gds build/gds/out_filter.gds \
	  build/gds/pdown.gds build/gds/startup.gds
