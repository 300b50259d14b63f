# Lab lsup_2: a level up-shifter with twice the output drive

The same cell as lab lsup_1 (read its sheet, `labs/lsup_1/README.md`, first): a DCVSL
up-shifter from the VDDL domain into VPWR in the double-height frame `gatelabs_dbl`,
X = A. Here the output inverter has two fingers each (p 2 x 0.84 um, n 2 x 0.65 um,
sharing X between them), for twice the output drive; the shifter core is unchanged, so
its contention margins and flip times are those of lsup_1 (worst flip 20.6 ns at ss
-40 C with VDDL 1.0 V, measured on the extracted netlist).

Start from `skeleton.sym` / `skeleton.route` in this folder (their grammar, with worked
examples: [docs/format.md](../../docs/format.md)), save your files as
`lsup_2.sym` and `lsup_2.route`, and grade with

    gatelabs grade --lab lsup_2 my_lsup_2/

The checks are lsup_1's: build, template, DRC in three placements, extraction, LVS
against `cells/lsup_2/lsup_2.cdl` with VDDL a net of its own, the two-corner simulation
with A swinging to VDDL = 1.0 V, and the contention sweep.
