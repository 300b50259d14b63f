# Lab fa16_1: a hybrid full adder

Draw `gatelabs__fa16_1` in the sky130 `unithd` frame (2.72 um high, whole 0.46 um sites
wide, VGND and VPWR met1 rails 0.48 um wide):

    SUM  = A xor B xor CIN
    COUT = A.B + CIN.(A xor B)

## The circuit

After the 16-transistor DCVSL-CPL-TG hybrid adder: H = A xor B, SUM = H xor CIN,
COUT = A.H' + CIN.H. H and HN = !H come from the XOR-XNOR module of lab xnx8_1: two pass
nfets make HN's 0s, a pfet stack A.B its 1 at A = B = 0, a feedback pfet gated by H
restores its 1 at A = B = 1, an inverter drives H = !HN, and an nfet stack A.B pulls H
low at A = B = 1 (HN then sits at VDD - Vtn, near the inverter's switching point; without
the stack H falls too slowly at the slow cold corner). (A true DCVSL pull-down for H would
need !A and !B, two more inverters; the feedback pfet does the cross-coupled load's work.)
SUM: a transmission gate (nfet gated by HN, pfet by H) passes CIN while H = 0; while
H = 1 an inverter on CIN, powered from H and HN instead of the rails, drives !CIN. COUT:
transmission gates pass CIN while H = 1 and A while H = 0. Eighteen transistors in the
netlist, two more than the sixteen of "Hybrid-CMOS full adder (DCVSL XOR-XNOR, CPL sum, TG carry)" (section 3) (the stack; and
the H inverter's pfet is two transistors in parallel, which the device list merges into
one device of twice the width: at A = B = CIN = 0, A rising, SUM rises through it and
the SUM inverter's pfet in series). Every output reaches the rails: each is passed
through a full transmission gate or driven from H and HN, which are full swing.

**Timing a chain of fa16_1.** COUT is CIN passed through a transmission gate, never
restored, so n cells in a ripple-carry chain form one RC line of n gates in series. Per-cell
Liberty arcs cannot see the resistance of the gates before a cell: in our 4- and 8-bit chains
OpenSTA was 59-64 % under the extracted ngspice CIN->COUT rise (`docs/m2_chains.md`), and an
unbuffered 8-bit chain failed its simulation. Put a kit buffer on the carry every four bits
(`ripple8_fa16_1_buf4` passes) and check such a chain by simulation, not by STA alone.

What every lab shares (the task, how to find a placement, how each check and the quality
score are computed) is in [docs/labs.md](../../docs/labs.md); the grammar of the `.sym`
and `.route` files is in [docs/format.md](../../docs/format.md).

## Pins

| pin | direction |
|---|---|
| A, B, CIN | input |
| SUM, COUT | output |

## What you decide

`skeleton.sym` lists the seventeen devices with their width ranges and leaves the strips
empty. Hints that leave the placement to you:

- The n graph has two components: the stack that pulls H low with the H inverter's
  nfet, on H, N and VGND, where every node has an even degree; and the rest (the pass
  pair, the transmission gates' nfets, the CIN inverter's nfet), with two odd nodes.
- The p graph is connected with two odd nodes.
- The H inverter's pfet may be one finger (a p finger reaches 1.00 um) or several; a
  second finger adds an edge between H and VPWR and changes which nodes are odd.
- H and HN gate devices in every part of the adder, and gate contacts of the same net in
  different columns must be wired to each other: with the pins, these wires cross the
  whole cell through the band of gate contacts, where little room is left. Cheap bends
  (`cost bend=30`) and dear met1 (`met1=10`) helped the reference route; a block router
  must still reach the pins from met1.
- The pfet stack A.B raises HN at A = B = 0 (on the slowest arc the adder bench measured), but
  the wider it is, the less room is left for those crossings.
- H gates four devices and HN five; the feedback pfet's gate must reach H, not HN. A gate
  not joined to its net shows in LVS as an extra net.

## Checks particular to this lab

`sim` checks SUM and COUT on all eight input vectors; `contention` has nothing to check
and passes.

## Grading

    gatelabs build my_fa16_1/
    gatelabs grade --lab fa16_1 my_fa16_1/             # a folder with fa16_1.sym + fa16_1.route
    gatelabs grade --lab fa16_1 gatelabs__fa16_1.mag   # or a .mag, or a .gds
    gatelabs grade --lab fa16_1 my_fa16_1/ --json      # machine-readable
    gatelabs grade --lab fa16_1 submissions/           # a whole class: gradebook.csv beside it

The exit status is 0 only when every check passes. Reports (`report.txt`, `report.json`),
scratch files and DRC pictures land in `build/grade/fa16_1/<submission>/` (`--out` moves
them).
