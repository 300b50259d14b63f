# Lab lsup_2: a level up-shifter with twice the output drive

The same cell as lab lsup_1 (read its sheet, `labs/lsup_1/README.md`, first): a DCVSL
up-shifter from the VDDL domain into VPWR in the double-height frame `gatelabs_dbl`,
X = A. Here the output inverter's devices have twice lsup_1's widths, for twice the
output drive; the shifter core is unchanged, so its contention margins and flip times are
those of lsup_1 (the reference's worst flip is 20.6 ns at ss -40 C with VDDL 1.0 V,
measured on the extracted netlist).

What every lab shares is in [docs/labs.md](../../docs/labs.md); the grammar of the `.sym`
and `.route` files is in [docs/format.md](../../docs/format.md).

## What you decide

As in lsup_1; in addition, the output inverter's nfet (from 0.975 um) and pfet (from
1.26 um) both start above what one finger holds (0.65 um n, 1.00 um p), so each needs
two fingers at least. Fingers sharing the output contact X between them add edges that
change which nodes are odd (docs/labs.md).

## Pins and checks

Pins A (input, VDDL domain) and X (output, VPWR). The checks are lsup_1's: build,
template, DRC in three placements, extraction, LVS against `cells/lsup_2/lsup_2.cdl` with
VDDL a net of its own, the two-corner simulation with A swinging to VDDL = 1.0 V, and the
contention sweep with this lab's static-current limit (`lab.toml`).

## Grading

    gatelabs build my_lsup_2/
    gatelabs grade --lab lsup_2 my_lsup_2/            # a folder with lsup_2.sym + lsup_2.route
    gatelabs grade --lab lsup_2 my_lsup_2/ --json     # machine-readable
    gatelabs grade --lab lsup_2 submissions/          # a whole class: gradebook.csv beside it
