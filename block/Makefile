BLOCK_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT := $(patsubst %/,%,$(dir $(BLOCK_DIR)))
OUT := $(PROJECT)/build/block

ifeq ($(FLOW_HOME),)
  $(error FLOW_HOME must point at the OpenROAD-flow-scripts flow folder)
endif

NUM_CORES ?= 4

# Every result, log and report of the flow lands in build/block.
ORFS = $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
  DESIGN_CONFIG=$(BLOCK_DIR)/config.mk WORK_HOME=$(OUT) FLOW_VARIANT=base \
  RESULTS_DIR=$(OUT) LOG_DIR=$(OUT)/logs REPORTS_DIR=$(OUT)/reports \
  OBJECTS_DIR=$(OUT)/objects NUM_CORES=$(NUM_CORES)

.PHONY: all synth clean

all:
	@start=$$(date +%s); cd $(FLOW_HOME) && $(ORFS) finish; \
	  status=$$?; echo "block flow took $$(( $$(date +%s) - start )) s"; exit $$status

synth:
	cd $(FLOW_HOME) && $(ORFS) synth

clean:
	rm -rf $(OUT)
