# Worked examples: tg_1 and mux2i_1

**These are the answers to labs tg_1 and mux2i_1.** Try them from their sheets first
(`labs/tg_1/README.md`, `labs/mux2i_1/README.md`). Each example starts from the device
list the skeleton gives and ends with the graded cell, following the steps of
[labs.md](labs.md); the grammar is [format.md](format.md). The outputs below are the real
outputs of `gatelabs build` and `gatelabs grade` on these sources, trimmed where marked
`...` (the `see <file>` lines are left out). The two finished sources are grader cases
(`tests/cases/tg_1/worked_split`, `tests/cases/mux2i_1/worked`), so `make test` grades
them as shown here.

Runs: `gatelabs build` and `gatelabs grade --lab <lab>` (`target/release/gatelabs`, pinned with
`taskset -c 4,5`) on the two sources shown and on their variants written under `build/` (tg_1 in
separate columns, with the skeleton's script and at n 0.52 / p 0.64 um; mux2i_1 at the low ends
of its ranges, at n 0.65 um, p 0.66 um and p 0.68 um), commit e11cd6d (the sources of daaf210),
2026-12-18 14:07-14:09 UTC. Every output and figure below is from these runs.

## tg_1: a transmission gate

### The device list

`labs/tg_1/skeleton.sym` lists two devices:

    device MN n g=EN d=A s=Y w=0.36..0.63 l=0.15
    device MP p g=EN_B d=Y s=A w=0.48..0.96 l=0.15

Each diffusion graph is one edge between A and Y, so each strip is one device: `A EN Y`
and `A EN_B Y` (or either reversed). Nothing to choose there. The question is the gate
columns: the nfet takes EN and the pfet EN_B, so they cannot share a plain poly column.
Put both in column 2 anyway and the build says so:

    strip n w=0.42 : A EN Y
    strip p w=0.64 : A EN_B Y

```text
tg_1.sym:8: gate column 2 carries `EN` on one strip and `EN_B` on the other: mark both `/EN` and `/EN_B` to split the column
```

### Two placements

**Separate columns.** Shift the p strip right by one gate column so that its Y contact
sits over the nfet's Y contact: the two devices share no poly, and Y lines up.

    strip n w=0.42 : A EN Y
    strip p w=0.64 : . . Y EN_B A

Five positions: four sites. This is the reference's placement (`cells/tg_1/tg_1.sym`).

**One split column.** Mark the column split: both devices sit in column 2 on poly lines of
their own, each with its own gate contact, and A and Y line up at both ends. The two gate
contacts need room between the strips: the n and p widths may add up to at most
1.115 um (labs.md, "Split columns"). At n 0.52 um and p 0.64 um the build says:

```text
tg_1.sym:7: no room for the split gate contacts at position 2: they need 0.54 um between the n and p strips' contact limits, the strips leave 0.495 um; narrow the devices
```

n 0.42 um and p 0.62 um fit, and both lie in their ranges. Three positions: three sites,
one fewer than the reference.

```sym
# tests/cases/tg_1/worked_split/tg_1.sym: docs/labs_worked.md, tg_1 in one split column.
cell gatelabs__tg_1
template unithd
pins A:in EN:in EN_B:in Y:out
device MN n g=EN d=A s=Y w=0.36..0.63 l=0.15
device MP p g=EN_B d=Y s=A w=0.48..0.96 l=0.15
strip n w=0.42 : A /EN Y
strip p w=0.62 : A /EN_B Y
```

### The router script

With the skeleton's router script, which has no `router` line, nothing is wired. The cell
builds, but A and Y reach only the contacts their pin labels sit on, and grading fails
LVS (two nets of Magic's own names besides A and Y, each with its point) and the simulation:

```text
$ gatelabs grade --lab tg_1 my_tg_1/
lab tg_1, submission my_tg_1 (my_tg_1/): 6 of 8 checks pass, score 6.33 / 8
...
lvs           0.00  does not match tg_1.cdl: the devices are wired differently (same device counts); nets that differ: A, Y, a_119_373# (at 0.595, 1.865 um), a_27_373# (at 0.135, 1.865 um) in the layout, A, Y in the reference  FAIL
...
sim           0.33  2 of 6 output levels right  FAIL
...
```

One line routes every net:

```route
# tests/cases/tg_1/worked_split/tg_1.route
router negotiated
```

### Graded

```text
$ gatelabs build my_tg_1/
built tg_1 in 0.32 s
$ gatelabs grade --lab tg_1 my_tg_1/
lab tg_1, submission my_tg_1 (my_tg_1/): 8 of 8 checks pass, score 8.00 / 8
check        score  reason
build         1.00  gatelabs__tg_1 built from tg_1.sym
template      1.00  unithd frame, rails, areaid.standardc and 4 pins on li1 as required; both side edges abut the kit
drc_magic     1.00  clean between kit taps and in the abutment array (with itself and beside kit cells)
drc_klayout   1.00  clean between kit taps and in the abutment array (with itself and beside kit cells)
extract       1.00  extracted with parasitics: 2 devices, 28 capacitors, 10 resistors
lvs           1.00  matches tg_1.cdl
                    accepted: device MP (p, gate EN_B, between Y and A): total W 0.62 um in the layout, 0.64 um in the reference, inside its range 0.48..0.96 um
sim           1.00  all 6 output levels right at tt_027C_1v80 and ss_125C_1v60
contention    1.00  not a level shifter: nothing to check
quality      score  beside pass/fail: counts in neither the checks passed nor the score
width         1.00  3 sites, the reference 4; 0.25 less per site wider
delay         1.00  worst 47.6 ps, Y rise at step 2 (A=0 EN=1 EN_B=0 -> A=1 EN=1 EN_B=0); the reference 48.3 ps on the same edge
energy        1.00  16.49 fJ from all sources over the sequence at tt 27 C; the reference 17.07 fJ
```

The separate-columns placement with the same one-line script also passes every check, at
4 sites, 47.8 ps and 16.89 fJ: full quality marks too, since both are at or under the
reference's figures.

## mux2i_1: a 2:1 mux with inverted output

### The device list

`labs/mux2i_1/skeleton.sym` lists eight devices:

    device MNS n g=S d=SB s=VGND w=0.45..0.90 l=0.15
    device MPS p g=S d=SB s=VPWR w=0.48..0.96 l=0.15
    device MN1 n g=S d=A1 s=M w=0.45..0.90 l=0.15
    device MP1 p g=SB d=M s=A1 w=0.48..0.96 l=0.15
    device MN0 n g=SB d=M s=A0 w=0.45..0.90 l=0.15
    device MP0 p g=S d=A0 s=M w=0.48..0.96 l=0.15
    device MNY n g=M d=VGND s=Y w=0.45..0.90 l=0.15
    device MPY p g=M d=VPWR s=Y w=0.48..0.96 l=0.15

### The diffusion graphs

n: SB -(S)- VGND -(M)- Y, and apart from it A1 -(S)- M -(SB)- A0.
p: SB -(S)- VPWR -(M)- Y, and apart from it A0 -(S)- M -(SB)- A1.

Each graph has two components with no net in common, so each strip is two runs with a
break between them. Each component is a chain of two devices, so its only Euler paths
run from one end to the other, in one direction or the other.

### One gate order for n and p

Inverters: read from the SB end, both the n and the p run meet gate S, then M. Pass
gates: the n run read from A1 meets S, then SB; the p run meets S then SB when read from
A0. So with the inverters first, both strips have the gate order S, M, (break), S, SB:

    n: SB S VGND M Y . . . A1 S M SB A0
    p: SB S VPWR M Y . . . A0 S M SB A1

Every gate column is shared. The pass gates' ends are swapped between the strips (A1
under A0 on the left, A0 under A1 on the right), so A0 and A1 must each cross the band of
gate contacts between the strips; that is the routing problem of this lab. Each TG's
nfet and pfet take complementary gates, so no placement with shared columns avoids it
(split columns would, with narrower devices).

Two runs of five positions and a break of three make 13 positions, 8 sites, which is the
least these devices take in one row: the reference is as wide.

With the n strip written and the p strip still empty, the build points each pfet to the
column whose poly it can share (S has two columns, 2 and 10; the hint names the first):

```text
mux2i_1.sym:6: device MPS (p, gate S, between SB and VPWR) has no place in the strips; the n strip on line 13 has gate S in column 2: put it in column 2 of the p strip to share that poly (and 3 more problems with the device list, below)
mux2i_1.sym:8: device MP1 (p, gate SB, between M and A1) has no place in the strips; the n strip on line 13 has gate SB in column 12: put it in column 12 of the p strip to share that poly
mux2i_1.sym:10: device MP0 (p, gate S, between A0 and M) has no place in the strips; the n strip on line 13 has gate S in column 2: put it in column 2 of the p strip to share that poly
mux2i_1.sym:12: device MPY (p, gate M, between VPWR and Y) has no place in the strips; the n strip on line 13 has gate M in column 4: put it in column 4 of the p strip to share that poly
```

### Widths

n 0.60 um and p 0.64 um, inside the ranges. The widths also decide the room left for the
A0 and A1 crossings: in this placement, with `router negotiated` alone, n 0.65 um (with p
0.64 um), or p 0.66 or 0.68 um (with n 0.60 um), no longer routes. At p 0.66 um the build
stops, naming the nets that still share space:

```text
gatelabs__mux2i_1: net M: still shares space after negotiating; blocked by net SB wires, net Y wires
net S: still shares space after negotiating; blocked by net SB wires
net SB: still shares space after negotiating; blocked by net M wires, net S wires
net Y: still shares space after negotiating; blocked by net M wires
```

### The finished source

```sym
# tests/cases/mux2i_1/worked/mux2i_1.sym: docs/labs_worked.md, mux2i_1 from its device list.
cell gatelabs__mux2i_1
template unithd
pins A0:in A1:in S:in Y:out
device MNS n g=S d=SB s=VGND w=0.45..0.90 l=0.15
device MPS p g=S d=SB s=VPWR w=0.48..0.96 l=0.15
device MN1 n g=S d=A1 s=M w=0.45..0.90 l=0.15
device MP1 p g=SB d=M s=A1 w=0.48..0.96 l=0.15
device MN0 n g=SB d=M s=A0 w=0.45..0.90 l=0.15
device MP0 p g=S d=A0 s=M w=0.48..0.96 l=0.15
device MNY n g=M d=VGND s=Y w=0.45..0.90 l=0.15
device MPY p g=M d=VPWR s=Y w=0.48..0.96 l=0.15
strip n w=0.60 : SB S VGND M Y . . . A1 S M SB A0
strip p w=0.64 : SB S VPWR M Y . . . A0 S M SB A1
```

```route
# tests/cases/mux2i_1/worked/mux2i_1.route
router negotiated
```

### Graded

```text
$ gatelabs build my_mux2i_1/
built mux2i_1 in 1.06 s
$ gatelabs grade --lab mux2i_1 my_mux2i_1/
lab mux2i_1, submission my_mux2i_1 (my_mux2i_1/): 8 of 8 checks pass, score 8.00 / 8
check        score  reason
build         1.00  gatelabs__mux2i_1 built from mux2i_1.sym
template      1.00  unithd frame, rails, areaid.standardc and 4 pins on li1 as required; both side edges abut the kit
drc_magic     1.00  clean between kit taps and in the abutment array (with itself and beside kit cells)
drc_klayout   1.00  clean between kit taps and in the abutment array (with itself and beside kit cells)
extract       1.00  extracted with parasitics: 8 devices, 45 capacitors, 45 resistors
lvs           1.00  matches mux2i_1.cdl
sim           1.00  all 18 output levels right at tt_027C_1v80 and ss_125C_1v60
contention    1.00  not a level shifter: nothing to check
quality      score  beside pass/fail: counts in neither the checks passed nor the score
width         1.00  8 sites, the reference 8; 0.25 less per site wider
delay         1.00  worst 201.2 ps, Y rise at step 1 (A0=0 A1=1 S=1 -> A0=0 A1=0 S=0); the reference 203.6 ps on the same edge
energy        1.00  165.48 fJ from all sources over the sequence at tt 27 C; the reference 167.62 fJ
```

The same placement at the low ends of the ranges (n 0.45 um, p 0.48 um) also passes
every check and draws less (149.48 fJ), but Y rises later: delay 0.87 (233.2 ps against
203.6 ps).
