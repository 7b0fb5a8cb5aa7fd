set design tmr_counter
set corners {typ slow}

proc input {name} {
    if {![info exists ::env($name)]} { error "$name is not set" }
    set path $::env($name)
    if {![file isfile $path] || [file size $path] == 0} { error "$path ($name) is missing or empty" }
    return $path
}

proc captured {command} {
    sta::redirect_string_begin
    set failed [catch {uplevel #0 $command} message]
    set text [sta::redirect_string_end]
    if {$failed} { error "$command: $message" }
    return $text
}

# A warning while reading a view means a name or a line was dropped, so it fails the run.
proc read_quietly {command path} {
    set text [captured $command]
    set lines [lsearch -all -inline -regexp [split $text \n] {^(Warning|Error)}]
    if {[llength $lines] > 0} { error "$path: [join $lines {; }]" }
}

# The block has one clock, so the report must hold exactly one path group.
proc worst_slack {corner delay} {
    set text [captured [list report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4]]
    set groups [regexp -all -inline -line {^\S+\s+-?[0-9.]+\s*$} $text]
    if {[llength $groups] != 1} {
        error "report_checks -path_delay $delay at $corner: expected one path group with a slack, got:\n$text"
    }
    return [lindex [lindex $groups 0] 1]
}

proc main {design corners} {
    set liberty [dict create typ [input TYP_LIB] slow [input SLOW_LIB]]
    set netlist [input NETLIST]
    set spef [input SPEF]
    set sdc [input SDC]
    if {![info exists ::env(REPORT)]} { error "REPORT is not set" }
    set report $::env(REPORT)

    # DESIGN
    define_corners {*}$corners
    foreach corner $corners { read_liberty -corner $corner [dict get $liberty $corner] }
    read_quietly [list read_verilog $netlist] $netlist
    read_quietly [list link_design $design] $netlist

    # PARASITICS
    # The platform has one rules file, so the same typical RC extraction serves both corners.
    foreach corner $corners { read_quietly [list read_spef -corner $corner $spef] $spef }
    set text [captured {report_parasitic_annotation -report_unannotated}]
    set supplies {VDD VSS}
    foreach line [split $text \n] {
        set name [string trim $line]
        if {$name ne "" && ![string match "Found *" $name] && $name ni $supplies} {
            error "$spef: net $name has no parasitics"
        }
    }
    if {![regexp {Found (\d+) unannotated drivers} $text]} { error "report_parasitic_annotation gave no count:\n$text" }

    # CONSTRAINTS
    read_quietly [list read_sdc $sdc] $sdc
    if {[llength [all_clocks]] == 0} { error "$sdc: no clock" }
    # The supply ports come out of the routed netlist as inout ports with no driver, so check_setup lists them
    # as unconstrained endpoints. Only they are let through, and every other finding fails.
    set text [captured {check_setup -verbose -unconstrained_endpoints -no_clock -loops}]
    set findings [dict create]
    set heading ""
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {![string is space [string index $line 0]]} {
            set heading $line
            dict set findings $heading {}
        } elseif {$heading eq ""} {
            error "check_setup: unexpected line '$line'"
        } else {
            dict lappend findings $heading [string trim $line]
        }
    }
    dict for {heading items} $findings {
        set left [lmap item $items { if {$item in $supplies} continue; set item }]
        if {[llength $items] == 0 || [llength $left] > 0} { error "check_setup: $heading [join $left {, }]" }
    }

    # SLACK
    set figures {}
    foreach corner $corners {
        dict set figures setup_slack_${corner}_ns [worst_slack $corner max]
        dict set figures hold_slack_${corner}_ns [worst_slack $corner min]
    }

    set file [open $report w]
    dict for {name value} $figures { puts $file "$name = $value" }
    close $file

    set failing {}
    dict for {name value} $figures {
        if {$value < 0} { lappend failing "$name = $value" }
    }
    if {[llength $failing] > 0} { error "negative slack: [join $failing {, }] ($report)" }
    return $figures
}

if {[catch {main $design $corners} result]} {
    puts stderr "timing: $result"
    exit 1
}
puts "timing: [join [lmap {name value} $result { list $name = $value }] {, }]"
exit 0
