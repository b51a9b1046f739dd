# COUNTER FOR D_COSIM

IVERILOG ?= iverilog

.PHONY: rtl
rtl: build/coqdiv8_counter.vvp

build/coqdiv8_counter.vvp: rtl/coqdiv8_counter.sv
	@mkdir -p build
	$(IVERILOG) -g2012 -Wall -o $@ $<
