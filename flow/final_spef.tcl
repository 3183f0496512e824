# The final report reads its SPEF without -corner, which OpenSTA applies to the first corner only, and the fast
# corner is then timed without the extracted wires. Read it once for every corner instead.
rename read_spef read_spef_one_corner
proc read_spef {args} {
  if {"-corner" in $args} {
    return [read_spef_one_corner {*}$args]
  }
  foreach corner $::env(CORNERS) {
    read_spef_one_corner -corner $corner {*}$args
  }
}
