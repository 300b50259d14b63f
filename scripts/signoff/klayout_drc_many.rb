# Runs the kit's DRC deck ($deck) in one KLayout process, in one of two ways:
# - $jobs names a file of lines "<gds> <top cell> <report path>": each layout, as drawn
#   (hierarchy kept), gets a fresh DRC engine in turn;
# - $merged names a flat layout of several cells laid side by side (scripts/signoff/
#   merge_layouts.py, top cell $top_cell) and $windows a file of lines "<left um> <right um>
#   <shift um> <top cell> <report path>", one a cell: the deck runs once on the merged layout
#   and its report is split into one report per cell, each marker that lies in the cell's x
#   window moved by its shift back into the cell's own coordinates. The merged run's own report
#   stays beside the merged layout ("<merged>.lyrdb"): the caller (src/signoff/klayout_drc.rs)
#   reads it whole as well as the split ones, and checks that they hold its items rule by rule.
# Each run evaluates the deck with $input, $top_cell and $report set, as `klayout -b -r <deck>
# -rd input=...` would; the other -rd values (feol, beol, offgrid, thr) reach the deck unchanged.
def run_deck(deck_text, input, top, report)
  $input = input
  $top_cell = top
  $report = report
  engine = DRC::DRCEngine.new
  engine._start("DRC: #{$deck}")
  begin
    engine.instance_eval(deck_text, $deck)
  ensure
    engine._finish
  end
end

# Copies `categories` and their sub-categories into report database `to` (under `parent`).
def copy_categories(categories, to, parent)
  categories.each do |cat|
    copy = parent ? to.create_category(parent, cat.name) : to.create_category(cat.name)
    copy.description = cat.description
    subs = []
    cat.each_sub_category { |sub| subs << sub }
    copy_categories(subs, to, copy)
  end
end

# The geometry a report value holds (a box, polygon, edge pair, edge, path or text), or nil.
def geometry(value)
  %w[box polygon edge_pair edge path text].each do |kind|
    return value.send(kind) if value.send("is_#{kind}?")
  end
  nil
end

# The value moved by `shift` (a DTrans), or as it is when it has no geometry.
def moved(value, shift)
  shape = geometry(value)
  shape ? RBA::RdbItemValue.new(shape.transformed(shift)) : value
end

# The x middle of a value's geometry, um (nil without geometry).
def middle_x(value)
  shape = geometry(value)
  shape && shape.bbox.center.x
end

deck_text = File.read($deck)

if $merged.nil?
  File.readlines($jobs).map(&:split).select { |fields| fields.size == 3 }.each do |input, top, report|
    run_deck(deck_text, input, top, report)
    puts "GATELABS_DRC_DONE #{top}"
  end
else
  windows = File.readlines($windows).map(&:split).select { |fields| fields.size == 5 }.map do |left, right, shift, top, report|
    [left.to_f, right.to_f, RBA::DTrans.new(RBA::DVector.new(shift.to_f, 0.0)), top, report]
  end
  merged_report = "#{$merged}.lyrdb"
  run_deck(deck_text, $merged, $top_cell, merged_report)
  found = RBA::ReportDatabase.new("")
  found.load(merged_report)
  categories = []
  found.each_category { |cat| categories << cat }
  parts = windows.map do |_left, _right, _shift, top, _report|
    rdb = RBA::ReportDatabase.new(found.description)
    rdb.generator = found.generator
    rdb.top_cell_name = top
    rdb.original_file = $merged
    copy_categories(categories, rdb, nil)
    [rdb, rdb.create_cell(top)]
  end
  found.each_item do |item|
    category = found.category_by_id(item.category_id).path
    middle = nil
    item.each_value { |v| middle ||= middle_x(v) }
    k = windows.index { |left, right, _, _, _| middle && middle >= left && middle < right }
    raise "a #{category} marker at x #{middle.inspect} lies in no cell's window" unless k
    rdb, cell = parts[k]
    copy = rdb.create_item(cell.rdb_id, rdb.category_by_path(category).rdb_id)
    item.each_value { |v| copy.add_value(moved(v, windows[k][2])) }
  end
  parts.zip(windows).each do |(rdb, _), (_, _, _, top, report)|
    rdb.save(report)
    puts "GATELABS_DRC_DONE #{top}"
  end
end
