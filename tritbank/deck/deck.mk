# OWN RULE DECK
# The abutment array comes from signoff run and the block from make block. The runner fails on a layout
# that is missing, so this target runs after both.
DECK_LAYOUTS := $(GDS) build/signoff/tritbank/abutment/placed.gds $(BLOCK_RESULTS)/6_final.gds

.PHONY: deck
deck: $(GDS) $(BLOCK_RUN)/blockcheck.txt
	$(PYTHON) -m tritbank.deck $(DECK_LAYOUTS)
