# BLOCK PLACE AND ROUTE
# The flow's make does not see changes to our views and scripts, so every run starts from an empty
# run folder of its own.
BLOCK_RUN := build/block
BLOCK_RESULTS := $(BLOCK_RUN)/results/sky130hd/tritbank_block/base
BLOCK_REPORTS := $(BLOCK_RUN)/reports/sky130hd/tritbank_block/base
BLOCK_INPUTS := $(wildcard block/*.v block/*.sdc block/*.tcl block/*.mk) tritbank/taps.py tritbank/catalog.py \
	lef/tritbank.lef $(CORNERS:%=lib/tritbank__%.lib) $(GDS)

.PHONY: block
block: $(BLOCK_RUN)/blockcheck.txt

# TRIT NETS OF THE FINAL NETLIST
$(BLOCK_RUN)/blockcheck.txt: $(BLOCK_RUN)/final_pg.v tritbank/blockcheck.py tritbank/catalog.py
	$(PYTHON) -m tritbank.blockcheck --netlist $< > $@.part
	mv $@.part $@
	cat $@

$(BLOCK_RUN)/final_pg.v: $(BLOCK_INPUTS)
	@test -f "$(FLOW_HOME)/Makefile" || { echo "block: no ORFS at FLOW_HOME='$(FLOW_HOME)'" >&2; exit 1; }
	rm -rf $(BLOCK_RUN)
	mkdir -p $(BLOCK_RUN)
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/config.mk \
		WORK_HOME=$(CURDIR)/$(BLOCK_RUN) NUM_CORES=$(JOBS) finish > $(BLOCK_RUN)/flow.log 2>&1 \
		|| { tail -n 60 $(BLOCK_RUN)/flow.log; echo "block: the flow failed, see $(BLOCK_RUN)/flow.log" >&2; exit 1; }; \
	echo "block: flow took $$(( $$(date +%s) - start )) s with NUM_CORES=$(JOBS)"
	@test -f $(BLOCK_REPORTS)/5_route_drc.rpt || { echo "block: no report from detailed routing" >&2; exit 1; }
	@echo "block: detailed routing left $$(grep -c '^violation type' $(BLOCK_REPORTS)/5_route_drc.rpt) violations"
	PDK_ROOT=$${PDK_ROOT:-/opt/pdk} RESULTS_DIR=$(CURDIR)/$(BLOCK_RESULTS) TRITBANK_HOME=$(CURDIR) \
		sta -no_init -no_splash -exit block/ss_timing.tcl > $(BLOCK_RUN)/ss_timing.rpt 2>&1 \
		&& grep -q '^worst slack min' $(BLOCK_RUN)/ss_timing.rpt \
		|| { cat $(BLOCK_RUN)/ss_timing.rpt; echo "block: ss timing failed" >&2; exit 1; }
	@grep '^worst slack' $(BLOCK_RUN)/ss_timing.rpt | sed 's/^/block: ss /'
	RESULTS_DIR=$(CURDIR)/$(BLOCK_RESULTS) OUT=$(CURDIR)/$@ openroad -no_init -no_splash -exit block/final_pg.tcl \
		> $(BLOCK_RUN)/final_pg.log 2>&1 && test -s $@ || { cat $(BLOCK_RUN)/final_pg.log; exit 1; }
