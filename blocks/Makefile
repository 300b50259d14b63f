# Block-level flows (OpenROAD/ORFS on sky130hd + sign-off). Outputs under build/blocks/.
#   make -C blocks allcells                 every row cell of ours (blocks/allcells/cells.txt): PASS/FAIL
#   make -C blocks allcells-damaged         same with one LEF pin moved off its shape: PASS = rejected
#   make -C blocks chains-test              4-bit ripple-carry chains (blocks/chains/chains.txt)
#   make -C blocks chains                   every chain (4 and 8 bits)
#   make -C blocks domains                  M3 cells, VDDL strap, and the VDDL-VPWR short rejected
#   make -C blocks domains-damaged          the same with lsup_1's X LEF pin moved: PASS = rejected
#   make -C blocks refresh                  every chain and the allcells block, their committed
#                                           reports replaced by this run's (make blocks-refresh)
.PHONY: allcells allcells-damaged chains chains-test domains domains-damaged refresh clean
RUN := $(CURDIR)/allcells/run.sh
allcells:
	$(RUN) real
allcells-damaged:
	$(RUN) damaged
chains-test:
	$(CURDIR)/chains/run.sh test
chains:
	$(CURDIR)/chains/run.sh all
domains:
	$(CURDIR)/domains/run.sh
domains-damaged:
	$(CURDIR)/domains/run.sh damaged-lef
refresh:
	$(CURDIR)/chains/run.sh refresh
	$(RUN) refresh
clean:
	rm -rf $(CURDIR)/../build/blocks
