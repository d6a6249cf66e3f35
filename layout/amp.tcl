# amp cell layout, drawn by "make layout" from the project root

set root [pwd]
set netlist $root/build/xschem/amp.spice
set outdir $root/build/layout
set celldir $outdir/cells
file mkdir $celldir
addpath $celldir

# Pitches and clearances (um)
set device_gap 0.9
set track_pitch 0.6
set track_width 0.26
set strap_width 0.2
set trunk_pitch 1.0
set trunk_width 0.4
set channel_margin 0.5
set row_margin 0.45
set cap_gap 2.0
set cap_strap 1.0
set ring_margin 1.5

# Largest MIM unit side; a larger schematic capacitor is split into equal units
set mim_max 29.0

# Device rows, bottom to top. Each device lists the schematic instance and its
# nets: drain gate source for a transistor, top plate and bottom plate for a
# capacitor, top end and bottom end for a resistor. Sizes come from the netlist.
set rows {
    {switch_n nfet {
        {XSGPn o1p p1 g2p} {XSGNn o1n p1 g2n}
        {XSKPn vcm1ref p2 g2p} {XSKNn vcm1ref p2 g2n}
        {XSCPn rzp p1 o2p} {XSCNn rzn p1 o2n}
        {XS1APn vcm1ref p2 a1p} {XS1ANn vcm1ref p2 a1n}
        {XS1BPn ibn p2 b1p} {XS1BNn ibn p2 b1n}
        {XS1CPn o1p p1 a1p} {XS1CNn o1n p1 a1n}
        {XS1DPn cm1s p1 b1p} {XS1DNn cm1s p1 b1n}
        {XS2APn vcm2ref p2 a2p} {XS2ANn vcm2ref p2 a2n}
        {XS2BPn ibp p2 b2p} {XS2BNn ibp p2 b2n}
        {XS2CPn o2p p1 a2p} {XS2CNn o2n p1 a2n}
        {XS2DPn cm2s p1 b2p} {XS2DNn cm2s p1 b2n}
        {XSH1Pn vcm1ref hold o1p} {XSH1Nn vcm1ref hold o1n} {XSH1Cn ibn hold cm1s}
        {XSH2Pn vcm2ref hold o2p} {XSH2Nn vcm2ref hold o2n} {XSH2Cn ibp hold cm2s}
        {XSEQ1 o1p p1b eqm} {XSEQ2 eqm p2b o1n}
        {XMSH1 vcm1ref hold sh1} {XMSH2 vcm1ref hold sh2}
        {XMSH3 vcm2ref hold sh3} {XMSH4 vcm2ref hold sh4}
    }}
    {switch_p pfet {
        {XSGPp o1p p1b g2p} {XSGNp o1n p1b g2n}
        {XSKPp vcm1ref p2b g2p} {XSKNp vcm1ref p2b g2n}
        {XSCPp rzp p1b o2p} {XSCNp rzn p1b o2n}
        {XS1APp vcm1ref p2b a1p} {XS1ANp vcm1ref p2b a1n}
        {XS1BPp ibn p2b b1p} {XS1BNp ibn p2b b1n}
        {XS1CPp o1p p1b a1p} {XS1CNp o1n p1b a1n}
        {XS1DPp cm1s p1b b1p} {XS1DNp cm1s p1b b1n}
        {XS2APp vcm2ref p2b a2p} {XS2ANp vcm2ref p2b a2n}
        {XS2BPp ibp p2b b2p} {XS2BNp ibp p2b b2n}
        {XS2CPp o2p p1b a2p} {XS2CNp o2n p1b a2n}
        {XS2DPp cm2s p1b b2p} {XS2DNp cm2s p1b b2n}
        {XSH1Pp vcm1ref holdb o1p} {XSH1Np vcm1ref holdb o1n} {XSH1Cp ibn holdb cm1s}
        {XSH2Pp vcm2ref holdb o2p} {XSH2Np vcm2ref holdb o2n} {XSH2Cp ibp holdb cm2s}
    }}
    {analog_n nfet {
        {XMBN ibn ibn vssa} {XMNP vbpc ibn vssa} {XMNC vbnc vbnc vssa}
        {XM3P0 foldp cm1g vssa} {XM3N0 foldn cm1g vssa}
        {XM3P1 foldp cm1g vssa} {XM3N1 foldn cm1g vssa}
        {XM3P2 foldp cm1g vssa} {XM3N2 foldn cm1g vssa}
        {XM4P o1p vbnc foldp} {XM4N o1n vbnc foldn}
        {XM5P0 o2p g2p vssa} {XM5N0 o2n g2n vssa}
        {XM5P1 o2p g2p vssa} {XM5N1 o2n g2n vssa}
        {XM5P2 o2p g2p vssa} {XM5N2 o2n g2n vssa}
        {XM5R vcm1ref vcm1ref vssa}
        {XM5H0 sh2 vcm1ref vssa} {XM5H1 sh2 vcm1ref vssa} {XM5H2 sh2 vcm1ref vssa}
        {XMR2 vcm2ref vcm2ref vssa}
        {XMR2H0 sh4 vcm2ref vssa} {XMR2H1 sh4 vcm2ref vssa} {XMR2H2 sh4 vcm2ref vssa}
    }}
    {analog_p pfet {
        {XMBP ibp ibp vdda} {XMPC vbnc ibp vdda} {XMPP vbpc vbpc vdda}
        {XMP1R vcm1ref ibp vdda}
        {XMP1H0 sh1 ibp vdda} {XMP1H1 sh1 ibp vdda} {XMP1H2 sh1 ibp vdda}
        {XMP2R vcm2ref ibp vdda}
        {XMP2H0 sh3 ibp vdda} {XMP2H1 sh3 ibp vdda} {XMP2H2 sh3 ibp vdda}
        {XM00 tail ibp vdda} {XM01 tail ibp vdda} {XM02 tail ibp vdda} {XM03 tail ibp vdda}
        {XM6P topp ibp vdda} {XM6N topn ibp vdda}
        {XM7P o1p vbpc topp} {XM7N o1n vbpc topn}
        {XM8P0 o2p cm2g vdda} {XM8N0 o2n cm2g vdda}
        {XM8P1 o2p cm2g vdda} {XM8N1 o2n cm2g vdda}
        {XM8P2 o2p cm2g vdda} {XM8N2 o2n cm2g vdda}
    }}
    {pair_a pair {{XM1P foldn inp tail} {XM1N foldp inn tail} 0}}
    {pair_b pair {{XM1P foldn inp tail} {XM1N foldp inn tail} 1}}
    {nulling res {
        {XRZP rzp ccp} {XRZN rzn ccn}
    }}
    {cmfb_caps cap {
        {XCR1P a1p b1p} {XCM1P o1p cm1s} {XCM1N o1n cm1s} {XCR1N a1n b1n}
        {XCR2P a2p b2p} {XCM2P o2p cm2s} {XCM2N o2n cm2s} {XCR2N a2n b2n}
    }}
    {miller_a miller {{XCCP o1p ccp} {XCCN o1n ccn} 0}}
    {miller_b miller {{XCCP o1p ccp} {XCCN o1n ccn} 1}}
}

# Netlist sizes
proc read_sizes {path} {
    set text [read [set fh [open $path]]]
    close $fh
    regsub -all {\n\+} $text " " text
    set sizes [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(X\S+)\s+(.*)$} $line -> name rest]} continue
        if {![regexp {(sky130_fd_pr__\S+)} $rest -> model]} continue
        set size [dict create model $model nf 1]
        foreach key {W L nf} {
            if {[regexp "(?:^|\\s)$key=(\[0-9.eE+-\]+)" $rest -> value]} {
                dict set size $key $value
            }
        }
        dict set sizes $name $size
    }
    return $sizes
}
set sizes [read_sizes $netlist]

proc size_of {name key} {
    global sizes
    if {![dict exists $sizes $name]} {error "$name is not in the netlist"}
    return [dict get $sizes $name $key]
}

# Geometry helpers in microns on the 5 nm grid
proc i {x} {return [expr {int(round($x * 200.0))}]}
proc u {x} {return [expr {$x / 200.0}]}
proc rect {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1, $x2)}]]i [i [expr {min($y1, $y2)}]]i \
        [i [expr {max($x1, $x2)}]]i [i [expr {max($y1, $y2)}]]i
    paint $layer
}
proc centred {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Vias with their landing pads
# Pads are narrow in x so that vias on the source and drain contacts of a
# minimum-length device keep the 0.14 um metal spacing
proc via1 {x y} {
    centred metal1 $x $y 0.26 0.32
    centred metal2 $x $y 0.26 0.32
    centred via1 $x $y 0.26 0.26
}
set via_sizes {
    via2 {metal2 metal3 0.46 0.28}
    via3 {metal3 metal4 0.5 0.4}
}
proc via {cut x y} {
    lassign [dict get $::via_sizes $cut] lower upper pad side
    centred $lower $x $y $pad $pad
    centred $upper $x $y $pad $pad
    centred $cut $x $y $side $side
}
proc mcon {x y} {
    centred locali $x $y 0.4 0.4
    centred metal1 $x $y 0.4 0.4
    centred viali $x $y 0.23 0.23
}

# Generated devices: one cell for each kind and size, read back for its terminals
set kinds [dict create]
proc mag_rects {path} {
    set rects [dict create]
    set layer ""
    foreach line [split [read [set fh [open $path]]] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list $x1 $y1 $x2 $y2]
        }
    }
    close $fh
    return $rects
}
proc bounds {boxes} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach b $boxes {
        lassign $b a b2 c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b2)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list [u $x1] [u $y1] [u $x2] [u $y2]]
}
proc device_kind {generator params} {
    global kinds celldir
    set key [list $generator $params]
    if {[dict exists $kinds $key]} {return [dict get $kinds $key]}
    box values 0 0 0 0
    set instance [magic::gencell_create $generator sky130 $params]
    set cell [instance list celldef $instance]
    select cell $instance
    delete
    select clear
    load $cell
    save $celldir/$cell.mag
    load amp
    set rects [mag_rects $celldir/$cell.mag]
    # Magic places a cell by its paint outline, which leaves out the
    # checkpaint halo of the resistor and large MIM cells
    set all {}
    dict for {layer boxes} $rects {
        if {$layer ne "checkpaint"} {lappend all {*}$boxes}
    }
    set kind [dict create cell $cell bbox [bounds $all]]
    foreach layer {ndiffc pdiffc} {
        if {![dict exists $rects $layer]} continue
        set sides [dict create]
        foreach b [dict get $rects $layer] {
            dict lappend sides [expr {[lindex $b 0] + [lindex $b 2] < 0 ? "drain" : "source"}] $b
        }
        dict for {side boxes} $sides {dict set kind $side [bounds $boxes]}
    }
    if {[dict exists $rects polycont]} {dict set kind gate [bounds [dict get $rects polycont]]}
    if {[dict exists $rects xpolycontact]} {
        set ends [lsort -real -index 1 [dict get $rects xpolycontact]]
        dict set kind bottom [bounds [list [lindex $ends 0]]]
        dict set kind top [bounds [list [lindex $ends end]]]
    }
    if {[dict exists $rects mimcapcontact]} {
        dict set kind plate [bounds [dict get $rects mimcapcontact]]
        dict set kind plug [bounds [dict get $rects via3]]
    }
    dict set kinds $key $kind
    return $kind
}

proc place {kind x y name} {
    lassign [dict get $kind bbox] x1 y1
    box values [i [expr {$x + $x1}]]i [i [expr {$y + $y1}]]i [i [expr {$x + $x1}]]i [i [expr {$y + $y1}]]i
    getcell [dict get $kind cell]
    identify [string map {. _} $name]
}

# Row contents: every drawn unit with its generator, parameters and nets
proc mos_units {model w l nets name} {
    set generator $model
    set params [list w $w l $l nf 1 guard 0 topc 1 botc 0 full_metal 1 viasrc 100 viadrn 100 viagate 100]
    return [list [list mos $name $generator $params $nets]]
}
proc units_of {type entries} {
    set units {}
    switch $type {
        nfet - pfet {
            foreach entry $entries {
                set name [lindex $entry 0]
                set nf [size_of $name nf]
                set w [expr {[size_of $name W] / $nf}]
                for {set f 0} {$f < $nf} {incr f} {
                    lappend units {*}[mos_units [size_of $name model] $w [size_of $name L] [lrange $entry 1 3] $name.$f]
                }
            }
        }
        pair {
            # Checkerboard of single fingers with a dummy at each end. The two
            # rows swap the order, so both halves share one centroid.
            lassign $entries first second flip
            set nf [size_of [lindex $first 0] nf]
            set w [expr {[size_of [lindex $first 0] W] / $nf}]
            set l [size_of [lindex $first 0] L]
            set model [size_of [lindex $first 0] model]
            set order {}
            for {set f 0} {$f < $nf / 2} {incr f} {
                if {$flip} {lappend order $second $first} else {lappend order $first $second}
            }
            lappend units {*}[mos_units $model $w $l {vdda vdda vdda} dummy.left$flip]
            set count 0
            foreach entry $order {
                lappend units {*}[mos_units $model $w $l [lrange $entry 1 3] [lindex $entry 0].[incr count]]
            }
            lappend units {*}[mos_units $model $w $l {vdda vdda vdda} dummy.right$flip]
        }
        res {
            foreach entry $entries {
                set name [lindex $entry 0]
                set w [format %.2f [size_of $name W]]
                set generator sky130_fd_pr__res_high_po_[string map {. p} [format %04.2f $w]]
                set params [list w $w l [size_of $name L] nx 1 guard 0 full_metal 1]
                lappend units [list res $name $generator $params [lrange $entry 1 2]]
            }
        }
        cap {
            foreach entry $entries {
                set name [lindex $entry 0]
                set params [list w [size_of $name W] l [size_of $name L]]
                lappend units [list cap $name sky130_fd_pr__cap_mim_m3_1 $params [lrange $entry 1 2]]
            }
        }
        miller {
            # Each Miller capacitor is split into an even number of equal
            # units of at most mim_max a side, half in each of two rows. The
            # rows swap the order (P N over N P), so both share one centroid.
            global mim_max
            lassign $entries first second flip
            set name [lindex $first 0]
            set area [expr {[size_of $name W] * [size_of $name L]}]
            set half [expr {int(ceil($area / (2.0 * $mim_max * $mim_max)))}]
            set side [format %.2f [expr {sqrt($area / (2.0 * $half))}]]
            set params [list w $side l $side]
            for {set k 0} {$k < $half} {incr k} {
                set pair [list $first $second]
                if {($k + $flip) % 2} {set pair [list $second $first]}
                foreach entry $pair {
                    lappend units [list cap [lindex $entry 0].$flip$k sky130_fd_pr__cap_mim_m3_1 $params [lrange $entry 1 2]]
                }
            }
        }
    }
    return $units
}

# Terminals: each unit's nets go up into the channel above its row or down
# into the one below. A transistor takes drain and gate up and source down, a
# resistor its ends, a capacitor both plates down.
proc unit_channels {unit} {
    lassign $unit type name generator params nets
    switch $type {
        mos {return [list [list [lindex $nets 0] top] [list [lindex $nets 1] top] [list [lindex $nets 2] bottom]]}
        res {return [list [list [lindex $nets 0] top] [list [lindex $nets 1] bottom]]}
        cap {return [list [list [lindex $nets 0] bottom] [list [lindex $nets 1] bottom]]}
    }
}

# Track order, from the side nearest the devices outward. A vssa shield
# track stands at each end and between classes, so that no signal track runs
# beside a bias or common-mode track and cm1s never runs beside cm2s.
# Differential pairs come first. In a channel each pair has its own shields,
# so that the straps of both halves cross the same tracks. Among the trunks
# the pairs are mirrored about their centre instead (p halves in reverse, then
# n halves), so that both halves have the same neighbours at the same
# distance.
set pair_order {o1 g2 o2 rz cc fold top a1 b1 a2 b2 in}
set classes {
    clock {p1 p1b p2 p2b hold holdb}
    cm1 {cm1s cm1g eqm}
    bias {vdda ibp ibn vbnc vbpc vcm1ref vcm2ref sh1 sh2 sh3 sh4 tail}
    cm2 {cm2s cm2g}
}
proc net_of {key} {return [lindex [split $key #] 0]}
proc partner {net} {
    global pair_order
    if {[regexp {^(.*)([pn])$} $net -> pair side] && $pair in $pair_order} {
        return $pair[string map {p n n p} $side]
    }
    return ""
}
proc track_order {nets style} {
    global pair_order classes
    set groups {}
    set near {}
    set far {}
    foreach pair $pair_order {
        set found [lmap side {p n} {expr {"$pair$side" in $nets}}]
        if {$found eq {1 1}} {
            if {$style eq "shielded"} {
                lappend groups [list ${pair}p ${pair}n]
            } else {
                set near [linsert $near 0 ${pair}p]
                lappend far ${pair}n
            }
        } elseif {$found ne {0 0}} {
            error "$pair has one side only in $nets"
        }
    }
    if {[llength $near]} {lappend groups [concat $near $far]}
    dict for {class members} $classes {
        set group [lmap net $members {expr {$net in $nets ? $net : [continue]}}]
        if {[llength $group]} {lappend groups $group}
    }
    set keys {}
    foreach group $groups {
        lappend keys vssa#[llength $keys] {*}$group
    }
    if {[llength $keys] || "vssa" in $nets} {lappend keys vssa#[llength $keys]}
    foreach net $nets {
        if {$net ne "vssa" && $net ni $keys} {error "$net has no track class"}
    }
    return $keys
}

load amp
drc off
snap internal

# Plan: units, channel nets and row heights
set plan {}
set channel_nets [dict create]
foreach row $rows {
    set name [lindex $row 0]
    set type [lindex $row 1]
    set units [units_of $type [lindex $row 2]]
    set kinds_of {}
    set height 0
    foreach unit $units {
        set kind [device_kind [lindex $unit 2] [lindex $unit 3]]
        lappend kinds_of $kind
        lassign [dict get $kind bbox] x1 y1 x2 y2
        set height [expr {max($height, $y2 - $y1)}]
        foreach terminal [unit_channels $unit] {
            lassign $terminal net side
            dict set channel_nets $name.$side $net 1
        }
    }
    switch $type {
        nfet {dict set channel_nets $name.bottom vssa 1}
        pfet {dict set channel_nets $name.bottom vdda 1}
        pair {dict set channel_nets pair_a.bottom vdda 1}
    }
    foreach side {bottom top} {
        if {![dict exists $channel_nets $name.$side]} {dict set channel_nets $name.$side {}}
    }
    lappend plan [list $name $type $units $kinds_of $height]
}

# Every row has a channel of metal1 tracks below and above it, and each
# terminal drops a metal2 strap onto its net's track. Nets that reach more
# than one channel also get a metal3 trunk left of the rows.
set reach [dict create]
dict for {channel nets} $channel_nets {
    foreach net [dict keys $nets] {dict lappend reach $net $channel}
}
set trunk_nets {}
foreach net [dict keys $reach] {
    if {[llength [dict get $reach $net]] > 1} {lappend trunk_nets $net}
}
set trunks [lreverse [track_order $trunk_nets mirrored]]
set trunk_x [dict create]
set x [expr {$ring_margin + 1.0}]
foreach key $trunks {
    dict set trunk_x $key $x
    set x [expr {$x + $trunk_pitch}]
}
set shield_trunks [lmap key $trunks {expr {[net_of $key] eq "vssa" ? $key : [continue]}}]
set rows_x [expr {$x + 1.5}]

# Track heights of a channel. A channel below its row counts its tracks
# down from the row, one above it counts them up. Straps of vssa land on the
# shield next to the row.
set track_y [dict create]
proc channel {name y} {
    global channel_nets track_y track_pitch channel_margin
    set keys [track_order [dict keys [dict get $channel_nets $name]] shielded]
    if {[string match *.bottom $name]} {set keys [lreverse $keys]}
    set k 0
    foreach key $keys {
        dict set track_y $name $key [expr {$y + $channel_margin + $k * $track_pitch}]
        incr k
    }
    return [expr {$y + 2 * $channel_margin + max(0, [llength $keys] - 1) * $track_pitch}]
}
proc track_key {channel net} {
    if {$net ne "vssa"} {return $net}
    set shields [lsearch -all -inline [dict keys [dict get $::track_y $channel]] vssa#*]
    return [lindex $shields [expr {[string match *.bottom $channel] ? "end" : 0}]]
}

# Drawing state
set straps {}
set extent_x $rows_x
set row_boxes [dict create]

proc strap {net channel x y} {
    global straps
    lappend straps [list $net $channel $x $y]
}

# Tap strip along the bottom of a row, tied at its left end
proc tap_strip {type x1 x2 y} {
    if {$type eq "nfet"} {set diff psd; set contact psc} else {set diff nsd; set contact nsc}
    rect $contact [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.22}] [expr {$y - 0.085}] [expr {$x2 - 0.22}] [expr {$y + 0.085}]
    rect $diff [expr {$x1 + 0.18}] [expr {$y - 0.085}] [expr {$x2 - 0.18}] [expr {$y + 0.085}]
    mcon [expr {$x1 + 0.6}] $y
}

# Draw the rows
set y [expr {$ring_margin + 1.0}]
foreach entry $plan {
    lassign $entry name type units kinds_of height
    set y [channel $name.bottom $y]
    # MIM plates keep 1.34 um from the via pads in their channel
    set body_y [expr {$y + ($type in {cap miller} ? $row_margin + 1.2 : $row_margin)}]
    set x $rows_x

    # Room for the tap strip below the devices, and for its tie on the left
    if {$type in {nfet pfet}} {
        set tap_y [expr {$body_y + 0.2}]
        set body_y [expr {$tap_y + 0.5}]
    }
    if {$type in {nfet pfet pair}} {
        set x [expr {$x + 1.2}]
    }

    foreach unit $units kind $kinds_of {
        lassign $unit utype uname generator params nets
        lassign [dict get $kind bbox] bx1 by1 bx2 by2
        set ox [expr {$x - $bx1}]
        set oy [expr {$body_y - $by1}]
        place $kind $ox $oy $uname
        switch $utype {
            mos {
                lassign [dict get $kind drain] dx1 dy1 dx2 dy2
                lassign [dict get $kind source] sx1 sy1 sx2 sy2
                lassign [dict get $kind gate] gx1 gy1 gx2 gy2
                set xd [expr {$ox + ($dx1 + $dx2) / 2.0}]
                set xs [expr {$ox + ($sx1 + $sx2) / 2.0}]
                set yd [expr {$oy + max(($dy1 + $dy2) / 2.0, $dy2 - 0.16)}]
                set ys [expr {$oy + min(($sy1 + $sy2) / 2.0, $sy1 + 0.16)}]
                via1 $xd $yd
                strap [lindex $nets 0] $name.top $xd $yd
                via1 $xs $ys
                strap [lindex $nets 2] $name.bottom $xs $ys
                # Gate: a stub over the source side, clear of the drain strap
                set gy [expr {$oy + ($gy1 + $gy2) / 2.0}]
                set gv [expr {$oy + $gy2 + 0.4}]
                rect metal1 [expr {$ox + ($gx1 + $gx2) / 2.0}] [expr {$gy - 0.115}] [expr {$xs + 0.13}] [expr {$gy + 0.115}]
                rect metal1 [expr {$xs - 0.13}] [expr {$gy - 0.115}] [expr {$xs + 0.13}] $gv
                via1 $xs $gv
                strap [lindex $nets 1] $name.top $xs $gv
            }
            res {
                lassign [dict get $kind top] tx1 ty1 tx2 ty2
                lassign [dict get $kind bottom] rx1 ry1 rx2 ry2
                set xr [expr {$ox + ($tx1 + $tx2) / 2.0}]
                via1 $xr [expr {$oy + ($ty1 + $ty2) / 2.0}]
                strap [lindex $nets 0] $name.top $xr [expr {$oy + ($ty1 + $ty2) / 2.0}]
                via1 $xr [expr {$oy + ($ry1 + $ry2) / 2.0}]
                strap [lindex $nets 1] $name.bottom $xr [expr {$oy + ($ry1 + $ry2) / 2.0}]
            }
            cap {
                lassign [dict get $kind plate] px1 py1 px2 py2
                lassign [dict get $kind plug] qx1 qy1 qx2 qy2
                set xp [expr {$ox + ($px1 + $px2) / 2.0}]
                set xq [expr {$ox + ($qx1 + $qx2) / 2.0}]
                rect metal4 [expr {$xp - $cap_strap / 2.0}] [expr {$oy + $py1 + 0.2}] [expr {$xp + $cap_strap / 2.0}] [expr {$oy + $by1}]
                rect metal4 [expr {$xq - 0.24}] [expr {$oy + $qy1}] [expr {$xq + 0.24}] [expr {$oy + $by1}]
                strap [lindex $nets 0] $name.bottom.m4 $xp [expr {$oy + $by1}]
                strap [lindex $nets 1] $name.bottom.m4 $xq [expr {$oy + $by1}]
            }
        }
        set gap [expr {$utype eq "cap" ? $cap_gap : $device_gap}]
        set x [expr {$x + ($bx2 - $bx1) + $gap}]
    }
    set row_x2 [expr {$x - $gap + 0.6}]
    set top_y [expr {$body_y + $height}]

    if {$type in {nfet pfet}} {
        tap_strip $type [expr {$rows_x + 0.2}] $row_x2 $tap_y
        via1 [expr {$rows_x + 0.8}] $tap_y
        strap [expr {$type eq "nfet" ? "vssa" : "vdda"}] $name.bottom [expr {$rows_x + 0.8}] $tap_y
    }
    if {$type eq "pfet"} {
        rect nwell [expr {$rows_x - 0.2}] [expr {$tap_y - 0.45}] [expr {$row_x2 + 0.4}] [expr {$top_y + 0.3}]
    }
    dict set row_boxes $name [list $rows_x $body_y $row_x2 $top_y]
    set extent_x [expr {max($extent_x, $row_x2)}]
    set y [channel $name.top [expr {$top_y + $row_margin}]]
    set y [expr {$y + 0.6}]
}
set extent_y $y

# Input pair: one well and an n-tap guard ring around both rows
lassign [dict get $row_boxes pair_a] px1 py1 px2 py2
lassign [dict get $row_boxes pair_b] qx1 qy1 qx2 qy2
set ring_x1 [expr {$px1 + 0.3}]
set ring_x2 [expr {max($px2, $qx2) + 0.3}]
set ring_y1 [expr {$py1 - 0.35}]
set ring_y2 [expr {$qy2 + 0.35}]
box values [i $ring_x1]i [i $ring_y1]i [i $ring_x2]i [i $ring_y2]i
sky130::guard_ring_draw nsc nsd
rect nwell [expr {$ring_x1 - 0.4}] [expr {$ring_y1 - 0.4}] [expr {$ring_x2 + 0.4}] [expr {$ring_y2 + 0.4}]
set tie_x [expr {$ring_x1 + 0.5}]
mcon $tie_x $ring_y1
via1 $tie_x $ring_y1
strap vdda pair_a.bottom $tie_x $ring_y1

# Straps into the channels and the tracks they land on
set track_span [dict create]
foreach item $straps {
    lassign $item net channel x y0
    set parts [split $channel .]
    set base [join [lrange $parts 0 1] .]
    set key [track_key $base $net]
    set ty [dict get $track_y $base $key]
    if {[lindex $parts 2] eq "m4"} {
        rect metal4 [expr {$x - $cap_strap / 2.0}] $y0 [expr {$x + $cap_strap / 2.0}] [expr {$ty - 0.25}]
        via via3 $x $ty
        via via2 $x $ty
        via1 $x $ty
    } else {
        rect metal2 [expr {$x - $strap_width / 2.0}] $y0 [expr {$x + $strap_width / 2.0}] $ty
        via1 $x $ty
    }
    dict lappend track_span $base.$key $x
}

# Tracks, run out to their trunk where the net has one. Both tracks of a pair
# span the straps and trunks of both, so that they are equally long and cross
# the same trunks. Shields run the whole channel, from the leftmost
# trunk to the last strap, and tie to every vssa trunk they cross.
set trunk_span [dict create]
dict for {channel keys} $track_y {
    set channel_end 0
    dict for {key ty} $keys {
        if {[dict exists $track_span $channel.$key]} {
            set channel_end [expr {max($channel_end, [tcl::mathfunc::max {*}[dict get $track_span $channel.$key]])}]
        }
    }
    dict for {key ty} $keys {
        set xs [list]
        if {[dict exists $track_span $channel.$key]} {set xs [dict get $track_span $channel.$key]}
        set taps [list]
        if {[net_of $key] eq "vssa"} {
            lappend xs $channel_end
            set taps $shield_trunks
        } elseif {[dict exists $trunk_x $key]} {
            set taps [list $key]
        }
        set other [partner $key]
        if {[dict exists $track_span $channel.$other]} {lappend xs {*}[dict get $track_span $channel.$other]}
        if {[dict exists $trunk_x $other]} {lappend xs [dict get $trunk_x $other]}
        foreach trunk $taps {
            set xt [dict get $trunk_x $trunk]
            lappend xs $xt
            via1 $xt $ty
            via via2 $xt $ty
            dict lappend trunk_span $trunk $ty
        }
        set xs [lsort -real $xs]
        rect metal1 [expr {[lindex $xs 0] - 0.8}] [expr {$ty - $track_width / 2.0}] \
            [expr {[lindex $xs end] + 0.2}] [expr {$ty + $track_width / 2.0}]
    }
}

# Outer guard ring, tied to vssa at the foot of each shield trunk
set cell_x2 [expr {$extent_x + $ring_margin}]
set cell_y2 [expr {$extent_y + $ring_margin - 0.6}]
box values [i 0.5]i [i 0.5]i [i $cell_x2]i [i $cell_y2]i
sky130::guard_ring_draw psc psd
foreach trunk $shield_trunks {
    set xt [dict get $trunk_x $trunk]
    dict lappend trunk_span $trunk 0.5
    mcon $xt 0.5
    via1 $xt 0.5
    via via2 $xt 0.5
}

# Trunks
foreach key $trunks {
    set ys [lsort -real [dict get $trunk_span $key]]
    set xt [dict get $trunk_x $key]
    rect metal3 [expr {$xt - $trunk_width / 2.0}] [expr {[lindex $ys 0] - 0.2}] \
        [expr {$xt + $trunk_width / 2.0}] [expr {[lindex $ys end] + 0.2}]
}

# Ports, labelled on their trunk or on a track
set ports {vdda vssa inp inn o1p o1n o2p o2n p1 p1b p2 p2b hold holdb ibp ibn cm1s cm1g cm2s cm2g}
set index 0
foreach net $ports {
    incr index
    set key [expr {$net eq "vssa" ? [lindex $shield_trunks 0] : $net}]
    if {[dict exists $trunk_x $key]} {
        set xt [dict get $trunk_x $key]
        set ty [lindex [lsort -real [dict get $trunk_span $key]] end]
        box values [i [expr {$xt - 0.1}]]i [i [expr {$ty - 0.1}]]i [i [expr {$xt + 0.1}]]i [i [expr {$ty + 0.1}]]i
        label $net c metal3
    } else {
        dict for {channel nets} $track_y {
            if {[dict exists $nets $net]} {
                set ty [dict get $nets $net]
                set xt [lindex [lsort -real [dict get $track_span $channel.$net]] 0]
                box values [i [expr {$xt - 0.7}]]i [i [expr {$ty - 0.1}]]i [i [expr {$xt - 0.5}]]i [i [expr {$ty + 0.1}]]i
                label $net c metal1
                break
            }
        }
    }
    port make $index
}

select top cell
cd $outdir
save amp
gds write amp.gds
cd $root
puts "amp: [format %.1f $cell_x2] x [format %.1f $cell_y2] um"
quit -noprompt
