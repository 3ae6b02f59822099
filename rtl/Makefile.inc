# Logic for ngspice d_cosim (ivlng loads the .vvp that iverilog writes)

IVERILOG ?= iverilog
RTL_BUILD := build/rtl
LOGIC_SOURCES := rtl/tm_seq.sv rtl/fast_lock.sv rtl/thistle_logic.sv

.PHONY: rtl
rtl: $(RTL_BUILD)/thistle_logic.vvp

$(RTL_BUILD)/thistle_logic.vvp: $(LOGIC_SOURCES)
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s thistle_logic -o $@ $(LOGIC_SOURCES)
