# Runs the kit's DRC deck ($deck) on several layouts in one KLayout process.
# $jobs names a file of lines "<flat gds> <top cell> <report path>" (no spaces in them).
# Each layout gets a fresh DRC engine that evaluates the deck with $input, $top_cell and
# $report set, as `klayout -b -r <deck> -rd input=... ` would; the other -rd values
# (feol, beol, offgrid, thr) reach the deck unchanged.
deck_text = File.read($deck)
File.readlines($jobs).each do |line|
  input, top, report = line.split
  next unless report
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
  puts "GATELABS_DRC_DONE #{top}"
end
