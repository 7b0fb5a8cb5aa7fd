proc input {name} {
    if {![info exists ::env($name)]} { error "$name is not set" }
    set path $::env($name)
    if {![file isfile $path] || [file size $path] == 0} { error "$path ($name) is missing or empty" }
    return $path
}

proc main {} {
    foreach name {CORNER REPORT} {
        if {![info exists ::env($name)]} { error "$name is not set" }
    }
    set corner $::env(CORNER)
    if {$corner ni {typ slow}} { error "CORNER is $corner, not typ or slow" }

    # DESIGN
    define_corners typ slow
    read_liberty -corner typ [input TYP_LIB]
    read_liberty -corner slow [input SLOW_LIB]
    read_verilog [input NETLIST]
    link_design tmr_counter
    set spef [input SPEF]
    foreach name {typ slow} { read_spef -corner $name $spef }
    read_sdc [input SDC]

    # WORST SETUP PATH
    sta::redirect_file_begin $::env(REPORT)
    report_checks -path_delay max -scenes $corner -format full_clock_expanded -fields {slew cap input_pins} -digits 4
    sta::redirect_file_end
}

if {[catch main message]} {
    puts stderr "worst_path: $message"
    exit 1
}
exit 0
