# Source formats

## Router script (`<cell>.route`): routers and cost knobs

One statement per line, `#` starts a comment (full list in `src/routescript.rs`):

    router negotiated        # default router of every net: negotiated | maze | track
    order Y A                # these nets first, in this order (each net at most once)
    cost length=1 bend=100 via=1000 met1=1 share=1000 growth=150
    net A router=maze via=500   # per-net router and path costs
    block li1 0.50 1.00 0.80 1.20
    fixed met1 A 0.20 1.00 1.60 1.14

Without a `router` line only the nets named by `order` or `net` are wired, with the
negotiated router. A net named twice in `order` is refused at its line. Errors give
positions in um, as the script writes them.

**Routers.** `negotiated` (the default of every lab cell) routes every net, lets nets
share space at a price, and rips up and re-routes the nets that still share until none
does (PathFinder). The result hardly depends on `order`. `maze` (Lee/A*) routes the nets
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
| `share` | 1000 | negotiated router only: price per other net sharing an element in the first round; each round an element stays shared, its history cost grows by the price of that round. `cost` line only |
| `growth` | 150 | negotiated router only: the sharing price grows by this percent each round (above 100). `cost` line only |

What each knob does to the five lab reference cells (`cargo bench --bench route_knobs`:
every cell routed with its own script, then with one knob of its `cost` line changed;
totals over tg_1, mux2i_1, xnx2_1, cplsum_1 and tgmaj_1, all negotiated):

| knob changed | cells routed | total wirelength um | total vias |
|---|---|---|---|
| as written | 5 | 100.24 | 35 |
| length=2 | 5 | 99.59 | 33 |
| bend=0 | 5 | 102.56 | 35 |
| bend=400 | 5 | 98.32 | 33 |
| via=250 | 5 | 99.48 | 36 |
| via=4000 | 5 | 99.00 | 34 |
| met1=0 | 5 | 100.24 | 35 |
| met1=4 | 5 | 101.19 | 36 |
| share=250 | 5 | 97.84 | 32 |
| share=4000 | 5 | 102.04 | 36 |
| growth=300 | 5 | 102.69 | 38 |

The knobs move totals by a few percent only: in cells this small the wires are
mostly forced by the contacts. A cheaper first share (`share=250`) lets nets settle with
less detouring (-2.4 % wire, 3 fewer vias); a fast-growing price (`growth=300`) or a dear
first share forces early, longer detours and more vias. `bend=0` lengthens wires (zigzags
cost nothing), `bend=400` straightens them. `met1=0` changes nothing here: four of the five
scripts already set it, and tg_1 routes the same either way.
