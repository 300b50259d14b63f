# Source formats: `.sym` and `.route`

A cell drawn from source is two text files in one folder: `<cell>.sym`, the symbolic
source (which transistors, in which columns, on which nets), and `<cell>.route`, the
router script (how the nets are wired). In this repository they are
`cells/<cell>/<cell>.sym` and `.route`; a lab submission is `<lab>.sym` and `<lab>.route`
(the lab sheets say which). `gatelabs build <folder>` reads both, draws the devices,
rails, wells and implants, routes the nets on li1 and met1, and writes GDS, LEF and a
Magic `.mag`.

Both files are read line by line. `#` starts a comment that runs to the end of the line;
blank lines are skipped; words are separated by spaces or tabs. The first word of a line
is its statement. A line the parser cannot read stops the build with
`<file>:<line>: <what was expected>`.

This page is the grammar. `tests/integration/docs_format.rs` builds every example below whose block is
marked `sym` or `route` with the real parser and generator, and checks that every word
either parser accepts appears on this page.

## A first example: a two-input NAND

```sym
# Y = !(A & B): two nfets in series from Y to VGND, two pfets in parallel from VPWR to Y.
cell gatelabs__doc_nand2
template unithd
pins A:in B:in Y:out
strip n w=0.65 : Y A ~M B VGND
strip p w=0.42 : VPWR A Y B VPWR
```

```route
router negotiated   # every net, by the negotiated router
order Y             # Y first (the others follow by name)
```

The tokens of a strip fill the cell's columns from the left. Numbered from 1 (the
numbers the error messages use), odd positions are diffusion-contact columns and even
positions are gate columns:

```text
position     1     2     3     4     5
n strip      Y     A    ~M     B     VGND
p strip      VPWR  A     Y     B     VPWR
```

Column 2 is gate A of both strips: one poly line crosses the n and the p diffusion, and
carries one gate contact between them. Column 4 is gate B. The n strip is a series stack:
Y, then the nfet gated by A, the inner node M (`~`: diffusion without a contact, shared by
the two nfets), the nfet gated by B, and VGND. The p strip is two pfets sharing the
middle contact Y. A diffusion named `VGND` or `VPWR` is wired to its rail. The cell is as
many 0.46 um sites wide as its columns need (here 4 sites, 1.84 um); columns sit at half
the gate pitch (0.24 um) from 0.28 um on.

This cell and the tristate-buffer and low-threshold examples further down build, route, and pass `gatelabs signoff`
(Magic `drc(full)` and the kit's KLayout deck between taps and in an abutment array,
netgen LVS against the cell's reference netlist (its `.cdl`), the abutment screen against every kit cell).

## The symbolic source (`.sym`)

Five statements, in any order:

| statement | arguments | meaning |
|---|---|---|
| `cell` | `gatelabs__<name>` | the layout and subcircuit name; required, once. Letters, digits and `_`, starting with a letter. |
| `template` | `unithd` or `double` | the frame. Default `unithd`. |
| `pins` | `<name>[:<direction>] ...` | signal pins; the line may repeat. |
| `strip` | `<kind> w=<um> [l=<um>] [row=<k>] : <tokens>`, or `<kind> [row=<k>] :` (empty) | a run of devices sharing diffusion; at least one. |
| `device` | `<name> <kind> g=<net> d=<net> s=<net> w=<min>..<max> l=<um>` | a device the strips must realize; optional, one line per device. |

### `template`

- `unithd`: the sky130 `unithd` frame, 2.72 um high, VGND rail (met1, 0.48 um) at the
  bottom and VPWR at the top, n strips below the gate-contact band and p strips above it.
  One device row: row 0.
- `double`: the double-height frame of the domain-crossing labs (site `gatelabs_dbl`,
  5.44 um): VGND on both outer rails, VPWR on the shared middle rail, VDDL on a met2
  strip. Row 0 is the lower half (n strip near the bottom VGND rail, p strip below the
  middle rail), row 1 the upper half, mirrored (p strip above the middle rail, n strip
  near the top VGND rail). A p diffusion named `VDDL` puts its pfet in its own well
  island on the low supply (docs/m3.md).

### `pins`

Each word is a pin name, optionally with its direction after a colon:

| direction | LEF DIRECTION |
|---|---|
| `in` | INPUT (the default: `A` is `A:in`) |
| `out` | OUTPUT |
| `inout` | INOUT |

A pin must be a net of some device (``pin `Z` is not on any device`` is reported on the
`pins` line). The supplies are not listed: `VGND` and `VPWR` are the rails (and `VDDL` the
met2 strip of the `double` frame); the wells are `VPB` and `VNB`. Each signal pin is
labelled on li1 where its net has a contact.

The `pins` lines also give the cell's port order, the order of the ports in its CDL's
`.subckt` line, after the kit's CDL convention: the inputs in the order of the `pins` lines,
then the cell's supplies and wells sorted by name (`VDDL VGND VNB VPB VPWR`, those the cell
has), then the outputs (and inouts) in the order of the `pins` lines. `pins A:in B:in
CIN:in COUT:out SUM:out` gives `A B CIN VGND VNB VPB VPWR COUT SUM`, as the kit's fa_1. The
generator writes the labels in that order and numbers the .mag's ports in it, so Magic's
extraction lists them so; the sign-off LVS fails a cell whose CDL lists them otherwise,
naming both orders (a SPICE instance connects by position). The Verilog module (outputs
first), the LEF and the Liberty files (pins by name) keep their own orders and name the same
pins (tests/integration/views_pins.rs).

### `strip`

`strip <kind> w=<um> [l=<um>] [row=<k>] : <tokens>`

| kind | device |
|---|---|
| `n` | `sky130_fd_pr__nfet_01v8` |
| `p` | `sky130_fd_pr__pfet_01v8_hvt` |
| `n.lvt` | `sky130_fd_pr__nfet_01v8_lvt` (low threshold, for pass devices on a low-swing node) |

| key | value | meaning |
|---|---|---|
| `w=` | um, 5 nm grid | drawn width of every device of the strip, at least the model's narrowest bin (0.36 um for `n` and `p`, 0.42 um for `n.lvt`). Required. |
| `l=` | um, 5 nm grid | gate length, default 0.15 um (the minimum). |
| `row=` | 0, 1 | device row of the template, default 0; `row=1` only in `double`. |

A width that does not fit the row is refused with the row's limit (an nfet of the
`unithd` frame reaches 0.65 um, as the kit's do).

**Empty strips.** `strip <kind> [row=<k>] :` with nothing after the `:` (and no `w=` or
`l=`) is a place for devices not written yet: a lab skeleton has one per kind and row. It
draws nothing. A cell whose strips are all empty does not build (`every strip is empty`),
and with a device list the build first names every device the strips lack.

**Tokens.** After the `:` come an odd number of tokens: diffusion, gate, diffusion, ...,
diffusion. Token *k* sits in column *k* of the cell (counted from 1 at the left edge), so
strips line up by position: pad a strip on the left with `.` tokens to start it further
right.

Diffusion tokens (odd positions):

| token | meaning |
|---|---|
| `net` | diffusion with contacts, on net `net` |
| `~net` | diffusion without a contact (the inner node of a series stack); it must sit between two gates |
| `.` | no diffusion |

Gate tokens (even positions):

| token | meaning |
|---|---|
| `net` | a device gated by `net`, as wide as the strip's `w=` |
| `net@<um>` | a device of its own width (wider or narrower than `w=`); the diffusion steps beside it, and a contact between devices of two widths fits the narrower one |
| `/net` | the same, in a split gate column (below) |
| `/net@<um>` | split, with its own width |
| `.` | no gate |

Net names are letters, digits and `_`, starting with a letter. The parser checks:

- a gate needs diffusion on both sides (``gate `A` at position 4 needs diffusion on both sides``);
- two diffusion tokens with `.` between them are refused (`joined without a gate`): break a
  strip with `. . .` (no diffusion, no gate, no diffusion) instead;
- `~net` only between two gates.

**Multi-finger devices.** Write a device of several fingers finger by finger, sharing
diffusion: `Z A VGND A Z` is one nfet of two fingers between Z and VGND, gated by A. The
netlist (and LVS) sees one device with the widths summed (`nf=2`).

**Several strips in one row.** Strips of one kind (two n strips, say of different widths)
may share a row if at least `. . .` (three free columns: a whole gate pitch of empty
diffusion) separates them; an `n.lvt` strip counts as an n strip. Keep `n.lvt` off the
cell's first gate positions: its lvtn stays inside the cell, so the first lvt gate sits at
least 0.76 um from the side edge.

**Gate columns.** An n strip and a p strip of one row that both have a gate in a column
share that poly line and its one gate contact, so they must name the same net. To give
the two gates of one column different nets (a transmission gate: the nfet gated by EN,
the pfet by EN_B), mark the column split on both strips, `/EN` and `/EN_B`: the n gate
gets its own poly and contact below the row's gate contacts, the p gate its own above.
The two contacts need 0.54 um between the strips' contact limits, so a split column needs
narrower devices than the library's 0.52 / 0.64 um (an n strip of 0.42 um with a p strip
of 0.62 um fits); the error names the column and the room left.

### `device`

`device <name> <kind> g=<net> d=<net> s=<net> w=<min>..<max> l=<um>`

A device list says which devices the strips must realize; the strips decide where each
sits. Each line is one device as LVS sees it: its fingers merged into one device whose
width is the total over the fingers.

| part | meaning |
|---|---|
| `<name>` | the device's name in messages (in a lab, netgen's: the netlist instance of the first finger without its `X`, `MN` for `XMN`) |
| `<kind>` | `n`, `p` or `n.lvt`, as the strip kind |
| `g=` | the gate net |
| `d=`, `s=` | the two diffusion nets; the strips may place them either way round |
| `w=<min>..<max>` | the allowed total width in um, both ends included; any number of fingers |
| `l=` | the gate length in um |

When a source has `device` lines, the builder checks the strips against them before
anything is drawn: the devices of the strips of one kind and gate between the same two
nets add up to one device, and each listed device must be there, at its length, with its
total width in range; each device of the strips must be listed. Every problem is reported
at once, one sentence each with its file and line:

- a listed device with no place in the strips, at its `device` line; where a device of
  the other polarity on the same gate net sits in a column whose own strip has no gate,
  the sentence adds `put it in column <k> of the <kind> strip to share that poly`;
- a device of the strips the list lacks, at its strip's line, with its column;
- a total width outside the range (value and range), or a length other than `l=`, at
  the strip's line.

The grader checks a lab submission against the lab's own list (lab.toml's netlist with
the widths its `[sizing]` allows: 0.75 to 1.5 times the reference's, rounded inward to the
grid, never below the kit's minimum width of the model), whatever the submission's own
`device` lines say; a lab skeleton carries that list. LVS then accepts a width that
differs from the reference's inside the range and fails one outside it, naming the device,
the value and the range; the finger count is the student's choice.

## A device list: the NAND again, checked

The first example with its device list. The pfet gated by B is listed from Y to VPWR and
drawn from VPWR to Y: either way round is the same device.

```sym
cell gatelabs__doc_nand2_listed
template unithd
pins A:in B:in Y:out
device MNA n g=A d=Y s=M w=0.49..0.975 l=0.15
device MNB n g=B d=M s=VGND w=0.49..0.975 l=0.15
device MPA p g=A d=VPWR s=Y w=0.36..0.63 l=0.15
device MPB p g=B d=Y s=VPWR w=0.36..0.63 l=0.15
strip n w=0.65 : Y A ~M B VGND
strip p w=0.42 : VPWR A Y B VPWR
```

```route
router negotiated
order Y
```

With the p strip left empty (`strip p :`), the build stops with

```text
doc_nand2_listed.sym:6: device MPA (p, gate A, between VPWR and Y) has no place in the strips; the n strip on line 8 has gate A in column 2: put it in column 2 of the p strip to share that poly (and 1 more problems with the device list, below)
doc_nand2_listed.sym:7: device MPB (p, gate B, between Y and VPWR) has no place in the strips; the n strip on line 8 has gate B in column 4: put it in column 4 of the p strip to share that poly
```

## A second example: tristate buffer (fingers, breaks, a split column, a width of its own)

```sym
# Y = A while EN = 1 (EN_B = 0), else floating. An inverter of two fingers (Z = !A), then
# a transmission gate from Z to Y in one split column.
cell gatelabs__doc_tbuf
template unithd
pins A:in EN:in EN_B:in Y:out
strip n w=0.42 : Z A VGND A Z
strip n w=0.42 : . . . . . . . . Z /EN Y
strip p w=0.62 : Z A VPWR A Z . . . Z /EN_B@0.42 Y
```

```route
router maze
order Z Y A
cost length=1 bend=100 via=1000 met1=1
net EN router=track
```

```text
position     1  2  3     4  5  6  7  8  9  10     11
n strips     Z  A  VGND  A  Z  .  .  .  Z  /EN    Y
p strip      Z  A  VPWR  A  Z  .  .  .  Z  /EN_B  Y
```

Positions 1-5 are the inverter, x2 (two fingers on each side, outputs Z at both ends).
The second n strip starts at position 9 (eight `.` before it), so `. . .` (positions 6-8)
separates it from the first. Column 10 is split: the nfet gated by EN and the pfet gated
by EN_B, the pfet 0.42 um wide in a 0.62 um strip. LVS reads an nfet and a pfet of
`nf=2` (0.84 and 1.24 um) and the two pass devices of 0.42 um.

## A third example: a low-threshold pass device

```sym
# AB = !A, passed by an lvt nfet to Z while G = 1, and Y = !Z: Y = A while G = 1.
cell gatelabs__doc_lvt
template unithd
pins A:in G:in Y:out
strip n w=0.42 : AB A VGND
strip n.lvt w=0.42 : . . . . . . AB G Z
strip n w=0.42 : . . . . . . . . . . . . Y Z VGND
strip p w=0.64 : AB A VPWR . . . . . . . . . Y Z VPWR
```

```route
router negotiated
```

The `n.lvt` strip starts at position 7 and ends at 9; the n strips beside it keep three
free columns (4-6 and 10-12) from it. The p strip has no gate in the lvt columns.

## The router script (`.route`)

One statement per line:

| statement | arguments | meaning |
|---|---|---|
| `router` | `negotiated`, `maze` or `track` | the default router of every net of the cell |
| `order` | `<net> ...` | these nets are routed first, in this order; the others follow by name. Each net at most once (a second time is refused at its line); every net named must be a net of the cell |
| `cost` | `<knob>=<n> ...` | path costs for every net (whole numbers, knobs below); a later `cost` line replaces an earlier one, knobs it does not set go back to their defaults |
| `net` | `<net> [router=<router>] [<knob>=<n> ...]` | one net's router and costs; its knobs start from the `cost` line above it (write `cost` first). `share` and `growth` are refused here |
| `block` | `<layer> <x0> <y0> <x1> <y1>` | a rectangle (um from the cell's lower-left corner, 5 nm grid, x0 < x1, y0 < y1) no net may use on that layer |
| `fixed` | `<layer> <net> <x0> <y0> <x1> <y1>` | a wire of `net` kept as written; the routers connect to it and keep other nets clear of it. One that touches a shape of another net on its layer (a rail, a pin, a contact, another fixed wire) is refused at its line: drawn, it would merge the two nets |

Layers are `li1` and `met1`. Without a `router` line only the nets named by `order` or
`net` are wired (by the negotiated router unless `net` says otherwise): a student
skeleton routes nothing until the student says what to route. Errors give positions in
um, as the script writes them.

**Routers.** `negotiated` (the default of every lab cell) routes every net, lets nets
share space at a price, and rips up and re-routes the nets that still share until none
does (PathFinder). Where nets still share after 64 rounds (crowded cells such as the full
adders, where two nets can swing between the same two spots for ever) they are ripped up
and negotiate once more from scratch on a gentler, fixed schedule: the price grows by 20 %
a round and a shared spot learns a quarter of it as history (values: src/route/negotiate.rs,
`GENTLE`, `MAX_ROUNDS`, `RESTARTS`), so history rather than the
price pushes nets apart. If nets still share after that, the gentle negotiation starts
again from scratch, up to five times, each time in an order of the router's own (the nets
sorted by name, then shuffled by a fixed seed for that restart), which does not depend on
`order`: every script order that gets that far routes the same way. `order` only decides
which net is routed first within a round of the first two negotiations: it can change the
wiring, and in every order run it did not change whether a lab cell routes
(docs/bench/routers.md, part f: every order of every lab reference placement of up to 8 nets
routes, and so does each of the 5000 orders sampled of each full adder, of fa16_1's 362 880
and of the 6 227 020 800 of fa28_1 and fa28_2; their other orders were not run). `maze` (Lee/A*) routes the nets
one after another in `order`; a net blocked by earlier wires rips them up a few times, so
the order decides whether the cell routes. `track` puts each net on one horizontal track
with vertical drops. The independent legality checker verifies every router's result
before it is drawn.

**Cost knobs** (whole numbers; `cost` sets them for every net, `net` for one net):

| knob | default | meaning |
|---|---|---|
| `length` | 1 | per nm of wire |
| `bend` | 100 | per change of direction |
| `via` | 1000 | per li1-met1 via |
| `met1` | 1 | extra per nm of wire on met1 (0: met1 costs the same as li1) |
| `share` | 1000 | negotiated router only: price per other net sharing an element in the first round (of either negotiation); each round an element stays shared, its history cost grows by the price of that round (a quarter of it in the second, gentler negotiation). `cost` line only |
| `growth` | 150 | negotiated router only: the sharing price grows by this percent each round of the first negotiation (above 100; the second always grows by 20 %). `cost` line only (values: src/route/mod.rs, src/route/negotiate.rs) |

What each knob does to the sixteen reference cells of `cells/` (`cargo bench --bench
route_knobs`: every cell routed with its own script, then with one knob of its `cost` line
changed; totals over the sixteen, all on the negotiated router):

Run: `taskset -c 4,5 cargo bench --bench route_knobs`, commit e2458a9, 2026-12-18
13:54:16-13:54:23 UTC (7 s wall, cores 4,5). The table leaves out the bench's last column
(route ms).

| knob changed | cells routed | total wirelength um | total vias |
|---|---|---|---|
| as written | 16 | 512.85 | 163 |
| length=2 | 16 | 506.44 | 174 |
| bend=0 | 16 | 515.04 | 165 |
| bend=400 | 16 | 508.13 | 160 |
| via=250 | 16 | 504.45 | 169 |
| via=4000 | 16 | 516.31 | 157 |
| met1=0 | 16 | 509.40 | 162 |
| met1=4 | 16 | 542.67 | 163 |
| share=250 | 16 | 507.15 | 169 |
| share=4000 | 16 | 520.26 | 164 |
| growth=300 | 16 | 510.89 | 164 |

The knobs move totals by 6 % at most: in cells this small the wires are mostly forced by the
contacts. A dearer met1 (`met1=4`) costs the most wire (+5.8 %, the same vias). A cheap via
(`via=250`) or a cheaper first share (`share=250`) saves a little wire for more vias (-1.6 % and
-1.1 % wire, 6 more vias each), a dear via (`via=4000`) the other way round (+0.7 % wire, 6
fewer vias), and `length=2` saves 1.2 % wire for 11 more vias. A dearer first share
(`share=4000`) lengthens wires by 1.4 %; a fast-growing price (`growth=300`) moves them by
-0.4 %. `bend=0` lengthens wires (+0.4 %; zigzags cost nothing), `bend=400` straightens them
(-0.9 %, 3 fewer vias). `met1=0` moves wire by -0.7 %: eleven of the sixteen scripts already
set it.

## Opening a built cell in Magic

`build/cells/<cell>/gatelabs__<cell>.mag` keeps the full-width implant and marker bands
(`tech::EDGE_LAYERS`) as Magic mask hints, so the GDS Magic writes back still abuts kit cells.
Magic 8.3.629, the version here, prints "Mask-hint property number of values is not divisible
by four. Truncated." once per hint rectangle on load, even for a well-formed property (the kit's
own `tapvpwrvgnd_1.mag` prints it too). Nothing is truncated: `tests/integration/views_mag.rs` loads every
built cell, writes GDS from Magic and checks every drawing layer equals ours. Ignore the message;
do not delete the `MASKHINTS_*` properties, or the cell loses its npc/nsdm/psdm/hvtp bands and
fails the template check (case `tests/cases/tg_1`, `mag_tight_implants`).
