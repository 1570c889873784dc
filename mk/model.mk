# real-number model of the modulator around the product's logic, in Verilator
MODEL_RTL := $(filter-out %_tb.sv %_cosim.sv,$(wildcard rtl/*.sv))
MODEL_SOURCES := model/adc_model.sv model/model_top.sv $(MODEL_RTL)

# Loops are unrolled to four iterations at most: the matrix loops fully unrolled give 75 MB of C++.
VERILATOR_MODEL := verilator --binary --timing --sched-zero-delay -O2 --unroll-count 4 --build-jobs 2 \
	-MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O1"

.PHONY: model logic-bench
all: model
model: build/model/model build/model/model4 build/model/logic_bench

# Verilator 5.032 rejects --sched-zero-delay; 5.046 builds the model
VERILATOR_CHECK := verilator --version | awk '{ split($$2, v, "."); if (v[1] < 5 || (v[1] == 5 && v[2] < 46)) { \
	print "model: Verilator " $$2 " is first on PATH; the model needs 5.046 or later" > "/dev/stderr"; exit 1 } }'

build/model/model: $(MODEL_SOURCES)
	@$(VERILATOR_CHECK)
	@mkdir -p $(@D)
	$(VERILATOR_MODEL) --top-module model_top -Mdir $(@D)/model_top -o ../model $^ > $(@D)/model.log 2>&1 \
		|| { tail -20 $(@D)/model.log; exit 1; }

# the fourth-order converter: the same model with pair B, around adc4's logic
build/model/model4: model/adc_model.sv model/model4_top.sv $(MODEL_RTL)
	@$(VERILATOR_CHECK)
	@mkdir -p $(@D)
	$(VERILATOR_MODEL) --top-module model4_top -Mdir $(@D)/model4_top -o ../model4 $^ > $(@D)/model4.log 2>&1 \
		|| { tail -20 $(@D)/model4.log; exit 1; }

build/model/logic_bench: model/logic_bench.sv $(MODEL_SOURCES)
	@$(VERILATOR_CHECK)
	@mkdir -p $(@D)
	$(VERILATOR_MODEL) --top-module logic_bench -Mdir $(@D)/logic_top -o ../logic_bench $^ > $(@D)/logic_bench.log 2>&1 \
		|| { tail -20 $(@D)/logic_bench.log; exit 1; }

logic-bench: build/model/logic_bench
	python3 model/logic_bench.py
