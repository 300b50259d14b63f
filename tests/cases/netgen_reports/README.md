# netgen reports read by the unit tests of src/signoff/lvs.rs

Real reports, as netgen 1.5.321 wrote them (`netgen -batch lvs` with the kit's
sky130A_setup.tcl, as `signoff::lvs` runs it), kept whole and byte for byte (trailing blanks
included). The tests read them as they are and damage copies in memory: cut after a header,
cut at half, cut before the final result, one line garbled, the pin tables removed, the
"Property errors were found." line removed.

| file | cell | how it was made | what it shows |
| --- | --- | --- | --- |
| match_tg_1.txt | gatelabs__tg_1 | tg_1 as built from cells/tg_1 against its CDL (`signoff_lvs_cells::every_cell_matches_its_cdl_in_sign_off_lvs`) | a clean report |
| property_tg_1.txt | gatelabs__tg_1 | the same layout against a CDL copy with MN's W times 1.015 (`signoff_lvs_cells::a_w_or_l_just_past_netgens_tolerance_fails_lvs_and_just_inside_passes`, tg_1_MN_w_past) | a property mismatch with "Property errors were found." |
| property_pins_tgmaj_1.txt | gatelabs__tgmaj_1 | tgmaj_1 against a CDL copy with MNA's W times 1.015 (tgmaj_1_MNA_w_past) | a property mismatch beside failed pin matching, without "Property errors were found." |
| graphs_inv_1.txt | sky130_fd_sc_hd__inv_1 | the kit inv_1 without its nfet drain contacts against its kit netlist (`signoff_lvs::removing_the_nmos_drain_contacts_fails_lvs`) | a net mismatch listing; the cell's pin table left open by netgen |
| devices_inv_1.txt | sky130_fd_sc_hd__inv_1 | the kit inv_1's extraction (as `signoff_lvs::extracted_inv_matches_the_kit_netlist` makes it) against the reference below: a second pfet beside the first (merged: `(2->1)`) and a second nfet with its gate on Y, between VGND and A | net and device mismatch listings, `(no matching instance)` |
| pins_inv_1.txt | sky130_fd_sc_hd__inv_1 | the kit inv_1 against its kit netlist with A and Y swapped on the devices (`signoff_lvs::a_reference_with_swapped_pins_fails_lvs`) | failed pin matching |

The reference of devices_inv_1.txt:

```
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 VGND Y A VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
```
