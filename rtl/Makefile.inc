# RTL models for the ngspice d_cosim benches (run from the project root)

RTL_BUILD := build/rtl

.PHONY: rtl
rtl: $(RTL_BUILD)/test_sequencer.vvp

# Only one top-level module may be elaborated, because the ivlng shim takes
# its ports from the first root module it finds.
$(RTL_BUILD)/%.vvp: rtl/%.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s $* -o $@ $<
