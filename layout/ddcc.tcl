# run from the project root (make layout)

# rows from the top, each with its largest finger width in um
# NAME is a device of netlist/ddcc.spice, NAME:N one of N parallel units of it (or N series
# segments of a resistor), dummy a shorted copy of its neighbour on the neighbour's body net,
# and ( ) enclose devices that share an isolated p-well over deep n-well
set rows {
    {20 {xpref xpbn xpcp xpcn xpcr xpabr xpabd xpabn xpsw xppt xpct xpbw xprd xpra xprsd xprsa xpxs xpxb xpzd}}
    {20 {xptail1 xptail2 xptail1c xptail2c xptopa xptopb}}
    {20 {dummy xp1a:2 xp1b:2 xp1b:2 xp1a:2 dummy xpsteer dummy xp2a:2 xp2b:2 xp2b:2 xp2a:2 dummy}}
    {20 {xpfill xpfilla xpfillb xpca xpcb xpfs xpab xpxd xpxa}}
    {20 {dummy xpox:2 xpoz:2 xpox:2 xpoz:2 dummy xpoxc xpozc}}
    {20 {dummy xnox:2 xnoz:2 xnox:2 xnoz:2 dummy xnoxc xnozc xnce xncf xnmire xnmirf}}
    {20 {( dummy xn1a:2 xn1b:2 xn1b:2 xn1a:2 dummy ) ( dummy xn2a:2 xn2b:2 xn2b:2 xn2a:2 dummy )}}
    {20 {xnsteerc xnsteer xntail1 xntail1c xntail2 xntail2c xnsub2 xnsub2c xnfill xnfillc xnrd xnra xnrsd xnrsa xnxs xnxb xnzd}}
    {20 {xnbn xncp xncn xncr xnabp xnabr xnabd xnsw xnbw xnpt xnct xnxd xnxa xnfs xnab}}
    {0 {xrzp:4 xrzn:4 xrmire:2 xrmirf:2 xccp xccn xcxn xczn}}
}
set ports {Y1 Y2 Y3 X XF Z IB VDD VSS}
set quiet_nets {VDD VSS IB vbn bias_wide casc_p casc_n casc_r casc_tail casc_ptail ab_p ab_n ab_pr ab_nr switch steer steer_p}
set device_gap 1.9
set track_pitch 0.55
set bus_pitch 0.7

# drawing primitives, in microns

proc um {value} {return [format "%.3fum" $value]}

proc paint_box {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1_at {x y} {paint_box via1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]}
proc via2_at {x y} {paint_box via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]}
proc via3_at {x y} {paint_box via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]}

proc label_at {text layer x y {port ""}} {
    box [um $x] [um $y] [um $x] [um $y]
    label $text FreeSans 0.2 0 0 0 c $layer
    if {$port ne ""} {port make $port}
}

# The generator names a cell by a short hash of its parameter values, and two different
# devices can hash alike, after which the second is drawn into the first one's cell. The
# finger width is nudged by one grid step until the name is free or holds the same device.
proc unique_width {generator w args} {
    global generated
    for {set attempt 0} {$attempt < 40} {incr attempt} {
        set request [dict create w $w {*}$args]
        set parameters [magic::gencell_defaults $generator sky130 $request]
        set parameters [dict merge [sky130::${generator}_defaults] $parameters]
        catch {set parameters [sky130::${generator}_check $parameters]}
        set parameters [dict remove $parameters gencell]
        set name ${generator}_[magic::get_gencell_hash $parameters]
        set key [list $generator $w {*}$args]
        if {![dict exists $generated $name] || [dict get $generated $name] eq $key} {
            dict set generated $name $key
            return $w
        }
        set w [format "%.3f" [expr {$w + 0.005}]]
    }
    error "no free generator cell name for $generator w $w $args"
}

proc placed_bounds {instance} {
    select cell $instance
    set bounds {}
    foreach value [box values] {lappend bounds [expr {$value * 0.005}]}
    select clear
    return $bounds
}

# a stub is a metal3 line from a terminal at (x, y) down to its net's track in the channel
proc add_stub {channel net x y} {
    global stubs
    dict lappend stubs $channel [list $net $x $y]
}

proc stub_from_metal1 {channel net x y} {
    via1_at $x $y
    via2_at $x $y
    add_stub $channel $net $x $y
}

# schematic

proc read_devices {path} {
    set devices [dict create]
    set handle [open $path]
    foreach line [split [read $handle] "\n"] {
        set line [string trim [lindex [split $line ";"] 0]]
        set words [regexp -all -inline {\S+} $line]
        set name [string tolower [lindex $words 0]]
        if {[string index $name 0] ne "x"} continue
        set params [dict create]
        set nodes {}
        set model ""
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } elseif {[string match "sky130_fd_pr__*" $word]} {
                set model $word
            } else {
                lappend nodes $word
            }
        }
        dict set devices $name [dict create model $model nodes $nodes params $params]
    }
    close $handle
    return $devices
}

# mosfet
# Sources sit on the even diffusion columns and drains on the odd ones. The source bar runs
# in metal2 near the bottom of the diffusion and the drain bar near its top, the gate bar in
# metal1 over the top gate contacts, and the body is taken from the guard ring's bottom side.

proc draw_mos {instance kind w l fingers xleft ybottom nets channel} {
    lassign $nets drain gate source body
    if {$kind eq "p"} {
        set model sky130_fd_pr__pfet_01v8_lvt
        set gate_gap 0.205
    } else {
        set model sky130_fd_pr__nfet_01v8_lvt
        set gate_gap 0.16
    }
    set options [list l $l nf $fingers guard 1 botc 0 topc 1 viagb 100 viagt 0 viagl 0 viagr 0 full_metal 1]
    set w [unique_width $model $w {*}$options]
    box [um $xleft] [um $ybottom] [um $xleft] [um $ybottom]
    magic::gencell sky130::$model $instance w $w {*}$options
    set bounds [placed_bounds $instance]

    set pitch [expr {$l + 0.29}]
    set half_width [expr {$fingers * $pitch / 2.0 + 0.145}]
    set x [expr {([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]
    set diff_bottom [expr {[lindex $bounds 1] + 0.74}]
    set diff_top [expr {$diff_bottom + $w}]
    set gate_y [expr {$diff_top + $gate_gap + 0.115}]
    set ring_y [expr {$diff_bottom - 0.475}]
    set columns {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend columns [expr {$x - $fingers * $pitch / 2.0 + $k * $pitch}]
    }

    # source and drain bars, one pad each on a single finger
    if {$fingers == 1} {
        set source_y [expr {($diff_bottom + $diff_top) / 2.0}]
        set drain_y $source_y
    } else {
        set source_y [expr {$diff_bottom + 0.25}]
        set drain_y [expr {$diff_top - 0.25}]
    }
    set k 0
    foreach column $columns {
        via1_at $column [expr {$k % 2 == 0 ? $source_y : $drain_y}]
        incr k
    }
    set last_source [lindex $columns [expr {$fingers % 2 == 0 ? $fingers : $fingers - 1}]]
    set last_drain [lindex $columns [expr {$fingers % 2 == 1 ? $fingers : $fingers - 1}]]
    paint_box metal2 [lindex $columns 0] [expr {$source_y - 0.15}] $last_source [expr {$source_y + 0.15}]
    paint_box metal2 [lindex $columns 1] [expr {$drain_y - 0.15}] $last_drain [expr {$drain_y + 0.15}]

    # gate bar runs past the last column, so that its stub clears the drain and source stubs
    set x_gate [expr {[lindex $columns end] + 0.75}]
    paint_box metal1 [expr {[lindex $columns 0] + 0.145}] [expr {$gate_y - 0.115}] [expr {$x_gate + 0.16}] [expr {$gate_y + 0.115}]

    # ring metal carried out to the left for the body stub
    set x_body [expr {$x - $half_width - 0.65}]
    paint_box metal1 [expr {$x_body - 0.16}] [expr {$ring_y - 0.115}] [expr {$x - $half_width}] [expr {$ring_y + 0.115}]

    via2_at [lindex $columns 0] $source_y
    add_stub $channel $source [lindex $columns 0] $source_y
    via2_at [lindex $columns 1] $drain_y
    add_stub $channel $drain [lindex $columns 1] $drain_y
    stub_from_metal1 $channel $gate $x_gate $gate_y
    stub_from_metal1 $channel $body $x_body $ring_y
    return $bounds
}

# res_high_po in series segments, joined in metal1 at alternate ends

proc draw_res {instance w l segments xleft ybottom nets channel} {
    lassign $nets end_a end_b body
    set width_name [string map {. p} [format "%.2f" $w]]
    set segment [expr {double($l) / $segments}]
    box [um $xleft] [um $ybottom] [um $xleft] [um $ybottom]
    magic::gencell sky130::sky130_fd_pr__res_high_po_$width_name $instance w $w l $segment nx $segments \
        guard 1 viagb 100 viagt 0 viagl 0 viagr 0
    set bounds [placed_bounds $instance]

    set xc [expr {([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]
    set yc [expr {([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]
    set pitch [expr {$w + 0.48}]
    set pad_low [expr {$yc - $segment / 2.0 - 1.0}]
    set pad_high [expr {$yc + $segment / 2.0 + 1.0}]
    set ring_y [expr {$yc - $segment / 2.0 - 2.645}]
    set centers {}
    for {set k 0} {$k < $segments} {incr k} {
        lappend centers [expr {$xc + ($k - ($segments - 1) / 2.0) * $pitch}]
    }
    for {set k 0} {$k < $segments - 1} {incr k} {
        set y [expr {$k % 2 == 0 ? $pad_high : $pad_low}]
        paint_box metal1 [lindex $centers $k] [expr {$y - 0.3}] [lindex $centers [expr {$k + 1}]] [expr {$y + 0.3}]
    }

    stub_from_metal1 $channel $end_a [lindex $centers 0] $pad_low
    stub_from_metal1 $channel $end_b [lindex $centers end] [expr {$segments % 2 == 1 ? $pad_high : $pad_low}]
    set ring_left [expr {[lindex $centers 0] - $w / 2.0 - 0.65}]
    set x_body [expr {$ring_left - 0.65}]
    paint_box metal1 [expr {$x_body - 0.16}] [expr {$ring_y - 0.115}] [expr {$ring_left + 0.4}] [expr {$ring_y + 0.115}]
    stub_from_metal1 $channel $body $x_body $ring_y
    return $bounds
}

# mim capacitor, top plate brought out in metal4 left of the bottom plate, which keeps 1.34 um
# from any other metal3

proc draw_cap {instance w l xleft ybottom nets channel} {
    lassign $nets top bottom
    set xcap [expr {$xleft + 2.4}]
    box [um $xcap] [um $ybottom] [um $xcap] [um $ybottom]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $instance w $w l $l
    lassign [placed_bounds $instance] x1 y1 x2 y2

    set yc [expr {($y1 + $y2) / 2.0}]
    set x_top [expr {$x1 - 1.8}]
    paint_box metal4 [expr {$x_top - 0.2}] [expr {$yc - 0.4}] [expr {$x1 + 1.2}] [expr {$yc + 0.4}]
    via3_at $x_top $yc
    paint_box metal3 [expr {$x_top - 0.2}] [expr {$yc - 0.2}] [expr {$x_top + 0.2}] [expr {$yc + 0.2}]
    add_stub $channel $top $x_top $yc
    add_stub $channel $bottom [expr {($x1 + $x2) / 2.0}] [expr {$y1 + 0.5}]
    return [list [expr {$x_top - 0.3}] $y1 $x2 $y2]
}

# isolated p-well: deep n-well under the group inside an n-well ring, which is tied to NET

proc draw_isolation {xleft ybottom xright ytop net channel} {
    set x1 [expr {$xleft - 1.5}]
    set y1 [expr {$ybottom - 1.5}]
    set x2 [expr {$xright + 1.5}]
    set y2 [expr {$ytop + 1.5}]
    paint_box dnwell $x1 $y1 $x2 $y2
    set inner 1.03
    set outer 0.4
    paint_box nwell [expr {$x1 - $outer}] [expr {$y1 - $outer}] [expr {$x2 + $outer}] [expr {$y1 + $inner}]
    paint_box nwell [expr {$x1 - $outer}] [expr {$y2 - $inner}] [expr {$x2 + $outer}] [expr {$y2 + $outer}]
    paint_box nwell [expr {$x1 - $outer}] [expr {$y1 - $outer}] [expr {$x1 + $inner}] [expr {$y2 + $outer}]
    paint_box nwell [expr {$x2 - $inner}] [expr {$y1 - $outer}] [expr {$x2 + $outer}] [expr {$y2 + $outer}]

    set tap_y [expr {$y1 + ($inner - $outer) / 2.0}]
    paint_box nsd [expr {$x1 + 0.1}] [expr {$tap_y - 0.25}] [expr {$x2 - 0.1}] [expr {$tap_y + 0.25}]
    paint_box nsc [expr {$x1 + 0.3}] [expr {$tap_y - 0.085}] [expr {$x2 - 0.3}] [expr {$tap_y + 0.085}]
    paint_box locali [expr {$x1 + 0.3}] [expr {$tap_y - 0.17}] [expr {$x2 - 0.3}] [expr {$tap_y + 0.17}]
    paint_box mcon [expr {$x1 + 0.4}] [expr {$tap_y - 0.17}] [expr {$x2 - 0.4}] [expr {$tap_y + 0.17}]
    paint_box metal1 [expr {$x1 + 0.35}] [expr {$tap_y - 0.2}] [expr {$x2 - 0.35}] [expr {$tap_y + 0.2}]
    stub_from_metal1 $channel $net [expr {$x2 - 0.6}] $tap_y
    return [list [expr {$x1 - $outer}] [expr {$y1 - $outer}] [expr {$x2 + $outer}] [expr {$y2 + $outer}]]
}

# rows

proc item_device {item} {return [lindex [split $item :] 0]}

proc item_count {item} {
    set parts [split $item :]
    return [expr {[llength $parts] > 1 ? [lindex $parts 1] : 1}]
}

proc item_nets {item neighbour} {
    global devices
    if {$item eq "dummy"} {
        set body [lindex [dict get $devices [item_device $neighbour] nodes] 3]
        return [list $body $body $body $body]
    }
    return [dict get $devices [item_device $item] nodes]
}

proc neighbour_of {items k} {
    set next [lindex $items [expr {$k + 1}]]
    if {$next ne "" && $next ni {( ) dummy}} {return $next}
    return [lindex $items [expr {$k - 1}]]
}

proc row_nets {items} {
    set nets {}
    for {set k 0} {$k < [llength $items]} {incr k} {
        set item [lindex $items $k]
        if {$item in {( )}} {
            lappend nets VDD
        } else {
            lappend nets {*}[item_nets $item [neighbour_of $items $k]]
        }
    }
    return [lsort -unique $nets]
}

proc param_um {value} {
    if {[regexp {^([0-9.]+)u$} $value -> number]} {return $number}
    return [expr {$value + 0.0}]
}

proc draw_item {item neighbour finger x y channel} {
    global devices drawn
    set source [expr {$item eq "dummy" ? $neighbour : $item}]
    set name [item_device $source]
    set device [dict get $devices $name]
    set w [param_um [dict get $device params w]]
    set l [param_um [dict get $device params l]]
    set count [item_count $source]
    dict incr drawn $name
    set instance [expr {$item eq "dummy" ? "dummy[dict get $drawn $name]_$name" : "${name}_[dict get $drawn $name]"}]
    set nets [item_nets $item $neighbour]
    switch -glob [dict get $device model] {
        *pfet* - *nfet* {
            set kind [expr {[string match *pfet* [dict get $device model]] ? "p" : "n"}]
            set unit [expr {$w / $count}]
            set fingers [expr {max(1, int(ceil($unit / $finger - 1e-9)))}]
            set width [expr {round(100.0 * $unit / $fingers) / 100.0}]
            return [draw_mos $instance $kind $width $l $fingers $x $y $nets $channel]
        }
        *res_high_po* {return [draw_res $instance $w $l $count $x $y $nets $channel]}
        *cap_mim* {return [draw_cap $instance $w $l $x $y $nets $channel]}
    }
    error "no layout for [dict get $device model]"
}

# rows are placed from the bottom up, each above its channel, whose height the row's nets set
proc draw_rows {rows} {
    global device_gap track_pitch
    set channels {}
    set channel [llength $rows]
    set y 0.0
    set right 0.0
    foreach row [lreverse $rows] {
        lassign $row finger items
        set channel_top [expr {$y + 1.6 + $track_pitch * [llength [row_nets $items]]}]
        set ybottom [expr {$channel_top + 0.6}]
        set x 0.0
        set top $ybottom
        set isolated {}
        for {set k 0} {$k < [llength $items]} {incr k} {
            set item [lindex $items $k]
            if {$item eq "("} {
                # deep n-wells keep 6.3 um apart
                set x [expr {$x + ($k == 0 ? 1.5 : 5.5)}]
                set isolated [list $x [expr {$ybottom + 2.0}] $ybottom]
                continue
            }
            if {$item eq ")"} {
                lassign $isolated x1 y1 ytop
                set bounds [draw_isolation $x1 $y1 [expr {$x - $device_gap}] $ytop VDD $channel]
                set x [expr {[lindex $bounds 2] + $device_gap}]
                set top [expr {max($top, [lindex $bounds 3])}]
                set isolated {}
                continue
            }
            set ydevice [expr {$isolated eq {} ? $ybottom : [lindex $isolated 1]}]
            set bounds [draw_item $item [neighbour_of $items $k] $finger $x $ydevice $channel]
            if {$isolated ne {}} {
                lset isolated 2 [expr {max([lindex $isolated 2], [lindex $bounds 3])}]
            }
            set x [expr {[lindex $bounds 2] + $device_gap}]
            set top [expr {max($top, [lindex $bounds 3])}]
        }
        lappend channels [list $channel $channel_top]
        set right [expr {max($right, $x)}]
        set y [expr {$top + 1.0}]
        incr channel -1
    }
    return [list $channels $right $y]
}

# The signal tracks of a channel alternate with supply and bias tracks, so that no two signal
# nets run side by side while quiet nets last.
proc track_order {nets} {
    global quiet_nets
    set signals [lmap net $nets {expr {$net in $quiet_nets ? [continue] : $net}}]
    set quiet [lmap net $nets {expr {$net in $quiet_nets ? $net : [continue]}}]
    set order {}
    foreach signal $signals {
        lappend order $signal
        if {[llength $quiet]} {
            lappend order [lindex $quiet 0]
            set quiet [lrange $quiet 1 end]
        }
    }
    return [concat $order $quiet]
}

# one metal2 track per net below the row, reached by the stubs through via2
proc route_channel {channel channel_top buses} {
    global stubs tracks track_pitch
    set y [expr {$channel_top - 0.8}]
    foreach net [track_order [lsort -unique [lmap stub [dict get $stubs $channel] {lindex $stub 0}]]] {
        set xs {}
        foreach stub [dict get $stubs $channel] {
            lassign $stub stub_net x top
            if {$stub_net ne $net} continue
            lappend xs $x
            paint_box metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$top + 0.2}]
            via2_at $x $y
        }
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.7}]
        set right [tcl::mathfunc::max {*}$xs]
        if {[dict exists $buses $net]} {
            set right [dict get $buses $net]
            via2_at $right $y
            dict lappend tracks $net $y
        }
        paint_box metal2 $left [expr {$y - 0.15}] [expr {$right + 0.2}] [expr {$y + 0.15}]
        label_at $net metal2 [expr {$left + 0.2}] $y
        set y [expr {$y - $track_pitch}]
    }
}

# cell

set devices [read_devices netlist/ddcc.spice]

file mkdir build/layout
set stubs [dict create]
set tracks [dict create]
set drawn [dict create]
set generated [dict create]

load ddcc
lassign [draw_rows $rows] channels right top

set channels_of [dict create]
foreach entry $channels {
    lassign $entry channel
    foreach stub [dict get $stubs $channel] {
        dict set channels_of [lindex $stub 0] $channel 1
    }
}
set buses [dict create]
set x [expr {$right + 2.0}]
foreach net [track_order [lsort [dict keys $channels_of]]] {
    if {[dict size [dict get $channels_of $net]] > 1 || $net in $ports} {
        dict set buses $net $x
        set x [expr {$x + $bus_pitch}]
    }
}
foreach entry $channels {
    route_channel {*}$entry $buses
}

# bus lines, the ports carried up to the top edge
foreach net [dict keys $buses] {
    set ys [dict get $tracks $net]
    set x [dict get $buses $net]
    set high [expr {$net in $ports ? $top : [tcl::mathfunc::max {*}$ys]}]
    paint_box metal3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
    if {$net in $ports} {
        label_at $net metal3 $x $high [expr {[lsearch $ports $net] + 1}]
    }
}

select top cell
file mkdir build/layout
gds write build/layout/ddcc.gds

# netlist for simulation, with the fingers of each device merged so that the channel
# benches stay within their run time
cd build/layout
flatten ddcc_flat
load ddcc_flat
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o ddcc_flat.spice
set handle [open ddcc_flat.spice]
set text [read $handle]
close $handle

# Merged fingers come out as one finger with M copies, and the kit's mismatch model would give
# all of them the draw of a single finger. Each is written as one device of the whole width, as
# in the schematic, so that its mismatch scales with its full area.
# A dummy with all four terminals on one net carries no current and no charge, and is left out.
# A coupling capacitance under 1 fF between two nets goes to VSS from each of them, which keeps
# every net's total and took a third off a stability run with the same margins.
set lines {}
set grounded [dict create]
foreach line [split [regsub -all {(?n)^(\.subckt|\.ends) ddcc_flat} $text {\1 ddcc}] "\n"] {
    set words [regexp -all -inline {\S+} $line]
    if {[string match X* $line] && [llength [lsort -unique [lrange $words 1 4]]] == 1} continue
    if {[regexp {^C\d+ (\S+) (\S+) ([0-9.]+)f$} [string trim $line] -> net_a net_b femto]} {
        if {$femto < 1.0 && "VSS" ni [list $net_a $net_b]} {
            foreach net [list $net_a $net_b] {
                if {![dict exists $grounded $net]} {dict set grounded $net 0.0}
                dict set grounded $net [expr {[dict get $grounded $net] + $femto}]
            }
            continue
        }
    }
    if {[string match .ends* $line]} {
        set k 0
        foreach net [lsort [dict keys $grounded]] {
            lappend lines [format "Cg%d %s VSS %.4ff" $k $net [dict get $grounded $net]]
            incr k
        }
    }
    if {[regexp {^(X.*) M=([0-9]+)$} [string trim $line] -> device copies]} {
        foreach key {w ad as pd ps} {
            if {[regexp " $key=(\\S+)" $device -> value]} {
                set number [string map {k e3 m e-3 u e-6 n e-9} $value]
                set device [regsub " $key=\\S+" $device " $key=[format %.6g [expr {$number * $copies}]]"]
            }
        }
        set line $device
    }
    lappend lines $line
}
set handle [open ddcc.spice w]
puts -nonewline $handle [join $lines "\n"]
close $handle
quit -noprompt
