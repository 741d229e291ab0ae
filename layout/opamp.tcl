# ----------------------------------------------------------------------------
# opamp.tcl : op-amp with CMFB, drawn from the kit generators
# ----------------------------------------------------------------------------
# Run in Magic batch from the output folder:
#   magic -dnull -noconsole -rcfile $KIT/libs.tech/magic/ihp-sg13g2.magicrc opamp.tcl

# Fixed seed, so that the generated cells keep their names from run to run.
drc off
catch {random seed 1}
snap internal
cellname rename (UNNAMED) opamp
load opamp

# ---------------------------------------------------------------- geometry
set gap       3.0
set row_gap   2.5
set pitch3    0.56
set track_w   0.5
set track_p   1.0

proc snap {v} { return [expr {round($v / 0.005) * 0.005}] }

proc rect {layer x0 y0 x1 y1} {
    box [format %.3fum [snap $x0]] [format %.3fum [snap $y0]] [format %.3fum [snap $x1]] [format %.3fum [snap $y1]]
    paint $layer
}

# ---------------------------------------------------------------- devices
# name model w(finger) l nf {d g s b}, nets as in build/opamp.spice. M1 and
# M2 are four groups of six fingers each. MX1 to MX4 are the pair's dummies,
# wholly on vss so that LVS drops them.
set devices {
    M1a  nmos 10 1    6  {midp inp tail vss}
    M1b  nmos 10 1    6  {midp inp tail vss}
    M1c  nmos 10 1    6  {midp inp tail vss}
    M1d  nmos 10 1    6  {midp inp tail vss}
    M2a  nmos 10 1    6  {midn inn tail vss}
    M2b  nmos 10 1    6  {midn inn tail vss}
    M2c  nmos 10 1    6  {midn inn tail vss}
    M2d  nmos 10 1    6  {midn inn tail vss}
    MX1  nmos 10 1    2  {vss vss vss vss}
    MX2  nmos 10 1    2  {vss vss vss vss}
    MX3  nmos 10 1    2  {vss vss vss vss}
    MX4  nmos 10 1    2  {vss vss vss vss}
    M3   nmos 10 0.5  15 {gatep vcas midp vss}
    M4   nmos 10 0.5  15 {gaten vcas midn vss}
    M5   pmos 5  2    9  {gatep pbias loadp vdd}
    M6   pmos 5  2    9  {gaten pbias loadn vdd}
    M7   pmos 5  1    11 {gatep vcmfb vdd vdd}
    M8   pmos 5  1    11 {gaten vcmfb vdd vdd}
    M9   nmos 5  1    1  {pbias ibias snpb vss}
    M10  nmos 1  0.13 1  {snpb en vss vss}
    M11  pmos 5  2    1  {pbias pbias pbdeg vdd}
    M12  pmos 5  2    1  {vcas pbias casdeg vdd}
    M13  nmos 1  2    1  {vcas vcas tail vss}
    M14  nmos 5  1    41 {tail ibias sntail vss}
    M15  nmos 10 0.13 4  {sntail en vss vss}
    M16  nmos 5  1    2  {ibias ibias snbias vss}
    M17  nmos 2  0.13 1  {snbias en vss vss}
    M18  pmos 10 0.3  20 {outp gatep outsrc vdd}
    M19  pmos 10 0.3  20 {outn gaten outsrc vdd}
    M20  nmos 5  1    20 {outp ibias snoutp vss}
    M21  nmos 5  1    20 {outn ibias snoutn vss}
    M22  nmos 5  0.13 4  {snoutp en vss vss}
    M23  nmos 5  0.13 4  {snoutn en vss vss}
    M37  pmos 10 0.13 6  {outsrc enb vdd vdd}
    MZ1  pmos 2  0.3  13 {zerop vz gatep gatep}
    MZ2  pmos 2  0.3  13 {zeron vz gaten gaten}
    MZ3  nmos 4  0.2  5  {zerop en gatep vss}
    MZ4  nmos 4  0.2  5  {zeron en gaten vss}
    M24  nmos 5  1    8  {vcmfb vcms cmsp vss}
    M25  nmos 5  1    8  {cmref vcm cmsn vss}
    M26  nmos 5  1    4  {cmsp ibias sncm vss}
    M38  nmos 5  1    4  {cmsn ibias sncm vss}
    M27  nmos 4  0.13 2  {sncm en vss vss}
    M28  pmos 5  1    4  {vcmfb vcmfb vdd vdd}
    M29  pmos 5  1    4  {cmref cmref vdd vdd}
    M30  pmos 1  0.13 1  {gatep en vdd vdd}
    M31  pmos 1  0.13 1  {gaten en vdd vdd}
    M32  pmos 1  0.13 1  {vcmfb en vdd vdd}
    M33  pmos 1  0.13 1  {cmref en vdd vdd}
    M34  pmos 1  0.13 1  {pbias en vdd vdd}
    M35  nmos 1  0.13 1  {vcas enb vss vss}
    M36  nmos 1  0.13 1  {ibias enb vss vss}
    MD1  pmos 5  1    1  {okcm vcmfb vdd vdd}
    MD2  nmos 2  1    1  {okcm ibias sncm vss}
    MD6  pmos 1  0.13 1  {okcm en vdd vdd}
    MD7  pmos 1  0.13 1  {lowcm okcm vdd vdd}
    MD8  nmos 0.5 0.13 1 {lowcm okcm vss vss}
    MD3  nmos 4  0.5  1  {gatep lowcm vss vss}
    MD4  nmos 4  0.5  1  {gaten lowcm vss vss}
    MA   pmos 10 0.3  1  {za za outsrc vdd}
    MB   pmos 2  0.3  1  {vz vz za za}
    MR   nmos 5  1    1  {vz ibias snz vss}
    MRS  nmos 1  0.13 1  {snz en vss vss}
}

# name w l {top bottom}
set resistors {
    R1   2   6.67 {vdd loadp}
    R2   2   6.67 {vdd loadn}
    R3   2   60   {vdd pbdeg}
    R10  2   60   {vdd casdeg}
    R8   0.5 6    {cmsp cmtail}
    R9   0.5 6    {cmsn cmtail}
}

# name w l(segment) segments {first last}; strings of segments in series
set strings {
    R6   0.5 38   10  {outp vcms}
    R7   0.5 38   10  {outn vcms}
}

# name w l {top bottom}; the top plate is the first node. C1 and C2 are two
# halves each, because top metal 1 wider than 30 um needs slots.
set capacitors {
    C1a  23.65 56 {zerop outp}
    C1b  23.65 56 {zerop outp}
    C2a  23.65 56 {zeron outn}
    C2b  23.65 56 {zeron outn}
    C3   26  26   {outp vcms}
    C4   26  26   {outn vcms}
    C10  28  46   {okcm vdd}
}

foreach {name model w l nf nets} $devices {
    set mos($name) [list $model $w $l $nf $nets]
}
foreach {name w l nets} $resistors {
    set res($name) [list $w $l $nets]
}
foreach {name w l count nets} $strings {
    set str($name) [list $w $l $count $nets]
}
foreach {name w l nets} $capacitors {
    set cap($name) [list $w $l $nets]
}

# ---------------------------------------------------------------- floorplan
# Rows above the channel grow upwards, rows below it downwards. The input
# pair is a common-centroid block of two rows (a = M1, b = M2) with a dummy
# at each end, and every matched pair sits mirrored about x = 0.
set rows_above {
    {M5 M7 M18 M37 M19 M8 M6}
    {M30 M34 MZ1 MZ3 MD3 M11 M28 MA MB M29 M12 MD4 MZ4 MZ2 M32 M31}
    {R3 R1 R6 R8 R9 R7 R2 R10}
    {C1a C1b C3 C10 C4 C2b C2a}
}
set rows_below {
    {MX1 M1a M2a M2b M1b MX2}
    {MX3 M2c M1c M1d M2d MX4}
    {M20 M3 M4 M21}
    {M22 M14 M23}
    {M16 M17 M9 M10 M13 M35 M36 MR M26 M24 M15 M25 M38 MRS MD1 MD2 MD6 MD7 MD8 M27 M33}
}

# footprint: width, height above the device centre, height below it
proc footprint {name} {
    global mos res str cap
    if {[info exists mos($name)]} {
        lassign $mos($name) model w l nf
        return [list [expr {max($nf * ($l + 0.38) + 3.02, 7.0)}] [expr {$w / 2.0 + 1.6}] [expr {$w / 2.0 + 3.4}]]
    } elseif {[info exists res($name)]} {
        lassign $res($name) w l
        return [list [expr {$w + 5.0}] [expr {$l / 2.0 + 1.0}] [expr {$l / 2.0 + 1.0}]]
    } elseif {[info exists str($name)]} {
        lassign $str($name) w l count
        return [list [expr {3.0 * $count + 2.0}] [expr {$l / 2.0 + 1.0}] [expr {$l / 2.0 + 1.0}]]
    } else {
        lassign $cap($name) w l
        return [list [expr {$w + 1.2}] [expr {$l / 2.0 + 0.6}] [expr {$l / 2.0 + 0.6}]]
    }
}

# ---------------------------------------------------------------- placement
set requests {}

proc place {generator name x y args} {
    box [format %.3fum [snap $x]] [format %.3fum [snap $y]] [format %.3fum [snap $x]] [format %.3fum [snap $y]]
    magic::gencell sg13g2::$generator $name {*}$args
    select cell $name
    lassign [instance list abutment] x0 y0 x1 y1
    select clear
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

# one terminal: a metal2 strap that a metal3 riser leaves from
proc want {net x0 x1 y0 y1 side} {
    global requests
    lappend requests [list $net $x0 $x1 $y0 $y1 $side]
}

proc draw_mos {name cx cy side} {
    global mos
    lassign $mos($name) model w l nf nets
    lassign $nets dnet gnet snet bnet
    set pitch [expr {$l + 0.38}]
    set edge [expr {$nf / 2.0 * $pitch}]

    # the generator centres its bounding box, which for a PMOS is its nwell
    if {$model eq "pmos"} {
        set hx [expr {$edge + 0.46}]
        set lift 0.065
    } else {
        set hx [expr {$edge + 0.15}]
        set lift 0.0
    }
    set hy [expr {$w / 2.0 + ($model eq "pmos" ? 0.34 : 0.275)}]
    set at [place sg13_lv_$model $name [expr {$cx - $hx}] [expr {$cy - $lift - $hy}] w $w l $l nf $nf m 1 \
                guard 0 conn_gates 1 botc 0 viasrc 0 viadrn 0 viagate 0]
    set cx [lindex $at 0]
    set cy [expr {[lindex $at 1] + $lift}]
    set bottom [expr {$cy - 0.095 - $w / 2.0}]
    set top    [expr {$cy - 0.095 + $w / 2.0}]
    set half   [expr {[lindex [footprint $name] 0] / 2.0}]
    set left   [expr {$cx - $half}]
    set right  [expr {$cx + $half}]
    set level1 [expr {$bottom - 0.9}]
    set level2 [expr {$bottom - 1.8}]
    set level3 [expr {$bottom - 2.7}]

    # drains and sources
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$cx + ($k - $nf / 2.0) * $pitch}]
        set level [expr {$k % 2 ? $level2 : $level1}]
        rect metal1 [expr {$xk - 0.13}] [expr {$level - 0.5}] [expr {$xk + 0.13}] [expr {$bottom + 0.1}]
        rect via1   [expr {$xk - 0.1}] [expr {$level - 0.4}] [expr {$xk + 0.1}] $level
    }
    rect metal2 $left [expr {$level1 - 0.4}] $right $level1
    rect metal2 $left [expr {$level2 - 0.4}] $right $level2

    # body tap under the device
    set x0 [expr {$cx - $edge - 0.2}]
    set x1 [expr {$cx + $edge + 0.2}]
    if {$model eq "pmos"} {
        rect nwell [expr {$x0 - 0.26}] [expr {$level3 - 0.71}] [expr {$x1 + 0.26}] $bottom
        set tap nsubdiff
    } else {
        set tap psubdiff
    }
    rect $tap       $x0 [expr {$level3 - 0.4}] $x1 $level3
    rect ${tap}cont [expr {$x0 + 0.07}] [expr {$level3 - 0.28}] [expr {$x1 - 0.07}] [expr {$level3 - 0.12}]
    rect metal1     $x0 [expr {$level3 - 0.4}] $x1 $level3
    rect via1       [expr {$x0 + 0.05}] [expr {$level3 - 0.35}] [expr {$x1 - 0.05}] [expr {$level3 - 0.05}]
    rect metal2 $left [expr {$level3 - 0.4}] $right $level3

    # gate
    set gate [expr {$top + 1.4}]
    rect metal1 [expr {$cx - 0.2}] [expr {$top + 0.14}] [expr {$cx + 0.2}] [expr {$gate + 0.1}]
    rect via1   [expr {$cx - 0.15}] [expr {$gate - 0.4}] [expr {$cx + 0.15}] $gate
    rect metal2 $left [expr {$gate - 0.4}] $right $gate

    # neighbouring straps on one net share a riser, joined at the left end
    set straps [list [list $gnet $gate] [list $dnet $level1] [list $snet $level2] [list $bnet $level3]]
    set runs {}
    foreach strap $straps {
        if {[llength $runs] && [lindex $runs end 0 0] eq [lindex $strap 0]} {
            lset runs end [list {*}[lindex $runs end] $strap]
        } else {
            lappend runs [list $strap]
        }
    }
    foreach run $runs {
        set net [lindex $run 0 0]
        set high [lindex $run 0 1]
        set low [lindex $run end 1]
        if {[llength $run] > 1} {
            rect metal2 $left [expr {$low - 0.4}] [expr {$left + 0.4}] $high
        }
        set y1 [expr {$side eq "above" ? $low : $high}]
        want $net [expr {$left + 0.4}] $right [expr {$y1 - 0.4}] $y1 $side
    }
}

# a resistor head: strap from x0 to x1 at the head of the body
proc head {cy l end} {
    return [expr {$cy + $end * ($l / 2.0 + 0.24)}]
}

proc draw_res {name x y side} {
    global res
    lassign $res($name) w l nets
    lassign [place rppd $name $x $y w $w l $l m 1 bar 0 guard 0] rx ry
    foreach end {1 -1} net $nets {
        set yh [head $ry $l $end]
        rect metal2 [expr {$rx - 2.0}] [expr {$yh - 0.2}] [expr {$rx + 2.0}] [expr {$yh + 0.2}]
        want $net [expr {$rx - 2.0}] [expr {$rx + 2.0}] [expr {$yh - 0.2}] [expr {$yh + 0.2}] $side
    }
}

# segments side by side, joined at alternate ends
proc draw_string {name x cy side} {
    global str
    lassign $str($name) w l count nets
    set centres {}
    for {set i 0} {$i < $count} {incr i} {
        lappend centres [place rppd ${name}_$i [expr {$x + 3.0 * $i}] $cy w $w l $l m 1 bar 0 guard 0]
    }
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lindex $centres $i] xa ya
        lassign [lindex $centres [expr {$i + 1}]] xb yb
        set end [expr {$i % 2 ? -1 : 1}]
        set yh [head $ya $l $end]
        rect metal2 [expr {$xa - 0.3}] [expr {$yh - 0.2}] [expr {$xb + 0.3}] [expr {$yh + 0.2}]
    }
    lassign [lindex $centres 0] xa ya
    set yh [head $ya $l -1]
    rect metal2 [expr {$xa - 2.6}] [expr {$yh - 0.2}] [expr {$xa + 0.3}] [expr {$yh + 0.2}]
    want [lindex $nets 0] [expr {$xa - 2.6}] [expr {$xa + 0.3}] [expr {$yh - 0.2}] [expr {$yh + 0.2}] $side
    lassign [lindex $centres end] xa ya
    set end [expr {($count - 2) % 2 ? 1 : -1}]
    set yh [head $ya $l $end]
    rect metal2 [expr {$xa - 0.3}] [expr {$yh - 0.2}] [expr {$xa + 2.6}] [expr {$yh + 0.2}]
    want [lindex $nets 1] [expr {$xa - 0.3}] [expr {$xa + 2.6}] [expr {$yh - 0.2}] [expr {$yh + 0.2}] $side
}

set plates {}
proc draw_cap {name cx cy} {
    global cap plates
    lassign $cap($name) w l nets
    set at [place cap_cmim $name [expr {$cx - $w / 2.0 - 0.6}] [expr {$cy - $l / 2.0 - 0.6}] w $w l $l lmax 75 wmax 75]
    lassign $at cx cy
    lappend plates [list [lindex $nets 0] top    [expr {$cx - $w / 4.0}] $cy]
    lappend plates [list [lindex $nets 1] bottom [expr {$cx + $w / 4.0}] [expr {$cy - $l / 2.0 - 0.6}]]
}

proc place_row {items ybase dir side} {
    global gap mos res str cap
    set total [expr {-$gap}]
    set up 0
    set down 0
    foreach item $items {
        lassign [footprint $item] fw fu fd
        set total [expr {$total + $fw + $gap}]
        set up [expr {max($up, $fu)}]
        set down [expr {max($down, $fd)}]
    }
    set cy [expr {$dir > 0 ? $ybase + $down : $ybase - $up}]
    set x [expr {-$total / 2.0}]
    foreach item $items {
        lassign [footprint $item] fw fu fd
        set cx [expr {$x + $fw / 2.0}]
        if {[info exists mos($item)]} {
            draw_mos $item $cx $cy $side
        } elseif {[info exists res($item)]} {
            lassign $res($item) w l
            draw_res $item [expr {$cx - $w / 2.0 - 0.5}] [expr {$cy - $l / 2.0 - 0.5}] $side
        } elseif {[info exists str($item)]} {
            lassign $str($item) w l
            draw_string $item [expr {$x + 1.0}] [expr {$cy - $l / 2.0 - 0.5}] $side
        } else {
            draw_cap $item $cx $cy
        }
        set x [expr {$x + $fw + $gap}]
    }
    return [expr {$dir > 0 ? $cy + $up : $cy - $down}]
}

# ---------------------------------------------------------------- channel
# Each net has a track in the upper half of the channel for the rows above
# and one in the lower half for the rows below, so that risers from the two
# sides never share a column. A net on both sides has its two tracks joined
# by a link where their spans overlap.
set nets {inp inn outp outn vcm ibias en enb vdd vss midp midn tail vcas gatep gaten
          pbias loadp loadn vcmfb snpb pbdeg casdeg sntail snbias outsrc snoutp snoutn
          zerop zeron vz vcms cmsp cmsn cmtail cmref sncm okcm lowcm za snz}

proc row_nets {rows} {
    global mos res str cap
    set found {}
    foreach row $rows {
        foreach item $row {
            if {[info exists mos($item)]} {
                lappend found {*}[lindex $mos($item) 4]
            } elseif {[info exists res($item)]} {
                lappend found {*}[lindex $res($item) 2]
            } elseif {[info exists str($item)]} {
                lappend found {*}[lindex $str($item) 3]
            } else {
                lappend found {*}[lindex $cap($item) 2]
            }
        }
    }
    return [lsort -unique $found]
}
set upper [lmap net $nets {expr {$net in [row_nets $rows_above] ? $net : [continue]}}]
set lower [lmap net $nets {expr {$net in [row_nets $rows_below] ? $net : [continue]}}]
foreach net $nets {
    if {$net ni $upper && $net ni $lower} {
        error "net $net is on no row"
    }
}

set channel [expr {([llength $upper] + [llength $lower]) * $track_p + 2.0}]
set i 0
foreach net $lower {
    set track_below($net) [expr {-$channel / 2.0 + 0.5 + $i * $track_p + $track_w / 2.0}]
    incr i
}
incr i
foreach net $upper {
    set track_above($net) [expr {-$channel / 2.0 + 0.5 + $i * $track_p + $track_w / 2.0}]
    incr i
}

set y [expr {$channel / 2.0 + $row_gap}]
foreach row $rows_above {
    set y [expr {[place_row $row $y 1 above] + $row_gap}]
}
set y [expr {-$channel / 2.0 - $row_gap}]
foreach row $rows_below {
    set y [expr {[place_row $row $y -1 below] - $row_gap}]
}

# ---------------------------------------------------------------- risers
# Each terminal gets a metal3 riser to its net's metal4 track. A column is
# taken only where no other riser overlaps it in height, narrowest strap first.
# A column with a free one on each side is preferred, to keep coupling down.
set risers {}
proc free {x ylo yhi {space 1}} {
    global risers pitch3
    foreach used $risers {
        lassign $used xu lo hi
        if {abs($x - $xu) < $space * $pitch3 - 0.01 && $ylo < $hi + 0.3 && $yhi > $lo - 0.3} {
            return 0
        }
    }
    return 1
}

proc riser {net x ylo yhi yt} {
    global risers reach
    lappend risers [list $x $ylo $yhi]
    rect metal3 [expr {$x - 0.15}] $ylo [expr {$x + 0.15}] $yhi
    rect via3   [expr {$x - 0.15}] [expr {$yt - 0.15}] [expr {$x + 0.15}] [expr {$yt + 0.15}]
    lappend reach($net,[expr {$yt}]) $x
}

set order [lsort -real -index end [lmap r $requests {list {*}$r [expr {[lindex $r 2] - [lindex $r 1]}]}]]
foreach request $order {
    lassign $request net x0 x1 y0 y1 side
    if {$side eq "above"} {
        set yt $track_above($net)
        set ylo [expr {$yt - 0.25}]
        set yhi [expr {$y1 + 0.1}]
    } else {
        set yt $track_below($net)
        set ylo [expr {$y0 - 0.1}]
        set yhi [expr {$yt + 0.25}]
    }
    set found ""
    set middle [expr {($x0 + $x1) / 2.0}]
    set first [expr {int(ceil(($x0 + 0.3) / $pitch3))}]
    set last [expr {int(floor(($x1 - 0.3) / $pitch3))}]
    set columns {}
    for {set k $first} {$k <= $last} {incr k} {
        lappend columns [list [snap [expr {$k * $pitch3}]] [expr {abs($k * $pitch3 - $middle)}]]
    }
    foreach space {2 1} {
        foreach column [lsort -real -index 1 $columns] {
            set x [lindex $column 0]
            if {[free $x $ylo $yhi $space]} {
                set found $x
                break
            }
        }
        if {$found ne ""} break
    }
    if {$found eq ""} {
        error "no column for $net between $x0 and $x1 at $y0"
    }
    riser $net $found $ylo $yhi $yt
    rect via2 [expr {$found - 0.15}] $y0 [expr {$found + 0.15}] $y1
}

# Capacitor plates come down on metal5 (bottom) and top metal 2 (top). Top
# metal 1 must not leave the plate, because Magic takes such a wire for an
# unrelated one near the MIM (MIM.e).
foreach plate $plates {
    lassign $plate net kind x y
    set yt $track_above($net)
    if {$kind eq "bottom"} {
        rect metal5 [expr {$x - 0.5}] [expr {$yt - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.3}]
    } else {
        rect via6   [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
        rect metal7 [expr {$x - 1.0}] [expr {$yt + 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
        rect metal6 [expr {$x - 1.0}] [expr {$yt - 1.0}] [expr {$x + 1.0}] [expr {$yt + 3.0}]
        rect via6   [expr {$x - 1.0}] [expr {$yt + 1.0}] [expr {$x + 1.0}] [expr {$yt + 3.0}]
        rect metal5 [expr {$x - 0.7}] [expr {$yt - 0.7}] [expr {$x + 0.7}] [expr {$yt + 0.7}]
        rect via5   [expr {$x - 0.5}] [expr {$yt - 0.5}] [expr {$x + 0.5}] [expr {$yt + 0.5}]
    }
    rect via4 [expr {$x - 0.15}] [expr {$yt - 0.15}] [expr {$x + 0.15}] [expr {$yt + 0.15}]
    lappend reach($net,[expr {$yt}]) $x
}

# links between the two tracks of a net, where their spans overlap
foreach net $nets {
    if {$net ni $upper || $net ni $lower} continue
    set above [lsort -real $reach($net,[expr {$track_above($net)}])]
    set below [lsort -real $reach($net,[expr {$track_below($net)}])]
    set middle [expr {(max([lindex $above 0], [lindex $below 0]) + min([lindex $above end], [lindex $below end])) / 2.0}]
    set ylo [expr {$track_below($net) - 0.25}]
    set yhi [expr {$track_above($net) + 0.25}]
    set columns {}
    for {set k -600} {$k <= 600} {incr k} {
        lappend columns [list [snap [expr {$k * $pitch3}]] [expr {abs($k * $pitch3 - $middle)}]]
    }
    foreach column [lsort -real -index 1 $columns] {
        set x [lindex $column 0]
        if {[free $x $ylo $yhi]} break
    }
    riser $net $x $ylo $yhi $track_below($net)
    rect via3 [expr {$x - 0.15}] [expr {$track_above($net) - 0.15}] [expr {$x + 0.15}] [expr {$track_above($net) + 0.15}]
    lappend reach($net,[expr {$track_above($net)}]) $x
}

# ---------------------------------------------------------------- tracks
foreach key [array names reach] {
    lassign [split $key ,] net yt
    set xs [lsort -real $reach($key)]
    set x0 [expr {[lindex $xs 0] - 0.5}]
    rect metal4 $x0 [expr {$yt - $track_w / 2.0}] [expr {[lindex $xs end] + 0.5}] [expr {$yt + $track_w / 2.0}]
    set port_at($net) [list $x0 $yt]
}

# ---------------------------------------------------------------- ports
set index 1
foreach net {inp inn outp outn vcm ibias en enb vdd vss} {
    lassign $port_at($net) x yt
    box [format %.3fum [snap $x]] [format %.3fum [snap [expr {$yt - 0.25}]]] \
        [format %.3fum [snap [expr {$x + 0.5}]]] [format %.3fum [snap [expr {$yt + 0.25}]]]
    label $net c metal4
    port make $index
    incr index
}

# inner nets keep their schematic names in the extracted netlist, for probes
foreach net $nets {
    if {$net in {inp inn outp outn vcm ibias en enb vdd vss}} continue
    lassign $port_at($net) x yt
    box [format %.3fum [snap $x]] [format %.3fum [snap [expr {$yt - 0.25}]]] \
        [format %.3fum [snap [expr {$x + 0.5}]]] [format %.3fum [snap [expr {$yt + 0.25}]]]
    label $net c metal4
}

# ---------------------------------------------------------------- output
select top cell
writeall force
gds write opamp.gds
quit -noprompt
