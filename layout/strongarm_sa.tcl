#----------------------------------------------------------------------
# strongarm_sa.tcl   Magic layout of the StrongARM sense amplifier
#----------------------------------------------------------------------
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/strongarm_sa.tcl
#
# Every x is measured from the vertical axis of the cell and every y from
# its bottom edge, in um. Both halves are drawn by the same code with the
# sign of x flipped, p and lp on the left.

#----------------------------------------------------------------------
# Sizes
#----------------------------------------------------------------------

proc read_sizes {path} {
    set file [open $path r]
    set tables [dict create]
    set section ""
    while {[gets $file line] >= 0} {
        set line [string trim [regsub {#.*$} $line ""]]
        if {[regexp {^\[(\w+)\]$} $line -> name]} {
            set section $name
        } elseif {$section ne "" && [regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            dict set tables $section $key [string trim $value]
        }
    }
    close $file
    return $tables
}

set sizes [read_sizes sizes/strongarm_sa.toml]

proc size {role key} {
    global sizes
    return [dict get $sizes $role $key]
}

# The floorplan is drawn for these finger counts only
foreach {role fingers} {tail 1 input 4 latch_n 2 latch_p 1 precharge 1 inverter_p 2 inverter_n 1} {
    if {[size $role nf] != $fingers} {
        puts stderr "strongarm_sa.tcl: $role has nf = [size $role nf], the floorplan is drawn for $fingers"
        exit 1
    }
}

# Finger widths are snapped to 10 nm so that every diffusion edge falls on
# the 5 nm grid. LVS allows 1 %, which the snap must stay within.
foreach role {tail input latch_n latch_p precharge inverter_p inverter_n} {
    set exact [expr {double([size $role w]) / [size $role nf]}]
    set width($role)  [expr {round($exact / 0.01) * 0.01}]
    set length($role) [expr {round([size $role l] / 0.01) * 0.01}]
    if {abs($width($role) - $exact) > 0.01 * $exact} {
        puts stderr "strongarm_sa.tcl: $role finger width $exact does not snap within 1 %"
        exit 1
    }
}

#----------------------------------------------------------------------
# Drawing helpers
#----------------------------------------------------------------------

set cell_width  9.6
set axis        [expr {$cell_width / 2.0}]

proc on_grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc um {value} {
    return [format "%.3fum" [on_grid $value]]
}

proc set_box {x1 y1 x2 y2} {
    global axis
    box [um [expr {min($x1, $x2) + $axis}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2) + $axis}]] [um [expr {max($y1, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

proc patch {layer x y half_x half_y} {
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# Straight wire, ends extended by half its width
proc seg {layer x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2 || $y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    } else {
        error "wire from ($x1, $y1) to ($x2, $y2) is not straight"
    }
}

# Contacts, with the metal overhang on the ends named by direction
proc mcon {x y {direction h}} {
    patch mcon $x $y 0.085 0.085
    if {$direction eq "h"} {
        patch m1 $x $y 0.175 0.115
    } else {
        patch m1 $x $y 0.115 0.175
    }
}

proc via1 {x y {direction h}} {
    patch via1 $x $y 0.13 0.13
    if {$direction eq "h"} {
        patch m1 $x $y 0.16 0.13
        patch m2 $x $y 0.16 0.13
    } else {
        patch m1 $x $y 0.13 0.16
        patch m2 $x $y 0.13 0.16
    }
}

proc via2 {x y {direction v}} {
    patch via2 $x $y 0.14 0.14
    if {$direction eq "h"} {
        patch m2 $x $y 0.185 0.14
    } else {
        patch m2 $x $y 0.14 0.185
    }
    patch m3 $x $y 0.165 0.165
}

proc via3 {x y} {
    patch via3 $x $y 0.16 0.16
    patch m3 $x $y 0.25 0.25
    patch m4 $x $y 0.165 0.165
}

# From li up to metal 4
proc stack {x y {direction v}} {
    mcon $x $y $direction
    via1 $x $y $direction
    via2 $x $y v
    via3 $x $y
}

proc net_label {text layer x y} {
    set_box $x $y $x $y
    label $text c $layer
}

proc pin {text layer x y index class} {
    net_label $text $layer $x $y
    port make $index
    port class $class
    if {$text eq "vdd"} {
        port use power
    } elseif {$text eq "vss"} {
        port use ground
    } else {
        port use signal
    }
}

#----------------------------------------------------------------------
# Device placement
#----------------------------------------------------------------------
# The generator centres its bounding box on the cell origin, so the
# diffusion centre is found from the placed bounding box less the poly,
# head and well margins that each device has on its four sides.

proc margins {model params} {
    set top    [expr {[dict exists $params topc] ? [dict get $params topc] : 1}]
    set bottom [expr {[dict exists $params botc] ? [dict get $params botc] : 1}]
    if {[string match nfet* $model]} {
        return [list [expr {$bottom ? 0.44 : 0.13}] [expr {$top ? 0.44 : 0.13}]]
    }
    return [list [expr {$bottom ? 0.5 : 0.31}] [expr {$top ? 0.5 : 0.31}]]
}

proc device {name model params orient x y} {
    global axis
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$params guard 0 viagate 0]
    load strongarm_sa
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent 0 0
    identify $name
    lassign [lmap value [box values] {magic::i2u $value}] left bottom right top
    if {[string match 90* $orient]} {
        set below 0.0
        set above 0.0
    } else {
        lassign [margins $model $params] below above
    }
    set now_x [expr {($left + $right) / 2.0 - $axis}]
    set now_y [expr {($bottom + $below + $top - $above) / 2.0}]
    select cell $name
    move [um [expr {$x - $now_x}]] [um [expr {$y - $now_y}]]
    select clear
}

#----------------------------------------------------------------------
# Floorplan
#----------------------------------------------------------------------
# From the bottom up: tail, lower input row, gate and p/q crossings,
# upper input row, the tail bar, the NMOS latch pair lying on its side,
# the lp/ln crossing, then the PMOS row and its tap. The latch pairs sit
# next to the axis so that lp and ln cross over about 1 um only.

# The generator reads box sizes in internal units
units internal

# Fixed seed and creation date, so that cell names repeat from run to run.
# Magic still stamps each structure with the time it is written.
random seed 1
gds datestamp 0
cellname create strongarm_sa
load strongarm_sa

set ring_inner 0.295
set diff_gap   0.28

# Two-finger devices: contacts at 0 and +-pair_step from the centre
proc pair_step {length} {
    set effective [expr {max($length, 0.185)}]
    set gate [expr {ceil(($effective + 0.29) / 2.0 / 0.005 - 1e-6) * 0.005}]
    return [expr {2 * $gate}]
}

# Input quad columns, from the axis out
set in_pitch   [expr {$length(input) + 0.29}]
set quad_half  [expr {2 * $in_pitch + 0.145}]
set tail_strap [expr {2 * $in_pitch}]
set dummy_half [expr {$length(input) / 2.0 + 0.29}]
set dummy_x    [expr {$quad_half + $diff_gap + $dummy_half}]
set dummy_near [expr {$dummy_x - $length(input) / 2.0 - 0.145}]
set dummy_far  [expr {$dummy_x + $length(input) / 2.0 + 0.145}]
set twist      0.32

# Tail, on its side under the lower row
set tail_half   [expr {$width(tail) / 2.0}]
set tail_bot    [expr {$ring_inner + $diff_gap}]
set tail_y      [expr {$tail_bot + ($length(tail) + 0.58) / 2.0}]
set tail_drain  [expr {$tail_y + $length(tail) / 2.0 + 0.145}]
set tail_source [expr {$tail_y - $length(tail) / 2.0 - 0.145}]
set tail_head   [expr {$tail_half + 0.275}]
set strap_low   [expr {$tail_y + 0.175 + 0.14}]
set strap_high  [expr {$strap_low + 0.23}]

# Input rows and their gate heads
set row_d      [expr {max($strap_high + 0.14, $tail_bot + $length(tail) + 0.58 + $diff_gap)}]
set row_d_top  [expr {$row_d + $width(input)}]
set head_d     [expr {$row_d_top + 0.275}]
set gate_low   [expr {$head_d + 0.43}]
set gate_high  [expr {$gate_low + 0.37}]
set head_u     [expr {$gate_high + 0.43}]
set row_u      [expr {$head_u + 0.275}]
set row_u_top  [expr {$row_u + $width(input)}]
set bar_low    [expr {$row_u_top + 0.19}]
set bar_high   [expr {$bar_low + 0.22}]

# NMOS latch, fingers along x, drain row in the middle
set latch_step  [pair_step $length(latch_n)]
set latch_edge  0.85
set latch_x     [expr {$latch_edge + $width(latch_n) / 2.0}]
set latch_outer [expr {$latch_edge + $width(latch_n)}]
set latch_bot   [expr {$bar_high + 0.11}]
set latch_top   [expr {$latch_bot + 2 * $latch_step + 0.29}]
set row_p       [expr {$latch_bot + 0.145}]
set row_lp      [expr {$row_p + $latch_step}]
set row_pt      [expr {$row_lp + $latch_step}]
set finger_low  [expr {$row_p + $latch_step / 2.0}]
set finger_high [expr {$row_lp + $latch_step / 2.0}]
set gate_line   [expr {$latch_edge - 0.275}]
set p_column    [expr {$latch_outer + 0.255}]
set riser_x     1.05
set clk_x       2.56
set out_via     [expr {$latch_outer - 0.16}]

# The generator draws the p-fet well 0.5 um past the diffusion on the side
# of a gate head, and that well must clear the NMOS diffusion by 0.34 um.
set pmos_y     [expr {$latch_top + 0.84}]
set cross_low  [expr {$latch_top - 0.4}]
set cross_high [expr {$latch_top + 0.5}]
set cross_step 0.46

# PMOS row, from the axis out
set mplp_x     [expr {$gate_line + 0.19}]
set mplp_inner [expr {$mplp_x - 0.22}]
set mplp_outer [expr {$mplp_x + 0.22}]
set pre_step   [expr {$length(precharge) + 0.29}]
set pre_x      [expr {$mplp_x + $length(latch_p) / 2.0 + 0.29 + $diff_gap + $pre_step + 0.145}]
set inv_step   [pair_step $length(inverter_p)]
set inv_x      [expr {$pre_x + $pre_step + 0.145 + $diff_gap + $inv_step + 0.145}]
set inv_gate   [expr {$inv_x + $inv_step / 2.0}]
set inv_n_top  $latch_top
set inv_n_bot  [expr {$inv_n_top - $width(inverter_n)}]
set inv_n_head [expr {$inv_n_bot - 0.275}]
set inv_n_drain [expr {$inv_gate - $length(inverter_n) / 2.0 - 0.145}]
set inv_n_source [expr {$inv_gate + $length(inverter_n) / 2.0 + 0.145}]
set inv_land   [expr {$inv_n_drain - 0.295}]
set well_x     [expr {$inv_x + $inv_step + 0.145 + 0.18}]

set pmos_top   [expr {$pmos_y + max($width(inverter_p), $width(latch_p), $width(precharge))}]
set pre_head   [expr {$pmos_y + $width(precharge) + 0.32}]
set tap_bot    [expr {$pre_head + 0.275}]
set tap_top    [expr {$tap_bot + 0.27}]
set vdd_y      [expr {($tap_bot + $tap_top) / 2.0}]
set out_y      [expr {($latch_top + $pmos_y) / 2.0}]

# The cell grows upward only when wider devices push the well into the ring
set cell_height [expr {max(9.6, ceil(($tap_top + 0.18 + 0.13 + $ring_inner) / 0.01 - 1e-6) * 0.01)}]

#----------------------------------------------------------------------
# Devices
#----------------------------------------------------------------------

# The tail columns of the rows carry li only, which keeps metal 1 away
# from the p and q drain columns
set in_params    [list w $width(input) l $length(input) nf 4 viadrn 0]
set dummy_params [list w $width(input) l $length(input) nf 1]

device Mtail nfet_01v8 [list w $width(tail) l $length(tail) nf 1] 90 0 $tail_y

# Input quad, one unit of each input device per row, crossed between rows
device Xrow_d nfet_01v8 [concat $in_params topc 1 botc 0] 0 0 [expr {$row_d + $width(input) / 2.0}]
device Xrow_u nfet_01v8 [concat $in_params topc 0 botc 1] 0 0 [expr {$row_u + $width(input) / 2.0}]

foreach {side orient latch_orient} {-1 0 90h 1 h 90} {
    set tag [expr {$side < 0 ? "l" : "r"}]
    device Xdummy_d$tag nfet_01v8 [concat $dummy_params topc 1 botc 0] $orient \
        [expr {$side * $dummy_x}] [expr {$row_d + $width(input) / 2.0}]
    device Xdummy_u$tag nfet_01v8 [concat $dummy_params topc 0 botc 1] $orient \
        [expr {$side * $dummy_x}] [expr {$row_u + $width(input) / 2.0}]

    # On its side, with the upper finger's gate head towards the axis
    device Xlatch_n$tag nfet_01v8 [list w $width(latch_n) l $length(latch_n) nf 2 viadrn 0 viasrc 0] $latch_orient \
        [expr {$side * $latch_x}] [expr {($latch_bot + $latch_top) / 2.0}]

    device Xlatch_p$tag pfet_01v8 [list w $width(latch_p) l $length(latch_p) nf 1 topc 0 botc 1] \
        $orient [expr {$side * $mplp_x}] [expr {$pmos_y + $width(latch_p) / 2.0}]

    # The p (q) and lp (ln) precharge switches overlap on their vdd source
    foreach {net offset} {lp -1 p 1} {
        device Xprecharge_$net$tag pfet_01v8 [list w $width(precharge) l $length(precharge) nf 1 topc 1 botc 0] \
            $orient [expr {$side * ($pre_x + $offset * $pre_step / 2.0)}] [expr {$pmos_y + $width(precharge) / 2.0}]
    }

    device Xinv_p$tag pfet_01v8 [list w $width(inverter_p) l $length(inverter_p) nf 2] \
        $orient [expr {$side * $inv_x}] [expr {$pmos_y + $width(inverter_p) / 2.0}]
    device Xinv_n$tag nfet_01v8 [list w $width(inverter_n) l $length(inverter_n) nf 1 topc 0 botc 1] \
        $orient [expr {$side * $inv_gate}] [expr {($inv_n_bot + $inv_n_top) / 2.0}]
}

#----------------------------------------------------------------------
# Substrate ring and n-well
#----------------------------------------------------------------------

set ring_outer [expr {$ring_inner - 0.17}]
set ring_x     [expr {$axis - ($ring_outer + $ring_inner) / 2.0}]
set ring_y0    [expr {($ring_outer + $ring_inner) / 2.0}]
set ring_y1    [expr {$cell_height - $ring_y0}]

foreach {x1 y1 x2 y2} [list -$ring_x $ring_y0 $ring_x $ring_y0 -$ring_x $ring_y1 $ring_x $ring_y1 \
                           -$ring_x $ring_y0 -$ring_x $ring_y1 $ring_x $ring_y0 $ring_x $ring_y1] {
    seg psd $x1 $y1 $x2 $y2 0.17
    seg li  $x1 $y1 $x2 $y2 0.17
    seg m1  $x1 $y1 $x2 $y2 0.23
}

# Contact strips stop short of the corners so that each keeps the tap
# overlap along its length
set inset 0.35
foreach {x1 y1 x2 y2} [list [expr {-$ring_x + $inset}] $ring_y0 [expr {$ring_x - $inset}] $ring_y0 \
                           [expr {-$ring_x + $inset}] $ring_y1 [expr {$ring_x - $inset}] $ring_y1 \
                           -$ring_x [expr {$ring_y0 + $inset}] -$ring_x [expr {$ring_y1 - $inset}] \
                           $ring_x [expr {$ring_y0 + $inset}] $ring_x [expr {$ring_y1 - $inset}]] {
    rect psc  [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    rect mcon [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
}

rect nwell -$well_x [expr {$pmos_y - 0.5}] $well_x [expr {$tap_top + 0.18}]

# N-tap strip under the vdd rail. The tap stops short of the inverters,
# whose upper gate heads stand taller than the precharge heads.
set tap_x [expr {$pre_x + $pre_step + 0.145}]
rect nsd  -$tap_x $tap_bot $tap_x $tap_top
rect nsc  [expr {-$tap_x + 0.12}] [expr {$vdd_y - 0.085}] [expr {$tap_x - 0.12}] [expr {$vdd_y + 0.085}]
rect li   [expr {-$tap_x + 0.04}] [expr {$vdd_y - 0.085}] [expr {$tap_x - 0.04}] [expr {$vdd_y + 0.085}]
rect mcon [expr {-$tap_x + 0.12}] [expr {$vdd_y - 0.085}] [expr {$tap_x - 0.12}] [expr {$vdd_y + 0.085}]
rect m1   [expr {-$well_x + 0.2}] [expr {$vdd_y - 0.115}] [expr {$well_x - 0.2}] [expr {$cell_height - $ring_inner - 0.03 - 0.14}]

#----------------------------------------------------------------------
# Gate ties
#----------------------------------------------------------------------

# Quad heads of each unit joined in poly and li
foreach y [list $head_d $head_u] {
    foreach side {-1 1} {
        set x [expr {$side * $in_pitch}]
        patch poly $x $y [expr {$in_pitch / 2.0}] 0.165
        patch li   $x $y [expr {$in_pitch / 2.0 + 0.165}] 0.085
    }
}

foreach side {-1 1} {
    # Dummy gates to their outer diffusion
    foreach y [list $head_d $head_u] {
        rect li [expr {$side * ($dummy_x - 0.165)}] [expr {$y - 0.085}] [expr {$side * ($dummy_far + 0.085)}] [expr {$y + 0.085}]
        mcon [expr {$side * $dummy_far}] $y v
    }

    # Latch fingers joined beside the inner end, with a second contact
    rect poly [expr {$side * ($latch_edge - 0.11)}] [expr {$finger_low - $length(latch_n) / 2.0}] \
        [expr {$side * ($latch_edge - 0.44)}] $finger_high
    patch pc [expr {$side * $gate_line}] [expr {$finger_high - 0.34}] 0.085 0.085

    # Precharge gate heads merged into one bar
    patch poly [expr {$side * $pre_x}] $pre_head [expr {$pre_step / 2.0 + 0.165}] 0.165
    patch li   [expr {$side * $pre_x}] $pre_head [expr {$pre_step / 2.0 + 0.165}] 0.085

    # Inverter p-fet fingers joined under the diffusion, and on to the n-fet
    rect poly [expr {$side * $inv_gate}] [expr {$pmos_y - 0.31}] \
        [expr {$side * ($inv_gate - $inv_step - $length(inverter_p) / 2.0)}] [expr {$pmos_y - 0.08}]
    rect poly [expr {$side * ($inv_gate - $length(inverter_n) / 2.0)}] $inv_n_top \
        [expr {$side * ($inv_gate + $length(inverter_n) / 2.0)}] [expr {$pmos_y - 0.3}]
}

#----------------------------------------------------------------------
# Tail
#----------------------------------------------------------------------
# The lower row's sources drop straight onto the tail drain. The upper
# row's sources meet on an li bar above the row and come down through
# the outer source columns.

rect li [expr {-$tail_half - 0.02}] $ring_y0 [expr {$tail_half + 0.02}] $tail_source
rect m1 -$tail_half [expr {$tail_drain - 0.115}] $tail_half $strap_high
rect m1 [expr {-$tail_strap - 0.115}] $strap_low [expr {$tail_strap + 0.115}] $strap_high
foreach x [list -$tail_strap 0 $tail_strap] {
    rect m1 [expr {$x - 0.115}] $strap_low [expr {$x + 0.115}] [expr {$row_d + 0.2}]
    mcon $x [expr {$row_d + 0.175}] [expr {$x == 0 ? "v" : "h"}]
    rect li [expr {$x - 0.085}] [expr {$row_u_top - 0.1}] [expr {$x + 0.085}] $bar_high
}
foreach x [list -$tail_strap $tail_strap] {
    mcon $x [expr {$row_d_top - 0.175}] h
    mcon $x [expr {$row_u + 0.175}] h
    rect m1 [expr {$x - 0.115}] [expr {$row_d_top - 0.29}] [expr {$x + 0.115}] [expr {$row_u + 0.29}]
}
rect li [expr {-$tail_strap - 0.085}] $bar_low [expr {$tail_strap + 0.085}] $bar_high

#----------------------------------------------------------------------
# Crossings
#----------------------------------------------------------------------
# Two nets swap sides between a lower and an upper track. The one running
# from the lower track on the right to the upper track on the left takes
# the bridge layer across the axis, and its partner draws the mirrored
# outline on the base layer, so the two differ only in layer there.
#
# Magic's extraction couples each wire to every facing edge of its own
# layer within 8 um, so the bridge net still differs from its partner in
# what it sees. The Balance section below evens this out.

proc crossing {base bridge via step low high right_end left_end} {
    set middle [expr {($low + $high) / 2.0}]
    set base_width [expr {$base eq "m2" ? 0.26 : 0.23}]
    set back [expr {-$step}]

    seg $base $right_end $low $step $low $base_width
    $via $step $low
    zigzag $bridge $step $low $middle $high 0.33
    $via $back $high
    seg $base $back $high $left_end $high $base_width

    # Partner outline. Under a metal 1 bridge the partner takes whole
    # vias as its pads, so that only the zigzag differs in layer.
    seg $base [expr {-$right_end}] $low $back $low $base_width
    zigzag $base $back $low $middle $high 0.33
    if {$bridge eq "m1"} {
        $via $back $low
        $via $step $high
    } else {
        patch $base $back $low 0.185 0.14
        patch $base $step $high 0.185 0.14
    }
    seg $base $step $high [expr {-$left_end}] $high $base_width
}

# Up from (x, low) to the middle, across the axis and on up to the high track
proc zigzag {layer x low middle high width} {
    set edge [expr {$width / 2.0}]
    set left [expr {min($x, -$x) - $edge}]
    set right [expr {max($x, -$x) + $edge}]
    rect $layer [expr {$x - $edge}] $low [expr {$x + $edge}] [expr {$middle + $edge}]
    rect $layer $left [expr {$middle - $edge}] $right [expr {$middle + $edge}]
    rect $layer [expr {-$x - $edge}] [expr {$middle - $edge}] [expr {-$x + $edge}] $high
}

proc via2_up {x y} {
    via2 $x $y h
}

proc via1_down {x y} {
    via1 $x $y h
}

# inp and inn between the rows. Each runs on metal 1 with one li hop of
# nearly the same length, so that both see the same series resistance:
# inn's hop passes under inp, and inp's hop lies in its own horizontal.
set gate_in  0.38
set gate_out 0.75
set gate_end -0.05
foreach {x y direction} [list $gate_in $head_d h $gate_in $gate_high v -$gate_in $gate_high h -$gate_in $head_u h] {
    mcon $x $y $direction
}
seg m1 $gate_in $head_d $gate_in $gate_high 0.23
seg li $gate_in $gate_high -$gate_in $gate_high 0.17
seg m1 -$gate_in $gate_high -$gate_in $head_u 0.23
foreach {x y direction} [list -$gate_out $head_d h $gate_end $gate_low h $gate_out $gate_low v $gate_out $head_u h] {
    mcon $x $y $direction
}
seg m1 -$gate_out $head_d -$gate_out $gate_low 0.23
seg m1 -$gate_out $gate_low $gate_end $gate_low 0.23
seg li $gate_end $gate_low $gate_out $gate_low 0.17
seg m1 $gate_out $gate_low $gate_out $head_u 0.23

# p and q, from the lower row drains to the upper row drains
set pq_low  [expr {$row_d_top - 0.2}]
set pq_high [expr {$row_u + 0.2}]
foreach side {-1 1} {
    via1 [expr {$side * $in_pitch}] $pq_low h
    via1 [expr {$side * $in_pitch}] $pq_high h
}
crossing m2 m3 via2_up $twist $pq_low $pq_high $in_pitch [expr {-$in_pitch}]

# ln and lp, from the drain risers to the gate line of the far half
crossing m2 m1 via1_down $cross_step $cross_low $cross_high $riser_x -$gate_line
foreach side {-1 1} {
    via1 [expr {$side * $gate_line}] $cross_high h
    mcon [expr {$side * $gate_line}] $cross_high h
}

#----------------------------------------------------------------------
# Half routes
#----------------------------------------------------------------------

foreach side {-1 1} {
    # Upper row drain up to the latch source rows, which meet at the outer end
    set x [expr {$side * $in_pitch}]
    seg m1 $x [expr {$row_u_top - 0.1}] $x $row_p 0.23
    rect m1 [expr {$side * $latch_edge}] [expr {$row_p - 0.115}] [expr {$x - $side * 0.115}] [expr {$row_p + 0.115}]
    mcon [expr {$side * ($latch_edge + 0.175)}] $row_p h
    foreach y [list $row_p $row_pt] {
        mcon [expr {$side * ($latch_outer - 0.175)}] $y h
        rect m1 [expr {$side * ($latch_outer - 0.1)}] [expr {$y - 0.115}] [expr {$side * ($p_column + 0.115)}] [expr {$y + 0.115}]
    }
    seg m1 [expr {$side * $p_column}] $row_p [expr {$side * $p_column}] [expr {$pmos_y + 0.3}] 0.23

    # Gate line from the NMOS latch head to the PMOS latch head
    rect li [expr {$side * ($gate_line - 0.085)}] [expr {$finger_high - 0.34 - 0.165}] \
        [expr {$side * ($gate_line + 0.085)}] [expr {$pmos_y - 0.235}]

    # Drain riser to the PMOS latch and the lp (ln) precharge switch
    mcon [expr {$side * $riser_x}] $row_lp h
    via1 [expr {$side * $riser_x}] $row_lp h
    seg m2 [expr {$side * $riser_x}] $row_lp [expr {$side * $riser_x}] [expr {$pmos_y + 0.25}] 0.26
    seg m2 [expr {$side * $riser_x}] [expr {$pmos_y + 0.25}] [expr {$side * $mplp_outer}] [expr {$pmos_y + 0.25}] 0.26
    via1 [expr {$side * $mplp_outer}] [expr {$pmos_y + 0.25}] v
    seg m1 [expr {$side * $mplp_outer}] [expr {$pmos_y + 0.3}] [expr {$side * ($pre_x - $pre_step)}] [expr {$pmos_y + 0.3}] 0.23

    # Drain row out to the inverter gate
    mcon [expr {$side * $out_via}] $row_lp v
    via1 [expr {$side * $out_via}] $row_lp h
    rect m2 [expr {$side * $out_via}] [expr {min($row_lp, $inv_n_head) - 0.13}] \
        [expr {$side * $inv_land}] [expr {max($row_lp, $inv_n_head) + 0.13}]
    rect li [expr {$side * ($inv_land - 0.085)}] [expr {$inv_n_head - 0.085}] [expr {$side * $inv_gate}] [expr {$inv_n_head + 0.085}]
    via1 [expr {$side * $inv_land}] $inv_n_head h
    mcon [expr {$side * $inv_land}] $inv_n_head h

    # Supply to the p-fet sources
    foreach x [list $mplp_inner $pre_x [expr {$inv_x - $inv_step}] [expr {$inv_x + $inv_step}]] {
        seg m1 [expr {$side * $x}] [expr {$pmos_y + 0.1}] [expr {$side * $x}] $vdd_y 0.23
    }

    # Dummies and inverter source to the ring
    foreach x [list $dummy_near $dummy_far] {
        seg m1 [expr {$side * $x}] $ring_y0 [expr {$side * $x}] [expr {$row_u_top - 0.1}] 0.23
    }
    rect li [expr {$side * ($inv_n_source - 0.085)}] [expr {$inv_n_bot + 0.07}] \
        [expr {$side * $ring_x}] [expr {$inv_n_top - 0.07}]

    # Output between grounded shields
    set edge [expr {$side * $axis}]
    set drain [expr {($inv_n_drain + $inv_x) / 2.0}]
    rect m1 [expr {$side * ($drain - 0.125)}] [expr {$inv_n_bot + 0.1}] [expr {$side * ($drain + 0.125)}] [expr {$pmos_y + 0.4}]
    via1 [expr {$side * $drain}] $out_y v
    rect m2 [expr {$side * ($drain - 0.13)}] [expr {$out_y - 0.13}] $edge [expr {$out_y + 0.13}]
    foreach offset {-0.42 0.42} {
        set y [expr {$out_y + $offset}]
        rect m2 [expr {$side * ($drain - 0.2)}] [expr {$y - 0.07}] $edge [expr {$y + 0.07}]
        via1 [expr {$side * $ring_x}] $y h
    }
}

#----------------------------------------------------------------------
# Balance
#----------------------------------------------------------------------
# The crossings leave p and q, and lp and ln, unequal in what they couple
# to, and a few aF of such imbalance move the trip point by a tenth of a
# millivolt. Two plates, sized by extraction and by simulation of the
# trip point at tt, ss_cold and ff_hot, even this out: lp runs a metal 2
# plate along the p return, and q gains a metal 1 stub under its own
# return. Retune both lengths after any change to the floorplan.

set balance_lp 0.64
set balance_q  0.21
rect m2 [expr {-$p_column - 0.115}] $row_lp [expr {-$p_column + 0.115}] [expr {$row_lp + 0.13 + $balance_lp}]
rect m1 [expr {$p_column - 0.115}] [expr {$row_p - 0.115 - $balance_q}] [expr {$p_column + 0.115}] $row_p

#----------------------------------------------------------------------
# Clock
#----------------------------------------------------------------------
# A metal 4 trunk on each side, clear of the crossings on the axis, so
# that the clock edge couples into both halves alike.

foreach side {-1 1} {
    set x [expr {$side * $clk_x}]
    stack [expr {$side * $tail_head}] $tail_y
    stack $x $pre_head h
    seg m4 [expr {$side * $tail_head}] $tail_y $x $tail_y 0.3
    seg m4 $x $tail_y $x $pre_head 0.3
    rect li [expr {$x + $side * 0.085}] [expr {$pre_head - 0.085}] [expr {$side * ($pre_x + $pre_step / 2.0)}] [expr {$pre_head + 0.085}]
}

#----------------------------------------------------------------------
# Labels
#----------------------------------------------------------------------

pin clk  m4 -$clk_x [expr {($row_d + $row_u_top) / 2.0}] 1 input
pin inp  m1 -$gate_in $head_u 2 input
pin inn  m1 $gate_out $gate_high 3 input
pin outp m2 [expr {-$axis + 0.1}] $out_y 4 output
pin outn m2 [expr {$axis - 0.1}] $out_y 5 output
pin vdd  m1 0 $vdd_y 6 inout
pin vss  m1 0 [expr {$ring_y0 - 0.1}] 7 inout

net_label p    m1 -$in_pitch [expr {($row_u_top + $row_p) / 2.0}]
net_label q    m1 $in_pitch [expr {($row_u_top + $row_p) / 2.0}]
net_label lp   m2 -$riser_x [expr {($row_lp + $cross_low) / 2.0}]
net_label ln   m2 $riser_x [expr {($row_lp + $cross_low) / 2.0}]
net_label tail m1 0.6 [expr {($strap_low + $strap_high) / 2.0}]

#----------------------------------------------------------------------
# Output
#----------------------------------------------------------------------

file mkdir build/gds build/lef
select top cell
property FIXED_BBOX [list 0 0 [expr {round($cell_width / 0.005)}] [expr {round($cell_height / 0.005)}]]
gds write build/gds/strongarm_sa.gds
lef write build/lef/strongarm_sa.lef
quit -noprompt
