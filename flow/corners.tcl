# Worst slack at each corner

set report [file join $::env(REPORTS_DIR) 6_corners.rpt]
set channel [open $report w]
foreach corner $::env(CORNERS) {
    foreach {kind delay} {setup max hold min} {
        # Take the worst over every path group, since each group returns its own path
        set paths [find_timing_paths -corner $corner -path_delay $delay \
                       -group_path_count 1 -endpoint_path_count 1]
        if {[llength $paths] == 0} {
            error "no $kind path at corner $corner"
        }
        set worst ""
        foreach path $paths {
            set slack [$path slack]
            if {$worst eq "" || $slack < $worst} {
                set worst $slack
            }
        }
        puts $channel "corner $corner $kind slack [sta::format_time $worst 4] paths [llength $paths]"
    }
}
close $channel
puts "worst slack of each corner in $report"
