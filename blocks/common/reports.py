"""The block flows' readers of the sign-off tools' reports, each read to its end and its parts
cross-checked before a verdict is taken from it: a report that is missing, cut short or garbled
raises UnreadableReport naming the file and what is wrong, an infrastructure error (the flow ends
with `RESULT: ERROR`, status 3), never a count of zero or a match read from half a file.

- Magic (the flow's own Tcl writes signoff/magic_drc.txt): `total <Magic's count>`, one line
  `<markers>\t<rule text>` per rule, `markers <their sum>`, and `end` as the last line; Magic's
  count is zero exactly when the markers are.
- KLayout (the kit deck's .lyrdb): XML read whole through its closing tags; the root a
  report-database; every item's category declared among the categories; every item a marker (a
  value with coordinates), so the items counted are the markers read.
- netgen (the `lvs` command's report): its `Final result:` line; the design's own `Subcircuit
  pins:` table; every table (summaries, pins, the net and device mismatch listings) read row by
  row, each row `<circuit 1> |<circuit 2>` up to the table's closing line; every property line of
  a `<model>:<a> vs. <model>:<b>:` block `<property> circuit1: <value> circuit2: <value>`; and
  property mismatches listed only beside netgen's `Property errors were found.` line.
"""
import os
import re
import xml.etree.ElementTree as ET


class UnreadableReport(Exception):
    """A tool's report that cannot be read whole: no verdict can be taken from it."""

    def __init__(self, tool, path, what):
        super().__init__(f"the {tool} report {path} cannot be read whole: {what}")


def _text(tool, path):
    if not os.path.isfile(path):
        raise UnreadableReport(tool, path, "the tool wrote no report")
    return open(path, errors="replace").read()


def read_magic_drc(path):
    """(Magic's count, [(markers, rule text)]) from the flow's magic_drc.txt."""
    lines = _text("magic", path).splitlines()
    if not lines or lines[-1] != "end":
        raise UnreadableReport("magic", path, "its last line is not `end`")
    m = re.fullmatch(r"total (\d+)", lines[0])
    if not m:
        raise UnreadableReport("magic", path, f"line 1 is not `total <count>`: {lines[0]!r}")
    total = int(m.group(1))
    rules = []
    for no, line in enumerate(lines[1:-2], 2):
        m = re.fullmatch(r"(\d+)\t(.+)", line)
        if not m:
            raise UnreadableReport("magic", path, f"line {no} is not `<markers><tab><rule>`: {line!r}")
        rules.append((int(m.group(1)), m.group(2)))
    m = re.fullmatch(r"markers (\d+)", lines[-2]) if len(lines) >= 3 else None
    if not m:
        raise UnreadableReport("magic", path, "no `markers <count>` line before `end`")
    read = sum(n for n, _ in rules)
    if int(m.group(1)) != read:
        raise UnreadableReport("magic", path, f"it says {m.group(1)} markers, its rule lines hold {read}")
    # Magic's own count is not the number of boxes `drc listall` gives (a tg_1 with a met1 sliver,
    # tapless: 6 against 11; the kit's fa_1 tapless: 19 against 37), but each is zero only when
    # the other is
    if (total == 0) != (read == 0):
        raise UnreadableReport("magic", path, f"Magic counted {total} errors, its rule lines hold {read} markers")
    return total, rules


_NUMBER = re.compile(r"-?\d+(\.\d+)?(e-?\d+)?")


def read_lyrdb(path):
    """(item count, {category: count}) from a KLayout report database."""
    text = _text("klayout", path)
    try:
        root = ET.fromstring(text)
    except ET.ParseError as e:
        raise UnreadableReport("klayout", path, f"not a whole XML document ({e})")
    if root.tag != "report-database":
        raise UnreadableReport("klayout", path, f"its root is <{root.tag}>, not <report-database>")
    categories, items = root.find("categories"), root.find("items")
    if categories is None or items is None:
        raise UnreadableReport("klayout", path, "no <categories> or no <items>")
    declared = set()

    def declare(parent, prefix):
        for cat in parent.findall("category"):
            name = (cat.findtext("name") or "").strip()
            if not name:
                raise UnreadableReport("klayout", path, "a category without a name")
            declared.add(prefix + name)
            sub = cat.find("categories")
            if sub is not None:
                declare(sub, prefix + name + ".")

    declare(categories, "")
    counts, markers = {}, 0
    for k, item in enumerate(items, 1):
        if item.tag != "item":
            raise UnreadableReport("klayout", path, f"<{item.tag}> among the items")
        category = (item.findtext("category") or "").strip().strip("'")
        if category not in declared:
            raise UnreadableReport("klayout", path, f"item {k}'s category {category!r} is not declared")
        counts[category] = counts.get(category, 0) + 1
        values = [v.text or "" for v in item.findall("values/value")]
        if any(":" in v and len(_NUMBER.findall(v.split(":", 1)[1])) >= 2 for v in values):
            markers += 1
    if markers != len(items):
        raise UnreadableReport("klayout", path, f"{len(items)} items but {markers} markers read")
    return len(items), counts


_TABLE_HEAD = re.compile(r"Circuit 1: (\S+)\s*\|Circuit 2: (\S+)\s*$")
_DASHES = re.compile(r"-+(\|-+)?\s*$")
_PROPERTY = re.compile(r"\s*(\S+) circuit1: (\S+)\s+circuit2: (\S+)")


def read_netgen(path, design):
    """(match, final result line) from netgen's report of `design`: a unique match without
    property or pin errors."""
    lines = _text("netgen", path).splitlines()
    finals = [l for l in lines if l.startswith("Final result:")]
    if not finals:
        raise UnreadableReport("netgen", path, "no `Final result:` line")
    design_pins = False
    properties = 0
    k = 0
    while k < len(lines):
        line = lines[k]
        if line.startswith("Subcircuit pins:") or line.startswith("Subcircuit summary:") \
                or line.startswith("NET mismatches") or line.startswith("DEVICE mismatches"):
            k, name = _table(path, lines, k + 1, pins=line.startswith("Subcircuit pins:"))
            design_pins |= line.startswith("Subcircuit pins:") and name == design
            continue
        if re.fullmatch(r"\S+:\S+ vs\. \S+:\S+:", line):
            k += 1
            while k < len(lines) and lines[k].strip():
                if not _PROPERTY.match(lines[k]):
                    raise UnreadableReport("netgen", path, f"line {k + 1} is no property line: {lines[k]!r}")
                properties += 1
                k += 1
            continue
        k += 1
    if not design_pins:
        raise UnreadableReport("netgen", path, f"no `Subcircuit pins:` table of {design}")
    said = any(l.startswith("Property errors were found") for l in lines)
    final = finals[-1]
    matched = final.startswith("Final result: Circuits match uniquely.")
    # beside a unique match netgen says so; beside a failed one it lists the cells instead
    if matched and properties and not said:
        raise UnreadableReport("netgen", path, f"{properties} property mismatches listed beside a match "
                               "without `Property errors were found.`")
    text = "\n".join(lines)
    ok = matched and not said and not properties and "failed pin matching" not in text
    return ok, final


def _table(path, lines, k, pins):
    """Reads the table whose header line is lines[k]: (the index after it, the circuit named)."""
    if k >= len(lines) or not _TABLE_HEAD.match(lines[k]):
        raise UnreadableReport("netgen", path, f"line {k + 1} is no `Circuit 1: ... |Circuit 2: ...` header")
    name = _TABLE_HEAD.match(lines[k]).group(1)
    k += 1
    # the header's rule: `---|---` under it, or (the mismatch listings) a blank line and a full one
    while k < len(lines) and not lines[k].strip():
        k += 1
    if k < len(lines) and _DASHES.fullmatch(lines[k]):
        k += 1
    while k < len(lines):
        line = lines[k]
        if "|" not in line:
            # a full dashed line closes every table; a pin table of circuits that do not match
            # stops at netgen's next sentence instead
            if _DASHES.fullmatch(line) or pins and line.startswith("Cell pin lists"):
                return k + 1, name
            raise UnreadableReport("netgen", path, f"line {k + 1} of the table of {name} is no "
                                   f"`<circuit 1> |<circuit 2>` row: {line!r}")
        k += 1
    raise UnreadableReport("netgen", path, f"the table of {name} is not closed")
