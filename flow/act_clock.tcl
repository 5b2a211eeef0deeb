# CLOCK PINS BEFORE CTS
# CTS reconnects every clock pin, which fails on a dont_touch instance (ODB-0370), so act's flop
# is released here and fixed again once the tree is built.
set clock_net [[[ord::get_db_block] findBTerm CLK] getNet]
foreach iterm [$clock_net getITerms] {
  set cell [$iterm getInst]
  if {[$cell isDoNotTouch]} {
    unset_dont_touch [get_cells [$cell getName]]
    puts "act cells: [$cell getName] released for CTS"
  }
}
