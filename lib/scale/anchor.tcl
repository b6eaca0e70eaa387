namespace eval ::gorse::scale {}

# one ngspice session at the target for every anchor point of every arc, the input capacitance and
# energy points and every leakage state, as a reference session runs them
proc ::gorse::scale::anchor_session {context arc_points pilot} {
  return [::gorse::char::cell_session $context anchor.sp $arc_points $pilot]
}
