package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir $root/build/tests
configure -tmpdir $root/build/tests

proc generated {} {
    global root
    set path [makeFile {} gdc_core.spice]
    exec tclsh $root/scripts/gen_gdc_core.tcl $path
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

test gen_gdc_core-1.1 {the committed array equals what its generator writes} -body {
    set file [open $root/spice/gdc_core.spice]
    set committed [read $file]
    close $file
    expr {[generated] eq $committed}
} -result 1

test gen_gdc_core-1.2 {one hundred t_att units and two t_spil units, each its own instance} -body {
    set text [generated]
    list [regexp -all -line {^xatt[0-9]+ x x s s } $text] [regexp -all -line {^xspil[0-9]+ in in s s } $text] \
        [regexp -all -line {^x\S+ .* m=[0-9]+} $text]
} -result {100 2 3}

test gen_gdc_core-1.3 {an nfet partner for every unit, diode connected, body on avss} -body {
    set text [generated]
    set partner {sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1\.16 as=1\.16 pd=8\.6 ps=8\.6$}
    list [regexp -all -line "^xattn\[0-9\]+ x x s avss $partner" $text] \
        [regexp -all -line "^xspiln\[0-9\]+ in in s avss $partner" $text]
} -result {100 2}

test gen_gdc_core-1.4 {the drawn dummies, all off} -body {
    set text [generated]
    regexp -line {^xdummy s s s s sky130_fd_pr__pfet_01v8 w=10 l=2 .* m=([0-9]+)} $text -> units
    regexp -line {^xdummyn s s s avss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 .* m=([0-9]+)} $text -> partners
    regexp -line {^xrdummy avss avss avss sky130_fd_pr__res_high_po w=0\.35 l=100\.4 m=([0-9]+)} $text -> segments
    list $units $partners $segments
} -result {78 78 2}

test gen_gdc_core-1.5 {r_att is ten equal segments from x to mid and ten from mid to vh} -body {
    set text [generated]
    set chain {}
    foreach {line from to} [regexp -all -inline -line {^xratt[0-9]+ (\S+) (\S+) avss \S+ w=0\.35 l=100\.4\M} $text] {
        dict set chain $from $to
    }
    set node x
    set path {}
    while {[dict exists $chain $node]} {
        set node [dict get $chain $node]
        lappend path $node
    }
    list [dict size $chain] [lsearch $path mid] [lindex $path end]
} -result {20 9 vh}

cleanupTests
