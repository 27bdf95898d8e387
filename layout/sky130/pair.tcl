set here [file normalize [file dirname [info script]]]
lappend auto_path [file join $here .. .. lib]
package require bss

set kit [bss::kit::load sky130]
set sizes [bss::sizes::read sky130]
bss::sizes::require $sizes {w_switch_um l_switch_um fingers_switch} "the sky130 size file"

set grid [dict get $kit grid_um]
set length [dict get $sizes l_switch_um]
set fingers [dict get $sizes fingers_switch]
set finger [bss::layout::finger_width [dict get $sizes w_switch_um] $fingers $grid \
    [dict get $kit finger_min_um] [dict get $kit finger_max_um]]
set current_ma 50.0

set output [file join $bss::root build sky130 gds pair.gds]
file mkdir [file dirname $output]

proc grid_snap {value} {
    return [expr {round($value / $::grid) * $::grid}]
}

proc grid_snap_up {value} {
    return [expr {ceil($value / $::grid - 1e-6) * $::grid}]
}

proc um {value} {
    return [format %.3fum [grid_snap $value]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc port_label {name index layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $index
}

proc extent {layer} {
    box values -100000 -100000 100000 100000
    select clear
    select area $layer
    set bounds [select bbox]
    select clear
    if {[llength $bounds] != 4} {
        error "the generated strip holds no $layer"
    }
    set scale $::internal_per_um
    return [lmap value $bounds {expr {$value / $scale}}]
}

box values 0 0 1um 1um
set internal_per_um [expr {double([lindex [box values] 2])}]

# strips of fingers
# Both devices share each diffusion strip, whose contact columns repeat COM,
# S, OUT, S. Every S column is the source of one finger of each device, so the
# series current crosses S inside the diffusion and never in metal. The pair
# is split into strips narrow enough for every finger to lie within the tap
# distance of rule LU.2 from its strip's guard ring.
set rules $sky130::ruleset
set contact [dict get $rules contact_size]
set surround [dict get $rules diff_surround]
set tap_space [dict get $kit diff_tap_space_um]
set pitch [expr {$length + $contact + 2 * $surround}]
set reach [expr {[dict get $kit tap_distance_um] - 1.0}]

set strips 0
for {set count 1} {$count <= $fingers} {incr count} {
    if {$fingers % $count} {
        continue
    }
    set width [expr {2 * $fingers / $count * $pitch + $contact + 2 * $surround}]
    if {$width / 2.0 + $tap_space <= $reach} {
        set strips $count
        break
    }
}
if {$strips == 0} {
    error "no whole number of strips keeps $fingers fingers within the tap distance"
}
set strip_fingers [expr {2 * $fingers / $strips}]
set columns [expr {$strip_fingers + 1}]

drc off
load pair -silent
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 strip0 \
    w $finger l $length nf $strip_fingers m 1 \
    guard 1 topc 0 botc 1 full_metal 1 viagl 100 viagr 100

lassign [extent mvndiff] diff_x0 diff_y0 diff_x1 diff_y1
lassign [extent pc] gate_x0 gate_y0 gate_x1 gate_y1
lassign [extent mvpsd] ring_x0 ring_y0 ring_x1 ring_y1
set column_x0 [expr {$diff_x0 + $surround + $contact / 2.0}]
set expected [expr {$column_x0 + ($columns - 1) * $pitch + $contact / 2.0 + $surround}]
if {abs($expected - $diff_x1) > $grid} {
    error "strip has [format %.3f [expr {$diff_x1 - $diff_x0}]] um of diffusion, expected $columns columns at $pitch um"
}

set strip_step [grid_snap_up [expr {$ring_x1 - $ring_x0 + 1.0}]]
for {set strip 1} {$strip < $strips} {incr strip} {
    select clear
    select cell strip0
    copy e [um [expr {$strip * $strip_step}]]
}
select clear
set last_ring_x1 [expr {$ring_x1 + ($strips - 1) * $strip_step}]
set last_diff_x1 [expr {$diff_x1 + ($strips - 1) * $strip_step}]

proc column_x {strip index} {
    return [expr {$::column_x0 + $strip * $::strip_step + $index * $::pitch}]
}

proc column_net {index} {
    return [lindex {COM S OUT S} [expr {$index % 4}]]
}

# current densities at 125 C
set met1 [dict get $kit current_ma_per_um,met1]
set strap_density [expr {[dict get $kit current_ma_per_um,met2] + [dict get $kit current_ma_per_um,met3]}]
set trunk_density [expr {$strap_density + [dict get $kit current_ma_per_um,met4]}]
set via1_cut [dict get $kit current_ma_per_cut,via1]
set via1_pitch [dict get $kit via1_pitch_um]
set via1_border [dict get $kit via1_border_um]
set density_per_um [expr {$current_ma / ($fingers * $finger)}]
set column_metal 0.40

# strap count and width
# A drain column feeds two fingers. Its metal carries the current of the span
# between two straps of its own net, so the straps are made dense enough that
# the widened column stays within the met1 density.
set strap_pairs 1
while {2 * $density_per_um * $finger / $strap_pairs / 2.0 > $met1 * $column_metal} {
    incr strap_pairs
}
set strap_current [expr {$current_ma / $strap_pairs}]
set crossing_current [expr {2 * $density_per_um * $finger / $strap_pairs}]
set cuts_needed [expr {int(ceil($crossing_current / $via1_cut))}]
set strap_width [grid_snap_up [expr {max($strap_current / $strap_density, 2 * $via1_border + $via1_pitch * $cuts_needed)}]]
set strap_pitch [expr {$finger / (2.0 * $strap_pairs)}]
if {$strap_pitch - $strap_width < 1.0} {
    error "straps of $strap_width um at a pitch of $strap_pitch um leave too little space"
}

# drain columns
for {set strip 0} {$strip < $strips} {incr strip} {
    for {set index 0} {$index < $columns} {incr index} {
        set x [column_x $strip $index]
        if {[column_net $index] ne "S"} {
            rect metal1 [expr {$x - $column_metal / 2}] $diff_y0 [expr {$x + $column_metal / 2}] $diff_y1
        }
    }
}

# gate and source rails
# Each strip's rails sit inside its own ring, whose side metal they must not
# cross, so met2 buses above the ring join them.
set gate_mid [expr {($gate_y0 + $gate_y1) / 2.0}]
set source_y0 [expr {$diff_y1 + 0.15}]
set source_y1 [expr {$source_y0 + 0.40}]
set source_mid [expr {($source_y0 + $source_y1) / 2.0}]
for {set strip 0} {$strip < $strips} {incr strip} {
    set first [column_x $strip 0]
    set last [column_x $strip [expr {$columns - 1}]]
    rect metal1 $first [expr {$gate_mid - 0.115}] $last [expr {$gate_mid + 0.115}]
    rect metal1 [column_x $strip 1] $source_y0 [column_x $strip [expr {$columns - 2}]] $source_y1
    for {set index 1} {$index < $columns} {incr index 2} {
        set x [column_x $strip $index]
        rect metal1 [expr {$x - 0.115}] [expr {$diff_y1 - 0.5}] [expr {$x + 0.115}] $source_y1
    }
    set middle [expr {($first + $last) / 2.0}]
    rect via1 [expr {$middle - 0.5}] [expr {$gate_mid - 0.13}] [expr {$middle + 0.5}] [expr {$gate_mid + 0.13}]
    rect via1 [expr {$middle - 0.5}] [expr {$source_mid - 0.13}] [expr {$middle + 0.5}] [expr {$source_mid + 0.13}]
}
set bus_x0 [expr {[column_x 0 0] + 1.0}]
set bus_x1 [expr {[column_x [expr {$strips - 1}] [expr {$columns - 1}]] - 1.0}]
rect metal2 $bus_x0 [expr {$gate_mid - 0.2}] $bus_x1 [expr {$gate_mid + 0.2}]
rect metal2 $bus_x0 [expr {$source_mid - 0.2}] $bus_x1 [expr {$source_mid + 0.2}]

# trunks
set trunk_width [grid_snap_up [expr {$current_ma / $trunk_density}]]
set trunk_gap 0.5
set com_x1 [expr {$ring_x0 - $trunk_gap}]
set com_x0 [expr {$com_x1 - $trunk_width}]
set out_x0 [expr {$last_ring_x1 + $trunk_gap}]
set out_x1 [expr {$out_x0 + $trunk_width}]
foreach {x0 x1} [list $com_x0 $com_x1 $out_x0 $out_x1] {
    rect metal2 $x0 $diff_y0 $x1 $diff_y1
    rect via2 $x0 $diff_y0 $x1 $diff_y1
    rect via3 $x0 $diff_y0 $x1 $diff_y1
}

# straps
# via2 is kept clear of the via1 cuts and of the trunk's own via2, because
# Magic does not write a clean cut array where two contact areas meet.
for {set strap 0} {$strap < 2 * $strap_pairs} {incr strap} {
    set middle [expr {$diff_y0 + ($strap + 0.5) * $strap_pitch}]
    set y0 [expr {$middle - $strap_width / 2}]
    set y1 [expr {$middle + $strap_width / 2}]
    if {$strap % 2 == 0} {
        set net COM
        set x0 $com_x0
        set x1 [expr {$last_diff_x1 - 0.2}]
        set cuts [list $com_x0 [expr {$com_x1 + 0.3}]]
    } else {
        set net OUT
        set x0 [expr {$diff_x0 + 0.2}]
        set x1 $out_x1
        set cuts [list [expr {$out_x0 - 0.3}] $out_x1]
    }
    rect metal2 $x0 $y0 $x1 $y1
    rect metal3 $x0 $y0 $x1 $y1
    for {set strip 0} {$strip < $strips} {incr strip} {
        for {set index 0} {$index < $columns} {incr index} {
            if {[column_net $index] eq $net} {
                set x [column_x $strip $index]
                rect via1 [expr {$x - $column_metal / 2}] $y0 [expr {$x + $column_metal / 2}] $y1
                lappend cuts [expr {$x - $column_metal / 2 - 0.3}] [expr {$x + $column_metal / 2 + 0.3}]
            }
        }
    }
    set start $x0
    foreach {clear_x0 clear_x1} [concat [lsort -real -stride 2 $cuts] [list $x1 $x1]] {
        if {$clear_x0 - $start >= 0.6} {
            rect via2 $start $y0 $clear_x0 $y1
        }
        set start [expr {max($start, $clear_x1)}]
    }
}

# ports
set trunk_mid [expr {($diff_y0 + $diff_y1) / 2.0}]
port_label COM 1 metal4 $com_x0 [expr {$trunk_mid - 1}] $com_x1 [expr {$trunk_mid + 1}]
port_label OUT 2 metal4 $out_x0 [expr {$trunk_mid - 1}] $out_x1 [expr {$trunk_mid + 1}]
port_label S 3 metal2 $bus_x0 [expr {$source_mid - 0.2}] [expr {$bus_x0 + 1.0}] [expr {$source_mid + 0.2}]
port_label G 4 metal2 $bus_x0 [expr {$gate_mid - 0.2}] [expr {$bus_x0 + 1.0}] [expr {$gate_mid + 0.2}]
lassign [extent metal1] metal_x0
port_label VSS 5 metal1 $metal_x0 [expr {$trunk_mid - 0.5}] [expr {$metal_x0 + 0.2}] [expr {$trunk_mid + 0.5}]

puts "pair: $fingers fingers of $finger um per device in $strips strips, $strap_pairs strap pairs of $strap_width um, trunks of $trunk_width um"

select top cell
set bounds [box values]
puts [format "pair: %.2f x %.2f um" \
    [expr {([lindex $bounds 2] - [lindex $bounds 0]) / $internal_per_um}] \
    [expr {([lindex $bounds 3] - [lindex $bounds 1]) / $internal_per_um}]]

gds write $output
quit -noprompt
