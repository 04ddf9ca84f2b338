# The bias net is analog, so the resizer must never buffer it.
foreach pin [get_pins -of_objects [get_cells -filter "ref_name == sudyn_eccd_ref"] -filter "name == VBIAS"] {
  set_dont_touch [get_nets -of_objects $pin]
}
