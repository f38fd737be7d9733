# ============================================================================
# timer.tcl  timer settings shared by the flow and its report
# ============================================================================
# PK and ZC reach pon, non, pken and zcen through the phase flops' set and
# reset pins; OpenSTA times no path through those arcs unless told to.
set ::sta_preset_clear_arcs_enabled 1
