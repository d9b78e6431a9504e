# HELPERS

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

# One cut from metal n to metal n + 1, with square landing pads
proc via {n x y} {
    switch $n {
        5 {set cut 0.31; set low 0.5; set high 0.85}
        6 {set cut 0.95; set low 1.0; set high 1.0}
        default {set cut 0.1; set low 0.2; set high 0.2}
    }
    rect m$n [expr {$x - $low}] [expr {$y - $low}] [expr {$x + $low}] [expr {$y + $low}]
    rect m[expr {$n + 1}] [expr {$x - $high}] [expr {$y - $high}] [expr {$x + $high}] [expr {$y + $high}]
    rect via$n [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
}

proc stack {from to x y} {
    for {set n $from} {$n < $to} {incr n} {via $n $x $y}
}

# Diffusion width of a device with nf fingers
proc width {nf l} {
    return [expr {$nf * ($l + 0.38) + 0.3}]
}

# Place one device with its diffusion's left edge at x. The diffusion's bottom
# edge is at y for a pmos and its top edge for an nmos; the gate contacts face
# away from the channel between the rows.
proc mos {name model w l nf x y} {
    global dev
    box values 0 0 0 0
    if {$model eq "pmos"} {set contacts {topc 1 botc 0}} else {set contacts {topc 0 botc 1}}

    # Where a gate strap runs over the columns, the column vias stop short of it
    if {$nf > 1} {
        set cover [expr {int(100 * ($w - 0.4) / ($w - 0.15))}]
        set cover [expr {$model eq "pmos" ? "+$cover" : "-$cover"}]
        lappend contacts viasrc $cover viadrn $cover conn_gates 1
    }
    magic::gencell sg13g2::sg13_hv_$model $name w $w l $l nf $nf guard 0 {*}$contacts doports 1
    findlabel $name/[expr {$nf == 1 ? "D" : "D0"}]
    lassign [box values] cx cy
    set top [expr {$model eq "pmos" ? $y + $w : $y}]
    select cell $name
    move [um [expr {$x + 0.15 - $cx}]] [um [expr {$top - $w / 2 - $cy}]]
    box values 0 0 0 0
    findlabel $name/G
    set dev($name,gy) [lindex [box values] 1]
    set pitch [expr {$l + 0.38}]
    set dev($name,cols) {}
    for {set k 0} {$k <= $nf} {incr k} {lappend dev($name,cols) [expr {$x + 0.15 + $k * $pitch}]}
    set dev($name,gx) [expr {$x + 0.15 + $pitch / 2}]
    set dev($name,mid) [expr {$top - $w / 2}]

    # The generator's gate strap leaves notches between the finger vias
    if {$nf > 1} {
        hwire m2 $dev($name,gy) [lindex $dev($name,cols) 0] [lindex $dev($name,cols) end]
    }
}

# Mirror pair about x = 0: A with its left edge at x, B on the right
proc pair {a b model w l nf x y} {
    mos $a $model $w $l $nf $x $y
    mos $b $model $w $l $nf [expr {-$x - [width $nf $l]}] $y
}

# Lanes are horizontal Metal3 tracks; each spans the stubs and risers that touch it.
# Lane groups: A OTA pmos gates, B and C between the OTA rows, D under the OTA
# nmos row, E input pair gates, F switch pmos gates, G between the switch rows,
# H switch nmos gates.
proc lane {key y} {
    set ::lane($key) $y
    set ::span($key) {}
}

proc touch {key x} {
    lappend ::span($key) $x
}

proc drawlanes {} {
    foreach key [lsort [array names ::lane]] {
        set xs [lsort -real $::span($key)]
        if {[llength $xs] == 0} continue
        hwire m3 $::lane($key) [expr {[lindex $xs 0] - 0.4}] [expr {[lindex $xs end] + 0.4}]
    }
}

# Source and drain columns to a lane: which is d (even columns), s (odd) or a column list
proc sd {name which key} {
    global dev
    set cols $dev($name,cols)
    switch $which {
        d {set picks {}; for {set k 0} {$k < [llength $cols]} {incr k 2} {lappend picks $k}}
        s {set picks {}; for {set k 1} {$k < [llength $cols]} {incr k 2} {lappend picks $k}}
        default {set picks $which}
    }
    set y $::lane($key)
    foreach k $picks {
        set x [lindex $cols $k]
        vwire m2 $x $y $dev($name,mid) 0.2
        via 2 $x $y
        touch $key $x
    }
}

proc gate {name key} {
    global dev
    set x $dev($name,gx)
    set y $::lane($key)
    vwire m2 $x $y $dev($name,gy) 0.2
    via 2 $x $y
    touch $key $x
}

# Vertical metal4 joining lanes of one net
proc riser {x args} {
    set ys {}
    foreach key $args {
        via 3 $x $::lane($key)
        touch $key $x
        lappend ys $::lane($key)
    }
    set ys [lsort -real $ys]
    vwire m4 $x [lindex $ys 0] [lindex $ys end]
}

# Substrate (p) or well (n) tie ring, centred on the given rectangle
proc ring {kind xa ya xb yb} {
    lassign [lsort -real [list $xa $xb]] x1 x2
    lassign [lsort -real [list $ya $yb]] y1 y2
    if {$kind eq "p"} {set diff hvpsd; set cont hvpsc} else {set diff hvnsd; set cont hvnsc}
    foreach {layer half} [list $diff 0.25 m1 0.2 $cont 0.08] {
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    }
}

# Ring to a lane of its supply, through a metal2 jumper
proc tie {x yring key} {
    via 1 $x $yring
    vwire m2 $x $yring $::lane($key)
    via 2 $x $::lane($key)
    touch $key $x
}

# Metal4 from a point up to a lane
proc drop {x y key} {
    via 3 $x $::lane($key)
    touch $key $x
    vwire m4 $x $y $::lane($key)
}

# Small capacitor with both plates brought up to lanes. The top plate leaves
# through TopMetal2, because TopMetal1 must keep 0.6 um from any MIM edge
# (MIM.e); the bottom plate leaves through a Metal5 tab.
proc smallcap {name size x ytop topkey botkey {jog 0}} {
    set plate [expr {$size + 1.2}]
    set y [expr {$ytop - $plate}]
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::cap_cmim $name w $size l $size
    set cx [expr {$x + $plate / 2}]
    set cy [expr {$y + $plate / 2}]
    set half [expr {$size / 2 - 0.04}]
    rect m6 [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]
    rect via6 [expr {$cx - 0.95}] [expr {$cy - 0.95}] [expr {$cx + 0.95}] [expr {$cy + 0.95}]
    set yland [expr {$ytop + 3.0}]
    vwire m7 $cx [expr {$cy - 1.0}] [expr {$yland + 1.0}] 2.0
    set xland [expr {$cx + $jog}]
    if {$jog != 0} {
        hwire m7 $yland [expr {min($cx, $xland) - 1.0}] [expr {max($cx, $xland) + 1.0}] 2.0
    }
    via 6 $xland $yland
    stack 4 6 $xland $yland
    drop $xland $yland $topkey
    set xb [expr {$jog > 0 ? $x + 0.5 : $x + $plate - 0.5}]
    vwire m5 $xb [expr {$ytop - 0.3}] [expr {$ytop + 1.8}] 0.6
    via 4 $xb [expr {$ytop + 1.5}]
    drop $xb [expr {$ytop + 1.5}] $botkey
}

load integrator1_draft
box values 0 0 0 0

# Mirror pairs placed leftwards from the centre line; returns the row's left edge
proc pairs {model y devices} {
    set x -0.75
    foreach {a b w l nf} $devices {
        set x [expr {$x - [width $nf $l]}]
        pair $a $b $model $w $l $nf $x $y
        set x [expr {$x - 1.5}]
    }
    return $x
}

# Drain and source to lanes of one group, gate to a lane of another
proc hookup {columns gates devices} {
    foreach {name drain source gate} $devices {
        sd $name d $columns.$drain
        sd $name s $columns.$source
        gate $name $gates.$gate
    }
}

# OTA PMOS ROW
set y 100.0
set x [pairs pmos $y {M4A M4B 12 0.5 14  MCF4 MCF3 6 0.45 4  MCF1 MCF2 6 0.45 4  M3A M3B 12 2 14}]
set otax [expr {$x - 0.5}]
ring n $otax [expr {$y - 1.45}] [expr {-$otax}] [expr {$y + 14.0}]
rect nwell [expr {$otax - 1.0}] [expr {$y - 2.7}] [expr {1.0 - $otax}] [expr {$y + 15.25}]

set i 0
foreach net {vbp vbpc ch chb} {lane A.$net [expr {$y + 15.8 + 0.7 * $i}]; incr i}
set i 0
foreach net {vdd folda foldb pcasa pcasb outp outn} {lane B.$net [expr {$y - 3.0 - 0.7 * $i}]; incr i}
set i 0
foreach net {outp outn ncasa ncasb sinka sinkb vss} {lane C.$net [expr {$y - 7.9 - 0.7 * $i}]; incr i}
tie [expr {$otax + 0.5}] [expr {$y - 1.45}] B.vdd
tie [expr {-$otax - 0.5}] [expr {$y - 1.45}] B.vdd

hookup B A {
    M3A folda vdd vbp  M3B foldb vdd vbp
    MCF1 folda pcasa chb  MCF2 foldb pcasb chb  MCF3 folda pcasb ch  MCF4 foldb pcasa ch
    M4A outp pcasa vbpc  M4B outn pcasb vbpc
}

# OTA NMOS ROW
set y [expr {$y - 14.5}]
pairs nmos $y {M5A M5B 4 0.5 14  MCS4 MCS3 4 0.45 2  MCS1 MCS2 4 0.45 2  M6A M6B 4 2 7}
ring p $otax [expr {$y + 1.2}] [expr {-$otax}] [expr {$y - 5.85}]
set i 0
foreach net {vbnc ch chb cmfb} {lane D.$net [expr {$y - 7.2 - 0.7 * $i}]; incr i}
set i 0
foreach net {folda foldb tail vss} {lane D.$net [expr {$y - 10.0 - 0.7 * $i}]; incr i}
tie [expr {$otax + 0.5}] [expr {$y + 1.2}] C.vss
tie [expr {-$otax - 0.5}] [expr {$y + 1.2}] C.vss

hookup C D {
    M5A outp ncasa vbnc  M5B outn ncasb vbnc
    MCS1 sinka ncasa ch  MCS2 sinkb ncasb ch  MCS3 sinka ncasb chb  MCS4 sinkb ncasa chb
    M6A sinka vss cmfb  M6B sinkb vss cmfb
}

# INPUT PAIR AND TAIL
# Two-finger units in the order dummy A B B A A B B A dummy. Every terminal of a
# dummy is on vss, so it drops out of the netlist.
set y [expr {$y - 14.5}]
set x -19.8
set i 0
foreach unit {D A B B A A B B A D} {
    set name [expr {$unit eq "D" ? "M1D$i" : "M1$unit$i"}]
    mos $name nmos 6 1 2 $x $y
    switch $unit {
        A {sd $name d D.folda; sd $name s D.tail}
        B {sd $name d D.foldb; sd $name s D.tail}
        D {sd $name {0 1 2} D.vss}
    }
    set unitgate($name) $unit
    set x [expr {$x + [width 2 1] + 1.0}]
    incr i
}
pair M2L M2R nmos 4 2 7 [expr {-21.3 - [width 7 2]}] $y
sd M2L d D.tail
sd M2L s D.vss
sd M2R d D.tail
sd M2R s D.vss
set pairx [expr {-21.3 - [width 7 2] - 2.0}]
ring p $pairx [expr {$y + 1.2}] [expr {-$pairx}] [expr {$y - 7.85}]
set i 0
foreach net {gatea gateb vss vbn} {lane E.$net [expr {$y - 9.2 - 0.7 * $i}]; incr i}
tie [expr {$pairx + 0.5}] [expr {$y + 1.2}] D.vss
tie [expr {-$pairx - 0.5}] [expr {$y + 1.2}] D.vss
foreach name [lsort [array names unitgate]] {
    gate $name [dict get {A E.gatea B E.gateb D E.vss} $unitgate($name)]
}
gate M2L E.vbn
gate M2R E.vbn

# SWITCHES
# Each slot holds a pmos over an nmos with their columns aligned, so a
# transmission gate's two devices share their stubs.  The right half mirrors
# the left.  Columns: left col0 col1 | right col0 col1 (a two-finger device
# repeats col0 on its third column).
set yp [expr {$y - 34.0}]
set yn [expr {$yp - 22.2}]
set i 0
foreach net {ch chb p1db p2db dpb dnb p1b p2b fast fastb} {lane F.$net [expr {$yp + 18.5 - 0.7 * $i}]; incr i}
# The resonator capacitor is only 6.4 fF, so its top plate's lane runs between vdd and
# sump, nine lanes from its bottom plate's, where the coupling adds nothing to it.
set i 0
foreach net {vdd restopp sump gatea gateb topp vcm inp botp refp refn resbotp resinp x2n outp crapo crapg
             cmfb vbn crbpo crbpg fastb outpx outnx vss} {
    lane G.$net [expr {$yp - 3.0 - 0.7 * $i}]
    incr i
}
foreach {net twin} {sump sumn topp topn inp inn botp botn restopp restopn resbotp resbotn resinp resinn
                    x2n x2p outp outn crapo crano crapg crang crbpo crbno crbpg crbng} {
    lane G.$twin $::lane(G.$net)
}
set i 0
foreach net {ch chb p1d p2d dp dn p1 p2 fast fastb} {lane H.$net [expr {$yn - 7.2 - 0.7 * $i}]; incr i}
set x -1.0
foreach {lp ln rp rn wp wn nf pg ng l0 l1 r0 r1} {
    MPCI1 MNCI1 MPCI2 MNCI2 1 1 1 chb ch  sump gatea gateb sumn
    MPCI4 MNCI4 MPCI3 MNCI3 1 1 1 ch chb  sump gateb gatea sumn
    MPS3P MNS3P MPS3N MNS3N 1 1 1 p2b p2  topp sump sumn topn
    MPS2P MNS2P MPS2N MNS2N 1 1 1 p1b p1  vcm topp topn vcm
    MPS1P MNS1P MPS1N MNS1N 8 4 1 p1db p1d  inp botp botn inn
    MPD1P MND1P MPD1N MND1N 9 3 2 dpb dp  refp botp refn botn
    MPD2P MND2P MPD2N MND2N 9 3 2 dnb dn  refn botp refp botn
    MPG6P MNG6P MPG6N MNG6N 1 0.5 1 p2b p2  restopp sump sumn restopn
    MPG5P MNG5P MPG5N MNG5N 1 0.5 1 p1b p1  vcm restopp restopn vcm
    MPG4P MNG4P MPG4N MNG4N 1 0.5 1 p2db p2d  resbotp vcm vcm resbotn
    MPG3P MNG3P MPG3N MNG3N 1 0.5 1 p1db p1d  resinp resbotp resbotn resinn
    MPG2P MNG2P MPG2N MNG2N 2 1 1 fast fastb  vcm resinp resinn vcm
    MPG1P MNG1P MPG1N MNG1N 2 1 1 fastb fast  x2n resinp resinn x2p
    MPRAP1 MNRAP1 MPRAN1 MNRAN1 2 1 1 p2b p2  outp crapo crano outn
    MPRAP2 MNRAP2 MPRAN2 MNRAN2 2 1 1 p1b p1  vcm crapo crano vcm
    - MRAP3 - MRAN3 0 1 1 - p2  cmfb crapg crang cmfb
    - MRAP4 - MRAN4 0 1 1 - p1  vbn crapg crang vbn
    MPRBP1 MNRBP1 MPRBN1 MNRBN1 2 1 1 p1b p1  outp crbpo crbno outn
    MPRBP2 MNRBP2 MPRBN2 MNRBN2 2 1 1 p2b p2  vcm crbpo crbno vcm
    - MRBP3 - MRBN3 0 1 1 - p1  cmfb crbpg crbng cmfb
    - MRBP4 - MRBN4 0 1 1 - p2  vbn crbpg crbng vbn
} {
    set x [expr {$x - [width $nf 0.45]}]
    set rx [expr {-$x - [width $nf 0.45]}]
    set lcols [list $l0 $l1 $l0]
    set rcols [list $r0 $r1 $r0]
    if {$lp ne "-"} {
        mos $lp pmos $wp 0.45 $nf $x $yp
        mos $rp pmos $wp 0.45 $nf $rx $yp
        gate $lp F.$pg
        gate $rp F.$pg
    }
    mos $ln nmos $wn 0.45 $nf $x $yn
    mos $rn nmos $wn 0.45 $nf $rx $yn
    gate $ln H.$ng
    gate $rn H.$ng
    for {set k 0} {$k <= $nf} {incr k} {
        foreach {p n nets} [list $lp $ln $lcols $rp $rn $rcols] {
            set net [lindex $nets $k]
            if {$p ne "-"} {sd $p $k G.$net}
            sd $n $k G.$net
        }
    }
    set x [expr {$x - 1.3}]
}

# Mode inverter at the left end
set x [expr {$x - [width 1 0.45]}]
mos MFP pmos 2 0.45 1 $x $yp
mos MFN nmos 1 0.45 1 $x $yn
sd MFP 0 G.fastb
sd MFN 0 G.fastb
sd MFP 1 G.vdd
sd MFN 1 G.vss
gate MFP F.fast
gate MFN H.fast
set swx [expr {$x - 1.5}]

ring n $swx [expr {$yp - 1.45}] [expr {-$swx}] [expr {$yp + 10.8}]
rect nwell [expr {$swx - 1.0}] [expr {$yp - 2.7}] [expr {1.0 - $swx}] [expr {$yp + 12.05}]
ring p $swx [expr {$yn + 1.2}] [expr {-$swx}] [expr {$yn - 5.85}]
tie [expr {$swx + 0.5}] [expr {$yp - 1.45}] G.vdd
tie [expr {-$swx - 0.5}] [expr {$yp - 1.45}] G.vdd
tie [expr {$swx + 0.5}] [expr {$yn + 1.2}] G.vss
tie [expr {-$swx - 0.5}] [expr {$yn + 1.2}] G.vss

# RISERS BETWEEN THE ROWS
riser -1.0 B.folda D.folda
riser 1.0 B.foldb D.foldb
riser -2.0 E.gatea G.gatea
riser 2.0 E.gateb G.gateb
riser 0.0 D.cmfb G.cmfb
riser 3.0 E.vbn G.vbn
riser [expr {$otax - 3.0}] B.vdd G.vdd
riser [expr {$otax - 4.0}] C.vss D.vss E.vss G.vss
riser [expr {$otax - 5.0}] A.ch D.ch F.ch H.ch
riser [expr {$otax - 6.0}] A.chb D.chb F.chb H.chb
riser [expr {$otax - 7.0}] B.outp C.outp G.outp G.outpx
riser [expr {-$otax + 7.0}] B.outn C.outn G.outn G.outnx
riser [expr {$swx - 1.0}] F.fast H.fast
riser [expr {$swx - 2.0}] F.fastb G.fastb H.fastb

# SMALL CAPACITORS
set ytop -1.0
set x -4.0
foreach {name twin size top bottom twintop twinbottom} {
    XCK1 XCK2 12.85 outp outnx outn outpx
    XCCP XCCN 10 outp cmfb outn cmfb
    XCRAP XCRAN 5.7 crapo crapg crano crang
    XCRBP XCRBN 5.7 crbpo crbpg crbno crbng
    XCGP XCGN 2.015 restopp resbotp restopn resbotn
} {
    set x [expr {$x - $size - 1.2}]
    # The resonator capacitor is 6.4 fF, so its top plate lands 4 um outwards, away from
    # its bottom plate's drop, to keep the wiring between the plates small against it.
    set jog [expr {$name eq "XCGP" ? -4.0 : 0}]
    smallcap $name $size $x $ytop G.$top G.$bottom $jog
    smallcap $twin $size [expr {-$x - $size - 1.2}] $ytop G.$twintop G.$twinbottom [expr {-$jog}]
    set x [expr {$x - 3.0}]
}

# CAPACITOR ARRAY
# Cs (S) and Ci (I) units of both halves (P, N) in a common-centroid 4 x 6 block,
# inside a ring of dummy units. Each unit's top plate reaches a TopMetal2 bus
# over its row and its bottom plate a Metal4 bus under it.
set pitch 21.0
set x0 [expr {-4 * $pitch}]
set x1 [expr {4 * $pitch - 1.6}]
set atop -18.0
set units {
    {D  D  D  D  D  D  D  D}
    {D  IP SN IN IP SP IN D}
    {D  IN SP IP IN SN IP D}
    {D  IP SN IN IP SP IN D}
    {D  IN SP IP IN SN IP D}
    {D  D  D  D  D  D  D  D}
}
set topnet {IP sump IN sumn SP topp SN topn}
set botnet {IP outp IN outn SP botp SN botn}
set toplane {sump 3.5 topp 7.5 topn 11.5 sumn 15.5}
set botlane {outp 2.0 botp 6.0 botn 13.4 outn 17.4}
set count {IP 0 IN 0 SP 0 SN 0}
for {set r 0} {$r < 6} {incr r} {
    set yrow($r) [expr {$atop - 19.4 - $r * $pitch}]
    for {set c 0} {$c < 8} {incr c} {
        set kind [lindex $units $r $c]
        set x [expr {$x0 + $c * $pitch}]
        if {$kind eq "D"} {
            set name XCD${r}_$c
        } else {
            dict incr count $kind
            set name XC[string index $kind 0][string index $kind 1][dict get $count $kind]
        }
        box values [um $x] [um $yrow($r)] [um $x] [um $yrow($r)]
        magic::gencell sg13g2::cap_cmim $name w 18.2 l 18.2
        if {$kind eq "D"} continue
        set cx [expr {$x + 9.7}]
        set top [dict get $topnet $kind]
        set bottom [dict get $botnet $kind]
        via 6 $cx [expr {$yrow($r) + [dict get $toplane $top]}]
        via 4 [expr {$cx + 4.0}] [expr {$yrow($r) + [dict get $botlane $bottom]}]
        lappend bus($r,$top) $cx
        lappend bus($r,$bottom) [expr {$cx + 4.0}]
    }
}

# Spines beside the array: TopMetal1 for top plates and the dummies, Metal3 for bottom plates
set spine {sump -3 topp -7 vss -11 outp -14 botp -15 sumn 3 topn 7 outn 14 botn 15}
proc spinex {net} {
    set offset [dict get $::spine $net]
    return [expr {$offset < 0 ? $::x0 + $offset : $::x1 + $offset}]
}
proc rightx {} {return [expr {$::x1 + 11}]}
set ylow [expr {$yrow(5) + 2.0}]
set yland [expr {$atop + 2.5}]
for {set r 1} {$r <= 4} {incr r} {
    foreach net {sump topp sumn topn} {
        if {![info exists bus($r,$net)]} continue
        set xs [concat $bus($r,$net) [spinex $net]]
        set y [expr {$yrow($r) + [dict get $toplane $net]}]
        hwire m7 $y [expr {[tcl::mathfunc::min {*}$xs] - 1.0}] [expr {[tcl::mathfunc::max {*}$xs] + 1.0}] 2.0
        via 6 [spinex $net] $y
    }
    foreach net {outp botp botn outn} {
        if {![info exists bus($r,$net)]} continue
        set xs [concat $bus($r,$net) [spinex $net]]
        set y [expr {$yrow($r) + [dict get $botlane $net]}]
        hwire m4 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] 0.5
        via 3 [spinex $net] $y
    }
}
foreach net {sump topp sumn topn} {
    vwire m6 [spinex $net] $ylow $yland 2.0
    stack 4 6 [spinex $net] $yland
    drop [spinex $net] $yland G.$net
}
foreach net {outp botp outn botn} {
    vwire m3 [spinex $net] $ylow $yland
    via 3 [spinex $net] $yland
    drop [spinex $net] $yland G.$net
}

# Dummy ring on vss: top plates through TopMetal2 (the rows' free lanes on the
# sides), bottom plates through Metal5 bridges
foreach r {0 5} {
    set y [expr {$yrow($r) + 9.7}]
    hwire m7 $y [expr {[spinex vss] - 1.0}] [expr {[rightx] + 1.0}] 2.0
    for {set c 0} {$c < 8} {incr c} {via 6 [expr {$x0 + $c * $pitch + 9.7}] $y}
}
for {set r 1} {$r <= 4} {incr r} {
    set y [expr {$yrow($r) + [dict get $toplane sumn]}]
    hwire m7 $y [expr {[spinex vss] - 1.0}] [expr {$x0 + 10.7}] 2.0
    via 6 [expr {$x0 + 9.7}] $y
    set y [expr {$yrow($r) + [dict get $toplane sump]}]
    hwire m7 $y [expr {$x0 + 7 * $pitch + 8.7}] [expr {[rightx] + 1.0}] 2.0
    via 6 [expr {$x0 + 7 * $pitch + 9.7}] $y
}
foreach {x side} [list [spinex vss] sumn [rightx] sump] {
    vwire m6 $x $ylow $yland 2.0
    foreach r {0 5} {via 6 $x [expr {$yrow($r) + 9.7}]}
    foreach r {1 2 3 4} {via 6 $x [expr {$yrow($r) + [dict get $toplane $side]}]}
    stack 4 6 $x $yland
    drop $x $yland G.vss
}
for {set c 0} {$c < 7} {incr c} {
    foreach r {0 5} {
        set x [expr {$x0 + ($c + 1) * $pitch - 0.8}]
        rect m5 [expr {$x - 1.0}] [expr {$yrow($r) + 7.7}] [expr {$x + 1.0}] [expr {$yrow($r) + 11.7}]
    }
}
for {set r 0} {$r < 5} {incr r} {
    foreach c {0 7} {
        set x [expr {$x0 + $c * $pitch + 9.7}]
        rect m5 [expr {$x - 2.0}] [expr {$yrow($r) - 2.0}] [expr {$x + 2.0}] [expr {$yrow($r) + 0.5}]
    }
}
foreach {xa xb} [list [expr {[spinex vss] - 0.5}] $x0 [expr {$x1}] [expr {[rightx] + 0.5}]] {
    rect m5 $xa [expr {$yrow(0) + 8.7}] $xb [expr {$yrow(0) + 10.7}]
}
via 5 [spinex vss] [expr {$yrow(0) + 9.7}]
via 5 [rightx] [expr {$yrow(0) + 9.7}]

drawlanes

# PORTS
# Each port is labelled at the left end of one of its lanes.
proc netname {name key} {
    set x [expr {[lindex [lsort -real $::span($key)] 0] - 0.3}]
    set y $::lane($key)
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c m3
}
proc pin {name key} {
    netname $name $key
    port make
}
foreach {name key} {
    vdd B.vdd  vss C.vss  inp G.inp  inn G.inn  refp G.refp  refn G.refn  vcm G.vcm
    vbn E.vbn  vbnc D.vbnc  vbp A.vbp  vbpc A.vbpc  fast F.fast  p1 H.p1  p1b F.p1b
    p1d H.p1d  p1db F.p1db  p2 H.p2  p2b F.p2b  p2d H.p2d  p2db F.p2db  ch A.ch  chb A.chb
    dp H.dp  dpb F.dpb  dn H.dn  dnb F.dnb  x2p G.x2p  x2n G.x2n  outp B.outp  outn B.outn
} {
    pin $name $key
}
# The summing nodes, the common-mode feedback line and the plates of Cs carry a name but
# no port, because the loop-gain and noise benches reach them inside the core and an
# extraction keeps only named nets.
foreach {name key} {sump G.sump  sumn G.sumn  cmfb D.cmfb  topp G.topp  topn G.topn  botp G.botp  botn G.botn} {
    netname $name $key
}

# WRITE
# The cell is flattened first, so that the thick-oxide marker and the implants
# are derived over the whole core rather than device by device.
select top cell
flatten -dotoplabels integrator1
load integrator1
file mkdir build/layout
gds write build/layout/integrator1.gds
quit -noprompt
