# sca_array: sixteen 1 pF storage cells with their write and read switches, drawn for Magic.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         layout/sca_array.tcl            (make layout; writes build/layout/sca_array.gds)
#
# One tile a cell, 28 um wide and 74 um tall, in a row of eighteen: a dummy capacitor at each end,
# then cells 0 to 15 left to right, every cell the same tile at the same orientation, so that each
# sees the same wiring to wbus, rout and rinv and the same neighbours. From the bottom of a tile:
#   y  0-27    the 1 pF cap_cmim (metal5 bottom plate B, TopMetal1 top plate T)
#   y 28-29    B and T brought down by via stacks, B on the left, T on the right
#   y 29-41    nMOS row: Mwb (B-vref) and Mrb (B-rinv) left, Mwk, Mwtn and Mrtn (on T) right
#   y 43-59    pMOS row: Mwtp in the switched well nw, Mrtp and Mwv in a well at vdd
#   y 61-64    rinv on Metal4 between two vss lines, over a vss Metal3 plane that shields it
#              from every Metal2 line below (wbus among them); it is the bus nearest the devices,
#              so no wbus wire crosses it
#   y 65-73    Metal3 buses wbus, vref, rout, vdd, vss
#   y 74       the cell's gate lines wb, wt, wtb, rd, rdb end on Metal2 at the top edge
# Sizes are those of spice/sca_array.spice, finger for finger. Units are um.

set TILE_W 28.0
set OX 0.0

proc um {v} { return "[format %.3f $v]um" }

# paint a rectangle, tile-relative
proc rect {layer x1 y1 x2 y2} {
    global OX
    box [um [expr {$OX + $x1}]] [um $y1] [um [expr {$OX + $x2}]] [um $y2]
    paint $layer
}

# erase a rectangle, tile-relative
proc hole {layer x1 y1 x2 y2} {
    global OX
    box [um [expr {$OX + $x1}]] [um $y1] [um [expr {$OX + $x2}]] [um $y2]
    erase $layer
}

# a cut between two metals at (x, y): the via 0.2 um as Magic draws it (cut and its least
# enclosure), metal pads 0.3 um (0.4 um on stacked inner metals: minimum area)
proc via {cut lo hi x y {pad 0.3}} {
    set h [expr {$pad / 2.0}]
    rect $lo [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    rect $hi [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    rect $cut [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
proc via1 {x y} { via via1 m1 m2 $x $y }
proc via2 {x y} { via via2 m2 m3 $x $y }
proc via3 {x y} { via via3 m3 m4 $x $y }
# Metal2 up to Metal5 at one place
proc stack25 {x y} {
    via via2 m2 m3 $x $y 0.4
    via via3 m3 m4 $x $y 0.4
    via via4 m4 m5 $x $y 0.4
}

# hv MOS of nf vertical fingers, each wf wide and l long, from (x0, y0).
# S/D strips 0.4 um wide carry a contact column on Metal1; poly contacts on every finger join
# the gates on a Metal1 bar above the diffusion. Strips of even index (the outer ones for even
# nf) run down to a Metal1 bar below the diffusion ("A"); those of odd index ("B") end at the
# diffusion and are reached by a via1 at their foot. gx: x of the gate's via1 (the bar is
# stretched to it). Returns the strip centres.
proc mos {kind x0 y0 nf wf l gx} {
    if {$kind eq "n"} { set d hvndiff; set dc hvndc } else { set d hvpdiff; set dc hvpdc }
    set s 0.40
    set p [expr {$l + $s}]
    set x2 [expr {$x0 + $nf*$l + ($nf+1)*$s}]
    set yt [expr {$y0 + $wf}]
    rect $d $x0 $y0 $x2 $yt
    set xs {}
    for {set j 0} {$j <= $nf} {incr j} {
        set cx [expr {$x0 + $s/2 + $j*$p}]
        lappend xs $cx
        rect $dc [expr {$cx-0.08}] [expr {$y0+0.07}] [expr {$cx+0.08}] [expr {$yt-0.07}]
        if {$j % 2 == 0} {
            rect m1 [expr {$cx-0.08}] [expr {$y0-0.6}] [expr {$cx+0.08}] [expr {$yt-0.02}]
        } else {
            rect m1 [expr {$cx-0.08}] [expr {$y0+0.02}] [expr {$cx+0.08}] [expr {$yt-0.02}]
            via1 $cx [expr {$y0+0.2}]
        }
    }
    # A bar
    rect m1 [expr {$x0+$s/2-0.08}] [expr {$y0-0.6}] [expr {$x2-$s/2+0.08}] [expr {$y0-0.3}]
    for {set i 0} {$i < $nf} {incr i} {
        set g [expr {$x0 + $s + $i*$p}]
        rect poly $g [expr {$y0-0.25}] [expr {$g+$l}] [expr {$yt+0.5}]
        set gc [expr {$g + $l/2}]
        rect pc [expr {$gc-0.08}] [expr {$yt+0.27}] [expr {$gc+0.08}] [expr {$yt+0.43}]
    }
    set gl [expr {min($x0+$s, $gx-0.15)}]
    set gr [expr {max($x2-$s, $gx+0.15)}]
    rect m1 $gl [expr {$yt+0.22}] $gr [expr {$yt+0.48}]
    via1 $gx [expr {$yt+0.35}]
    return $xs
}

# tap: hv diffusion of one type with a contact column, from (x1, y1) to (x2, y2)
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} { set d hvpsd; set c hvpsc } else { set d hvnsd; set c hvnsc }
    set cx [expr {($x1 + $x2) / 2.0}]
    rect $d $x1 $y1 $x2 $y2
    rect $c [expr {$cx-0.08}] [expr {$y1+0.07}] [expr {$cx+0.08}] [expr {$y2-0.07}]
    rect m1 [expr {$cx-0.08}] [expr {$y1+0.02}] [expr {$cx+0.08}] [expr {$y2-0.02}]
}

# the capacitor: 25.77 um square of MIM (1.5 fF/um2 plus edge: 1.00 pF), metal5 0.6 um around it,
# the top-plate contact 0.2 um inside; a TopMetal1 tab and a metal5 tab lead T and B up
proc capacitor {} {
    rect m5 0.515 0.3 27.485 27.27
    rect mimcap 1.115 0.9 26.885 26.67
    rect mimcc 1.315 1.1 26.685 26.47
    # T: TopMetal1 tab to a TopVia1 1.6 um clear of the MIM contact, then down to Metal2
    rect m6 18.68 26.47 20.32 29.2
    rect m5 19.19 28.09 19.81 28.71
    rect via5 19.19 28.09 19.81 28.71
}

# the horizontal buses, identical in every tile so that they join from tile to tile
proc buses {rinv_hole} {
    global TILE_W
    set w $TILE_W
    # vss plane on Metal3 under rinv, vss lines on Metal4 beside it
    rect m3 0 61.0 $w 64.2
    if {$rinv_hole} { hole m3 7.4 61.9 8.6 63.3 }
    rect m4 0 61.0 $w 61.6
    rect m4 0 62.3 $w 62.9
    rect m4 0 63.6 $w 64.2
    via3 1.2 61.3
    via3 1.2 63.9
    via3 14.0 61.3
    via3 14.0 63.9
    rect m3 0 65.0 $w 66.0
    rect m3 0 66.8 $w 67.6
    rect m3 0 68.4 $w 69.2
    rect m3 0 70.0 $w 71.0
    rect m3 0 71.8 $w 72.8
}

# a storage cell
proc cell {} {
    # buses first: the hole in the vss plane must not erase the rinv via stack drawn later
    buses 1
    capacitor
    # B: metal5 tab from the plate, down to Metal2, to the inner strips of Mwb and Mrb
    rect m5 3.8 27.2 4.8 28.8
    stack25 4.3 28.35
    rect m2 2.4 28.2 6.2 28.5
    rect m2 2.4 28.2 2.7 30.35
    rect m2 5.9 28.2 6.2 30.35
    # T: down at x 19.5, to the A bars of both rows
    stack25 19.5 28.4
    rect m2 19.35 28.2 19.65 43.7
    via1 19.5 29.55
    via1 19.5 43.55

    # nMOS row
    # write bottom Mwb: 20u as 2 x 10u, l 0.45; inner strip B, outer vref
    mos n 1.5 30.0 2 10.0 0.45 2.55
    # read bottom Mrb: 6u as 2 x 3u; inner strip B, outer rinv
    mos n 5.0 30.0 2 3.0 0.45 6.05
    # well keeper Mwk: 2u; strip 0 on T, strip 1 nw
    mos n 11.0 30.0 1 2.0 0.45 10.75
    # write top nMOS Mwtn: 16u as 2 x 8u; inner wbus, outer T
    mos n 14.35 30.0 2 8.0 0.45 13.9
    # read top nMOS Mrtn: 6u; strip 0 on T, strip 1 rout
    mos n 22.45 30.0 1 6.0 0.45 22.0
    # substrate tap (vss)
    tap p 9.3 30.0 9.8 40.0
    # A bars: vref, rinv, T
    rect m1 0.6 29.4 1.78 29.7
    via1 0.75 29.55
    rect m1 6.9 29.4 8.15 29.7
    via1 8.0 29.55
    rect m1 11.12 29.4 22.73 29.7

    # pMOS row, wells 0.62 um around their diffusions
    rect nwell 12.25 43.38 18.62 58.62
    rect nwell 21.88 43.38 27.82 50.62
    # write top pMOS Mwtp: 56u as 4 x 14u, l 0.4; inner wbus, outer T; its well is nw
    mos p 14.4 44.0 4 14.0 0.4 16.2
    # read top pMOS Mrtp: 12u as 2 x 6u; inner rout, outer T; well at vdd
    mos p 22.5 44.0 2 6.0 0.4 22.0
    # well return Mwv: 1u; strip 0 vdd, strip 1 nw
    mos p 26.0 44.0 1 1.0 0.4 27.75
    # well taps: nw, vdd
    tap n 12.9 44.0 13.3 46.0
    tap n 25.0 44.0 25.5 46.0
    # A bars: T (Mwtp, Mrtp), vdd (Mwv and its tap)
    rect m1 14.52 43.4 24.38 43.7
    rect m1 25.17 43.4 26.28 43.7
    rect m1 25.17 43.4 25.33 44.1

    # Metal2 risers from the devices to the buses (via2 at the bus)
    # vref
    rect m2 0.6 29.4 0.9 67.35
    via2 0.75 67.2
    # rinv: through the hole in the vss plane to Metal4
    rect m2 7.85 29.4 8.15 62.75
    via via2 m2 m3 8.0 62.6 0.4
    via via3 m3 m4 8.0 62.6 0.4
    # vss: from the tap to the plane and the vss bus
    via1 9.55 39.6
    rect m2 9.4 39.45 9.7 72.45
    via2 9.55 61.6
    via2 9.55 72.3
    # nw: Mwk, the nw tap and Mwv, joined on Metal3 above the pMOS row
    rect m2 11.9 30.05 12.2 60.15
    rect m1 11.9 45.0 13.18 45.3
    via1 12.05 45.15
    via2 12.05 60.0
    rect m2 26.85 44.05 27.15 60.15
    via2 27.0 60.0
    rect m3 11.9 59.85 27.15 60.15
    # wbus: Mwtn's and Mwtp's inner strips
    rect m2 15.25 30.05 15.55 65.65
    rect m2 15.25 44.05 17.15 44.35
    via2 15.4 65.5
    # rout: Mrtn's strip 1 and Mrtp's inner strip
    rect m2 23.35 30.05 23.65 68.95
    via2 23.5 68.8
    # vdd: from the vdd tap
    via1 25.25 45.6
    rect m2 25.1 45.45 25.4 70.65
    via2 25.25 70.5

    # gate lines from the top edge
    # wb: Mwb
    rect m2 2.4 40.2 2.7 74.0
    # rd: Mrb, and Mrtn by a Metal3 jumper
    rect m2 5.9 33.2 6.2 74.0
    rect m2 21.85 36.2 22.15 42.15
    via2 6.05 42.0
    via2 22.0 42.0
    rect m3 5.9 41.85 22.15 42.15
    # wt: Mwk, Mwtn and Mwv, by a Metal3 jumper
    rect m2 10.6 32.2 10.9 74.0
    rect m2 13.75 38.2 14.05 41.15
    rect m2 27.6 40.85 27.9 45.5
    via2 10.75 41.0
    via2 13.9 41.0
    via2 27.75 41.0
    rect m3 10.6 40.85 27.9 41.15
    # wtb: Mwtp
    rect m2 16.05 58.2 16.35 74.0
    # rdb: Mrtp
    rect m2 21.85 50.2 22.15 74.0
}

# a dummy cell: the same capacitor and buses, both plates tied to vss
proc dummy {} {
    buses 0
    capacitor
    rect m5 19.19 27.2 19.81 28.71
    stack25 19.5 28.4
    rect m2 19.35 28.2 19.65 72.45
    via2 19.5 72.3
}

# a port label on metal, at the left edge of the array for buses, the top edge for gate lines
proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

load sca_array -force
for {set k 0} {$k < 18} {incr k} {
    set OX [expr {$k * $TILE_W}]
    if {$k == 0 || $k == 17} { dummy } else { cell }
}
set OX 0.0

pin wbus m3 0 65.0 0.5 66.0
pin vref m3 0 66.8 0.5 67.6
pin rout m3 0 68.4 0.5 69.2
pin rinv m4 0 62.3 0.5 62.9
pin vdd m3 0 70.0 0.5 71.0
pin vss m3 0 71.8 0.5 72.8
for {set c 0} {$c < 16} {incr c} {
    set x [expr {($c + 1) * $TILE_W}]
    foreach {name gx} {wb 2.55 wt 10.75 wtb 16.2 rd 6.05 rdb 22.0} {
        pin $name$c m2 [expr {$x+$gx-0.15}] 73.7 [expr {$x+$gx+0.15}] 74.0
    }
}

select top cell
drc check
drc catchup
set n 0
foreach {why boxes} [drc listall why] {
    puts "sca_array: $why: [llength $boxes]"
    incr n [llength $boxes]
}
puts "sca_array: Magic DRC count $n"
file mkdir build/layout
gds write build/layout/sca_array.gds
quit -noprompt
