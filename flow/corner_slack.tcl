# SLACK AT EACH CORNER
# The flow's own metrics give only the worst over all corners, so each corner's worst slack is
# added to the same metrics file.
foreach corner $::env(CORNERS) {
  utl::metric_float "timing__setup__ws__corner:$corner" [worst_slack -corner $corner -max]
  utl::metric_float "timing__hold__ws__corner:$corner" [worst_slack -corner $corner -min]
}
