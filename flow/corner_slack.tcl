# Worst slack at each corner

# Record each corner's worst path as a metric of its own, because the flow's metrics give only
# the worst over every corner loaded.
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set path [lindex [find_timing_paths -path_delay $delay -corner $corner] 0]
    if { $path == "" } {
      error "no constrained $check path at corner $corner"
    }
    set slack [sta::format_time [$path slack] 6]
    puts "Worst $check slack at corner $corner: $slack"
    utl::metric_float "timing__${check}__ws__corner:$corner" $slack
  }
}
