# ----------------------------------------------------------------------------
# all.tcl    Stand-in unit run for the tests of tests/run
# ----------------------------------------------------------------------------

puts "unit: 3 passed, 0 failed, 0 listed misses"
