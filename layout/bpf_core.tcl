# Filter core of Andelo: the biquad's four narrow units and their tail diode, drawn with the kit's hv
# device generators. Run from the project root: magic -dnull -noconsole -rcfile <kit magicrc> layout/bpf_core.tcl

# narrow unit, as cells/units.spice sizes it (um)
set size(pair) {8 4}
set size(diffuser) {5.5 16}
set size(tail) {2 10}
set size(nmirror) {0.5 50}
set size(pmirror) {0.5 50}

# wiring grid (um)
set track_pitch 0.7
set column_pitch 0.7
set pmos_gap 2.5
set nmos_gap 1.0
set row_space 1.6

load bpf_core -silent
box 0 0 0 0

# A device at (x, y), lower left of its guard ring. Terminal points are kept in the array term:
# the generator puts drain and source contacts 0.51 um inside the ring's sides, the upper gate
# strip 0.37 um under its top, and the ring's left side on the fixed box.
proc device {name type kind x y nets} {
    global size term width height
    lassign $size($kind) w l
    box position $x $y
    magic::gencell sg13g2::sg13_hv_$type $name w $w l $l nf 1 guard 1
    lassign [cellname list property [instance list celldef $name] FIXED_BBOX] x1 y1 x2 y2
    set ox [expr {$x - $x1}]
    set oy [expr {$y - $y1}]
    lassign $nets d g s b
    set term($name) [list \
        $d [expr {$ox + $x1 + 0.51}] $oy \
        $g $ox [expr {$oy + $y2 - 0.37}] \
        $s [expr {$ox + $x2 - 0.51}] $oy \
        $b [expr {$ox + $x1 - 0.12}] $oy]
    set width($name) [expr {$x2 - $x1}]
    set height($name) [expr {$y2 - $y1}]
}

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# ring tap: the ring's side is only 0.16 um wide, so a metal1 patch takes the via outward
proc ring_tap {x y} {
    rect metal1 [expr {$x - 0.14}] [expr {$y - 0.3}] [expr {$x + 0.14}] [expr {$y + 0.3}]
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Drain and source pads of a short device are under metal2's least area: widen them outward, away
# from the gate strips
proc contact_patch {x y side} {
    set outer [expr {$x + 0.3 * $side}]
    set inner [expr {$x - 0.1 * $side}]
    rect metal2 [expr {min($outer, $inner)}] [expr {$y - 0.22}] [expr {max($outer, $inner)}] [expr {$y + 0.22}]
}

# One row of devices from the left edge, then its channel above: one metal4 track a net, a metal3
# drop from each terminal. Returns the y where the next row may start.
proc row {y devices type} {
    global term height track_pitch pmos_gap nmos_gap row_space tracks
    set gap [expr {$type eq "pmos" ? $pmos_gap : $nmos_gap}]
    set x 0
    set top $y
    foreach spec $devices {
        lassign $spec name kind nets
        device $name $type $kind $x $y $nets
        set x [expr {$x + $::width($name) + $gap}]
        set top [expr {max($top, $y + $height($name))}]
    }

    # nets of this row, in order of first use
    set nets {}
    foreach spec $devices {
        foreach {net tx dy} $term([lindex $spec 0]) {
            if {$net ni $nets} { lappend nets $net }
        }
    }
    set base [expr {$top + 1.0}]
    set index 0
    foreach net $nets {
        set ty($net) [expr {$base + 0.4 + $index * $track_pitch}]
        set xmin($net) 1e9
        set xmax($net) -1e9
        incr index
    }

    # drops
    foreach spec $devices {
        set name [lindex $spec 0]
        set kind 0
        foreach {net tx dy} $term($name) {
            switch $kind {
                0 { contact_patch $tx $dy -1 }
                2 { contact_patch $tx $dy 1 }
                3 { ring_tap $tx $dy }
            }
            set ymid $ty($net)
            rect via2 [expr {$tx - 0.1}] [expr {$dy - 0.1}] [expr {$tx + 0.1}] [expr {$dy + 0.1}]
            rect metal3 [expr {$tx - 0.1}] [expr {$dy - 0.15}] [expr {$tx + 0.1}] [expr {$ymid + 0.15}]
            rect via3 [expr {$tx - 0.1}] [expr {$ymid - 0.1}] [expr {$tx + 0.1}] [expr {$ymid + 0.1}]
            set xmin($net) [expr {min($xmin($net), $tx)}]
            set xmax($net) [expr {max($xmax($net), $tx)}]
            incr kind
        }
    }
    foreach net $nets {
        lappend tracks($net) [list $ty($net) $xmin($net) $xmax($net)]
    }
    return [expr {$base + 0.4 + [llength $nets] * $track_pitch + $row_space}]
}

# One narrow unit in four rows: tails and output mirror, pair and diffusers, then the two NMOS
# mirror pairs. The pair is ABBA between the diffusers with a dummy at each end; each mirror pair
# is interdigitated along its series string.
proc unit {u inp inn out vb y} {
    set map [dict create VDD VDD VSS VSS INP $inp INN $inn OUT $out VB $vb]
    set rows {
        pmos {
            T1 tail {A VB VDD VDD}  T2 tail {B VB VDD VDD}
            M5a pmirror {M51 G5 VDD VDD}  M6a pmirror {M61 G5 VDD VDD}
            M6b pmirror {OUT G5 M61 VDD}  M5b pmirror {G5 G5 M51 VDD}
        }
        pmos {
            DA pair {A A A A}  D1 diffuser {B INP A A}
            P1a pair {P1 INP A A}  P2a pair {P2 INN B B}  P2b pair {D2 INN P2 B}  P1b pair {D1 INP P1 A}
            D2 diffuser {B INN A B}  DB pair {B B B B}
        }
        nmos {
            N1a nmirror {D1 D1 N11 VSS}  N3a nmirror {OUT D1 N31 VSS}
            N1b nmirror {N11 D1 N12 VSS}  N3b nmirror {N31 D1 N32 VSS}
            N1c nmirror {N12 D1 N13 VSS}  N3c nmirror {N32 D1 N33 VSS}
            N1d nmirror {N13 D1 VSS VSS}  N3d nmirror {N33 D1 VSS VSS}
        }
        nmos {
            N2a nmirror {D2 D2 N21 VSS}  N4a nmirror {G5 D2 N41 VSS}
            N2b nmirror {N21 D2 N22 VSS}  N4b nmirror {N41 D2 N42 VSS}
            N2c nmirror {N22 D2 N23 VSS}  N4c nmirror {N42 D2 N43 VSS}
            N2d nmirror {N23 D2 VSS VSS}  N4d nmirror {N43 D2 VSS VSS}
        }
    }
    foreach {type specs} $rows {
        set devices {}
        foreach {name kind nets} $specs {
            set global {}
            foreach net $nets {
                lappend global [expr {[dict exists $map $net] ? [dict get $map $net] : "${u}_$net"}]
            }
            lappend devices [list ${u}_$name $kind $global]
        }
        set y [row $y $devices $type]
    }
    return $y
}

# units stacked, the tail diode row last
set y 0
foreach {u inp inn out} {g1 IN VREF BP  g3 VREF BP BP  g2 VREF LP BP  g4 BP VREF LP} {
    set y [unit $u $inp $inn $out IREF $y]
}
row $y {{b1 tail {IREF IREF VDD VDD}} {b2 tail {IREF IREF VDD VDD}}} pmos

# Nets that leave a channel, and the ports, get a metal3 column left of the rows
set ports {IN BP LP VREF IREF VDD VSS}
set column 0
foreach net [lsort [array names tracks]] {
    if {[llength $tracks($net)] < 2 && $net ni $ports} continue
    set x [expr {-1.5 - $column * $column_pitch}]
    incr column
    set ylow 1e9
    set yhigh -1e9
    foreach track $tracks($net) {
        lassign $track ty xmin xmax
        rect metal4 [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {$xmax + 0.15}] [expr {$ty + 0.15}]
        rect via3 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
        set ylow [expr {min($ylow, $ty)}]
        set yhigh [expr {max($yhigh, $ty)}]
    }
    rect metal3 [expr {$x - 0.1}] [expr {$ylow - 0.15}] [expr {$x + 0.1}] [expr {max($yhigh + 0.15, $ylow + 1.0)}]
    if {$net in $ports} {
        box [expr {$x - 0.1}] [expr {$yhigh - 0.1}] [expr {$x + 0.1}] [expr {$yhigh + 0.1}]
        label $net c metal3
        port make
    }
    unset tracks($net)
}

# tracks that stay in their channel
foreach net [array names tracks] {
    foreach track $tracks($net) {
        lassign $track ty xmin xmax
        rect metal4 [expr {$xmin - 0.15}] [expr {$ty - 0.15}] [expr {$xmax + 0.15}] [expr {$ty + 0.15}]
    }
}

select top cell
puts "bpf_core: [box values]"
file mkdir build/gds
gds write build/gds/bpf_core.gds
quit -noprompt
