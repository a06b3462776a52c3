# GEOMETRY HELPERS
proc grid {value} {
    return [expr {int(round($value * 200))}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    paint $layer
}

proc pin {name layer x0 y0 x1 y1} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    label $name c $layer
    port make
}

# Via stack from a met1 pad at (x, y) to a met3 wire starting just above it
proc stack_up {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.16}] [expr {$x + 0.185}] [expr {$y + 0.535}]
    rect via2 [expr {$x - 0.14}] [expr {$y + 0.21}] [expr {$x + 0.14}] [expr {$y + 0.49}]
}

# FLOORPLAN
# Stages sit in the folded order 1 5 2 4 3 at a pitch of twice the distance
# between a stage's two output taps, so the ten output taps stand at one pitch
# along the top edge and carry the ports. Each phase runs on a met2 track of
# one common length between two grounded shields, cut to its own hop and
# padded, and two phases whose hops do not overlap share a lane. Every tap is
# a met3 wire over the full bus height.
set stage_width 3.85
set stage_order {1 5 2 4 3}
set stage_pitch 6.42
set stage_x {3.0 9.42 15.84 22.26 28.68}

# Strip rows
set n_bottom 1.42
set n_width 4.0
set cross_n_bottom 5.92
set cross_n_width 1.0
set cross_p_bottom 8.07
set cross_p_width 2.0
set p_bottom 10.57
set p_width 8.0
set p_top [expr {$p_bottom + $p_width}]
set nwell_bottom 7.42

# Cross-coupling gate routes
set route_low 7.17
set route_high 7.65
set drain_routes {6.30 9.00}

# Tap stacks and bus
set stack_y [expr {$p_top + 0.95}]
set tap_bottom [expr {$stack_y + 0.185}]
set rail_low [expr {$stack_y + 0.48}]
set rail_high [expr {$rail_low + 0.6}]
set nwell_top [expr {$rail_high + 0.1}]
set track_pitch 0.84
set shield_low [expr {$rail_low + 0.4}]
set bus_floor 0.5
set lanes 6
set track_first [expr {$shield_low + $bus_floor + 0.5 * $track_pitch}]
set shield_high [expr {$shield_low + $bus_floor + $lanes * $track_pitch}]
set shield_y [list $shield_low]
for {set j 0} {$j <= $lanes} {incr j} {
    lappend shield_y [expr {$shield_low + $bus_floor + $j * $track_pitch}]
}
set tap_top [expr {$shield_high + 0.2}]
set track_length 14.1

# Main strip columns: phA | MA | vp | S | vdd | S | vp | S | vdd | S | vp | MB | phB
set contacts {0.06 0.52 1.18 1.84 2.50 3.16 3.62}
set gates {{0.30 0.45} {0.76 1.11} {1.42 1.77} {2.08 2.43} {2.74 3.09} {3.40 3.55}}

# Tap positions inside a stage, B mirrors A
set tap_a_out 0.32
set tap_a_in 1.2
set tap_b_in [expr {$stage_width - $tap_a_in}]
set tap_b_out [expr {$stage_width - $tap_a_out}]

# Shields in the middle of the gaps between stages
set gap_shield [expr {($stage_pitch - $stage_width) / 2}]
set bus_left [expr {[lindex $stage_x 0] - 1.6}]
set cell_right [expr {[lindex $stage_x end] + $stage_width + $gap_shield + 0.5}]

# Output and input phase of each stage half
array set out_a {1 0 2 6 3 2 4 8 5 4}
array set out_b {1 5 2 1 3 7 4 3 5 9}
array set in_a {1 4 2 0 3 6 4 2 5 8}
array set in_b {1 9 2 5 3 1 4 7 5 3}

# Lane and left end of each phase's track, all tracks track_length long
array set lane {0 0 1 0 4 1 2 1 9 2 6 2 5 3 7 3 3 4 8 5}
array set track_start {0 3.135 1 17.6 4 1.4 2 15.8 9 1.4 6 15.975 5 4.575 7 19.0 3 11.885 8 9.0}

proc fail {message} {
    puts stderr "ring: $message"
    exit 1
}

# A Tcl error inside Magic's batch mode still ends with status 0, so every step runs under catch.
if {[catch {

drc off
snap internal
load ring -force

# ONE STAGE
proc stage {x0} {
    global contacts gates stage_width
    global n_bottom n_width cross_n_bottom cross_n_width cross_p_bottom cross_p_width
    global p_bottom p_width p_top route_low route_high drain_routes stack_y rail_low
    global tap_a_out tap_a_in tap_b_in tap_b_out

    set n_top [expr {$n_bottom + $n_width}]
    set cross_n_top [expr {$cross_n_bottom + $cross_n_width}]
    set cross_p_top [expr {$cross_p_bottom + $cross_p_width}]

    # main strips
    rect ndiff $x0 $n_bottom [expr {$x0 + $stage_width}] $n_top
    rect pdiff $x0 $p_bottom [expr {$x0 + $stage_width}] $p_top
    foreach c $contacts {
        set cx [expr {$x0 + $c}]
        rect ndc $cx [expr {$n_bottom + 0.06}] [expr {$cx + 0.17}] [expr {$n_top - 0.06}]
        rect pdc $cx [expr {$p_bottom + 0.06}] [expr {$cx + 0.17}] [expr {$p_top - 0.06}]
        rect li $cx [expr {$n_bottom - 0.02}] [expr {$cx + 0.17}] [expr {$n_top + 0.02}]
        rect li $cx [expr {$p_bottom - 0.02}] [expr {$cx + 0.17}] [expr {$p_top + 0.02}]
    }

    # inverter gates run through both strips
    foreach g [list [lindex $gates 0] [lindex $gates 5]] {
        rect poly [expr {$x0 + [lindex $g 0]}] [expr {$n_bottom - 0.13}] \
            [expr {$x0 + [lindex $g 1]}] [expr {$p_top + 0.50}]
    }

    # starve gates and their bias bars
    foreach g [lrange $gates 1 4] {
        set gx0 [expr {$x0 + [lindex $g 0]}]
        set gx1 [expr {$x0 + [lindex $g 1]}]
        rect poly $gx0 0.80 $gx1 [expr {$n_top + 0.13}]
        rect poly $gx0 [expr {$p_bottom - 0.13}] $gx1 [expr {$p_top + 0.62}]
    }
    rect poly [expr {$x0 + 0.76}] 0.80 [expr {$x0 + 3.09}] 1.22
    rect poly [expr {$x0 + 0.76}] [expr {$p_top + 0.20}] [expr {$x0 + 3.09}] [expr {$p_top + 0.62}]
    foreach y [list 0.92 [expr {$p_top + 0.325}]] {
        rect pc [expr {$x0 + 1.60}] $y [expr {$x0 + 1.77}] [expr {$y + 0.17}]
        rect li [expr {$x0 + 1.52}] $y [expr {$x0 + 2.20}] [expr {$y + 0.17}]
        rect mcon [expr {$x0 + 1.95}] $y [expr {$x0 + 2.12}] [expr {$y + 0.17}]
        rect metal1 [expr {$x0 + 1.875}] [expr {$y - 0.075}] [expr {$x0 + 2.195}] [expr {$y + 0.245}]
        rect via1 [expr {$x0 + 1.905}] [expr {$y - 0.045}] [expr {$x0 + 2.165}] [expr {$y + 0.215}]
    }

    # cross-coupling strips: phA | XA | vp | XB | phB
    rect ndiff [expr {$x0 + 1.32}] $cross_n_bottom [expr {$x0 + 2.53}] $cross_n_top
    rect pdiff [expr {$x0 + 1.32}] $cross_p_bottom [expr {$x0 + 2.53}] $cross_p_top
    foreach c {1.38 1.84 2.30} {
        set cx [expr {$x0 + $c}]
        rect ndc $cx [expr {$cross_n_bottom + 0.06}] [expr {$cx + 0.17}] [expr {$cross_n_top - 0.06}]
        rect pdc $cx [expr {$cross_p_bottom + 0.06}] [expr {$cx + 0.17}] [expr {$cross_p_top - 0.06}]
        rect li $cx [expr {$cross_n_bottom - 0.02}] [expr {$cx + 0.17}] [expr {$cross_n_top + 0.02}]
        rect li $cx [expr {$cross_p_bottom - 0.02}] [expr {$cx + 0.17}] [expr {$cross_p_top + 0.02}]
    }
    foreach g {1.62 2.08} {
        rect poly [expr {$x0 + $g}] [expr {$cross_n_bottom - 0.13}] \
            [expr {$x0 + $g + 0.15}] [expr {$cross_p_top + 0.13}]
    }

    # cross gate contacts, XA low and XB high so that the two routes never cross
    rect poly [expr {$x0 + 1.53}] [expr {$route_low - 0.05}] [expr {$x0 + 1.86}] [expr {$route_low + 0.22}]
    rect pc [expr {$x0 + 1.61}] $route_low [expr {$x0 + 1.78}] [expr {$route_low + 0.17}]
    rect poly [expr {$x0 + 1.99}] [expr {$route_high - 0.05}] [expr {$x0 + 2.32}] [expr {$route_high + 0.22}]
    rect pc [expr {$x0 + 2.07}] $route_high [expr {$x0 + 2.24}] [expr {$route_high + 0.17}]
    rect li [expr {$x0 + 1.53}] $route_low [expr {$x0 + 3.79}] [expr {$route_low + 0.17}]
    rect li [expr {$x0 + 0.06}] $route_high [expr {$x0 + 2.32}] [expr {$route_high + 0.17}]

    # cross drains to the outputs
    foreach y $drain_routes {
        rect li [expr {$x0 + 0.06}] $y [expr {$x0 + 1.55}] [expr {$y + 0.17}]
        rect li [expr {$x0 + 2.30}] $y [expr {$x0 + 3.79}] [expr {$y + 0.17}]
    }

    # vp and vn: middle column joins the cross strip, straps join the rest
    rect li [expr {$x0 + 1.84}] [expr {$n_bottom - 0.02}] [expr {$x0 + 2.01}] [expr {$cross_n_top + 0.02}]
    rect li [expr {$x0 + 1.84}] [expr {$cross_p_bottom - 0.02}] [expr {$x0 + 2.01}] [expr {$p_top + 0.02}]
    foreach y {3.00 14.00} {
        rect metal1 [expr {$x0 + 0.46}] $y [expr {$x0 + 3.39}] [expr {$y + 0.32}]
        foreach c {0.52 1.84 3.16} {
            rect mcon [expr {$x0 + $c}] [expr {$y + 0.075}] [expr {$x0 + $c + 0.17}] [expr {$y + 0.245}]
        }
    }

    # supply columns to the tap rows
    foreach c {1.18 2.50} {
        rect li [expr {$x0 + $c}] 0.13 [expr {$x0 + $c + 0.17}] $n_top
        rect li [expr {$x0 + $c}] $p_bottom [expr {$x0 + $c + 0.17}] [expr {$rail_low + 0.2}]
    }

    # output straps, A at the left edge and B at the right
    foreach c {0.06 3.62} {
        set cx [expr {$x0 + $c}]
        rect metal1 [expr {$cx - 0.03}] [expr {$n_bottom + 0.02}] [expr {$cx + 0.20}] $stack_y
        rect mcon $cx [expr {$n_bottom + 0.08}] [expr {$cx + 0.17}] [expr {$n_top - 0.08}]
        rect mcon $cx [expr {$p_bottom + 0.08}] [expr {$cx + 0.17}] [expr {$p_top - 0.08}]
        foreach y [concat $drain_routes $route_low $route_high] {
            if {($c < 1.0 && $y == $route_low) || ($c > 1.0 && $y == $route_high)} {
                continue
            }
            rect mcon $cx $y [expr {$cx + 0.17}] [expr {$y + 0.17}]
        }
    }

    # input contacts above the p strip
    set yc [expr {$p_top + 0.25}]
    foreach {pcx lix0 lix1 mx} {0.29 0.21 0.96 0.71 3.39 2.89 3.64 2.97} {
        rect poly [expr {$x0 + $pcx - 0.05}] [expr {$yc - 0.08}] [expr {$x0 + $pcx + 0.22}] [expr {$yc + 0.25}]
        rect pc [expr {$x0 + $pcx}] $yc [expr {$x0 + $pcx + 0.17}] [expr {$yc + 0.17}]
        rect li [expr {$x0 + $lix0}] $yc [expr {$x0 + $lix1}] [expr {$yc + 0.17}]
        rect mcon [expr {$x0 + $mx}] $yc [expr {$x0 + $mx + 0.17}] [expr {$yc + 0.17}]
        rect metal1 [expr {$x0 + $mx - 0.075}] [expr {$yc - 0.06}] [expr {$x0 + $mx + 0.245}] $stack_y
    }
    rect metal1 [expr {$x0 + 0.635}] [expr {$stack_y - 0.16}] [expr {$x0 + $tap_a_in + 0.16}] [expr {$stack_y + 0.16}]
    rect metal1 [expr {$x0 + $tap_b_in - 0.16}] [expr {$stack_y - 0.16}] [expr {$x0 + 3.215}] [expr {$stack_y + 0.16}]

    # tap stacks
    foreach t [list $tap_a_out $tap_a_in $tap_b_in $tap_b_out] {
        stack_up [expr {$x0 + $t}] $stack_y
    }
}

foreach x $stage_x {
    stage $x
}

# SUPPLY RAILS AND TAPS
rect metal1 1.2 0.0 $cell_right 0.6
rect psd 0.2 0.13 [expr {$cell_right - 0.2}] 0.47
rect psc 0.35 0.215 [expr {$cell_right - 0.35}] 0.385
rect li 0.2 0.13 [expr {$cell_right - 0.2}] 0.47
rect mcon 1.3 0.215 [expr {$cell_right - 0.1}] 0.385

rect nwell 0.0 $nwell_bottom $cell_right $nwell_top
rect nsd 0.3 [expr {$rail_low + 0.13}] [expr {$cell_right - 0.3}] [expr {$rail_high - 0.13}]
rect nsc 0.45 [expr {$rail_low + 0.215}] [expr {$cell_right - 0.45}] [expr {$rail_high - 0.215}]
rect li 0.3 [expr {$rail_low + 0.13}] [expr {$cell_right - 0.3}] [expr {$rail_high - 0.13}]
rect metal1 0.0 $rail_low $cell_right $rail_high
rect mcon 0.45 [expr {$rail_low + 0.215}] [expr {$cell_right - 0.45}] [expr {$rail_high - 0.215}]

# Bias rails
set first [lindex $stage_x 0]
set last [expr {[lindex $stage_x end] + $stage_width}]
rect metal2 [expr {$first - 0.4}] 0.845 [expr {$last + 0.2}] 1.165
rect metal2 [expr {$first - 0.4}] [expr {$p_top + 0.245}] [expr {$last + 0.2}] [expr {$p_top + 0.565}]

# PHASE BUS
# The lowest shield lands on the vdd rail, and an empty lane keeps the rail's edge
# away from the first phase.
foreach y $shield_y {
    rect metal2 $bus_left [expr {$y - 0.07}] $cell_right [expr {$y + 0.07}]
}
# shield ties to the vdd rail
foreach x0 $stage_x {
    foreach x [list [expr {$x0 + 0.9}] [expr {$x0 + 2.7}]] {
        rect metal2 [expr {$x - 0.03}] [expr {$shield_low - 0.19}] [expr {$x + 0.29}] [expr {$shield_low + 0.07}]
        rect via1 $x [expr {$shield_low - 0.19}] [expr {$x + 0.26}] [expr {$shield_low + 0.07}]
    }
}
for {set k 0} {$k < 10} {incr k} {
    set y [expr {$track_first + $lane($k) * $track_pitch}]
    set x $track_start($k)
    rect metal2 $x [expr {$y - 0.07}] [expr {$x + $track_length}] [expr {$y + 0.07}]
}

# SHIELDS BETWEEN STAGES
# A grounded met1 strap and met3 wire stand in the middle of every gap and at
# both ends, so every output strap and output tap has the same neighbour.
foreach x [concat $stage_x [expr {[lindex $stage_x end] + $stage_pitch}]] {
    set xs [expr {$x - $gap_shield}]
    rect metal1 [expr {$xs - 0.07}] [expr {$n_bottom + 0.02}] [expr {$xs + 0.07}] [expr {$rail_low + 0.3}]
    rect metal3 [expr {$xs - 0.165}] $tap_bottom [expr {$xs + 0.165}] $tap_top
    foreach y $shield_y {
        rect metal2 [expr {$xs - 0.185}] [expr {$y - 0.14}] [expr {$xs + 0.185}] [expr {$y + 0.14}]
        rect via2 [expr {$xs - 0.14}] [expr {$y - 0.14}] [expr {$xs + 0.14}] [expr {$y + 0.14}]
    }
}

proc tap {x phase} {
    global track_first track_pitch tap_bottom tap_top lane
    set y [expr {$track_first + $lane($phase) * $track_pitch}]
    rect metal3 [expr {$x - 0.165}] $tap_bottom [expr {$x + 0.165}] $tap_top
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

foreach k $stage_order x $stage_x {
    tap [expr {$x + $tap_a_out}] $out_a($k)
    tap [expr {$x + $tap_a_in}] $in_a($k)
    tap [expr {$x + $tap_b_in}] $in_b($k)
    tap [expr {$x + $tap_b_out}] $out_b($k)
}

# START-UP CLAMP
# enb inverter
rect ndiff 0.30 2.00 1.05 2.42
rect pdiff 0.30 10.50 1.05 11.34
foreach c {0.36 0.82} {
    rect ndc $c 2.125 [expr {$c + 0.17}] 2.295
    rect pdc $c 10.56 [expr {$c + 0.17}] 11.28
}
rect poly 0.60 0.67 0.75 11.47
rect poly 0.60 0.67 1.05 1.00
rect pc 0.80 0.75 0.97 0.92
rect li 0.72 0.75 1.05 1.40
rect mcon 0.80 1.15 0.97 1.32
rect metal1 0.725 0.14 1.045 1.38
rect via1 0.755 0.17 1.015 0.43
rect li 0.36 0.47 0.53 2.46
rect li 0.36 10.48 0.53 [expr {$rail_low + 0.2}]
rect li 0.82 2.045 0.99 11.36

# nfet holding ph[0] low, its drain joined to stage 1 in li
set xn [expr {$first - 1.02}]
rect ndiff $xn 2.00 [expr {$xn + 0.75}] 3.00
rect ndc [expr {$xn + 0.06}] 2.06 [expr {$xn + 0.23}] 2.94
rect ndc [expr {$xn + 0.52}] 2.06 [expr {$xn + 0.69}] 2.94
rect poly [expr {$xn + 0.30}] 1.87 [expr {$xn + 0.45}] 3.55
rect poly [expr {$xn + 0.24}] 3.22 [expr {$xn + 0.51}] 3.55
rect pc [expr {$xn + 0.29}] 3.30 [expr {$xn + 0.46}] 3.47
rect li 0.82 3.30 [expr {$xn + 0.54}] 3.47
rect li [expr {$xn + 0.06}] 0.47 [expr {$xn + 0.23}] 3.02
rect li [expr {$xn + 0.52}] 1.98 [expr {$xn + 0.69}] 3.02
rect li [expr {$xn + 0.52}] 2.40 [expr {$first + 0.23}] 2.57

# pfet holding ph[5] high, its drain joined to stage 1 in li
set xp [expr {$first + 4.5}]
rect pdiff $xp 12.00 [expr {$xp + 0.75}] 14.00
rect pdc [expr {$xp + 0.06}] 12.06 [expr {$xp + 0.23}] 13.94
rect pdc [expr {$xp + 0.52}] 12.06 [expr {$xp + 0.69}] 13.94
rect li [expr {$xp + 0.06}] 11.98 [expr {$xp + 0.23}] 14.02
rect li [expr {$first + 3.62}] 12.90 [expr {$xp + 0.23}] 13.07
rect li [expr {$xp + 0.52}] 11.98 [expr {$xp + 0.69}] [expr {$rail_low + 0.2}]
rect poly [expr {$xp + 0.30}] 11.32 [expr {$xp + 0.45}] 14.13
rect poly [expr {$xp + 0.30}] 11.32 [expr {$xp + 1.30}] 11.65

# en reaches the pfet gate on met3, clear of the stage straps
set xe [expr {$xp + 1.135}]
rect pc [expr {$xe - 0.085}] 11.40 [expr {$xe + 0.085}] 11.57
rect li [expr {$xe - 0.165}] 10.97 [expr {$xe + 0.165}] 11.57
rect mcon [expr {$xe - 0.085}] 11.05 [expr {$xe + 0.085}] 11.22
rect metal1 [expr {$xe - 0.16}] 10.56 [expr {$xe + 0.16}] 11.28
rect via1 [expr {$xe - 0.13}] 10.59 [expr {$xe + 0.13}] 10.85
rect metal2 [expr {$xe - 0.185}] 10.15 [expr {$xe + 0.185}] 10.88
rect via2 [expr {$xe - 0.14}] 10.20 [expr {$xe + 0.14}] 10.48
rect metal3 [expr {$xe - 0.165}] 0.135 [expr {$xe + 0.165}] 10.505
rect via2 [expr {$xe - 0.14}] 0.16 [expr {$xe + 0.14}] 0.44

# en line
rect metal2 0.0 0.14 [expr {$xe + 0.25}] 0.46

# PORTS
# ph ports on the top ends of the output taps
foreach k $stage_order x $stage_x {
    foreach offset [list $tap_a_out $tap_b_out] phase [list $out_a($k) $out_b($k)] {
        set xt [expr {$x + $offset}]
        pin "ph\[$phase\]" metal3 [expr {$xt - 0.165}] [expr {$tap_top - 0.3}] [expr {$xt + 0.165}] $tap_top
    }
}
pin vdd metal1 0.0 $rail_low 0.4 $rail_high
pin vss metal1 1.2 0.0 1.6 0.6
pin en metal2 0.0 0.14 0.3 0.46
pin vbn metal2 [expr {$first - 0.4}] 0.845 [expr {$first - 0.1}] 1.165
pin vbp metal2 [expr {$first - 0.4}] [expr {$p_top + 0.245}] [expr {$first - 0.1}] [expr {$p_top + 0.565}]

# OUTPUT
select top cell
file mkdir build/layout
cd build/layout
save ring
gds write ring
cd ../..

if {![file exists build/layout/ring.gds]} {
    fail "no GDS written"
}

drc style drc(full)
drc on
select top cell
drc check
drc catchup
set errors [drc list count total]
puts "ring: $errors Magic DRC errors"
if {$errors != 0} {
    fail "Magic DRC errors in the drawn ring"
}

} problem]} {
    fail $problem
}
quit -noprompt
