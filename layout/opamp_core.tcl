# opamp_core layout

# Device sizes (um), following blocks/opamp/opamp.sch and blocks/cmfb/cmfb.sch
set tail_w 1.0;     set tail_l 2.0;  set tail_units 6
set input_w 4.0;    set input_l 2.0
set diode_w 1.2;    set cross_w 1.06; set load_l 4.0
set gate_w 0.3;     set gate_l 0.13
set hold_w 0.15;    set hold_l 0.13
set driver_w 2.6;   set driver_l 4.0
set footer_w 2.0;   set footer_l 0.13
set out_load_w 0.5; set out_load_l 0.5; set out_load_units 5
set null_w 0.15;    set null_l 16.0; set plate_dummy_l 8.0
set miller_units {a 6 b 4}
set unit_cap 6.4
set sense_units 2;  set refresh_units 2
set level_w 0.5;    set level_l 0.5
set inv_p_w 0.3;    set inv_n_w 0.15; set switch_w 0.15; set switch_l 0.13

# Drawing rules (um)
set pitch 0.8
set stub 0.26
set device_gap 0.4
set row_clear 0.5
set cap_pitch 8.4

set ports {vinp vinn outap outan outbp outbn ena ena_b mza enb enb_b mzb vbp1 vbp2 vdda vss}

# Nodes whose neighbours must be alike on both halves
set twins {{o1p o1n} {zap zan} {zbp zbn}}

# Five units a side can't share a centroid in a row of ten, so a dummy (0) stands in the middle
set out_load_order {1 2 2 1 2 0 1 1 2 1 2}

# Helpers
proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    paint $layer
}

proc centroid {a b count} {
    set order {}
    for {set i 0} {$i < 2 * $count} {incr i} {
        lappend order [expr {($i % 4 == 0 || $i % 4 == 3) ? $a : $b}]
    }
    return $order
}

# Row items: {mos name type w l drain gate source}, {tap net}, {diode net}, {cap name top bottom}
set rows {}
set items {}
proc mos {name type w l drain gate source} {
    set name [string map {[ _ ] {}} $name]
    lappend ::items [list mos $name $type $w $l $drain $gate $source]
}
proc tap {net} {
    lappend ::items [list tap $net]
}
proc diode {net} {
    lappend ::items [list diode $net]
}
proc cap {name top bottom} {
    set name [string map {[ _ ] {}} $name]
    lappend ::items [list cap $name $top $bottom]
}
proc endrow {kind} {
    lappend ::rows [list $kind $::items]
    set ::items {}
}

# Input row: common-centroid input pair and tail, each between dummies
tap vdda
mos XMD0 pmos [expr {$input_w / 2}] $input_l vdda vdda vdda
# Halves b and d are drawn mirrored, so each output meets its own kind across every gap
foreach {side half} {1 a 2 b 2 c 1 d} {
    set terminals [expr {$half in {b d} ? {tail o1} : {o1 tail}}]
    set drain [string map {o1 o1p} [lindex $terminals 0]]
    set source [string map {o1 o1p} [lindex $terminals 1]]
    if {$side == 1} {
        mos XM1$half pmos [expr {$input_w / 2}] $input_l $drain vinp $source
    } else {
        mos XM2$half pmos [expr {$input_w / 2}] $input_l [string map {o1p o1n} $drain] vinn [string map {o1p o1n} $source]
    }
}
mos XMD1 pmos [expr {$input_w / 2}] $input_l vdda vdda vdda
tap vdda
mos XMTD0 pmos $tail_w $tail_l vdda vdda vdda
for {set i 0} {$i < $tail_units} {incr i} {
    mos "XMT\[$i\]" pmos $tail_w $tail_l tail vbp1 vdda
}
mos XMTD1 pmos $tail_w $tail_l vdda vdda vdda
tap vdda
endrow pmos

# First-stage loads, driver gate switches and output drivers
tap vss
mos XMLD0 nmos [expr {$diode_w / 2}] $load_l vss vss vss
foreach half {a b} {
    set loads {XM3 XM4 XM6 XM5}
    if {$half == "b"} {
        tap vss
        set loads [lreverse $loads]
    }
    foreach name $loads {
        set w [expr {$name in {XM3 XM5} ? $diode_w : $cross_w}]
        set drain [expr {$name in {XM3 XM4} ? "o1p" : "o1n"}]
        set gate [expr {$name in {XM3 XM6} ? "o1p" : "o1n"}]
        mos $name$half nmos [expr {$w / 2}] $load_l $drain $gate vss
    }
}
mos XMLD1 nmos [expr {$diode_w / 2}] $load_l vss vss vss
tap vss
foreach pair {a b} {
    set upper [string toupper $pair]
    mos XMH${upper}1 nmos $hold_w $hold_l vss en${pair}_b g${pair}p
    mos XMG${upper}1 nmos $gate_w $gate_l g${pair}p en$pair o1p
    mos XMG${upper}2 nmos $gate_w $gate_l o1n en$pair g${pair}n
    mos XMH${upper}2 nmos $hold_w $hold_l g${pair}n en${pair}_b vss
}

# Footer halves either side of the centre keep the driver row mirrored
tap vss
mos XMDD0 nmos $driver_w $driver_l vss vss vss
mos XMDA1 nmos $driver_w $driver_l outap gap sa
mos XMDB1 nmos $driver_w $driver_l outbp gbp sb
mos XMFAa nmos [expr {$footer_w / 2}] $footer_l sa ena vss
mos XMFBa nmos [expr {$footer_w / 2}] $footer_l sb enb vss
mos XMFBb nmos [expr {$footer_w / 2}] $footer_l vss enb sb
mos XMFAb nmos [expr {$footer_w / 2}] $footer_l vss ena sa
mos XMDB2 nmos $driver_w $driver_l sb gbn outbn
mos XMDA2 nmos $driver_w $driver_l sa gan outan
mos XMDD1 nmos $driver_w $driver_l vss vss vss
tap vss
endrow nmos

# Nulling devices
foreach pair {a b} {
    set upper [string toupper $pair]
    tap vss
    mos XMZ${upper}1 nmos $null_w $null_l z${pair}p mz$pair o1p
    mos XMZ${upper}2 nmos $null_w $null_l o1n mz$pair z${pair}n
}
tap vss
endrow nmos

# Plate dummies and CMFB switches
foreach pair {a b} {
    set upper [string toupper $pair]
    tap vss
    mos XMZ${upper}3 nmos $null_w $plate_dummy_l z${pair}p en${pair}_b z${pair}p
    mos XMZ${upper}4 nmos $null_w $plate_dummy_l z${pair}n en${pair}_b z${pair}n
}
tap vss
foreach pair {a b} {
    mos XMI2$pair nmos $inv_n_w $switch_l drv$pair en${pair}_b vss
    mos XMT1$pair nmos $switch_w $switch_l ctl$pair en${pair}_b vbp2
}
tap vss
endrow nmos

# Output loads and CMFB inverters and switches
foreach pair {a b} {
    set upper [string toupper $pair]
    tap vdda
    set count(1) 0; set count(2) 0
    foreach side $out_load_order {
        if {$side == 0} {
            mos XMLD$upper pmos $out_load_w $out_load_l vdda vdda vdda
            continue
        }
        set net [expr {$side == 1 ? "out${pair}p" : "out${pair}n"}]
        mos "XML$upper$side\[$count($side)\]" pmos $out_load_w $out_load_l $net ctl$pair vdda
        incr count($side)
    }
}
tap vdda
foreach pair {a b} {
    mos XMR$pair pmos $level_w $level_l sp$pair vbp2 vdda
    mos XMI1$pair pmos $inv_p_w $switch_l drv$pair en${pair}_b sp$pair
    mos XMT2$pair pmos $switch_w $switch_l ctl$pair en$pair vbp2
}
# One p+ antenna diode in this N-well row on each enable track. The metal3 trunks join the
# enable tracks of every row to them, and the metal2 pieces of the other rows stay within the
# ratio on their own, so the kit's N-diode, whose model stalls the whole-circuit transients,
# is not needed.
foreach net {ena ena_b enb enb_b} {
    diode $net
}
tap vdda
endrow pmos

# CMFB capacitors, one common-centroid block for each pair
set block {}
set left(s1) $sense_units; set left(s2) $sense_units; set left(r) $refresh_units
while {$left(s1) + $left(s2) + $left(r) > 0} {
    foreach kind {s1 s2 r} {
        if {$left($kind) > 0} {
            lappend block $kind
            incr left($kind) -1
        }
    }
}
set half [expr {([llength $block] + 1) / 2}]
foreach part [list [lrange $block 0 [expr {$half - 1}]] [lreverse [lrange $block $half end]]] {
    foreach pair {a b} {
        foreach kind $part {
            set name [dict get {s1 XCS1 s2 XCS2 r XCR} $kind]
            set bottom [dict get [list s1 out${pair}p s2 out${pair}n r drv$pair] $kind]
            if {![info exists used($pair$kind)]} {set used($pair$kind) 0}
            cap "XC$pair$name\[$used($pair$kind)\]" ctl$pair $bottom
            incr used($pair$kind)
        }
    }
    endrow cap
}

# Miller capacitors, the two pairs side by side in two rows, the second row the complement of the first
foreach flip {0 1} {
    foreach pair {a b} {
        set upper [string toupper $pair]
        set units [dict get $miller_units $pair]
        set order [centroid [expr {1 + $flip}] [expr {2 - $flip}] $units]
        foreach side [lrange $order 0 [expr {$units - 1}]] {
            set pole [expr {$side == 1 ? "p" : "n"}]
            if {![info exists count($pair$side)]} {set count($pair$side) 0}
            cap "XCM$upper$side\[$count($pair$side)\]" z$pair$pole out$pair$pole
            incr count($pair$side)
        }
    }
    endrow cap
}

# Start the cell
load opamp_core -silent
box values 0 0 0 0
set pads {}
set shields {}
set twin_tracks {}
set row_number 0
set y 0.0
set right 0.0

# Generate each device once
# The generator's own vias are left off, because on 0.13 um devices they break
# the metal2 spacing, and the stubs below carry their own vias.
proc device {type w l} {
    set key $type/$w/$l
    if {![info exists ::cells($key)]} {
        if {$type == "cap"} {
            set name [magic::gencell_makecell sg13g2::cap_cmim w $w l $l]
            set terms {top C1 bottom C2}
        } else {
            set name [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf 1 m 1 \
                guard 0 gate_ring 0 topc 1 botc 0 doports 1 viasrc 0 viadrn 0 viagate 0]
            set terms {drain D gate G source S}
        }
        load $name
        select top cell
        set geometry [list bbox [select bbox]]
        foreach {term label} $terms {
            findlabel $label
            dict set geometry $term [lrange [box values] 0 1]
        }
        load opamp_core
        set ::cells($key) [list $name $geometry]
    }
    return $::cells($key)
}

# Add a band of tracks below y, one track for each net
# Each half of a twin pair gets a grounded shield track on either side, one
# free track away to keep its load down, and the same length as its other
# half, so that both halves see the same neighbours.
proc band {nets} {
    global y pitch twins
    # the driver gate nets go above the twins, because a gate switch's two
    # stubs run 0.5 um apart down to the first-stage output tracks
    set order [lmap net $nets {expr {[regexp {^g[ab][pn]$} $net] && "o1p" in $nets ? $net : [continue]}}]
    # a plate twin swaps its order from one band to the next, as its Miller rows do
    foreach twin $twins {
        if {[string match z* [lindex $twin 0]] && [incr ::twin_bands($twin)] % 2 == 0} {
            set twin [lreverse $twin]
        }
        set present [lmap net $twin {expr {$net in $nets ? $net : [continue]}}]
        foreach net $present {
            lappend order shield space $net space
        }
    }
    if {$order ne {}} {lappend order shield}
    set all_twins [concat {*}$twins]
    foreach net $nets {
        if {$net ni $all_twins && $net ni $order} {lappend order $net}
    }

    set tracks {}
    set i 0
    foreach net $order {
        set track [expr {$y - 0.45 - $i * $pitch}]
        if {$net == "shield"} {
            lappend ::shields $track
        } elseif {$net != "space"} {
            dict set tracks $net $track
        }
        incr i
    }
    # give both halves of every differential net the same length, so that a trunk crosses both or neither
    foreach positive [dict keys $tracks] {
        set negative [regsub {p$} $positive n]
        if {$negative ne $positive && [dict exists $tracks $negative]} {
            lappend ::twin_tracks [list $positive [dict get $tracks $positive] $negative [dict get $tracks $negative]]
        }
    }
    set y [expr {$y - 0.3 - [llength $order] * $pitch}]
    return $tracks
}

# Draw a metal1 stub and its via1 onto a track
proc mos_stub {tracks net x y} {
    global stub
    set track [dict get $tracks $net]
    set h [expr {$stub / 2}]
    if {$track > $y} {
        rect metal1 [expr {$x - $h}] $y [expr {$x + $h}] [expr {$track + 0.15}]
    } else {
        rect metal1 [expr {$x - $h}] [expr {$track - 0.15}] [expr {$x + $h}] $y
    }
    rect via1 [expr {$x - 0.1}] [expr {$track - 0.1}] [expr {$x + 0.1}] [expr {$track + 0.1}]
    lappend ::ends($net) [list $x $track]
}

# Draw a metal5 stub down to a track with a stacked via
proc cap_stub {tracks net x y} {
    set track [dict get $tracks $net]
    rect metal5 [expr {$x - 0.15}] [expr {$track - 0.15}] [expr {$x + 0.15}] $y
    foreach layer {metal4 metal3} {
        rect $layer [expr {$x - 0.2}] [expr {$track - 0.2}] [expr {$x + 0.2}] [expr {$track + 0.2}]
    }
    foreach layer {via4 via3 via2} {
        rect $layer [expr {$x - 0.1}] [expr {$track - 0.1}] [expr {$x + 0.1}] [expr {$track + 0.1}]
    }
    lappend ::ends($net) [list $x $track]
    lappend ::pads [list $x $track]
}

# Place each row with its gate band above and its diffusion band below
foreach row $rows {
    lassign $row kind row_items
    puts "opamp_core: row [incr row_number] ($kind), [llength $row_items] items"

    set gate_nets {}
    set lower_nets {}
    foreach item $row_items {
        switch [lindex $item 0] {
            mos {
                lassign $item - - - - - drain gate source
                if {$gate ni $gate_nets} {lappend gate_nets $gate}
                foreach net [list $drain $source] {
                    if {$net ni $lower_nets} {lappend lower_nets $net}
                }
            }
            tap {
                if {[lindex $item 1] ni $lower_nets} {lappend lower_nets [lindex $item 1]}
            }
            diode {
                if {[lindex $item 1] ni $gate_nets} {lappend gate_nets [lindex $item 1]}
            }
            cap {
                foreach net [lrange $item 2 3] {
                    if {$net ni $lower_nets} {lappend lower_nets $net}
                }
            }
        }
    }

    # Upper band for the gates
    set upper {}
    if {$gate_nets ne {}} {
        set upper [band $gate_nets]
        set y [expr {$y - $row_clear}]
    }
    set top $y
    set bottom $y
    set x 0.0
    set placed {}

    # Place the devices along the row
    foreach item $row_items {
        switch [lindex $item 0] {
            mos {
                lassign $item - name type w l drain gate source
                lassign [device $type $w $l] cell geometry
                lassign [dict get $geometry bbox] x0 y0 x1 y1
                set ox [expr {$x - $x0}]
                set oy [expr {$top - $y1}]
                box values 0 0 0 0
                getcell $cell child 0 0 parent [snap $ox] [snap $oy]
                identify $name
                lappend placed [list mos $ox $oy $geometry $drain $gate $source]
                set x [expr {$x + $x1 - $x0 + $::device_gap}]
                set bottom [expr {min($bottom, $oy + $y0)}]
            }
            tap {
                lappend placed [list tap $x [expr {$top - 0.5}] [lindex $item 1] $kind]
                set x [expr {$x + 1.2 + $::device_gap}]
            }
            diode {
                lappend placed [list diode $x [expr {$top - 0.5}] [lindex $item 1] $kind]
                set x [expr {$x + 1.2 + $::device_gap}]
            }
            cap {
                lassign $item - name top_net bottom_net
                lassign [device cap $unit_cap $unit_cap] cell geometry
                set ox [expr {$x + $cap_pitch / 2}]
                set oy [expr {$top - $cap_pitch / 2}]
                box values 0 0 0 0
                getcell $cell child 0 0 parent [snap $ox] [snap $oy]
                identify $name
                lappend placed [list cap $ox $oy $geometry $top_net $bottom_net]
                if {[regexp {^z([ab])[pn]$} $top_net - pair]} {
                    lappend array_x($pair) [expr {$ox - $cap_pitch / 2}] [expr {$ox + $cap_pitch / 2}]
                }
                set x [expr {$x + $cap_pitch}]
                set bottom [expr {min($bottom, $oy - $cap_pitch / 2 - 1.2)}]
            }
        }
    }
    set right [expr {max($right, $x)}]

    # Lower band for drains, sources, taps and plates
    set y [expr {$bottom - $row_clear}]
    set lower [band $lower_nets]
    set y [expr {$y - 0.4}]

    # Wire each terminal to its track
    foreach entry $placed {
        switch [lindex $entry 0] {
            mos {
                lassign $entry - ox oy geometry drain gate source
                foreach {term net tracks} [list gate $gate $upper drain $drain $lower source $source $lower] {
                    lassign [dict get $geometry $term] tx ty
                    mos_stub $tracks $net [expr {$ox + $tx}] [expr {$oy + $ty}]
                }
            }
            tap {
                lassign $entry - tx ty net tap_kind
                set cx [expr {$tx + 0.6}]
                if {$tap_kind == "pmos"} {
                    rect nsd [expr {$cx - 0.57}] [expr {$ty - 0.22}] [expr {$cx + 0.57}] [expr {$ty + 0.22}]
                    rect nsc [expr {$cx - 0.5}] [expr {$ty - 0.15}] [expr {$cx + 0.5}] [expr {$ty + 0.15}]
                } else {
                    rect psd [expr {$cx - 0.57}] [expr {$ty - 0.22}] [expr {$cx + 0.57}] [expr {$ty + 0.22}]
                    rect psc [expr {$cx - 0.5}] [expr {$ty - 0.15}] [expr {$cx + 0.5}] [expr {$ty + 0.15}]
                }
                rect metal1 [expr {$cx - 0.55}] [expr {$ty - 0.15}] [expr {$cx + 0.55}] [expr {$ty + 0.15}]
                mos_stub $lower $net $cx $ty
            }
            diode {
                lassign $entry - tx ty net diode_kind
                set cx [expr {$tx + 0.6}]
                set type [expr {$diode_kind == "pmos" ? "pdiode" : "ndiode"}]
                rect $type [expr {$cx - 0.225}] [expr {$ty - 0.225}] [expr {$cx + 0.225}] [expr {$ty + 0.225}]
                rect ${type}c [expr {$cx - 0.155}] [expr {$ty - 0.155}] [expr {$cx + 0.155}] [expr {$ty + 0.155}]
                rect metal1 [expr {$cx - 0.205}] [expr {$ty - 0.205}] [expr {$cx + 0.205}] [expr {$ty + 0.205}]
                mos_stub $upper $net $cx $ty
            }
            cap {
                lassign $entry - ox oy geometry top_net bottom_net
                # bring the top plate out on TopMetal1 and down to metal5 below the plate
                set plate [expr {$oy - $unit_cap / 2 - 0.6}]
                set via_y [expr {$plate - 0.62}]
                rect metal6 [expr {$ox + 1.2}] [expr {$via_y - 0.63}] [expr {$ox + 2.84}] $oy
                rect via5 [expr {$ox + 1.71}] [expr {$via_y - 0.31}] [expr {$ox + 2.33}] [expr {$via_y + 0.31}]
                cap_stub $lower $top_net [expr {$ox + 2.02}] $via_y
                cap_stub $lower $bottom_net [expr {$ox - 3.0}] $plate
            }
        }
    }

    # N-well over each PMOS row
    if {$kind == "pmos"} {
        rect nwell -0.31 [expr {$bottom - 0.1}] [expr {$x - $::device_gap + 0.31}] [expr {$top + 0.1}]
    }
}

# Find a free column for a group of trunks at the given offsets from x
proc clear_column {x offsets low high range} {
    foreach offset $offsets {
        set column [expr {$x + $offset}]
        if {$column < [lindex $range 0] + 0.5 || $column > [lindex $range 1] - 0.5} {return 0}
        foreach other $::trunks {
            lassign $other - ox olow ohigh
            if {abs($column - $ox) < $::pitch && $low < $ohigh + 0.5 && $high > $olow - 0.5} {return 0}
        }
        foreach pad $::pads {
            lassign $pad px py
            if {abs($column - $px) < 0.6 && $py > $low - 0.5 && $py < $high + 0.5} {return 0}
        }
    }
    return 1
}

proc find_column {mean offsets low high range} {
    for {set step 0} {$step < 1000} {incr step} {
        set x [snap [expr {$mean + (($step % 2) ? 1 : -1) * (($step + 1) / 2) * $::pitch}]]
        if {[clear_column $x $offsets $low $high $range]} {return $x}
    }
    error "no room for a trunk near $mean"
}

proc trunk {net x low high levels} {
    lappend ::trunks [list $net $x $low $high]
    rect metal3 [expr {$x - 0.15}] [expr {$low - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.15}]
    foreach track $levels {
        rect via2 [expr {$x - 0.1}] [expr {$track - 0.1}] [expr {$x + 0.1}] [expr {$track + 0.1}]
        lappend ::spans($net,$track) $x
    }
}

# Collect the stubs of each net by track
foreach net [array names ends] {
    foreach end $ends($net) {
        lappend spans($net,[lindex $end 1]) [lindex $end 0]
    }
    set levels($net) [lsort -unique -real [lmap end $ends($net) {lindex $end 1}]]
}
set levels(vss) [lsort -unique -real [concat $levels(vss) $shields]]

# Twin trunks side by side between grounded trunks, a plate's over its own Miller array
# A pair's output trunks keep over its own array too, so no plate trunk crosses the other pair's outputs.
set trunks {}
foreach twin $twins {
    lassign $twin positive negative
    if {![info exists ends($positive)] || ![info exists ends($negative)]} continue
    set all [concat $levels($positive) $levels($negative)]
    set low [tcl::mathfunc::min {*}$all]
    set high [tcl::mathfunc::max {*}$all]
    set range {-1e9 1e9}
    if {[regexp {^z([ab])p$} $positive - pair]} {
        set range [list [tcl::mathfunc::min {*}$array_x($pair)] [tcl::mathfunc::max {*}$array_x($pair)]]
    }
    set xs [lmap end [concat $ends($positive) $ends($negative)] {lindex $end 0}]
    set mean [expr {[tcl::mathop::+ {*}$xs] / [llength $xs] - ($positive == "o1p" ? 2 : 1) * $pitch}]
    # the plate trunks pass between capacitor stubs, so only the first-stage outputs get wider spacing
    set step [expr {$positive == "o1p" ? 2 * $pitch : $pitch}]
    set x [find_column $mean [lmap offset {-1 0 1 2 3} {expr {$offset * $step}}] $low $high $range]
    trunk $positive $x $low $high $levels($positive)
    trunk $negative [expr {$x + 2 * $step}] $low $high $levels($negative)
    set grounded [lmap track $shields {expr {$track >= $low - 0.01 && $track <= $high + 0.01 ? $track : [continue]}}]
    foreach offset {-1 1 3} {
        trunk vss [expr {$x + $offset * $step}] $low $high $grounded
    }
}

# Other trunks near their stubs
set twin_nets [concat {*}$twins]
set order [concat $twin_nets [lsearch -all -inline -not -regexp [lsort [array names ends]] {^(o1|z[ab])[pn]$}]]
foreach net $order {
    if {$net in $twin_nets || [llength $levels($net)] < 2} continue
    set low [lindex $levels($net) 0]
    set high [lindex $levels($net) end]
    set xs [lmap end $ends($net) {lindex $end 0}]
    set mean [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
    set range {-1e9 1e9}
    if {[regexp {^out([ab])[pn]$} $net - pair]} {
        set range [list [tcl::mathfunc::min {*}$array_x($pair)] [tcl::mathfunc::max {*}$array_x($pair)]]
    }
    trunk $net [find_column $mean 0 $low $high $range] $low $high $levels($net)
}

# Shields across the whole cell, twin tracks as long as each other
foreach track $shields {
    lappend spans(vss,$track) 0.0 [expr {$right - $device_gap}]
}
foreach twin $twin_tracks {
    lassign $twin positive positive_track negative negative_track
    set xs [concat $spans($positive,$positive_track) $spans($negative,$negative_track)]
    set spans($positive,$positive_track) $xs
    set spans($negative,$negative_track) $xs
}

# Tracks on metal2, labelled at the first stub
foreach net $order {
    if {![info exists ends($net)]} continue
    foreach track $levels($net) {
        set x0 [tcl::mathfunc::min {*}$spans($net,$track)]
        set x1 [tcl::mathfunc::max {*}$spans($net,$track)]
        rect metal2 [expr {$x0 - 0.15}] [expr {$track - 0.15}] [expr {$x1 + 0.15}] [expr {$track + 0.15}]
    }
    set first [lindex $ends($net) 0]
    box values [snap [lindex $first 0]] [snap [lindex $first 1]] [snap [lindex $first 0]] [snap [lindex $first 1]]
    label $net c metal2
    if {$net in $ports} {
        select area label
        port make [expr {[lsearch $ports $net] + 1}]
    }
}

# Write the views
select top cell
puts "opamp_core: [select bbox] um"
puts "opamp_core: writing build/layout/opamp_core.gds"
file mkdir build/layout
cd build/layout
writeall force
gds write opamp_core.gds
quit -noprompt
