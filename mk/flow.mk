FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK := $(CURDIR)/build/flow
FLOW_TOOLS_HOME := $(FLOW_WORK)/home

.PHONY: flow logic-flow

# Yosys, Qt and KLayout write under /tmp and HOME unless pointed into build/. With TERM unset
# or dumb (an empty CI shell) Yosys and its ABC wait on each other for ever at the first ABC
# pass, so the flow gets TERM=xterm.
flow:
	@mkdir -p $(FLOW_TOOLS_HOME)/tmp $(FLOW_TOOLS_HOME)/runtime $(FLOW_TOOLS_HOME)/state $(FLOW_TOOLS_HOME)/klayout
	chmod 700 $(FLOW_TOOLS_HOME)/runtime
	TERM=xterm TMPDIR=$(FLOW_TOOLS_HOME)/tmp XDG_RUNTIME_DIR=$(FLOW_TOOLS_HOME)/runtime XDG_STATE_HOME=$(FLOW_TOOLS_HOME)/state \
	KLAYOUT_HOME=$(FLOW_TOOLS_HOME)/klayout \
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk FLOW_HOME=$(FLOW_HOME) WORK_HOME=$(FLOW_WORK) \
		FLOW_VARIANT=base PDK_ROOT=$(PDK_ROOT)
	FLOW_WORK=$(FLOW_WORK) flow/corners.sh

# the flow's own output goes to a log, so that only the figures reach stdout
logic-flow:
	@mkdir -p $(FLOW_WORK)
	@$(MAKE) --no-print-directory flow > $(FLOW_WORK)/flow.log 2>&1 || { tail -n 20 $(FLOW_WORK)/flow.log >&2; exit 1; }
	@python3 flow/report.py
