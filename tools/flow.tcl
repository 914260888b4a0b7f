# Stock OpenROAD flow of gr_seq and its figures (tclsh tools/flow.tcl ?WORK_DIR?)

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build flow]}]]
set config [file join $root flow config.mk]
set sdc [file join $root flow constraint.sdc]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path]} {
        fail "no $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The last value that a pattern finds in a text
proc last_count {text pattern what} {
    set found [regexp -all -inline -line $pattern $text]
    if {[llength $found] == 0} {
        fail "no $what"
    }
    return [lindex $found end]
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=2]

# Fresh run
# ORFS rebuilds only what is older than its inputs, so the stages of an earlier
# run are removed first and every figure comes from this run.
file mkdir $work
foreach folder {results logs reports objects} {
    file delete -force [file join $work $folder]
}
if {[catch {exec {*}$make >& [file join $work make.log]}]} {
    fail "the flow failed, see [file join $work make.log]"
}
set stage [file join sky130hd gr_seq base]
set results [file join $work results $stage]
set reports [file join $work reports $stage]
set logs [file join $work logs $stage]

# Routing violations
# The report holds one 'violation type' line for each marker left after the
# last iteration, and the log gives the same count. They must agree.
set route_log [read_text [file join $logs 5_2_route.log]]
set drc_log [last_count $route_log {Number of violations = (\d+)\.} "violation count in 5_2_route.log"]
set drc_report [regexp -all -line {^\s*violation type:} [read_text [file join $reports 5_route_drc.rpt]]]
if {$drc_log != $drc_report} {
    fail "5_2_route.log counts $drc_log violations and 5_route_drc.rpt $drc_report"
}

# Antenna violations, from the check_antennas that closes the route step
read_text [file join $reports drt_antennas.log]
set antenna [last_count $route_log {\[INFO ANT-0002\] Found (\d+) net violations\.} "check_antennas count in 5_2_route.log"]

# Slack at each corner
foreach corner {slow fast} {
    set variable [string toupper $corner]_LIB_FILES
    if {[catch {exec {*}$make print-$variable} printed]
        || ![regexp "$variable: (\\S+)" $printed -> liberty]} {
        fail "cannot read $variable from the flow"
    }
    set log [file join $work slack_$corner.log]
    set env(FLOW_RESULTS) $results
    set env(FLOW_LIBERTY) $liberty
    set env(FLOW_SDC) $sdc
    if {[catch {exec openroad -no_init -no_splash -exit [file join $root flow slack.tcl] >& $log}]} {
        fail "timing at the $corner corner failed, see $log"
    }
    set text [read_text $log]
    set worst {}
    foreach check {setup hold} {
        if {![regexp -line "^${check}_slack_ns = (-?\[0-9.\]+)\$" $text -> value]} {
            fail "no $check slack in $log"
        }
        lappend worst $value
    }
    set slack($corner) [tcl::mathfunc::min {*}$worst]
}

puts "violations = [expr {$drc_log + $antenna}]"
puts "slack_slow_ns = $slack(slow)"
puts "slack_fast_ns = $slack(fast)"
