# Block-level flows (OpenROAD/ORFS on sky130hd + sign-off). Outputs under build/blocks/.
#   make -C blocks allcells                 every row cell of ours (blocks/allcells/cells.txt): PASS/FAIL
#   make -C blocks allcells-damaged         same with one LEF pin moved off its shape: PASS = rejected
#   make -C blocks allcells-standin         proof of the flow with kit cells renamed gatelabs__*
#   make -C blocks allcells-standin-damaged proof that the damaged copy is rejected
#   make -C blocks allcells-selftest        both stand-in runs
RUN := $(CURDIR)/allcells/run.sh
.PHONY: allcells allcells-damaged allcells-standin allcells-standin-damaged allcells-selftest clean
allcells:
	$(RUN) real
allcells-damaged:
	$(RUN) damaged
allcells-standin:
	$(RUN) standin
allcells-standin-damaged:
	$(RUN) standin-damaged
allcells-selftest: allcells-standin allcells-standin-damaged
clean:
	rm -rf $(CURDIR)/../build/blocks
