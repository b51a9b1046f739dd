# CORE LAYOUT

PYTHON_EXE ?= python3

.PHONY: layout layout-png
layout: build/gds/coqdiv8_core.gds

build/gds/coqdiv8_core.gds: layout/core.py
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/core.py $@

layout-png: doc/coqdiv8_core_layout.png

doc/coqdiv8_core_layout.png: build/gds/coqdiv8_core.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@
