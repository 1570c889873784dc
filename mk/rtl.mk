SHARED_RTL := rtl/pair_a_logic.sv rtl/sample_clock.sv rtl/thermometer.sv rtl/pwm_encoder.sv rtl/combiner2.sv \
	rtl/rc_timer_control.sv
RTL_SOURCES := rtl/adc_logic.sv $(SHARED_RTL)
RTL4_SOURCES := rtl/adc4_logic.sv rtl/combiner4.sv $(SHARED_RTL)

.PHONY: rtl rtl-test rtl4-test logic-cosim
all: rtl
rtl: $(addprefix build/rtl/,adc_logic_tb.vvp adc_logic_cosim.vvp adc4_logic_tb.vvp adc4_logic_cosim.vvp)

# each image is named after its top module
build/rtl/adc_logic_tb.vvp build/rtl/adc_logic_cosim.vvp: $(RTL_SOURCES)
build/rtl/adc4_logic_tb.vvp build/rtl/adc4_logic_cosim.vvp: $(RTL4_SOURCES)
build/rtl/%.vvp: rtl/%.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s $* -o $@ $^

rtl-test: build/rtl/adc_logic_tb.vvp
	vvp -n $<

# the recorded codes and words are read at run time
rtl4-test: build/rtl/adc4_logic_tb.vvp tests/cases/combiner4_codes.txt
	vvp -n $<

# d_cosim finds the image relative to the project root
logic-cosim: build/rtl/adc_logic_cosim.vvp
	ngspice -b benches/logic_cosim.sp > build/rtl/logic_cosim.log 2>&1 || { tail -20 build/rtl/logic_cosim.log; exit 1; }
	@grep -E '^failures' build/rtl/logic_cosim.log
	@grep -qE '^failures = 0(\.0+e\+00)?$$' build/rtl/logic_cosim.log
