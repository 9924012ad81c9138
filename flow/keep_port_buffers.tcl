set block [ord::get_db_block]
set kept 0

foreach port [$block getBTerms] {
  set net [$port getNet]
  $net setDoNotTouch 1
  foreach pin [$net getITerms] {
    set inst [$pin getInst]
    if {[[$inst getMaster] getName] eq "sky130_fd_sc_hd__buf_2"} {
      $inst setDoNotTouch 1
      incr kept
    }
  }
}

puts "port buffers kept: $kept"
