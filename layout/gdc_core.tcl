# run inside magic with the kit's sky130A.magicrc, from the project's root (tclsh layout/run.tcl draw)

set out build/layout
file mkdir $out

# unit pfet and array
set gate_l 2.0
set gate_w 10.0
set sd 0.58
set pitch [expr {$gate_l + $sd}]
set columns 36
set rows 5
set row_pitch 11.8

# t_spil is gates 18 and 19 of the centre row, which share drain strip 18
set centre_row 2
set spil_drain 18

# r_att bank, segment 0 next to the array and both end segments dummies
set seg_l 100.4
set segments 22
set mid_joint 10

# pitch and end pads as the kit's generator draws a 0.35 um high_po
set seg_pitch 0.83
set pad_in [expr {$seg_l / 2.0 - 0.055}]
set pad_out [expr {$seg_l / 2.0 + 2.05}]

set ring_gap 1.2
set ring_w 0.5

# nfet partners, the same 5 x 36 arrangement above the n-well, centred on t_spil's drain
set n_gate_l 1.0
set n_gate_w 4.0
set n_pitch [expr {$n_gate_l + $sd}]
set n_row_pitch 5.8
set well_gap 1.0

proc um {value} {
    format %.3f [expr {round($value * 200.0) / 200.0}]
}

proc place {x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]]um [um [expr {min($y1, $y2)}]]um \
        [um [expr {max($x1, $x2)}]]um [um [expr {max($y1, $y2)}]]um
}

proc rect {layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    paint $layer
}

proc pin {name layer x1 y1 x2 y2 index} {
    place $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

load gdc_core -silent
snap internal
box values 0 0 0 0

# net of source and drain strip k, with t_spil's shared drain at the centre
proc strip_net {row k} {
    global rows columns centre_row spil_drain
    if {$row == 0 || $row == $rows - 1 || $k % 2 == 1 || $k == 0 || $k == $columns} {
        return s
    }
    if {$row == $centre_row && $k == $spil_drain} {
        return in
    }
    return x
}

proc strip_x {x0 pitch k} {
    global sd
    expr {$x0 + $k * $pitch + $sd / 2.0}
}

# one row of units sharing diffusion, drains on even strips
proc unit_row {x0 y0 gate_l gate_w diff contact device} {
    global sd columns
    set pitch [expr {$gate_l + $sd}]
    set y1 [expr {$y0 + $gate_w}]
    set half [expr {min(0.5, $gate_l / 2.0 - 0.2)}]
    rect $diff $x0 $y0 [expr {$x0 + $columns * $pitch + $sd}] $y1

    # gates, each tied by local interconnect to the strip on its drain side
    for {set k 1} {$k <= $columns} {incr k} {
        set gx [expr {$x0 + $sd + ($k - 1) * $pitch}]
        rect poly $gx [expr {$y0 - 0.13}] [expr {$gx + $gate_l}] [expr {$y1 + 0.47}]
        rect $device $gx $y0 [expr {$gx + $gate_l}] $y1
        set pc_l [expr {$gx + $gate_l / 2.0 - $half}]
        set pc_r [expr {$gx + $gate_l / 2.0 + $half}]
        rect pc $pc_l [expr {$y1 + 0.24}] $pc_r [expr {$y1 + 0.41}]
        if {$k % 2 == 0} {
            set sx [strip_x $x0 $pitch $k]
            rect li [expr {$pc_l - 0.08}] [expr {$y1 + 0.24}] [expr {$sx + 0.085}] [expr {$y1 + 0.41}]
        } else {
            set sx [strip_x $x0 $pitch [expr {$k - 1}]]
            rect li [expr {$sx - 0.085}] [expr {$y1 + 0.24}] [expr {$pc_r + 0.08}] [expr {$y1 + 0.41}]
        }
        rect li [expr {$sx - 0.085}] [expr {$y1 - 0.1}] [expr {$sx + 0.085}] [expr {$y1 + 0.41}]
    }

    # source and drain strips up to metal1
    for {set k 0} {$k <= $columns} {incr k} {
        set sx [strip_x $x0 $pitch $k]
        rect $contact [expr {$sx - 0.085}] [expr {$y0 + 0.1}] [expr {$sx + 0.085}] [expr {$y1 - 0.1}]
        rect li [expr {$sx - 0.085}] [expr {$y0 + 0.02}] [expr {$sx + 0.085}] [expr {$y1 - 0.02}]
        rect mcon [expr {$sx - 0.085}] [expr {$y0 + 0.4}] [expr {$sx + 0.085}] [expr {$y1 - 0.4}]
        rect m1 [expr {$sx - 0.13}] [expr {$y0 + 0.34}] [expr {$sx + 0.13}] [expr {$y1 - 0.34}]
    }
}

# tap ring of width ring_w with contacts down its middle, on metal1
proc tap_ring {x0 y0 x1 y1 tap contact} {
    global ring_w
    foreach {xa ya xb yb} [list \
            $x0 $y0 $x1 [expr {$y0 + $ring_w}] \
            $x0 [expr {$y1 - $ring_w}] $x1 $y1 \
            $x0 $y0 [expr {$x0 + $ring_w}] $y1 \
            [expr {$x1 - $ring_w}] $y0 $x1 $y1] {
        rect $tap $xa $ya $xb $yb
        if {($xb - $xa) > ($yb - $ya)} {
            set ym [expr {($ya + $yb) / 2.0}]
            rect $contact [expr {$xa + 0.165}] [expr {$ym - 0.085}] [expr {$xb - 0.165}] [expr {$ym + 0.085}]
            rect li $xa [expr {$ym - 0.165}] $xb [expr {$ym + 0.165}]
            rect mcon [expr {$xa + 0.6}] [expr {$ym - 0.085}] [expr {$xb - 0.6}] [expr {$ym + 0.085}]
            rect m1 $xa [expr {$ym - 0.165}] $xb [expr {$ym + 0.165}]
        } else {
            set xm [expr {($xa + $xb) / 2.0}]
            rect $contact [expr {$xm - 0.085}] [expr {$ya + 0.165}] [expr {$xm + 0.085}] [expr {$yb - 0.165}]
            rect li [expr {$xm - 0.165}] $ya [expr {$xm + 0.165}] $yb
            rect mcon [expr {$xm - 0.085}] [expr {$ya + 0.3}] [expr {$xm + 0.085}] [expr {$yb - 0.3}]
            rect m1 [expr {$xm - 0.165}] $ya [expr {$xm + 0.165}] $yb
        }
    }
}

# tap strips between the rows, for the 15 um latch-up rule
proc tap_strips {x0 x1 base row_pitch gate_w tap contact} {
    global rows
    for {set row 0} {$row < $rows - 1} {incr row} {
        set ty [expr {$base + $row * $row_pitch + $gate_w + 1.0}]
        rect $tap $x0 [expr {$ty - 0.25}] $x1 [expr {$ty + 0.25}]
        rect $contact [expr {$x0 + 0.6}] [expr {$ty - 0.085}] [expr {$x1 - 0.6}] [expr {$ty + 0.085}]
        rect li $x0 [expr {$ty - 0.165}] $x1 [expr {$ty + 0.165}]
    }
}

set array_w [expr {$columns * $pitch + $sd}]
set array_h [expr {($rows - 1) * $row_pitch + $gate_w}]

for {set row 0} {$row < $rows} {incr row} {
    unit_row 0 [expr {$row * $row_pitch}] $gate_l $gate_w pdiff pdc pfet
}

# n-well tap ring on s
set rx0 [expr {-$ring_gap - $ring_w}]
set ry0 [expr {-$ring_gap - $ring_w}]
set rx1 [expr {$array_w + $ring_gap + $ring_w}]
set ry1 [expr {$array_h + $ring_gap + $ring_w}]
tap_ring $rx0 $ry0 $rx1 $ry1 nsd nsc
tap_strips $rx0 $rx1 0 $row_pitch $gate_w nsd nsc
rect nwell [expr {$rx0 - 0.18}] [expr {$ry0 - 0.18}] [expr {$rx1 + 0.18}] [expr {$ry1 + 0.18}]

# nfet partner rows, with their substrate tap ring on avss
set n_x0 [expr {[strip_x 0 $pitch $spil_drain] - [strip_x 0 $n_pitch $spil_drain]}]
set n_array_w [expr {$columns * $n_pitch + $sd}]
set n_array_h [expr {($rows - 1) * $n_row_pitch + $n_gate_w}]
set nrx0 [expr {$n_x0 - $ring_gap - $ring_w}]
set nry0 [expr {$ry1 + 0.18 + $well_gap}]
set nrx1 [expr {$n_x0 + $n_array_w + $ring_gap + $ring_w}]
set n_base [expr {$nry0 + $ring_w + $ring_gap}]
set nry1 [expr {$n_base + $n_array_h + $ring_gap + $ring_w}]
for {set row 0} {$row < $rows} {incr row} {
    unit_row $n_x0 [expr {$n_base + $row * $n_row_pitch}] $n_gate_l $n_gate_w ndiff ndc nfetlvt
}
tap_ring $nrx0 $nry0 $nrx1 $nry1 psd psc
tap_strips $nrx0 $nrx1 $n_base $n_row_pitch $n_gate_w psd psc

# metal2 buses, s low in each row and x above it
# s reaches the ring at both ends, x runs past the ring to a strap down to r_att
set ring_l [expr {$rx0 + $ring_w / 2.0}]
set ring_r [expr {$rx1 - $ring_w / 2.0}]
set strap_x [expr {$rx1 + 1.0}]
set in_top [expr {$nry1 + 2.0}]
for {set row 0} {$row < $rows} {incr row} {
    set y0 [expr {$row * $row_pitch}]
    set sy [expr {$y0 + 1.3}]
    set xy [expr {$y0 + 3.3}]
    rect m2 [expr {$ring_l - 0.165}] [expr {$sy - 0.3}] [expr {$ring_r + 0.165}] [expr {$sy + 0.3}]
    foreach rxc [list $ring_l $ring_r] {
        rect via1 [expr {$rxc - 0.13}] [expr {$sy - 0.13}] [expr {$rxc + 0.13}] [expr {$sy + 0.13}]
    }
    set has_x 0
    for {set k 0} {$k <= $columns} {incr k} {
        set net [strip_net $row $k]
        set sx [strip_x 0 $pitch $k]
        if {$net eq "s"} {
            rect via1 [expr {$sx - 0.13}] [expr {$sy - 0.13}] [expr {$sx + 0.13}] [expr {$sy + 0.13}]
        } elseif {$net eq "x"} {
            rect via1 [expr {$sx - 0.13}] [expr {$xy - 0.13}] [expr {$sx + 0.13}] [expr {$xy + 0.13}]
            set has_x 1
        } else {
            # t_spil's shared drain leaves on metal3 over the rows above, through the nfet array
            rect m2 [expr {$sx - 0.3}] [expr {$y0 + 7.9}] [expr {$sx + 0.3}] [expr {$y0 + 9.0}]
            rect via1 [expr {$sx - 0.13}] [expr {$y0 + 7.95}] [expr {$sx + 0.13}] [expr {$y0 + 8.21}]
            rect via2 [expr {$sx - 0.14}] [expr {$y0 + 8.5}] [expr {$sx + 0.14}] [expr {$y0 + 8.78}]
            rect m3 [expr {$sx - 0.3}] [expr {$y0 + 8.4}] [expr {$sx + 0.3}] $in_top
            pin in metal3 [expr {$sx - 0.3}] [expr {$in_top - 0.6}] [expr {$sx + 0.3}] $in_top 1
        }
    }
    if {$has_x} {
        rect m2 [expr {[strip_x 0 $pitch 2] - 0.3}] [expr {$xy - 0.3}] [expr {$strap_x + 0.6}] [expr {$xy + 0.3}]
    }
}

# nfet buses, as in the pfet rows but with s taken to a strap of its own left of the avss ring
# the strap lands on the top of the n-well ring, which is s
set s_strap_x [expr {$nrx0 - 1.0}]
for {set row 0} {$row < $rows} {incr row} {
    set y0 [expr {$n_base + $row * $n_row_pitch}]
    set sy [expr {$y0 + 0.7}]
    set xy [expr {$y0 + 1.55}]
    rect m2 [expr {$s_strap_x - 0.3}] [expr {$sy - 0.3}] [expr {[strip_x $n_x0 $n_pitch $columns] + 0.3}] \
        [expr {$sy + 0.3}]
    set has_x 0
    for {set k 0} {$k <= $columns} {incr k} {
        set net [strip_net $row $k]
        set sx [strip_x $n_x0 $n_pitch $k]
        if {$net eq "s"} {
            rect via1 [expr {$sx - 0.13}] [expr {$sy - 0.13}] [expr {$sx + 0.13}] [expr {$sy + 0.13}]
        } elseif {$net eq "x"} {
            rect via1 [expr {$sx - 0.13}] [expr {$xy - 0.13}] [expr {$sx + 0.13}] [expr {$xy + 0.13}]
            set has_x 1
        } else {
            # the partners' shared drain meets t_spil's metal3 as it passes
            rect m2 [expr {$sx - 0.3}] [expr {$y0 + 2.2}] [expr {$sx + 0.3}] [expr {$y0 + 3.35}]
            rect via1 [expr {$sx - 0.13}] [expr {$y0 + 2.25}] [expr {$sx + 0.13}] [expr {$y0 + 2.51}]
            rect via2 [expr {$sx - 0.14}] [expr {$y0 + 2.85}] [expr {$sx + 0.14}] [expr {$y0 + 3.13}]
        }
    }
    if {$has_x} {
        rect m2 [expr {[strip_x $n_x0 $n_pitch 2] - 0.3}] [expr {$xy - 0.3}] [expr {$strap_x + 0.6}] \
            [expr {$xy + 0.3}]
        set n_strap_top [expr {$xy + 0.3}]
    }
}
set ring_top [expr {$ry1 - $ring_w / 2.0}]
rect m2 [expr {$s_strap_x - 0.3}] [expr {$ring_top - 0.3}] [expr {$s_strap_x + 0.3}] \
    [expr {$n_base + ($rows - 1) * $n_row_pitch + 1.0}]
rect via1 [expr {$s_strap_x - 0.13}] [expr {$ring_top - 0.13}] [expr {$s_strap_x + 0.13}] [expr {$ring_top + 0.13}]

# r_att bank below the array, turned so that its segments run along the rows
# the generated cell is flattened, so the segments' geometry is taken from its box
set bank_top [expr {$ry0 - 0.18 - 2.0}]
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 rbank w 0.35 l $seg_l nx $segments \
    guard 1 m 1 viagl 100 viagr 100
select cell rbank
rotate 90
set bbox [select bbox]
set bank_w [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}]
set bank_h [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]
set dx [expr {round(($array_w / 2.0 - $bank_w / 2.0 - [lindex $bbox 0] / 200.0) * 200)}]
set dy [expr {round(($bank_top - $bank_h - [lindex $bbox 1] / 200.0) * 200)}]
if {$dx >= 0} {move e $dx} else {move w [expr {-$dx}]}
if {$dy >= 0} {move n $dy} else {move s [expr {-$dy}]}
set bbox [select bbox]
set bank_cx [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 400.0}]
set bank_cy [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 400.0}]
select clear
flatten -doinplace rbank

# centre line of segment j, j = 0 at the top
proc seg_y {j} {
    global bank_cy seg_pitch segments
    expr {$bank_cy + (($segments - 1) / 2.0 - $j) * $seg_pitch}
}

# series joints in metal1, alternately at the left and the right end
for {set j 1} {$j < $segments - 2} {incr j} {
    set ya [seg_y $j]
    set yb [seg_y [expr {$j + 1}]]
    if {$j % 2 == 1} {
        rect m1 [expr {$bank_cx - $pad_out}] $yb [expr {$bank_cx - $pad_in}] $ya
    } else {
        rect m1 [expr {$bank_cx + $pad_in}] $yb [expr {$bank_cx + $pad_out}] $ya
    }
}

# end dummies to the guard ring
foreach j [list 0 [expr {$segments - 1}]] {
    set y [seg_y $j]
    set edge [expr {$j == 0 ? [lindex $bbox 3] / 200.0 : [lindex $bbox 1] / 200.0}]
    foreach side {-1 1} {
        set xa [expr {$bank_cx + $side * $pad_in}]
        set xb [expr {$bank_cx + $side * ($pad_in + 0.6)}]
        rect m1 [expr {min($xa, $xb)}] [expr {min($y, $edge)}] [expr {max($xa, $xb)}] [expr {max($y, $edge)}]
    }
}

# x, mid and vh leave the right ends on metal2
set exit_x [expr {$bank_cx + $pad_out - 0.5}]
set port_x [expr {[lindex $bbox 2] / 200.0 + 1.0}]
foreach {net j} [list x 1 mid $mid_joint vh [expr {$segments - 2}]] {
    set y [seg_y $j]
    if {$net eq "mid"} {
        set y [expr {($y + [seg_y [expr {$j + 1}]]) / 2.0}]
    }
    rect m1 [expr {$exit_x - 0.2}] [expr {$y - 0.2}] [expr {$exit_x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$exit_x - 0.13}] [expr {$y - 0.13}] [expr {$exit_x + 0.13}] [expr {$y + 0.13}]
    if {$net eq "x"} {
        rect m2 [expr {min($exit_x - 0.2, $strap_x)}] [expr {$y - 0.3}] [expr {max($exit_x + 0.2, $strap_x)}] \
            [expr {$y + 0.3}]
        set strap_top [expr {($rows - 2) * $row_pitch + 3.6}]
        rect m2 $strap_x $y [expr {$strap_x + 0.6}] $n_strap_top
        pin x metal2 $strap_x [expr {$strap_top - 0.6}] [expr {$strap_x + 0.6}] $strap_top 2
    } else {
        rect m2 [expr {$exit_x - 0.2}] [expr {$y - 0.3}] [expr {$port_x + 0.6}] [expr {$y + 0.3}]
        pin $net metal2 $port_x [expr {$y - 0.3}] [expr {$port_x + 0.6}] [expr {$y + 0.3}] \
            [expr {$net eq "mid" ? 4 : 5}]
    }
}

# the nfet ring reaches avss on metal1 down the left side, to the top of the guard ring
# the line runs left of the n-well ring wherever the array is wider than the bank
set guard_x [expr {[lindex $bbox 0] / 200.0 + 0.9}]
set guard_y [expr {[lindex $bbox 3] / 200.0 - 0.3}]
set n_ring_y [expr {$nry0 + $ring_w / 2.0}]
set avss_col [expr {min($guard_x, $rx0 - 1.0)}]
rect m1 [expr {$avss_col - 0.2}] [expr {$guard_y - 0.2}] [expr {$guard_x + 0.2}] [expr {$guard_y + 0.2}]
rect m1 [expr {$avss_col - 0.2}] $guard_y [expr {$avss_col + 0.2}] [expr {$n_ring_y + 0.165}]
rect m1 [expr {$avss_col - 0.2}] [expr {$n_ring_y - 0.165}] $nrx0 [expr {$n_ring_y + 0.165}]

# s on the ring, avss on the guard ring next to a dummy
set ring_y [expr {$array_h / 2.0}]
pin s metal1 [expr {$ring_l - 0.165}] [expr {$ring_y - 0.3}] [expr {$ring_l + 0.165}] [expr {$ring_y + 0.3}] 3
set avss_x [expr {$bank_cx - $pad_in - 0.3}]
pin avss metal1 [expr {$avss_x - 0.3}] [expr {[lindex $bbox 1] / 200.0}] [expr {$avss_x + 0.3}] \
    [expr {[lindex $bbox 1] / 200.0 + 0.3}] 6

select top cell
save $out/gdc_core
gds write $out/gdc_core.gds
quit -noprompt
