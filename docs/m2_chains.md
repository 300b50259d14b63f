# M2 ripple-carry chains

An adder cell is judged by how it behaves when a real router has wired it into a chain: 4- and
8-bit ripple-carry adders, placed and routed by OpenROAD, signed off, then simulated after routing.
The chains live in `blocks/chains/` (issue 14); the lead merges this section into `docs/m2.md`.

## What is run, per block

`blocks/chains/flow.py` builds `ripple<n>_<cell>` from one line of `blocks/chains/chains.txt`:

1. a structural netlist `A0..A<n-1>, B0.., CIN -> S0..S<n-1>, COUT`, bit i's COUT driving bit i+1's CIN;
2. ORFS (sky130hd) place and route with the kit's tap and fill cells; the netlist is kept as written
   (no resizing or buffering);
3. sign-off of the merged `6_final.gds`: Magic `drc(full)` 0, the kit KLayout deck (feol, beol,
   offgrid) 0, netgen LVS unique against OpenROAD's powered netlist (kit SPICE, our CDLs);
4. OpenSTA with the Liberty of the cell and OpenRCX's SPEF: CIN -> COUT (rise and fall) and the
   worst input -> S<n-1>, at tt and ss;
5. Magic extraction of the flat routed block with parasitic C, and with R and C (`extresist`);
   ngspice at tt 27 C 1.80 V and ss 125 C 1.60 V (model lines from `gatelabs spice-models`, the
   characterizer's own). Inputs are ideal ramps of 100 ps (0-100 %, i.e. 60 ps 20-80 %, the slew
   OpenSTA is given), every output loaded with 5 fF (OpenSTA's load too). Vectors: the
   carry-propagate vector (A = 0101.., B = its complement, CIN rising then falling), then 50 random
   vector pairs (seed 14), each vector held for three times OpenSTA's worst input -> S<n-1> delay.
   Every output at the end of every vector must equal the Verilog model (iverilog on the same
   structural netlist with the cell's Verilog model; the model itself is checked to be A+B+CIN).
6. Measured: CIN -> COUT (50 % to 50 %) on the carry-propagate vector with the RC and with the C-only
   extraction (20 ps step), and the energy per addition = VDD x the supply charge over the 100 random
   vector changes / 100 (input sources' own energy not counted, like the M1 bench).

A damaged copy must be rejected: the 4-bit kit chain routed with S1 and S2 swapped signs off against
its own netlist, so only the post-route simulation against the model can catch it; with our cells,
the 4-bit chain of the first of them with its SUM LEF pin moved off its shape (allcells' damage).

## Chain table

"CIN->COUT" is the slower edge of the post-route (RC) simulation; per bit = (8-bit - 4-bit) / 4.
Area is the cells' area (n x the adder, plus buffers if any), not the die. Written by
`blocks/chains/table.py` from the last `make chains`.

<!-- chain table: begin (blocks/chains/table.py) -->
<!-- chain table: end -->

fa16_1 and fa28_1 (drawn in another branch) join with one line each in `blocks/chains/chains.txt`:
`fa16_1 4 8` and `fa28_1 4 8`; then `make chains` fills their rows.

## OpenSTA against the post-route simulation

