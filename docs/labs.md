# The labs: what you decide, and how it is graded

Every lab asks for one cell of the library, drawn from its netlist: a folder
`labs/<lab>/` holds the lab sheet (`README.md`: what the cell does, its circuit, its pins,
what is particular to it), `lab.toml` (what the grader checks) and a skeleton to start
from. This page is what all sixteen labs share: the task, the ideas behind a good
placement, and how each check and the quality score are computed. The grammar of the two
source files is [format.md](format.md). Two labs are worked through from device list to
graded cell in [labs_worked.md](labs_worked.md) (tg_1 and mux2i_1): those are their
answers, so try a lab first.

## The task

The skeleton, `labs/<lab>/skeleton.sym` and `skeleton.route`, gives the frame
(`template`), the pins, the lab's **device list** and empty strips:

    device MN n g=EN d=A s=Y w=0.36..0.63 l=0.15
    ...
    strip n :
    strip p :

It places nothing. You write the strips, which say where each device sits and which
devices share diffusion, and the router script, which says how the nets are wired. Copy
the two files into a folder of your own as `<lab>.sym` and `<lab>.route`, then build and
grade it:

    gatelabs build my_<lab>/                    # GDS, LEF and .mag in build/cells/my_<lab>/
    gatelabs grade --lab <lab> my_<lab>/        # every check, and the quality score

As shipped, the skeleton does not build: the build names each device of the list that
has no place in the strips, one sentence per device with the file and line of its
`device` line, and every later check scores 0. A submission may instead be a `.mag`
drawn in Magic or a `.gds` from any editor (the sheet's pins labelled on li1, VPWR and
VGND on met1; keep the implant bands across the full cell width as the builder draws
them, or the template check and the KLayout deck flag the edges).

### The device list

One line per device as LVS sees the lab's netlist (parallel fingers merged into one):

| part | meaning |
|---|---|
| name | the netlist's instance name (of the first finger), as messages name it |
| kind | the strip kind it goes in: `n`, `p` or `n.lvt` |
| `g=` | the gate net |
| `d=`, `s=` | the two diffusion nets, either way round |
| `w=<min>..<max>` | the allowed **total** width in um, summed over the device's fingers |
| `l=` | the gate length |

The range is 0.75 to 1.5 times the reference cell's width of that device, rounded inward
to the 5 nm grid and never below the narrowest width the kit models (0.36 um for
`nfet_01v8` and `pfet_01v8_hvt`, 0.42 um for `nfet_01v8_lvt`); a lab may state other
factors in its `lab.toml` (`[sizing]`). The builder refuses strips that do not realize
exactly these devices, and LVS refuses a width outside its range.

## What you decide

### Which devices share diffusion

Draw each strip kind's **diffusion graph**: every diffusion net is a node and every
device an edge between its two nets, labelled with its gate. In a strip, two neighbouring
devices share the contact between them, so they must have that net in common: a strip,
read from left to right, walks the graph along edges, each device once. A walk that uses
every edge of a connected graph is an **Euler path**. One exists when no node, or exactly
two, have an odd number of edges; it starts and ends at the two odd ones.

- Devices of a graph with several components cannot share one run: a component is a run
  of its own.
- A component with 2k odd nodes needs k runs.
- Runs of one kind in one row are separated by a **break**, `. . .` (no diffusion, no gate,
  no diffusion), which costs three column positions, 0.72 um.
- A device drawn as two fingers (`Z A VGND A Z`: one nfet gated by A between Z and VGND)
  adds a second edge between the same two nets, which makes both of them change from odd
  to even or back. An extra finger can thus save a break, at the cost of one gate column.
- A node between two devices in series that nothing else touches can stay uncontacted:
  `~M` puts no contact and no wire there (it must sit between two gates).

### The column order: one path for n and p

An n device and a p device in the same gate column share one poly line and one gate
contact, so they must have the same gate net. A p gate whose column has no n gate (or the
reverse) costs a column of its own, and the other strip must break or end there, since
diffusion cannot continue past a column with no gate. So look for an Euler path of the n
graph and one of the p graph that visit the gates in the **same order**: then every gate
column serves one n and one p device and the cell is as narrow as its longer strip.
Since a graph usually has several Euler paths (other start nodes, other choices at each
node, either direction), try the paths of the graph with fewer choices against those of
the other.

An example outside the labs, Y = !(A.B + C):

```sym
# n: A and B in series from Y to VGND (inner node M), C from Y to VGND.
# p: A and B in parallel from VPWR to K, C from K to Y.
cell gatelabs__doc_aoi21
template unithd
pins A:in B:in C:in Y:out
device MNA n g=A d=Y s=M w=0.49..0.975 l=0.15
device MNB n g=B d=M s=VGND w=0.49..0.975 l=0.15
device MNC n g=C d=Y s=VGND w=0.36..0.63 l=0.15
device MPA p g=A d=K s=VPWR w=0.75..1.50 l=0.15
device MPB p g=B d=K s=VPWR w=0.75..1.50 l=0.15
device MPC p g=C d=Y s=K w=0.75..1.50 l=0.15
strip n w=0.42 : VGND C Y A@0.65 ~M B@0.65 VGND
strip p w=1.00 : Y C K A VPWR B K
```

```route
router negotiated
```

Every node of the n graph (Y, M, VGND) has two edges, so any node can start its path and
the n gates can come in any order. The p graph has two odd nodes, K (three edges) and Y
(one): its paths start at Y, so C comes first, then A and B in either order. The n path
VGND-C-Y-A-M-B-VGND has that order too: three shared gate columns, seven positions, five
sites. With the n path VGND-B-M-A-Y-C-VGND instead, column 2 would carry B on one strip
and C on the other, and the build stops:

```text
doc_aoi21.sym:13: gate column 2 carries `B` on one strip and `C` on the other: mark both `/B` and `/C` to split the column
```

### Split columns

A transmission gate's nfet and pfet take complementary gates (EN and EN_B) between the
same two nets. Marked `/EN` in the n strip and `/EN_B` in the p strip, the two share one
column on separate poly lines, each with its own gate contact. The two contacts need
0.54 um between the strips' contact limits, so a split column takes narrower devices than
the frame allows: in a `unithd` row the n and the p width at that column add up to at
most 1.115 um (0.42 + 0.62 fits, 0.52 + 0.64 does not), and the build says how much room
is left when they do not.

### Widths and fingers

A strip's `w=` sets every device in it; `net@<um>` gives one device its own width. A
contact between devices of two widths fits the narrower one. A device's total over its
fingers must lie in its range, and each finger must fit the row:

| frame, row | n (`nfet_01v8`) | n.lvt (`nfet_01v8_lvt`) | p (`pfet_01v8_hvt`) |
|---|---|---|---|
| `unithd`, and each row of `double` | 0.65 um | 0.515 um | 1.00 um |

A device whose range starts above its row's limit has to be drawn in fingers. Within the
range the width is a circuit choice: a wider device drives harder but loads the net on its
gate and adds diffusion capacitance. Where two devices fight (a keeper or feedback pfet
against the nfets that pull its node down, a level shifter's pull-downs against its
cross-coupled loads) the ratio matters: the build accepts both ends of both ranges, the
simulation or the contention sweep may not.

### Several strips, rows and breaks

Strips of one kind may share a row with `. . .` between them, and an `n.lvt` strip counts
as an n strip. Pad a strip on the left with `.` to start it further right. In the
`double` frame each row has its own n and p strips (`row=0`, `row=1`); a pfet on VDDL
gets a well island of its own ([m3.md](m3.md)), which keeps a distance from the other pfets
and from the cell edges.

### The router script

The routers wire every net on li1 and met1 between the contacts (format.md, "The router
script"). `router negotiated` routes all nets and lets them negotiate shared space;
`order`, `cost`, `net`, `block` and `fixed` lines help where it needs help. What makes a
placement hard to route is mostly the placement: a net whose contacts sit in different
columns of the n and the p strip must cross the band of gate contacts between them, and so
must every gate net that also reaches a diffusion, while the gate contacts leave little
room there; and the wider the devices, the closer their diffusion comes to that band and
the less room is left. A placement whose n and p strips put the same nets one above the
other routes with short vertical wires. When a router gives up it names each net it could
not route and what was in the way; change the order or the costs, or the placement.

### Cell width

Positions (tokens) are 0.24 um apart from 0.28 um, and the cell is as many 0.46 um sites
as its last column needs:

| positions | 3 | 5 | 7 | 9 | 11 | 13 | 15 | 17 | 19 | 21 | 23 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sites | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 |

Every device of a run costs one gate column (two positions) and every break three
positions. A VDDL well island can widen a `double` cell beyond this.

## How a submission is graded

`gatelabs grade --lab <lab> <submission>` runs eight checks in this order, each scoring 0
to 1 with a reason; a check passes at 1, the submission passes when all eight do, and the
score is their sum out of 8. A check that needs what an earlier one produces (everything
needs `build`; `lvs`, `sim` and `contention` need `extract`) scores 0 and says it was not
run and which check failed. Reports go to `build/grade/<lab>/<submission>/`
(`report.txt`, `report.json`; `--out` moves them); `--json` prints JSON. A folder of
submissions (one subfolder, `.mag` or `.gds` each) is graded in parallel into a gradebook
(`gradebook.csv` beside the folder, or `--csv <file>`): one row per submission, a score
column per check, the total, whether it passed, the quality sub-scores and the first
failing check with the first line of its reason. The exit status is 0 only when every
check of every submission passes.

Values: the grader's settings, not measurements: src/grade/sim.rs (`LOAD_FF`, `SLEW_PS`,
`HOLD_NS`, `SAMPLE_BEFORE_END_PS`), src/grade/lab.rs (`vol_max`, `voh_min`: 10 % and 90 % unless
a lab states a swing), src/crossing.rs (`Sweep::full`, `SWING_HIGH`, `SWING_LOW`),
src/grade/submission.rs (`MAX_FILE_BYTES`, `MAX_SOURCE_BYTES`), src/grade/quality.rs
(`WIDTH_LOSS_PER_SITE`, `DELAY_RESOLUTION_PS`, `ENERGY_RESOLUTION_FJ`); the two corners of `sim`
are the specification's, section 4.3.

| check | how it is computed |
|---|---|
| `build` | The submission becomes a GDS whose top cell is the lab's cell. A symbolic source is parsed (errors at file:line), its strips are checked against the **lab's** device list (whatever `device` lines the submission itself carries): every listed device must be there with its gate, its two nets, its length and its total width in range, and no other; every problem is one sentence with file and line. Then the cell is drawn and routed, and each signal pin must leave a block router a way out (a via landing that leads on met1 to a side edge, or to a via2 with met2 free to the top or bottom edge). A `.mag` goes through Magic, a `.gds` is read as handed in. Empty files, files over 20 MB (64 kB for `.sym`/`.route`) and a wrong cell name fail here. |
| `template` | The frame, read from the GDS: areaid.standardc with its corner at (0, 0), the frame's height (2.72 um `unithd`, 5.44 um `double`), a whole number of 0.46 um sites wide, the met1 rails across the full width with VPWR and VGND labels on met1, each signal pin labelled on li1 over li1 and no other li1 label, no shape outside the frame, and the implant, well and marker bands at each side edge at the heights the kit's cells draw them, so that the cell abuts every kit cell. The score is the share of these items that hold. |
| `drc_magic` | Magic `drc(full)` with the cell between two kit tap cells and in a two-row abutment array (flipped, mirrored, beside itself and beside kit cells of every kit edge profile); a `double` cell also between a row of single-height kit cells below and one above. Lists rule names, counts and where the first violations are, and draws a PNG of a failing placement with its markers framed. |
| `drc_klayout` | The same placements through the kit's KLayout deck (`sky130A_mr.drc` with front-end, back-end and off-grid rules). |
| `extract` | Magic extracts three netlists: devices only (for LVS), with capacitance, and with resistance and capacitance (for the simulations). Before extracting, the grader gives the layout's ports the order of the lab netlist's `.subckt` line (Magic's port indices), so the order of your `pins` line does not change the grade. Fails when the extracted cell lacks a pin of the lab's netlist. |
| `lvs` | netgen compares the extracted devices with the lab's netlist (`cells/<lab>/<lab>.cdl`). A width that differs from the reference's passes when the layout's total (fingers summed) lies in the device's range and fails naming the device, the value and the range; the finger count is free. A failure says first what differs in the circuit (device counts by model, then the nets of devices wired differently, with a position in um for each net Magic named itself), then the properties, then the pins (a pin on the wrong net, two pins swapped). The library's sign-off LVS also fails a cell whose extracted `.subckt` line lists the ports in another order than its CDL (docs/format.md, `pins`); the grader does not judge that order, since `extract` set it. |
| `sim` | The netlist with R and C in ngspice at tt 27 C 1.80 V and ss 125 C 1.60 V, over every legal input vector (the sheet says which inputs are complements), 50 ps input edges, 5 fF on each output, each vector held 2 ns and the outputs sampled 50 ps before its end. The order of the vectors reaches each checked output level from a vector that drives the output the other way, so a charge held on the load cannot pass. Each sample is compared with the lab's Verilog model (run in iverilog): a 0 at most 10 % of the supply, a 1 at least 90 %; vectors where the model leaves an output floating are not checked. The score is the share of right samples. |
| `contention` | Level-shifter labs only (the others pass with "nothing to check"): the flip sweep on the R+C netlist at ss, tt and ff, -40, 27 and 125 C, VDDL 1.0, 1.2, 1.4, 1.6 and 1.8 V into VPWR 1.8 V (45 points), the input stepping up and back with 30 ns holds and 5 fF on the output. At each point the output must reach 90 % of its domain's supply after the input rises and 10 % after it falls, and still be there at the end of the hold; the static current drawn from each supply at the end of a 30 ns rest after each flip, with the output settled, must stay within the lab's limit (`static_current_limit_na` in `lab.toml`, ten times the reference's worst). Reports the worst flip time and the worst static current with their points. |

### The quality score

Beside pass/fail, three sub-scores from 0 to 1 rate the layout against the lab's
reference cell, from figures the checks already measure; the reference's own figures are
committed in `labs/<lab>/quality.toml`. The quality score counts in neither the checks
passed nor the score out of 8.

| sub-score | measured by | rule |
|---|---|---|
| width | `template`: the cell width in sites | 1 at or below the reference's sites, 0.25 less per extra site, never below 0 |
| delay | `sim` at tt 27 C: the slowest output edge of the vector sequence, input 50 % to output 50 % | 1 at or below the reference's (compared in steps of 0.1 ps), else reference / measured |
| energy | `sim` at tt 27 C: the energy drawn from every source over the sequence (the supplies and the input drivers, since a pass gate draws its switching energy through its inputs) | 1 at or below the reference's (in steps of 0.01 fJ), else reference / measured |

Quality is scored only for a submission that passes every check: otherwise each
sub-score is 0 and says `not run: <first failing check> failed`. A narrower cell that
breaks a rule, or a faster one that is not the lab's circuit, earns nothing; the shipped
skeleton scores nothing at all. Fewer breaks and shared gate columns give the width; the
widths you choose inside the ranges trade delay against energy (a wider driver is faster
and draws more: labs_worked.md shows both ends on mux2i_1), and short wires help both.
