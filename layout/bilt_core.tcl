# DEVICE SIZES (um)
set switch_w 6           ;# XM1, XM2P, XM2N: per finger, two fingers
set bulk_n_w 3           ;# XMBN
set bulk_p_w 6           ;# XMBP
set bulk_ground_w 1      ;# XMBG
set keeper_w 6           ;# XMBK
set keeper_l 0.15
set boot_cap 8.5         ;# XCB
set charge_w 6           ;# XMC
set bottom_hold_w 8      ;# XMB
set delay_n_w 0.42       ;# XDN
set delay_p_w 0.84       ;# XDP
set delay_cap 3          ;# XCD
set ground_n_w 2         ;# XGN
set ground_p_w 0.42      ;# XGP
set ground_cap 4         ;# XCG
set gate_p_w 6           ;# XMT
set pgate_up_w 3         ;# XMPU
set pgate_down_w 0.42    ;# XMPD
set pgate_cap 3.5        ;# XCP
set md_w 6               ;# XMD
set follower_w 1.5       ;# XMPF
set protect_w 8          ;# XMPROT: per finger, two fingers
set off_w 4              ;# XMOFF
set guard_hold_w 2       ;# XMHOLD
set guard_cap 2          ;# XCGUARD
set track_cap 2          ;# XCTRK
set precharge_w 18       ;# XPREP, XPREN: per finger, four fingers
set cancel_w 10          ;# XCANP, XCANN: per finger, two fingers
set cancel_n_w 3         ;# XCANDN
set cancel_p_w 2         ;# XCANDP
set high_vt {PREP PREN CANP CANN}  ;# drawn as pfet_01v8_hvt
set dummy_bulk_w 4       ;# XMAP, XMAN
set hold_unit 5          ;# XCHP*, XCHN*
set hold_units 14        ;# a side, as a 4 x 7 checkerboard
set hold_rows 4
set hold_columns 7

# ROUTING
set track_pitch 1.4      ;# metal3 buses, 0.4 um wide

set out bilt_core

# DRAWING PRIMITIVES
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1,$x2)}]] [format %.3fum [expr {min($y1,$y2)}]] \
        [format %.3fum [expr {max($x1,$x2)}]] [format %.3fum [expr {max($y1,$y2)}]]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    rect m2 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x-0.14}] [expr {$y-0.19}] [expr {$x+0.14}] [expr {$y+0.19}]
    rect m3 [expr {$x-0.19}] [expr {$y-0.165}] [expr {$x+0.19}] [expr {$y+0.165}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x-0.21}] [expr {$y-0.16}] [expr {$x+0.21}] [expr {$y+0.16}]
    rect m4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

proc via4 {x y} {
    rect m4 [expr {$x-0.6}] [expr {$y-0.6}] [expr {$x+0.6}] [expr {$y+0.6}]
    rect m5 [expr {$x-0.8}] [expr {$y-0.8}] [expr {$x+0.8}] [expr {$y+0.8}]
    rect via4 [expr {$x-0.59}] [expr {$y-0.59}] [expr {$x+0.59}] [expr {$y+0.59}]
}

proc tap_via {x y} {
    rect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    via1 $x $y
}

proc generate {cell device params} {
    load $cell -force
    box values 0 0 0 0
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $params]
}

proc place {cell x y {orient ""}} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    } else {
        getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y] $orient
    }
}

# ROW BUILDER
# Each item is one device, one MIM or one deep n-well tub of devices. Items sit side by side
# on y = 0. Drain, source, tap and capacitor terminals run straight up to a bus in the top
# channel, gates straight down to a bus in the bottom channel. Buses are metal3 tracks whose
# order is given by hand for each row.
proc footprint {item} {
    set kind [dict get $item kind]
    switch $kind {
        nfet - pfet {
            set w [dict get $item w]
            set l [dict get $item l]
            set nf [expr {[dict exists $item nf] ? [dict get $item nf] : 1}]
            if {$nf > 1} {set hx [expr {1.26 + ($nf - 2)*0.24}]} else {set hx [expr {$l/2.0 + 0.925}]}
            if {$kind eq "pfet"} {
                set hx [expr {$hx + 0.055}]
                return [list $hx [expr {$w/2.0 + 1.095}]]
            }
            return [list $hx [expr {$w/2.0 + 0.995}]]
        }
        cap {
            set s [dict get $item size]
            return [list [expr {($s + 1.86)/2.0}] [expr {$s/2.0 + 0.2}]]
        }
        tub {
            set inner [row_width [dict get $item items]]
            set hy 0
            foreach sub [dict get $item items] {
                set hy [expr {max($hy, [lindex [footprint $sub] 1])}]
            }
            return [list [expr {$inner/2.0 + 2.67}] [expr {$hy + 2.67}]]
        }
    }
}

proc gap {a b} {
    set pair [lsort [list [dict get $a kind] [dict get $b kind]]]
    switch -- $pair {
        {nfet nfet} {return 0.8}
        {nfet pfet} {return 1.2}
        {pfet pfet} {return 1.6}
        {nfet tub} {return 1.2}
        {pfet tub} {return 3.6}
        {tub tub} {return 4.2}
        default {return 1.4}
    }
}

proc row_width {items} {
    set width 0
    set previous ""
    foreach item $items {
        if {$previous ne ""} {set width [expr {$width + [gap $previous $item]}]}
        set width [expr {$width + 2*[lindex [footprint $item] 0]}]
        set previous $item
    }
    return $width
}

# Draws the items from x0 and returns the terminals as {net x y side layer}.
proc draw_row {prefix items x0} {
    set terminals {}
    set x $x0
    set previous ""
    global placed
    foreach item $items {
        if {$previous ne ""} {set x [expr {$x + [gap $previous $item]}]}
        set hx [lindex [footprint $item] 0]
        set xc [expr {$x + $hx}]
        dict set placed $prefix[dict get $item name] [list $x [expr {$xc + $hx}]]
        set terminals [concat $terminals [draw_item $prefix $item $xc]]
        set x [expr {$xc + $hx}]
        set previous $item
    }
    return $terminals
}

proc draw_item {prefix item xc} {
    global row_cell tubs high_vt
    set kind [dict get $item kind]
    set name $prefix[dict get $item name]
    set terminals {}
    switch $kind {
        nfet - pfet {
            set w [dict get $item w]
            set l [dict get $item l]
            set nf [expr {[dict exists $item nf] ? [dict get $item nf] : 1}]
            set params [list w $w l $l nf $nf]
            set device sky130_fd_pr__${kind}_01v8
            if {[dict get $item name] in $high_vt} {append device _hvt}
            generate $name $device $params
            load $row_cell
            place $name $xc 0
            set lift [expr {$kind eq "nfet" ? 0.275 : 0.32}]

            # drain and source columns, 0.48 um apart between fingers
            if {$nf > 1} {
                set columns {}
                for {set k 0} {$k <= $nf} {incr k} {lappend columns [expr {($k - $nf/2.0)*0.48}]}
                set rx [expr {1.135 + ($nf - 2)*0.24}]
            } else {
                set offset [expr {$l/2.0 + 0.145}]
                set columns [list -$offset $offset]
                set rx [expr {$l/2.0 + 0.8}]
            }
            set yv [expr {max($w/2.0 - 0.18, 0.0)}]
            foreach column $columns net [dict get $item columns] {
                set xv [expr {$xc + $column}]
                via1 $xv $yv
                lappend terminals [list $net $xv $yv top m2]
            }

            # gate, from the bottom contacts
            # The generator contacts the fingers' poly at alternate ends, even fingers at the
            # bottom, so the odd fingers are joined to them by a poly bar under the channel.
            set fingers {}
            for {set k 0} {$k < $nf} {incr k} {lappend fingers [expr {$xc + ($k - ($nf - 1)/2.0)*0.48}]}
            set yg [expr {-($w/2.0 + $lift + 0.1)}]
            set yt [expr {$w/2.0 + $lift}]
            if {$nf > 1} {
                set reach [expr {($nf - 1)*0.24 + 0.165}]
                rect poly [expr {$xc-$reach}] [expr {-($w/2.0 + 0.44)}] [expr {$xc+$reach}] [expr {-($w/2.0 + 0.13)}]
            }
            foreach xf $fingers k [lsearch -all $fingers *] {
                if {$k % 2 == 0} {
                    rect m1 [expr {$xf-0.145}] [expr {$yg-0.18}] [expr {$xf+0.145}] [expr {$yg+0.18}]
                    via1 $xf $yg
                    lappend terminals [list [dict get $item gate] $xf $yg bottom m2]
                } else {
                    # the unused top gate contact is below metal1's minimum area
                    rect m1 [expr {$xf-0.145}] [expr {$yt-0.115}] [expr {$xf+0.145}] [expr {$yt+0.2}]
                }
            }
            if {$nf == 1} {
                rect m1 [expr {$xc-0.145}] [expr {$yt-0.115}] [expr {$xc+0.145}] [expr {$yt+0.2}]
            }

            # body, from the guard ring
            set ry [expr {$kind eq "nfet" ? $w/2.0 + 0.785 : $w/2.0 + 0.83}]
            set xr [expr {$xc - $rx + 0.085}]
            tap_via $xr $ry
            lappend terminals [list [dict get $item body] $xr $ry top m2]
        }
        cap {
            set s [dict get $item size]
            generate $name sky130_fd_pr__cap_mim_m3_1 [list w $s l $s]
            load $row_cell
            place $name $xc 0
            set r [expr {($s + 1.86)/2.0}]
            set xt [expr {$xc - $r + 0.645}]
            lappend terminals [list [dict get $item top] $xt [expr {$s/2.0 - 0.5}] top m4]
            set xb [expr {$xc + $r - 0.26}]
            lappend terminals [list [dict get $item bottom] $xb [expr {$s/2.0 - 0.2}] top m4]
        }
        tub {
            set inner [row_width [dict get $item items]]
            lassign [footprint $item] hx hy
            set x0 [expr {$xc - $inner/2.0}]
            set terminals [draw_row $prefix [dict get $item items] $x0]
            lappend tubs [list [dict get $item well] $xc]

            # isolated p-well, then the n-well ring with its tap on the deep n-well's edge
            set px [expr {$inner/2.0 + 0.3}]
            set py [expr {$hy - 2.37}]
            set gx [expr {2*($px + 1.185)}]
            set gy [expr {2*($py + 1.185)}]
            rect dnwell [expr {$xc-$gx/2.0}] [expr {-$gy/2.0}] [expr {$xc+$gx/2.0}] [expr {$gy/2.0}]
            box values [format %.3fum $xc] 0 [format %.3fum $xc] 0
            set ring [dict merge $sky130::ruleset [dict create plus_diff_type nsd plus_contact_type nsc \
                sub_type nwell guard_sub_type nwell guard_sub_surround 1.1]]
            sky130::guard_ring $gx $gy $ring
            # the ring fills its inside with n-well
            rect pwell [expr {$xc-$px}] [expr {-$py}] [expr {$xc+$px}] $py
            set xr [expr {$xc - $gx/2.0}]
            set yr [expr {$gy/2.0}]
            tap_via $xr $yr
            lappend terminals [list VDD $xr $yr top m2]
        }
    }
    return $terminals
}

# Draws the buses and the stubs that reach them. tracks is a dict of side -> tracks, nearest
# first, each track a list of nets whose spans must not overlap; extend is a dict of net -> x
# positions that the bus must also reach. Returns a dict of side,net -> y.
proc draw_buses {terminals tracks top bottom extend} {
    global track_pitch
    set pitch $track_pitch
    set ys {}
    set k 0
    foreach track [dict get $tracks top] {
        foreach net $track {dict set ys top,$net [expr {$top + 1.0 + $k*$pitch}]}
        incr k
    }
    set k 0
    foreach track [dict get $tracks bottom] {
        foreach net $track {dict set ys bottom,$net [expr {$bottom - 1.0 - $k*$pitch}]}
        incr k
    }
    set spans {}
    foreach terminal $terminals {
        lassign $terminal net x y side layer
        if {![dict exists $ys $side,$net]} {error "no $side track for $net"}
        set yb [dict get $ys $side,$net]
        if {$layer eq "m2"} {
            rect m2 [expr {$x-0.13}] $y [expr {$x+0.13}] $yb
            via2 $x $yb
        } else {
            rect m4 [expr {$x-0.2}] $y [expr {$x+0.2}] $yb
            via3 $x $yb
        }
        dict lappend spans $side,$net $x
    }
    dict for {net xs} $extend {
        foreach side {top bottom} {
            if {[dict exists $ys $side,$net]} {
                foreach x $xs {dict lappend spans $side,$net $x}
            }
        }
    }
    dict for {key xs} $spans {
        set y [dict get $ys $key]
        set xs [lsort -real $xs]
        rect m3 [expr {[lindex $xs 0]-0.25}] [expr {$y-0.2}] [expr {[lindex $xs end]+0.25}] [expr {$y+0.2}]
    }
    return $ys
}

proc row_height {items} {
    set hy 0
    foreach item $items {set hy [expr {max($hy, [lindex [footprint $item] 1])}]}
    return $hy
}

# SWITCH
# One side's bootstrapped switch, built once and placed twice, the second mirrored.
set switch_items [list \
    [dict create kind pfet name MBP w $bulk_p_w l 0.15 columns {IN WELL} gate BLKB body IN] \
    [dict create kind nfet name MBK w $keeper_w l $keeper_l columns {WELL VSS} gate BLKB body VSS] \
    [dict create kind nfet name MBG w $bulk_ground_w l 0.15 columns {WELL VSS} gate BGND body VSS] \
    [dict create kind tub name T1 well WELL items [list \
        [dict create kind nfet name M1 w $switch_w l 0.15 nf 2 columns {IN H IN} gate GATE body WELL] \
        [dict create kind nfet name MBN w $bulk_n_w l 0.15 columns {IN WELL} gate BLK body WELL]]] \
    [dict create kind tub name T2 well BOTTOM items [list \
        [dict create kind nfet name MD w $md_w l 0.15 columns {IN BOTTOM} gate GATE body BOTTOM] \
        [dict create kind nfet name MPF w $follower_w l 0.15 columns {PGATE BOTTOM} gate GATE body BOTTOM]]] \
    [dict create kind tub name T3 well GUARD items [list \
        [dict create kind nfet name MPROT w $protect_w l 0.15 nf 2 columns {GUARD GATE GUARD} gate VDD body GUARD]]] \
    [dict create kind pfet name MT w $gate_p_w l 0.15 columns {GATE TOP} gate PGATE body TOP] \
    [dict create kind pfet name MC w $charge_w l 0.15 columns {TOP VDD} gate GATE body TOP] \
    [dict create kind cap name CB size $boot_cap top TOP bottom BOTTOM] \
    [dict create kind nfet name MB w $bottom_hold_w l 0.15 columns {BOTTOM VSS} gate GROUND body VSS] \
    [dict create kind nfet name MPD w $pgate_down_w l 0.15 columns {PGATE BOTTOM} gate TRK body VSS] \
    [dict create kind pfet name MPU w $pgate_up_w l 0.15 columns {PGATE VDD} gate TRK body VDD] \
    [dict create kind cap name CP size $pgate_cap top PGATE bottom VSS] \
    [dict create kind nfet name MOFF w $off_w l 0.15 columns {GUARD VSS} gate TRKB body VSS] \
    [dict create kind pfet name MHOLD w $guard_hold_w l 0.15 columns {GUARD VDD} gate TRKB body VDD] \
    [dict create kind cap name CGUARD size $guard_cap top GUARD bottom VSS] \
    [dict create kind cap name CTRK size $track_cap top GUARD bottom TRK] \
    [dict create kind nfet name DN w $delay_n_w l 0.15 columns {DELAY VSS} gate TRKB body VSS] \
    [dict create kind pfet name DP w $delay_p_w l 0.15 columns {DELAY VDD} gate TRKB body VDD] \
    [dict create kind cap name CD size $delay_cap top DELAY bottom VSS] \
    [dict create kind nfet name GN w $ground_n_w l 0.15 columns {GROUND VSS} gate DELAY body VSS] \
    [dict create kind pfet name GP w $ground_p_w l 0.15 columns {GROUND VDD} gate DELAY body VDD] \
    [dict create kind cap name CG size $ground_cap top GROUND bottom VSS] \
]

# Nearest track first. The bootstrap nets take the nearest tracks, sharing them with H, WELL and
# IN, which end before them, so that their stubs stay short and their neighbours move with the
# input in track. The phases and supplies run on to the cell's inner edge.
set switch_tracks [dict create \
    top {{H GATE} {WELL BOTTOM} {IN TOP} PGATE TRK VDD GUARD DELAY VSS GROUND} \
    bottom {GATE PGATE BLK BGND BLKB TRKB TRK DELAY VDD GROUND}]
set switch_shared {BLK BGND BLKB TRKB TRK VDD VSS}
set switch_joined {GATE PGATE}
set switch_joined_inner {DELAY GROUND}

set row_cell switch
set tubs {}
set placed {}
load switch -force
set switch_terminals [draw_row sw_ $switch_items 0]
load switch
set switch_tubs $tubs
set switch_width [row_width $switch_items]
set switch_top [row_height $switch_items]

# Trunks join the nets found on both channels. GATE and PGATE cross the row in the gaps
# beside the third tub, amid their devices, and DELAY and GROUND stand at the inner end beside
# theirs, two pitches apart, so that every bus stays short. H and IN leave downwards at the outer end, kept apart
# because every femtofarad from IN to H on one side is differential feedthrough.
proc gap_centre {left right} {
    global placed
    return [expr {([lindex [dict get $placed $left] 1] + [lindex [dict get $placed $right] 0])/2.0}]
}
set extend [dict create GATE [gap_centre sw_T2 sw_T3] PGATE [gap_centre sw_T3 sw_MT]]
set x_h -2.0
set x_in [expr {$x_h - 4.0}]
dict set extend IN $x_in
dict set extend H $x_h
set k 0
foreach net $switch_joined_inner {
    dict set extend $net [expr {$switch_width + 0.8 + 2*$k*$track_pitch}]
    incr k
}
foreach net $switch_shared {dict lappend extend $net [expr {$switch_width + 1.0}]}
set switch_ys [draw_buses $switch_terminals $switch_tracks $switch_top -$switch_top $extend]
foreach net [concat $switch_joined $switch_joined_inner] {
    set x [dict get $extend $net]
    set y1 [dict get $switch_ys bottom,$net]
    set y2 [dict get $switch_ys top,$net]
    rect m4 [expr {$x-0.2}] $y1 [expr {$x+0.2}] $y2
    via3 $x $y1
    via3 $x $y2
}
set switch_low [expr {-$switch_top - 1.0 - [llength [dict get $switch_tracks bottom]]*$track_pitch}]
foreach net {IN H} x [list $x_in $x_h] {
    set y [dict get $switch_ys top,$net]
    rect m4 [expr {$x-0.2}] $switch_low [expr {$x+0.2}] $y
    via3 $x $y
}

# HOLD ROW
set hold_items [list \
    [dict create kind tub name TP well WELLP items [list \
        [dict create kind nfet name M2P w $switch_w l 0.15 nf 2 columns {INN HP INN} gate VSS body WELLP]]] \
    [dict create kind nfet name MAP w $dummy_bulk_w l 0.15 columns {WELLP VSS} gate VDD body VSS] \
    [dict create kind pfet name PREP w $precharge_w l 0.15 nf 4 columns {VDD HP VDD HP VDD} gate PREB body VDD] \
    [dict create kind pfet name CANP w $cancel_w l 0.15 nf 2 columns {HP HP HP} gate CANCEL body VDD] \
    [dict create kind nfet name CANDN w $cancel_n_w l 0.15 columns {VSS CANCEL} gate PREB body VSS] \
    [dict create kind pfet name CANDP w $cancel_p_w l 0.15 columns {CANCEL VDD} gate PREB body VDD] \
    [dict create kind pfet name CANN w $cancel_w l 0.15 nf 2 columns {HN HN HN} gate CANCEL body VDD] \
    [dict create kind pfet name PREN w $precharge_w l 0.15 nf 4 columns {VDD HN VDD HN VDD} gate PREB body VDD] \
    [dict create kind nfet name MAN w $dummy_bulk_w l 0.15 columns {VSS WELLN} gate VDD body VSS] \
    [dict create kind tub name TN well WELLN items [list \
        [dict create kind nfet name M2N w $switch_w l 0.15 nf 2 columns {INP HN INP} gate VSS body WELLN]]] \
]
set hold_tracks [dict create \
    top {HP HN WELLP WELLN VSS VDD INP INN CANCEL} \
    bottom {PREB VDD CANCEL VSS}]

set center_gap 12.0
set center [expr {$switch_width + $center_gap/2.0}]
set right_edge [expr {2*$switch_width + $center_gap}]
set hold_width [row_width $hold_items]
set hold_top [row_height $hold_items]
set hold_y [expr {$switch_low - 6.0 - 1.0 - [llength [dict get $hold_tracks top]]*$track_pitch - $switch_top}]

set row_cell hold
set tubs {}
load hold -force
set hold_terminals [draw_row hold_ $hold_items [expr {-$hold_width/2.0}]]
load hold
set hold_tubs $tubs
set hold_extend [dict create \
    INP [expr {$x_in - $center}] HP [expr {$x_h - $center}] \
    INN [expr {$center - $x_in}] HN [expr {$center - $x_h}] \
    VDD [list -1.0 1.0 [expr {$x_in - $center}] [expr {$center - $x_in}]] \
    VSS [list -1.0 1.0 0 [expr {$x_in - $center}] [expr {$center - $x_in}]] \
    CANCEL 0]
# The supply tracks run the full width between the hold nodes and the inputs as shields, and
# the channels start at the switch row's height so that M1 and its dummy get equal stubs.
set hold_ys [draw_buses $hold_terminals $hold_tracks $switch_top -$hold_top $hold_extend]
set hold_low [expr {-$hold_top - 1.0 - [llength [dict get $hold_tracks bottom]]*$track_pitch}]

# the cancelling gate's two buses meet on metal4 at the centre, between the supply straps
set y1 [dict get $hold_ys bottom,CANCEL]
set y2 [dict get $hold_ys top,CANCEL]
rect m4 -0.2 $y1 0.2 $y2
via3 0 $y1
via3 0 $y2

# HOLD CAPACITOR ARRAY
# 4 x 7 units with rows 2 and 3 mirroring rows 1 and 0, so that both sides' centroids fall on
# the array's centre, inside a ring of dummy units shorted to VSS. Each unit row carries an HP
# line on metal5 above its centre and an HN line below it.
set unit_pitch_x 7.2
set unit_pitch_y 6.6
set array_columns [expr {$hold_columns + 2}]
set array_rows [expr {$hold_rows + 2}]
generate hold_unit sky130_fd_pr__cap_mim_m3_1 [list w $hold_unit l $hold_unit]
load array -force
set r [expr {($hold_unit + 1.86)/2.0}]
set x_first [expr {-($array_columns - 1)*$unit_pitch_x/2.0}]
set y_first [expr {-($array_rows - 1)*$unit_pitch_y/2.0}]
set mirror {0 1 1 0}
set count_p 0
set count_n 0
for {set row 0} {$row < $array_rows} {incr row} {
    for {set column 0} {$column < $array_columns} {incr column} {
        set x [expr {$x_first + $column*$unit_pitch_x}]
        set y [expr {$y_first + $row*$unit_pitch_y}]
        place hold_unit $x $y
        set inner [expr {$row >= 1 && $row <= $hold_rows && $column >= 1 && $column <= $hold_columns}]
        set xv [expr {$x - 0.73}]
        if {!$inner} {
            rect m4 [expr {$x - $r + 1.5}] [expr {$y - 1.0}] [expr {$x + $r - 0.4}] [expr {$y + 1.0}]
        } elseif {($column - 1 + [lindex $mirror [expr {$row - 1}]]) % 2 == 0} {
            via4 $xv [expr {$y + 1.6}]
            incr count_p
        } else {
            via4 $xv [expr {$y - 1.6}]
            incr count_n
        }
    }
}
if {$count_p != $hold_units || $count_n != $hold_units} {error "array holds $count_p + $count_n units"}
set array_hx [expr {-$x_first + $r}]
set array_hy [expr {-$y_first + $hold_unit/2.0 + 0.2}]
rect m3 -$array_hx -$array_hy $array_hx $array_hy
set bar_p [expr {-$array_hx - 2.0}]
set bar_n [expr {$array_hx + 2.0}]
for {set row 1} {$row <= $hold_rows} {incr row} {
    set y [expr {$y_first + $row*$unit_pitch_y}]
    rect m5 [expr {$bar_p - 0.8}] [expr {$y + 0.8}] [expr {$array_hx - 1.0}] [expr {$y + 2.4}]
    rect m5 [expr {-$array_hx + 1.0}] [expr {$y - 2.4}] [expr {$bar_n + 0.8}] [expr {$y - 0.8}]
}
set bar_top [expr {$array_hy + 4.0}]
set bar_bottom [expr {$y_first + $unit_pitch_y - 2.4}]
rect m5 [expr {$bar_p - 0.8}] $bar_bottom [expr {$bar_p + 0.8}] $bar_top
rect m5 [expr {$bar_n - 0.8}] $bar_bottom [expr {$bar_n + 0.8}] $bar_top

# TOP LEVEL
load core_work -force
place switch 0 0
place switch $right_edge 0 h
place hold $center $hold_y
set array_y [expr {$hold_y + $hold_low - 8.0 - $array_hy}]
place array $center $array_y

# shared buses across the centre gap
foreach net $switch_shared {
    foreach side {top bottom} {
        if {[dict exists $switch_ys $side,$net]} {
            set y [dict get $switch_ys $side,$net]
            rect m3 [expr {$switch_width}] [expr {$y-0.2}] [expr {$switch_width + $center_gap}] [expr {$y+0.2}]
        }
    }
}

# TRK reaches the coupling MIMs in the top channel through one strap at the centre, away from
# the GROUND and DELAY trunks, which it would kick above VDD
set x $center
set y1 [dict get $switch_ys bottom,TRK]
set y2 [dict get $switch_ys top,TRK]
rect m4 [expr {$x-0.2}] $y1 [expr {$x+0.2}] $y2
via3 $x $y1
via3 $x $y2

# supply straps in the centre gap, down to the hold row's channels
foreach net {VDD VSS} x [list [expr {$center - 1.0}] [expr {$center + 1.0}]] {
    set ys {}
    foreach side {top bottom} {
        if {[dict exists $switch_ys $side,$net]} {lappend ys [dict get $switch_ys $side,$net]}
        if {[dict exists $hold_ys $side,$net]} {lappend ys [expr {$hold_y + [dict get $hold_ys $side,$net]}]}
    }
    set ys [lsort -real $ys]
    rect m4 [expr {$x-0.2}] [lindex $ys 0] [expr {$x+0.2}] [lindex $ys end]
    foreach y $ys {via3 $x $y}
}

# inputs and hold nodes down the outer ends; HP and HN go on to the array as a mirrored pair
set y_array_feed [expr {$array_y + $bar_top - 0.8}]
foreach net {IN IN H H} hold_net {INP INN HP HN} x [list $x_in [expr {$right_edge - $x_in}] $x_h [expr {$right_edge - $x_h}]] {
    set y [expr {$hold_y + [dict get $hold_ys top,$hold_net]}]
    set y_end [expr {$net eq "H" ? $y_array_feed : $y}]
    rect m4 [expr {$x-0.2}] $y_end [expr {$x+0.2}] $switch_low
    via3 $x $y
    if {$net eq "H"} {
        via4 $x $y_array_feed
        set x_bar [expr {$center + ($hold_net eq "HP" ? $bar_p : $bar_n)}]
        rect m5 $x [expr {$y_array_feed-0.8}] $x_bar [expr {$y_array_feed+0.8}]
    }
}

# array bottom plates to the lowest VSS track
set y_vss [expr {$hold_y + [dict get $hold_ys bottom,VSS]}]
rect m3 [expr {$center-1.0}] [expr {$array_y + $array_hy}] [expr {$center+1.0}] $y_vss

# FLATTEN AND LABEL
flatten $out
load $out

proc port_label {name layer x y index} {
    box values [format %.3fum [expr {$x-0.1}]] [format %.3fum [expr {$y-0.1}]] \
        [format %.3fum [expr {$x+0.1}]] [format %.3fum [expr {$y+0.1}]]
    label $name c $layer
    port make $index
}

proc net_label {name layer x y} {
    box values [format %.3fum [expr {$x-0.1}]] [format %.3fum [expr {$y-0.1}]] \
        [format %.3fum [expr {$x+0.1}]] [format %.3fum [expr {$y+0.1}]]
    label $name c $layer
}

set index 1
foreach net {INP INN HP HN} x [list [expr {$x_in + 0.6}] [expr {$right_edge - $x_in - 0.6}] [expr {$x_h + 0.6}] [expr {$right_edge - $x_h - 0.6}]] {
    port_label $net m3 $x [expr {$hold_y + [dict get $hold_ys top,$net]}] $index
    incr index
}
foreach net {TRK TRKB BLK BLKB BGND} {
    port_label $net m3 $center [dict get $switch_ys bottom,$net] $index
    incr index
}
port_label PREB m3 $center [expr {$hold_y + [dict get $hold_ys bottom,PREB]}] $index
incr index
port_label VDD m3 [expr {$center - 3.0}] [dict get $switch_ys top,VDD] $index
incr index
port_label VSS m3 [expr {$center - 3.0}] [dict get $switch_ys top,VSS] $index

# inner nets, named after the schematic's instances
foreach side {xsp xsn} {
    foreach net {WELL BOTTOM GUARD GATE TOP PGATE GROUND DELAY} {
        set xs [lsort -real [lmap t $switch_terminals {expr {[lindex $t 0] eq $net && [lindex $t 3] eq "top" ? [lindex $t 1] : [continue]}}]]
        set x [lindex $xs 0]
        if {$side eq "xsn"} {set x [expr {$right_edge - $x}]}
        net_label ${side}_[string tolower $net] m3 $x [dict get $switch_ys top,$net]
    }
}
foreach net {WELLP WELLN} {
    set xs [lsort -real [lmap t $hold_terminals {expr {[lindex $t 0] eq $net ? [lindex $t 1] : [continue]}}]]
    net_label xhold_[string tolower $net] m3 [expr {$center + [lindex $xs 0]}] [expr {$hold_y + [dict get $hold_ys top,$net]}]
}
net_label xhold_cancel m3 $center [expr {$hold_y + [dict get $hold_ys top,CANCEL]}]

# TUB LIST
# one line a tub, its p-well's net and a point inside it, for the diode script
set file [open $out.tubs w]
foreach tub $switch_tubs {
    lassign $tub net x
    puts $file "xsp_[string tolower $net] $x 0"
    puts $file "xsn_[string tolower $net] [expr {$right_edge - $x}] 0"
}
foreach tub $hold_tubs {
    lassign $tub net x
    puts $file "xhold_[string tolower $net] [expr {$center + $x}] $hold_y"
}
close $file

select top cell
puts "bilt_core: [box width] x [box height] (internal units)"
save $out
gds write $out
quit -noprompt
