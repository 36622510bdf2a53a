#!/usr/bin/env tclsh
# usage: tclsh layout/run.tcl draw|drc|lvs|pex, from anywhere; exits 1 when the step fails

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cell gdc_core
set out build/layout
set step [lindex $argv 0]

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set rc $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
set netgen_setup $env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl

proc fail {message} {
    global step
    puts stderr "$step: $message"
    exit 1
}

proc need {path} {
    if {![file exists $path]} {
        fail "$path is missing"
    }
}

proc slurp {path} {
    need $path
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc spit {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# magic exits 0 after an error in its script, so its log and the files it wrote are checked
proc magic_script {path log} {
    global rc
    if {[catch {exec magic -dnull -noconsole -rcfile $rc $path >& $log} message]} {
        fail "magic failed, see $log: $message"
    }
    set text [slurp $log]
    if {[regexp -line {^(Error[^\n]*)} $text -> line]} {
        fail "magic: $line (see $log)"
    }
}

proc magic_run {name script} {
    global out
    spit $out/$name.tcl "$script\nquit -noprompt\n"
    magic_script $out/$name.tcl $out/$name.log
}

# magic names the 0.35 um high_po after its width, which netgen takes for another device than
# the schematic's res_high_po w=0.35, so both netlists are written in the schematic's form
proc kit_names {path} {
    set text [slurp $path]
    set text [regsub -all {sky130_fd_pr__res_high_po_0p35 } $text {sky130_fd_pr__res_high_po w=0.35 }]
    spit $path $text
}

proc extract {name options} {
    global out cell
    file delete -force $out/$name
    file mkdir $out/$name
    file delete $out/$cell.$name.spice
    set here [pwd]
    magic_run $name [join [list \
        "load $here/$out/$cell" \
        "select top cell" \
        "extract path $here/$out/$name" \
        {*}$options \
        "extract all" \
        "cd $here/$out/$name" \
        "ext2spice -o $here/$out/$cell.$name.spice"] \n]
    need $out/$cell.$name.spice
    kit_names $out/$cell.$name.spice
}

file mkdir $out

switch -- $step {
    draw {
        file delete $out/$cell.mag $out/$cell.gds
        magic_script layout/$cell.tcl $out/draw.log
        need $out/$cell.mag
        need $out/$cell.gds
        set mag [slurp $out/$cell.mag]
        foreach port {in x s mid vh avss} {
            if {![regexp -line "^rlabel metal\[1-3\] .* $port\$" $mag]} {
                fail "port $port has no label on metal"
            }
        }
        puts "draw: $out/$cell.mag and $out/$cell.gds"
    }

    drc {
        need $out/$cell.mag
        file delete $out/drc.rpt
        magic_run drc [join [list \
            "load $out/$cell" \
            "select top cell" \
            "drc style drc(full)" \
            "drc check" \
            "drc catchup" \
            "set report \[open $out/drc.rpt w\]" \
            "puts \$report \"errors = \[drc listall count total\]\"" \
            "foreach {why boxes} \[drc listall why\] {puts \$report \"\$why: \[llength \$boxes\], first at \[lindex \$boxes 0\]\"}" \
            "close \$report"] \n]
        set report [slurp $out/drc.rpt]
        if {![regexp -line {^errors = (\d+)$} $report -> count]} {
            fail "no error count in $out/drc.rpt"
        }
        puts -nonewline $report
        if {$count != 0} {
            fail "$count errors in Magic's full rules"
        }
        puts "drc: clean in Magic's full rules"
    }

    lvs {
        need $out/$cell.mag
        extract lvs {"extract no all" "ext2spice lvs"}
        file delete $out/lvs.rpt
        set command [list netgen -batch lvs "$out/$cell.lvs.spice $cell" "spice/$cell.spice $cell" \
            $netgen_setup $out/lvs.rpt]
        if {[catch {exec {*}$command >& $out/netgen.log} message]} {
            fail "netgen failed, see $out/netgen.log: $message"
        }
        set report [slurp $out/lvs.rpt]
        if {![regexp {Final result: Circuits match uniquely\.} $report]} {
            fail "the layout does not match spice/$cell.spice, see $out/lvs.rpt"
        }
        if {[regexp {Property errors were found} $report]} {
            fail "device sizes differ, see $out/lvs.rpt"
        }
        puts "lvs: $out/$cell.lvs.spice matches spice/$cell.spice"
    }

    pex {
        need $out/$cell.mag
        extract pex {"extract do capacitance" "extract do coupling" "ext2spice cthresh 0" "ext2spice format ngspice"}
        set total 0.0
        set caps [dict create]
        set netlist [slurp $out/$cell.pex.spice]
        foreach line [split $netlist \n] {
            if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([pfa]?)\s*$} $line -> a b value prefix]} {
                set value [expr {$value * [dict get {p 1e3 f 1.0 a 1e-3 {} 1e15} $prefix]}]
                foreach net [list $a $b] {
                    if {![dict exists $caps $net]} {
                        dict set caps $net 0.0
                    }
                    dict set caps $net [expr {[dict get $caps $net] + $value}]
                }
                set total [expr {$total + $value}]
            }
        }
        foreach net {in x s} {
            if {![dict exists $caps $net]} {
                fail "no capacitance on $net in $out/$cell.pex.spice"
            }
        }
        set report ""
        foreach net {in x s mid vh avss} {
            set value [expr {[dict exists $caps $net] ? [dict get $caps $net] : 0.0}]
            append report [format "%s_ff = %.2f\n" $net $value]
        }
        append report [format "wiring_ff = %.2f\n" $total]
        spit $out/pex.rpt $report
        puts -nonewline $report
    }

    default {
        puts stderr "usage: tclsh layout/run.tcl draw|drc|lvs|pex"
        exit 2
    }
}
