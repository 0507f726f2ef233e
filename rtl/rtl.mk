# Logic for the d_cosim boundary (included by the top-level Makefile)
RTL_SOURCES := rtl/sarvessa_cosim.sv rtl/sarvessa_digital.sv

build/rtl/sarvessa_cosim.vvp: $(RTL_SOURCES)
	mkdir -p $(@D)
	rm -f $@
	iverilog -g2012 -s sarvessa_cosim -o $@ $(RTL_SOURCES) 2>&1 | { grep -v "sorry: constant selects" || true; }
	test -s $@
