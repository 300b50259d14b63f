# Block-level flows (OpenROAD/ORFS on sky130hd + sign-off). Outputs under build/blocks/.
#   make -C blocks allcells                 every row cell of ours (blocks/allcells/cells.txt): PASS/FAIL
#   make -C blocks allcells-damaged         same with one LEF pin moved off its shape: PASS = rejected
.PHONY: allcells allcells-damaged clean
RUN := $(CURDIR)/allcells/run.sh
allcells:
	$(RUN) real
allcells-damaged:
	$(RUN) damaged
clean:
	rm -rf $(CURDIR)/../build/blocks
