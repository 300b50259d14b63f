# Block-level flows (OpenROAD/ORFS on sky130hd + sign-off). Outputs under build/blocks/.
#   make -C blocks allcells                 every row cell of ours (blocks/allcells/cells.txt): PASS/FAIL
#   make -C blocks chains-test              4-bit ripple-carry chains (blocks/chains/chains.txt)
#   make -C blocks chains                   every chain (4 and 8 bits)
#   make -C blocks domains                  M3 cells among kit cells, VDDL strap
#   make -C blocks refresh                  every chain and the allcells block, their committed
#                                           reports replaced by this run's (make blocks-refresh)
.PHONY: allcells chains chains-test domains refresh clean
RUN := $(CURDIR)/allcells/run.sh
allcells:
	$(RUN) real
chains-test:
	$(CURDIR)/chains/run.sh test
chains:
	$(CURDIR)/chains/run.sh all
domains:
	$(CURDIR)/domains/run.sh
refresh:
	$(CURDIR)/chains/run.sh refresh
	$(RUN) refresh
clean:
	rm -rf $(CURDIR)/../build/blocks
