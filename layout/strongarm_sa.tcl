#----------------------------------------------------------------------
# strongarm_sa.tcl   Magic layout of the StrongARM sense amplifier
#----------------------------------------------------------------------
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/strongarm_sa.tcl
# SIZES in the environment names another sizes file.
#
# Every x is measured from the vertical axis of the cell and every y from
# its bottom edge, in um. Both halves are drawn by the same code with the
# sign of x flipped, p and lp on the left.

#----------------------------------------------------------------------
# Sizes
#----------------------------------------------------------------------

proc fail {message} {
    puts stderr "strongarm_sa.tcl: $message"
    exit 1
}

proc read_sizes {path} {
    if {[catch {open $path r} file]} {
        fail "$path: no such file"
    }
    set tables [dict create]
    set section ""
    while {[gets $file line] >= 0} {
        set line [string trim [regsub {#.*$} $line ""]]
        if {[regexp {^\[(\w+)\]$} $line -> name]} {
            set section $name
        } elseif {[regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            dict set tables $section $key [string trim $value]
        }
    }
    close $file
    return $tables
}

set sizes_path [expr {[info exists env(SIZES)] ? $env(SIZES) : "sizes/strongarm_sa.toml"}]
set sizes [read_sizes $sizes_path]

proc has {role} {
    global sizes
    return [dict exists $sizes $role]
}

proc size {role key} {
    global sizes sizes_path
    if {![dict exists $sizes $role $key]} {
        fail "$sizes_path: \[$role\] has no $key"
    }
    return [dict get $sizes $role $key]
}

proc topology {key default} {
    global sizes
    if {[dict exists $sizes topology $key]} {
        return [dict get $sizes topology $key]
    }
    return $default
}

set pq_switches [expr {[topology pq_precharge ""] eq "true"}]
if {[topology tail single] ne "single"} {
    fail "$sizes_path: the two-step tail is not drawn by this floorplan"
}
if {[topology input_isolation false] ne "false"} {
    fail "$sizes_path: input isolation is not drawn by this floorplan"
}

set roles {tail input latch_n latch_p precharge inverter_p inverter_n}
if {$pq_switches} {
    lappend roles precharge_pq
}

# The sizer writes two input fingers a device and one finger elsewhere
foreach role $roles {
    set fingers [expr {$role eq "input" ? 2 : 1}]
    if {[size $role nf] != $fingers} {
        fail "$sizes_path: \[$role\] has nf = [size $role nf], the floorplan draws $fingers"
    }
}

# Total widths must lie on the 5 nm grid and each finger at or above the
# kit's 0.42 x 0.15 um. Fingers are then snapped to 10 nm, which keeps
# every diffusion edge of a centred generator cell on the grid; LVS
# allows 1 %, which the snap must stay within.
foreach role $roles {
    set total [size $role w]
    set fingers [size $role nf]
    if {![string is double -strict $total] || ![string is double -strict [size $role l]]} {
        fail "$sizes_path: \[$role\] w and l must be numbers"
    }
    if {abs($total / 0.005 - round($total / 0.005)) > 1e-6} {
        fail "$sizes_path: \[$role\] w = $total um is off the 5 nm grid"
    }
    set exact [expr {double($total) / $fingers}]
    if {$exact < 0.42 - 1e-9 || [size $role l] < 0.15 - 1e-9} {
        fail "$sizes_path: \[$role\] finger of $exact x [size $role l] um is below the kit minimum of 0.42 x 0.15 um"
    }
    set width($role)  [expr {round($exact / 0.01) * 0.01}]
    set length($role) [expr {round([size $role l] / 0.01) * 0.01}]
    if {abs($width($role) - $exact) > 0.01 * $exact} {
        fail "$sizes_path: \[$role\] finger width $exact does not snap within 1 %"
    }
    if {abs($length($role) - [size $role l]) > 1e-6} {
        fail "$sizes_path: \[$role\] l = [size $role l] um is off the 10 nm grid"
    }
}

#----------------------------------------------------------------------
# Drawing helpers
#----------------------------------------------------------------------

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
proc stack {x y {direction v} {upper v}} {
    mcon $x $y $direction
    via1 $x $y $direction
    via2 $x $y $upper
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
# Each device is made by the kit's generator, placed far from the cell,
# and moved so that the centre of its diffusion lands on (x, y). The
# diffusion is found from the placed instance, so no generator margin
# is assumed.

proc device {name model params orient x y} {
    global axis
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$params guard 0 viagate 0]
    load strongarm_sa
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent 200000 200000
    identify $name
    select cell $name
    expand
    lassign [box values] left bottom right top
    select clear
    box values $left $bottom $right $top
    if {[string match nfet* $model]} {
        select area ndiff,ndc,nfet
    } else {
        select area pdiff,pdc,pfet
    }
    lassign [lmap value [select bbox] {magic::i2u $value}] left bottom right top
    select clear
    set now_x [expr {($left + $right) / 2.0 - $axis}]
    set now_y [expr {($bottom + $top) / 2.0}]
    select cell $name
    move [um [expr {$x - $now_x}]] [um [expr {$y - $now_y}]]
    select clear
}

#----------------------------------------------------------------------
# Floorplan
#----------------------------------------------------------------------
# From the bottom up: the tail between two dummies, the input quad in
# two columns lying on their sides with the crossings between them, the
# NMOS latch pair on its side with the gate heads towards the axis, the
# lp/ln crossing, and the PMOS row in its well, with the output
# inverters' n-fets outside the well at the ends of that row.

# The generator reads box sizes in internal units
units internal

# Fixed seed and creation date, so that cell names repeat from run to run.
# Magic still stamps each structure with the time it is written.
random seed 1
gds datestamp 0

set ring_inner 0.295
set diff_gap   0.28

# Stripe of a diffusion contact: centre from the gate centre, and the
# head contact's centre from the diffusion end
proc stripe {length} {
    return [expr {$length / 2.0 + 0.145}]
}
set n_head 0.275
set p_head 0.32

# Row D: tail and dummies. The lower input run passes between the ring
# and the enable stacks at the tail heads, which sets the row's height
# above the ring.
set dummy_len [expr {$length(input)}]
set row_d_h   [expr {max($length(tail), $dummy_len) + 0.58}]
set ring_y0   [expr {$ring_inner - 0.085}]
set y_in_b    [expr {$ring_y0 + 0.115 + 0.14 + 0.13}]
set row_d_bot [expr {max($ring_inner + $diff_gap, $y_in_b + 0.43 - $row_d_h / 2.0)}]
set row_d_y   [expr {$row_d_bot + $row_d_h / 2.0}]
set row_d_top [expr {$row_d_bot + $row_d_h}]
set tail_half [expr {$width(tail) / 2.0}]
set tail_head [expr {$tail_half + $n_head}]
set head_stack_x [expr {$tail_head + 0.22}]
set tail_drain  [expr {$row_d_y + [stripe $length(tail)]}]
set tail_source [expr {$row_d_y - [stripe $length(tail)]}]

# Row A: input quad. Each column holds, from the top, p (q), one finger
# of Minp (Minn), tail, one finger of Minn (Minp) and q (p).
set gap_half  0.9
set col_outer [expr {$gap_half + $width(input)}]
set in_pitch  [expr {$length(input) + 0.29}]
set row_a_bot [expr {$row_d_top + $diff_gap}]
set y_bot     [expr {$row_a_bot + 0.145}]
set y_mid     [expr {$y_bot + $in_pitch}]
set y_top     [expr {$y_mid + $in_pitch}]
set y_lowf    [expr {$y_bot + $in_pitch / 2.0}]
set y_upf     [expr {$y_mid + $in_pitch / 2.0}]
set row_a_top [expr {$y_top + 0.145}]
set in_head   [expr {$col_outer + $n_head}]

# Dummies run from beside the tail head to the column's outer end
set dummy_inner [expr {$tail_half + 0.44 + 0.21 + 0.13}]
set dummy_w     [expr {round(($col_outer - $dummy_inner) / 0.01) * 0.01}]
set dummy_inner [expr {$col_outer - $dummy_w}]
if {$dummy_w < 0.42} {
    fail "$sizes_path: the tail leaves the dummies [format %.2f $dummy_w] um, less than 0.42 um"
}

# Row L: NMOS latch, source row below, drain row above
set latch_inner 1.1
set latch_outer [expr {$latch_inner + $width(latch_n)}]
set row_l_bot [expr {$row_a_top + $diff_gap}]
set y_ls      [expr {$row_l_bot + 0.145}]
set y_lg      [expr {$row_l_bot + ($length(latch_n) + 0.58) / 2.0}]
set y_ld      [expr {$y_lg + [stripe $length(latch_n)]}]
set row_l_top [expr {$y_ld + 0.145}]
set gate_x    [expr {$latch_inner - $n_head}]

# lp/ln crossing between the latch heads and the PMOS heads
set cross_low  $y_lg
set cross_high [expr {$cross_low + 0.9}]
set cross_step 0.25
set riser_x    1.3

# Row P: the PMOS heads below the row meet the crossing's upper track.
# From the axis: latch, lp (ln) precharge, p (q) precharge, inverter.
proc half_diff {role} {
    global length
    return [expr {($length($role) + 0.58) / 2.0}]
}
set row_p_bot [expr {max($cross_high + $p_head, $row_l_top + 0.34 + 0.5)}]
set row_p     {latch_p precharge}
if {$pq_switches} {
    lappend row_p precharge_pq
}
lappend row_p inverter_p

# The enable's via stack stands between the last precharge switch and
# the inverter, clear of both sources' metal 1.
set x 0.8
set previous ""
foreach role $row_p {
    if {$role eq "inverter_p"} {
        set clock_x [expr {$x + [stripe $length($previous)] + 0.4}]
        set x [expr {$clock_x + 0.4 + [stripe $length($role)]}]
    } elseif {$previous ne ""} {
        set x [expr {$x + [half_diff $previous] + $diff_gap + [half_diff $role]}]
    }
    set column($role) $x
    set previous $role
}
set well_x  [expr {$column(inverter_p) + [half_diff inverter_p] + 0.18}]
set inv_n_x [expr {$well_x + 0.34 + [half_diff inverter_n]}]
set p_tall     [expr {max($width(latch_p), $width(precharge), $width(inverter_p), $pq_switches ? $width(precharge_pq) : 0)}]
set pre_head   [expr {$row_p_bot + $width(precharge) + $p_head}]
set pq_head    [expr {$row_p_bot + ($pq_switches ? $width(precharge_pq) : $width(precharge)) + $p_head}]
set tap_bot    [expr {max($pre_head, $pq_head) + 0.3}]
set tap_top    [expr {$tap_bot + 0.27}]
set vdd_y      [expr {($tap_bot + $tap_top) / 2.0}]
set out_y      [expr {$row_p_bot + 0.25}]

# Outline from the widest row and the tallest stack, on the 10 nm grid
proc ceil_grid {value} {
    return [expr {ceil($value / 0.01 - 1e-6) * 0.01}]
}
set gate_far   [expr {$in_head + 0.415}]
set half_width [expr {max($gate_far + 0.115 + 0.14 + 0.325 - $diff_gap - $ring_inner, $in_head + 0.36,
                          $latch_outer + 0.13, $inv_n_x + [half_diff inverter_n]) + $diff_gap + $ring_inner}]
set cell_width  [expr {2 * [ceil_grid $half_width]}]
set axis        [expr {$cell_width / 2.0}]
set top_inner   [expr {max($tap_top + 0.18, $row_p_bot + $p_tall + 0.31) + 0.13}]

# Magic's GDS output closes implant gaps under 0.37 um, so the p+
# implant of the tallest p-fet merges with the ring's below that. A gap
# of 0.37 to 0.38 um would stay open under the 0.38 um spacing rule.
set implant_gap [expr {($top_inner - 0.125) - ($row_p_bot + $p_tall + 0.125)}]
if {$implant_gap >= 0.37 - 1e-9 && $implant_gap < 0.38} {
    set top_inner [expr {$top_inner + 0.38 - $implant_gap}]
}
set cell_height [ceil_grid [expr {$top_inner + $ring_inner}]]
puts "strongarm_sa.tcl: outline $cell_width x $cell_height um"

cellname create strongarm_sa
load strongarm_sa

#----------------------------------------------------------------------
# Devices
#----------------------------------------------------------------------

# Tail, with a gate head at each end for the two enable stacks
device Mtail nfet_01v8 [list w $width(tail) l $length(tail) nf 1] 90 0 $row_d_y

set column_params [list w $width(input) l $length(input) nf 2 topc 1 botc 0]
set dummy_params  [list w $dummy_w l $dummy_len nf 1 topc 1 botc 0 viasrc 0 viadrn 0]
# The NMOS latch's source and drain rows carry li alone, contacted where
# the routes meet them. Metal 1 along both rows coupled p (q) to lp (ln)
# by 0.75 fF, which raised the latch pair's share of the offset.
set latch_params  [list w $width(latch_n) l $length(latch_n) nf 1 topc 1 botc 0 viasrc 0 viadrn 0]

foreach {side tag outward inward upright} {-1 l 90h 90 0 1 r 90 90h h} {
    set sx $side

    # Row D and Row A, heads outward
    device Xdummy_$tag nfet_01v8 $dummy_params $outward [expr {$sx * ($dummy_inner + $dummy_w / 2.0)}] $row_d_y
    device Xcolumn_$tag nfet_01v8 $column_params $outward [expr {$sx * ($gap_half + $width(input) / 2.0)}] $y_mid

    # Row L, heads towards the axis
    device Xlatch_n$tag nfet_01v8 $latch_params $inward [expr {$sx * ($latch_inner + $width(latch_n) / 2.0)}] $y_lg

    # Row P
    foreach role $row_p {
        set heads [expr {$role in {latch_p inverter_p} ? {topc 0 botc 1} : {topc 1 botc 0}}]
        device X${role}_$tag pfet_01v8 [concat [list w $width($role) l $length($role) nf 1] $heads] $upright \
            [expr {$sx * $column($role)}] [expr {$row_p_bot + $width($role) / 2.0}]
    }
    device Xinverter_n_$tag nfet_01v8 [list w $width(inverter_n) l $length(inverter_n) nf 1 topc 0 botc 1] $upright \
        [expr {$sx * $inv_n_x}] [expr {$row_p_bot + $width(inverter_n) / 2.0}]
}

#----------------------------------------------------------------------
# Substrate ring, n-well and tap
#----------------------------------------------------------------------

set ring_outer [expr {$ring_inner - 0.17}]
set ring_x     [expr {$axis - ($ring_outer + $ring_inner) / 2.0}]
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

set well_top [expr {$top_inner - 0.13}]
rect nwell -$well_x [expr {$row_p_bot - 0.5}] $well_x $well_top

# N-tap strip over the precharge heads, short of the inverters
set tap_x [expr {$column(inverter_p) - [half_diff inverter_p] - 0.28}]
rect nsd  -$tap_x $tap_bot $tap_x $tap_top
rect nsc  [expr {-$tap_x + 0.12}] [expr {$vdd_y - 0.085}] [expr {$tap_x - 0.12}] [expr {$vdd_y + 0.085}]
rect li   [expr {-$tap_x + 0.04}] [expr {$vdd_y - 0.085}] [expr {$tap_x - 0.04}] [expr {$vdd_y + 0.085}]
rect mcon [expr {-$tap_x + 0.12}] [expr {$vdd_y - 0.085}] [expr {$tap_x - 0.12}] [expr {$vdd_y + 0.085}]
set rail_x [expr {$column(inverter_p) - [stripe $length(inverter_p)] + 0.115}]
rect m1 -$rail_x [expr {$vdd_y - 0.115}] $rail_x [expr {$vdd_y + 0.115}]

#----------------------------------------------------------------------
# Crossings
#----------------------------------------------------------------------
# Two nets swap sides between a lower and an upper track. The one running
# from the lower track on the right to the upper track on the left takes
# the bridge layer across the axis, and its partner draws the mirrored
# outline on the base layer, so the two differ only in layer there.

proc crossing {base bridge via step low high right_end left_end {width 0.33}} {
    set middle [expr {($low + $high) / 2.0}]
    set base_width [expr {$base eq "m2" ? 0.26 : 0.23}]
    set back [expr {-$step}]

    seg $base $right_end $low $step $low $base_width
    $via $step $low
    zigzag $bridge $step $low $middle $high $width
    $via $back $high
    seg $base $back $high $left_end $high $base_width

    # Partner outline. Under a metal 1 bridge the partner takes whole
    # vias as its pads, so that only the zigzag differs in layer.
    seg $base [expr {-$right_end}] $low $back $low $base_width
    zigzag $base $back $low $middle $high $width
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


# p and q between the columns: from the lower row of the far column to
# the upper row of the near one
set pq_via  [expr {$gap_half + 0.2}]
set pq_step 0.3
# The lower track stands above the lower row, clear of the input
# crossing's metal 3 below
set pq_low [expr {$y_bot + 0.15}]
foreach side {-1 1} {
    via1 [expr {$side * $pq_via}] $y_bot h
    via1 [expr {$side * $pq_via}] $y_top h
    seg m2 [expr {$side * $pq_via}] $y_bot [expr {$side * $pq_via}] $pq_low 0.26
}
# q takes the bridge. With p on it, the bridge's share of the trip point
# and that of the rest of the cell added up to +4 to +6 mV; with q on it
# they nearly cancel (feasibility page, section 12).
crossing m2 m3 via2_up -$pq_step $pq_low $y_top -$pq_via $pq_via

# lp and ln, from the far gate line to the drain riser of the near half
crossing m2 m1 via1_down $cross_step $cross_low $cross_high $gate_x -$riser_x
foreach side {-1 1} {
    mcon [expr {$side * $gate_x}] $cross_low v
    via1 [expr {$side * $gate_x}] $cross_low v
    via1 [expr {$side * $riser_x}] $cross_high h
}

#----------------------------------------------------------------------
# Tail
#----------------------------------------------------------------------
# The middle rows of both columns drop through the gap on two risers,
# which meet on a bar below the quad and come down to the tail drain.

set riser_tail [expr {$gap_half - 0.28}]
set tail_bar   [expr {$row_a_bot - 0.14}]
foreach side {-1 1} {
    set x [expr {$side * $riser_tail}]
    rect m1 [expr {$side * $gap_half}] [expr {$y_mid - 0.115}] [expr {$x - $side * 0.115}] [expr {$y_mid + 0.115}]
    rect m1 [expr {$x - 0.115}] [expr {$tail_bar - 0.115}] [expr {$x + 0.115}] $y_mid
}
rect m1 [expr {-$riser_tail - 0.115}] [expr {$tail_bar - 0.115}] [expr {$riser_tail + 0.115}] [expr {$tail_bar + 0.115}]
rect m1 -$tail_half $tail_drain $tail_half $tail_bar
rect li [expr {-$tail_half - 0.02}] $ring_y0 [expr {$tail_half + 0.02}] $tail_source
rect m1 -$tail_half $ring_y0 $tail_half $tail_source

#----------------------------------------------------------------------
# Half routes
#----------------------------------------------------------------------

# The upper run passes between the enable stacks at the tail heads and
# the quad's lower row
set y_in_a [expr {$y_bot - 0.415}]
if {$y_in_a - $row_d_y < 0.43 - 1e-6} {
    fail "$sizes_path: no room for the input run between the tail and the quad"
}

foreach side {-1 1} {
    # Dummy gate and rows tied together at the outer end, and to the ring
    set x [expr {$side * $col_outer}]
    set bottom_row [expr {$row_d_y - [stripe $dummy_len]}]
    set top_row    [expr {$row_d_y + [stripe $dummy_len]}]
    rect li [expr {$x - $side * 0.1}] [expr {$bottom_row - 0.085}] [expr {$x + $side * 0.36}] [expr {$top_row + 0.085}]
    rect li [expr {$side * ($dummy_inner - 0.02)}] $ring_y0 [expr {$x + $side * 0.36}] $bottom_row

    # p (q) from the quad's upper row up to the latch source row
    rect m1 [expr {$side * $latch_inner}] $y_top [expr {$side * ($latch_inner + 0.23)}] $y_ls
    mcon [expr {$side * $riser_x}] $y_ls h
    mcon [expr {$side * $riser_x}] $y_ld h

    # Gate line from the NMOS latch head to the PMOS latch head
    rect li [expr {$side * ($gate_x - 0.11)}] [expr {$y_lg - 0.085}] [expr {$side * ($column(latch_p) + 0.085)}] [expr {$cross_high + 0.085}]

    # lp (ln): drain riser, the lp bar joining the latch and precharge drains,
    # and the line to the inverter gates
    set x [expr {$side * $riser_x}]
    rect m1 [expr {$x - 0.115}] $y_ld [expr {$x + 0.115}] [expr {$row_p_bot + 0.23}]
    set drain_latch_p [expr {$side * ($column(latch_p) + [stripe $length(latch_p)])}]
    set drain_pre     [expr {$side * ($column(precharge) - [stripe $length(precharge)])}]
    rect m1 [expr {$drain_latch_p - $side * 0.115}] $row_p_bot [expr {$drain_pre + $side * 0.115}] [expr {$row_p_bot + 0.23}]
    set inv_n_head [expr {$row_p_bot - $n_head}]
    seg m1 $x $cross_high [expr {$side * $column(inverter_p)}] $cross_high 0.23
    mcon [expr {$side * $column(inverter_p)}] $cross_high h
    rect m1 [expr {$side * $column(inverter_p)}] [expr {$cross_high - 0.115}] [expr {$side * $inv_n_x}] [expr {$cross_high + 0.115}]
    rect m1 [expr {$side * ($inv_n_x - 0.115)}] $cross_high [expr {$side * ($inv_n_x + 0.115)}] $inv_n_head
    mcon [expr {$side * $inv_n_x}] $inv_n_head h

    # p (q) to its precharge switch
    if {$pq_switches} {
        set x [expr {$side * ($column(precharge_pq) + [stripe $length(precharge_pq)])}]
        mcon $x $y_ls v
        via1 $x $y_ls v
        seg m2 $x $y_ls $x [expr {$row_p_bot + 0.2}] 0.26
        via1 $x [expr {$row_p_bot + 0.2}] v
    }

    # Supply to the p-fet sources
    foreach {role sense} [list latch_p -1 precharge 1 inverter_p -1] {
        set x [expr {$side * ($column($role) + $sense * [stripe $length($role)])}]
        seg m1 $x [expr {$row_p_bot + 0.1}] $x $vdd_y 0.23
    }
    if {$pq_switches} {
        set x [expr {$side * ($column(precharge_pq) - [stripe $length(precharge_pq)])}]
        seg m1 $x [expr {$row_p_bot + 0.1}] $x $vdd_y 0.23
    }

    # Enable: precharge heads joined in li, and a stack down from the trunk
    set clock [expr {$side * $clock_x}]
    rect li [expr {$side * ($column(precharge) - 0.165)}] [expr {$pre_head - 0.085}] [expr {$clock + $side * 0.085}] [expr {$pre_head + 0.085}]
    if {$pq_switches} {
        rect li [expr {$side * ($column(precharge_pq) - 0.085)}] [expr {$pq_head - 0.085}] [expr {$side * ($column(precharge_pq) + 0.085)}] [expr {$pre_head + 0.085}]
    }
    stack $clock $pre_head v
    set head_stack [expr {$side * $head_stack_x}]
    rect li [expr {$side * $tail_head}] [expr {$row_d_y - 0.085}] [expr {$head_stack + $side * 0.085}] [expr {$row_d_y + 0.085}]
    stack $head_stack $row_d_y v h
    seg m4 $head_stack $row_d_y $clock $row_d_y 0.3
    seg m4 $clock $row_d_y $clock $pre_head 0.3

    # Inverter n-fet source to the ring, drains joined, output between
    # grounded shields
    set x_source [expr {$side * ($inv_n_x + [stripe $length(inverter_n)])}]
    rect li [expr {$x_source - 0.085}] [expr {$row_p_bot + 0.07}] [expr {$side * $ring_x}] [expr {$row_p_bot + $width(inverter_n) - 0.07}]
    set x_drain_p [expr {$side * ($column(inverter_p) + [stripe $length(inverter_p)])}]
    set x_drain_n [expr {$side * ($inv_n_x - [stripe $length(inverter_n)])}]
    rect m1 [expr {$x_drain_p - $side * 0.115}] [expr {$out_y - 0.115}] [expr {$x_drain_n + $side * 0.115}] [expr {$out_y + 0.115}]
    set edge [expr {$side * $axis}]
    set out_via [expr {($x_drain_p + $x_drain_n) / 2.0}]
    via1 $out_via $out_y v
    rect m2 [expr {$out_via - $side * 0.13}] [expr {$out_y - 0.13}] $edge [expr {$out_y + 0.13}]
    foreach offset {-0.42 0.42} {
        set y [expr {$out_y + $offset}]
        rect m2 [expr {$out_via - $side * 0.2}] [expr {$y - 0.07}] $edge [expr {$y + 0.07}]
        via1 [expr {$side * $ring_x}] $y h
    }
}

# The two enable trunks meet across the tail
seg m4 -$head_stack_x $row_d_y $head_stack_x $row_d_y 0.3

# Input gates: each input's two heads sit at opposite ends of the quad,
# joined by a metal 2 run over the dummies. The runs cross once.
set far_x $gate_far

# inp: upper head on the left, lower head on the right
mcon -$in_head $y_upf v
seg m1 -$in_head $y_upf -$far_x $y_upf 0.23
seg m1 -$far_x $y_upf -$far_x $y_in_a 0.23
via1 -$far_x $y_in_a h
seg m2 -$far_x $y_in_a $in_head $y_in_a 0.26
via1 $in_head $y_in_a h
seg m1 $in_head $y_in_a $in_head $y_lowf 0.23
mcon $in_head $y_lowf v

# inn: lower head on the left, upper head on the right
mcon -$in_head $y_lowf v
seg m1 -$in_head $y_lowf -$in_head $y_in_b 0.23
via1 -$in_head $y_in_b h
seg m2 -$in_head $y_in_b $far_x $y_in_b 0.26
via1 $far_x $y_in_b h
seg m1 $far_x $y_in_b $far_x $y_upf 0.23
seg m1 $far_x $y_upf $in_head $y_upf 0.23
mcon $in_head $y_upf v

#----------------------------------------------------------------------
# Labels
#----------------------------------------------------------------------

pin clk  m4 -$clock_x [expr {($row_d_y + $pre_head) / 2.0}] 1 input
pin inp  m2 [expr {-$far_x + 0.2}] $y_in_a 2 input
pin inn  m2 [expr {$far_x - 0.2}] $y_in_b 3 input
pin outp m2 [expr {-$axis + 0.1}] $out_y 4 output
pin outn m2 [expr {$axis - 0.1}] $out_y 5 output
pin vdd  m1 0 $vdd_y 6 inout
pin vss  m1 0 [expr {$ring_y0 - 0.1}] 7 inout

net_label p    m1 [expr {-$latch_inner - 0.115}] [expr {($y_top + $y_ls) / 2.0}]
net_label q    m1 [expr {$latch_inner + 0.115}] [expr {($y_top + $y_ls) / 2.0}]
net_label lp   m1 -$riser_x [expr {($y_ld + $cross_high) / 2.0}]
net_label ln   m1 $riser_x [expr {($y_ld + $cross_high) / 2.0}]
net_label tail m1 0 [expr {($tail_drain + $tail_bar) / 2.0}]

#----------------------------------------------------------------------
# Output
#----------------------------------------------------------------------

file mkdir build/gds build/lef
select top cell
property FIXED_BBOX [list 0 0 [expr {round($cell_width / 0.005)}] [expr {round($cell_height / 0.005)}]]
gds write build/gds/strongarm_sa.gds
lef write build/lef/strongarm_sa.lef
quit -noprompt
