namespace eval ports {
    variable keywords {
        input output inout ref var wire tri wand wor logic reg bit byte shortint int longint integer time
        signed unsigned interface
    }
}

# spice netlist

# cards of a netlist, with continuation lines joined and comments dropped as ngspice does
proc ports::cards {netlist} {
    set cards {}
    foreach line [split [string map {\r {}} $netlist] \n] {
        if {[regexp {^\s*\*} $line]} {
            continue
        }
        regsub {;.*} $line {} line
        regsub {(^|\s)(\$|//).*} $line {} line
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $cards] > 0} {
            lset cards end "[lindex $cards end] $rest"
        } else {
            lappend cards $line
        }
    }
    return $cards
}

# ports of the first .subckt of that name, in lower case as ngspice reads them
proc ports::subckt_ports {netlist cell} {
    foreach card [cards $netlist] {
        set words [regexp -all -inline {\S+} [string tolower $card]]
        if {[lindex $words 0] ne ".subckt" || [lindex $words 1] ne [string tolower $cell]} {
            continue
        }
        set ports {}
        foreach word [lrange $words 2 end] {
            if {[string match params:* $word] || [string first = $word] >= 0} {
                break
            }
            lappend ports $word
        }
        return $ports
    }
    error "no subcircuit $cell in the netlist"
}

# systemverilog source

# comments become spaces, and strings are kept whole so that a // or /* inside one is not taken for a comment
proc ports::strip_comments {source} {
    set result ""
    set index 0
    while {[regexp -indices -start $index {//|/\*|"} $source found]} {
        set start [lindex $found 0]
        append result [string range $source $index [expr {$start - 1}]]
        switch -- [string range $source {*}$found] {
            // {
                set index [string first \n $source $start]
                if {$index < 0} {
                    set index [string length $source]
                }
                append result " "
            }
            /* {
                set end [string first */ $source [expr {$start + 2}]]
                if {$end < 0} {
                    error "unterminated block comment"
                }
                set index [expr {$end + 2}]
                append result " "
            }
            default {
                if {![regexp -indices -start $start {\A"(?:[^"\\\n]|\\.)*"} $source string]} {
                    error "unterminated string"
                }
                append result [string range $source {*}$string]
                set index [expr {[lindex $string 1] + 1}]
            }
        }
    }
    append result [string range $source $index end]
    return $result
}

# index of the bracket that closes the one at start
proc ports::closing {text start} {
    set depth 0
    for {set index $start} {$index < [string length $text]} {incr index} {
        switch -- [string index $text $index] {
            ( - \[ - \{ {
                incr depth
            }
            ) - \] - \} {
                incr depth -1
                if {$depth == 0} {
                    return $index
                }
            }
        }
    }
    error "unbalanced brackets"
}

# entries of a list split at its own commas, not at those inside brackets
proc ports::split_list {text} {
    set entries {}
    set entry ""
    set depth 0
    foreach char [split $text {}] {
        switch -- $char {
            ( - \[ - \{ {
                incr depth
            }
            ) - \] - \} {
                incr depth -1
            }
            , {
                if {$depth == 0} {
                    lappend entries $entry
                    set entry ""
                    continue
                }
            }
        }
        append entry $char
    }
    lappend entries $entry
    return $entries
}

# ports of the module in header order, in lower case to compare with spice
proc ports::module_ports {source module} {
    variable keywords
    set text [strip_comments $source]
    set name [regsub -all {[$]} $module {\\&}]
    if {![regexp -indices "\\mmodule\\s+(?:(?:automatic|static)\\s+)?$name\(?!\[\\w\$\])\\s*" $text header]} {
        error "no module $module in the source"
    }
    set start [expr {[lindex $header 1] + 1}]

    # parameter list
    if {[string index $text $start] eq "#"} {
        if {![regexp -indices -start $start {\A#\s*\(} $text open]} {
            error "module $module has an unreadable parameter list"
        }
        set start [expr {[closing $text [lindex $open 1]] + 1}]
        while {[string is space [string index $text $start]]} {
            incr start
        }
    }

    switch -- [string index $text $start] {
        ; {
            return {}
        }
        ( {}
        default {
            error "module $module has no port list"
        }
    }
    set list [string range $text [expr {$start + 1}] [expr {[closing $text $start] - 1}]]
    if {[string trim $list] eq ""} {
        return {}
    }

    # ranges and defaults go and the name is the last word left, so a keyword there means the entry has no name
    set ports {}
    foreach entry [split_list $list] {
        set bare $entry
        while {[regsub -all {\[[^][]*\]} $bare { } bare]} {}
        regsub {=.*} $bare {} bare
        if {![regexp {(?:^|\s)([A-Za-z_][A-Za-z0-9_$]*)\s*$} $bare -> port] || $port in $keywords} {
            error "unreadable port entry in module $module: [string trim $entry]"
        }
        lappend ports [string tolower $port]
    }
    return $ports
}

# comparison

# d_cosim connects the subcircuit's signal ports to the module's by position, so name and order must both agree
proc ports::problems {netlist source cell module supplies} {
    set signals {}
    foreach port [subckt_ports $netlist $cell] {
        if {$port ni [string tolower $supplies]} {
            lappend signals $port
        }
    }
    set rtl [module_ports $source $module]
    if {$signals eq $rtl} {
        return {}
    }
    return [list "subcircuit $cell has signal ports {$signals}, module $module has {$rtl}"]
}
