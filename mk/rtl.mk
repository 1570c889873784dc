SHARED_RTL := rtl/sample_clock.sv rtl/thermometer.sv rtl/pwm_encoder.sv rtl/combiner2.sv rtl/rc_timer_control.sv
RTL_SOURCES := rtl/adc_logic.sv $(SHARED_RTL)

.PHONY: rtl rtl-test logic-cosim
all: rtl
rtl: build/rtl/adc_logic_tb.vvp build/rtl/adc_logic_cosim.vvp

build/rtl/adc_logic_tb.vvp: $(RTL_SOURCES) rtl/adc_logic_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s adc_logic_tb -o $@ $^

build/rtl/adc_logic_cosim.vvp: $(RTL_SOURCES) rtl/adc_logic_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s adc_logic_cosim -o $@ $^

rtl-test: build/rtl/adc_logic_tb.vvp
	vvp -n $<

# d_cosim finds the image relative to the project root
logic-cosim: build/rtl/adc_logic_cosim.vvp
	ngspice -b benches/logic_cosim.sp > build/rtl/logic_cosim.log 2>&1 || { tail -20 build/rtl/logic_cosim.log; exit 1; }
	@grep -E '^failures' build/rtl/logic_cosim.log
	@grep -qE '^failures = 0(\.0+e\+00)?$$' build/rtl/logic_cosim.log
