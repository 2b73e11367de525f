# Run with magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc

# DEVICES
# One line a device: instance, generator, w, l, m, fingers per generated cell, place and nets.
# MOS nets are drain gate source, resistor nets the two ends, capacitor nets top and bottom
# plate. A MOS with m units is drawn as m/fingers cells of that many fingers. A resistor's
# fingers are the series segments of one generated snake, each l long, and its m is 1.
# The place is a row, or row:group for devices that are interleaved unit by unit between two
# dummies; their fingers must be 1. Rows on the left end at the channel, so the devices of the
# loop-critical nets come last there and first on the right.
# A resistor's generator follows its w. A snake's l is its drawn segment, set so that the
# length Magic extracts, which counts the bends, is the schematic's: 4 x 24.85 um is 100 um,
# 2 x 19.5 um is 40 um, 16 x 25.14 um at 0.35 um wide is 400 um, 4 x 51.4 um at 1.41 um wide
# is 204 um, 2 x 56.545 um at 5.73 um wide is 109.3 um (the 16 x 23 um snakes of DUMP and the
# replica extract as 366 um of 368). Each bend takes off about 0.22 um at 0.69 um wide, 0.93 um
# at 1.41 um and 5.25 um at 5.73 um. The 5.73 um snake's length moves in uneven steps with l,
# so its l was found by trial.
set devices {
    XMVT   n    1    2      6  6  vn            {vo_t sen_nb VSS}
    XMRN   n    2    0.5    4  4  vn            {rep_out out_nb VSS}
    XMVA   n    8    16     1  1  vn:pair       {vo_d VOCM vo_sa}
    XMVB   n    8    16     1  1  vn:pair       {sink_r rep_out vo_sb}

    XMVLA  p    8    8      2  1  vp:load       {vo_d vo_d VDD}
    XMVLB  p    8    8      2  1  vp:load       {sink_r vo_d VDD}
    XMRO   p    5    0.5    4  4  vp            {rep_out rep_ctl VDD}

    XRR101 r    0.69 13.14  1  1  rr1           {rr1_1 rep_out}
    XRR102 r    0.69 13.14  1  1  rr1           {rr1_1 rr1_2}
    XRR103 r    0.69 13.14  1  1  rr1           {rr1_3 rr1_2}
    XRR104 r    0.69 13.14  1  1  rr1           {rr1_3 rr1_4}
    XRR105 r    0.69 13.14  1  1  rr1           {rr1_5 rr1_4}
    XRR106 r    0.69 13.14  1  1  rr1           {rr1_5 rr1_6}
    XRR107 r    0.69 13.14  1  1  rr1           {rr1_7 rr1_6}
    XRR108 r    0.69 13.14  1  1  rr1           {rr1_7 rr1_8}
    XRR109 r    0.69 13.14  1  1  rr1           {rr1_9 rr1_8}
    XRR110 r    0.69 13.14  1  1  rr1           {rr1_9 rr1_10}
    XRR111 r    0.69 13.14  1  1  rr1           {rr1_11 rr1_10}
    XRR112 r    0.69 13.14  1  1  rr1           {rr1_11 rr1_12}
    XRR113 r    0.69 13.14  1  1  rr1           {rr1_13 rr1_12}
    XRR114 r    0.69 13.14  1  1  rr1           {rr1_13 rr1_14}
    XRR115 r    0.69 13.14  1  1  rr1           {rr1_15 rr1_14}
    XRR116 r    0.69 13.14  1  1  rr1           {rr1_15 rep_sum}
    XRR201 r    0.69 13.14  1  1  rr2           {rr2_1 rep_out}
    XRR202 r    0.69 13.14  1  1  rr2           {rr2_1 rr2_2}
    XRR203 r    0.69 13.14  1  1  rr2           {rr2_3 rr2_2}
    XRR204 r    0.69 13.14  1  1  rr2           {rr2_3 rr2_4}
    XRR205 r    0.69 13.14  1  1  rr2           {rr2_5 rr2_4}
    XRR206 r    0.69 13.14  1  1  rr2           {rr2_5 rr2_6}
    XRR207 r    0.69 13.14  1  1  rr2           {rr2_7 rr2_6}
    XRR208 r    0.69 13.14  1  1  rr2           {rr2_7 rr2_8}
    XRR209 r    0.69 13.14  1  1  rr2           {rr2_9 rr2_8}
    XRR210 r    0.69 13.14  1  1  rr2           {rr2_9 rr2_10}
    XRR211 r    0.69 13.14  1  1  rr2           {rr2_11 rr2_10}
    XRR212 r    0.69 13.14  1  1  rr2           {rr2_11 rr2_12}
    XRR213 r    0.69 13.14  1  1  rr2           {rr2_13 rr2_12}
    XRR214 r    0.69 13.14  1  1  rr2           {rr2_13 rr2_14}
    XRR215 r    0.69 13.14  1  1  rr2           {rr2_15 rr2_14}
    XRR216 r    0.69 13.14  1  1  rr2           {rr2_15 rep_sum}
    XRK1   r    5.73 56.545 1  2  rk            {sink_s1 VSS}
    XRK2   r    5.73 56.545 1  2  rk            {sink_s2 VSS}
    XRRK   r    5.73 56.545 1  2  rk            {rep_s VSS}
    XRK3   r    5.73 56.545 1  2  rk            {sink_s3 VSS}
    XRK4   r    5.73 56.545 1  2  rk            {sink_s4 VSS}

    XCRC   c    10   10     1  1  rc            {rep_ctl VSS}
    XCRM   c    10   10     1  1  rc            {rep_out rep_ctl}
    XRVA   r    0.69 15.98  1  2  rc            {vo_sa vo_t}
    XRVB   r    0.69 15.98  1  2  rc            {vo_sb vo_t}
    XCKR   c    32   32     1  1  rc            {sink_r VSS}
    XRKF   r    0.69 14.48  1  2  rc            {sink_r sink_g}
    XCKF   c    30   30     1  1  rc            {sink_g VSS}

    XMK1   n    32   8      1  1  sk:sink       {SUM sink_g sink_s1}
    XMK2   n    32   8      1  1  sk:sink       {SUM sink_g sink_s2}
    XMRK   n    32   8      1  1  sk:sink       {rep_sum sink_r rep_s}
    XMK3   n    32   8      1  1  sk:sink       {SUM sink_g sink_s3}
    XMK4   n    32   8      1  1  sk:sink       {SUM sink_g sink_s4}

    XMSF   nlvt 6    1.5    4  1  fol:follow    {sum_ctl VFG SUM}
    XMDF   nlvt 6    1.5    2  1  fol:follow    {dump_fol VFG DUMP}
    XMRF   nlvt 6    1.5    1  1  fol:follow    {rep_ctl VFG rep_sum}

    XMBN   n    1    2      5  5  on            {fb_d sen_nb VSS}
    XMOD   n    2    0.5    2  2  on            {out_nb out_nb VSS}
    XMON   n    2    0.5    16 16 on            {OUT out_ng VSS}

    XMSP1  p    8    4      1  1  bp:bias       {sum_ctl fb_g fb_s1}
    XMSP2  p    8    4      1  1  bp:bias       {sum_ctl fb_g fb_s2}
    XMBR   p    8    4      1  1  bp:bias       {fb_d fb_d fb_sr}
    XMRP   p    8    4      1  1  bp:bias       {rep_ctl fb_g fb_s5}
    XMSP3  p    8    4      1  1  bp:bias       {sum_ctl fb_g fb_s3}
    XMSP4  p    8    4      1  1  bp:bias       {sum_ctl fb_g fb_s4}

    XMOB   p    2    2      3  3  op            {out_nb PB VDD}
    XMOP   p    5    0.5    16 16 op            {OUT sum_ctl VDD}

    XRT11  r    0.69 13.14  1  1  rt1           {rt1_1 OUT}
    XRT12  r    0.69 13.14  1  1  rt1           {rt1_1 rt1_2}
    XRT13  r    0.69 13.14  1  1  rt1           {rt1_3 rt1_2}
    XRT14  r    0.69 13.14  1  1  rt1           {rt1_3 rt1_4}
    XRT15  r    0.69 13.14  1  1  rt1           {rt1_5 rt1_4}
    XRT16  r    0.69 13.14  1  1  rt1           {rt1_5 rt1_6}
    XRT17  r    0.69 13.14  1  1  rt1           {rt1_7 rt1_6}
    XRT18  r    0.69 13.14  1  1  rt1           {rt1_7 SUM}
    XRT21  r    0.69 13.14  1  1  rt1           {rt2_1 OUT}
    XRT22  r    0.69 13.14  1  1  rt1           {rt2_1 rt2_2}
    XRT23  r    0.69 13.14  1  1  rt1           {rt2_3 rt2_2}
    XRT24  r    0.69 13.14  1  1  rt1           {rt2_3 rt2_4}
    XRT25  r    0.69 13.14  1  1  rt1           {rt2_5 rt2_4}
    XRT26  r    0.69 13.14  1  1  rt1           {rt2_5 rt2_6}
    XRT27  r    0.69 13.14  1  1  rt1           {rt2_7 rt2_6}
    XRT28  r    0.69 13.14  1  1  rt1           {rt2_7 SUM}
    XRT31  r    0.69 13.14  1  1  rt2           {rt3_1 OUT}
    XRT32  r    0.69 13.14  1  1  rt2           {rt3_1 rt3_2}
    XRT33  r    0.69 13.14  1  1  rt2           {rt3_3 rt3_2}
    XRT34  r    0.69 13.14  1  1  rt2           {rt3_3 rt3_4}
    XRT35  r    0.69 13.14  1  1  rt2           {rt3_5 rt3_4}
    XRT36  r    0.69 13.14  1  1  rt2           {rt3_5 rt3_6}
    XRT37  r    0.69 13.14  1  1  rt2           {rt3_7 rt3_6}
    XRT38  r    0.69 13.14  1  1  rt2           {rt3_7 SUM}
    XRT41  r    0.69 13.14  1  1  rt2           {rt4_1 OUT}
    XRT42  r    0.69 13.14  1  1  rt2           {rt4_1 rt4_2}
    XRT43  r    0.69 13.14  1  1  rt2           {rt4_3 rt4_2}
    XRT44  r    0.69 13.14  1  1  rt2           {rt4_3 rt4_4}
    XRT45  r    0.69 13.14  1  1  rt2           {rt4_5 rt4_4}
    XRT46  r    0.69 13.14  1  1  rt2           {rt4_5 rt4_6}
    XRT47  r    0.69 13.14  1  1  rt2           {rt4_7 rt4_6}
    XRT48  r    0.69 13.14  1  1  rt2           {rt4_7 SUM}

    XCT    c    12   12     1  1  sc            {OUT SUM}
    XCAB   c    10   10     1  1  sc            {sum_ctl out_ng}
    XRZ    r    0.69 8.983  1  2  sc            {sum_ctl sum_cz}
    XCZ    c    28   28     1  1  sc            {sum_cz VSS}
    XRAB   r    0.35 25.14  1  16 sc            {out_nb out_ng}
    XCBF   c    30   30     1  1  sc            {fb_g VDD}

    XRSP1  r    1.41 51.4   1  4  sr            {fb_s1 VDD}
    XRSP2  r    1.41 51.4   1  4  sr            {fb_s2 VDD}
    XRBR   r    1.41 51.4   1  4  sr            {fb_sr VDD}
    XRRP   r    1.41 51.4   1  4  sr            {fb_s5 VDD}
    XRSP3  r    1.41 51.4   1  4  sr            {fb_s3 VDD}
    XRSP4  r    1.41 51.4   1  4  sr            {fb_s4 VDD}
    XRBF   r    0.69 25.125 1  16 sr            {fb_d fb_g}

    XMDLI  n    1    2      5  5  dsink         {dump_gate sen_nb VSS}
    XMDMI  n    1    2      5  5  dsink         {dump_s2 sen_nb VSS}
    XMDA0  n    1    2      1  1  dsink         {dump_pg sen_nb VSS}
    XMDS   n    4    1      8  8  dsink         {DUMP dump_gate VSS}

    XMDC   nlvt 2    0.5    2  2  dfollow       {dump_ctl dump_cg dump_fol}
    XMDB1  nlvt 10   0.5    1  1  dfollow       {dump_cg dump_cg dump_cm}
    XMDB2  nlvt 10   0.5    1  1  dfollow       {dump_cm dump_cm DUMP}
    XMDL   nlvt 2    0.5    1  1  dfollow:shift {VDD dump_ctl dump_gate}
    XMDM   nlvt 2    0.5    1  1  dfollow:shift {VDD dump_ctl dump_s2}

    XMDBP  p    2    2      2  2  dp            {dump_cbs PB VDD}
    XMDBC  p    2    1      2  2  dp            {dump_cg PBC dump_cbs}
    XMDP   p    2    2      10 10 dp            {dump_ctl PB VDD}
    XMDAB  p    2    2      3  3  dp            {dump_pg AB VDD}
    XMDPS  p    4    1      6  6  dp            {dump_pd dump_pg VDD}
    XMDPK  p    2    0.5    6  6  dp            {DUMP VSS dump_pd}

    XCDC   c    32   32     1  1  drc           {dump_ctl dump_cz}
    XRDZ   r    0.69 6      1  1  drc           {dump_cz VSS}
    XCDAB  c    25   25     1  1  drc           {dump_pg dump_s2}
    XRDAB  r    0.69 23     1  16 drc           {dump_pg dump_s2}

    XMQLI  n    1    2      5  5  qn            {q_gate sen_nb VSS}
    XMQMI  n    1    2      5  5  qn            {q_s2 sen_nb VSS}
    XMQA0  n    1    2      1  1  qn            {q_pg sen_nb VSS}
    XMQD   n    1    2      1  1  qn:det        {q_det q_det VSS}
    XMQE   n    1    2      1  1  qn:det        {AB q_det VSS}
    XMQS   n    4    1      1  1  qn            {q_sum q_gate VSS}
    XMQL   nlvt 2    0.5    1  1  qn            {VDD q_ctl q_gate}
    XMQM   nlvt 2    0.5    1  1  qn            {VDD q_ctl q_s2}
    XMQF   nlvt 6    1.5    1  1  qn            {q_ctl VFG q_sum}

    XMQP   p    2    2      3  3  qp            {q_ctl PB VDD}
    XMQH1  p    2    2      1  1  qp            {q_h1 PB VDD}
    XMQH2  p    2    2      1  1  qp            {q_ctl PB q_h1}
    XMQR   p    2    2      2  2  qp            {AB PB VDD}
    XMQAB  p    2    2      3  3  qp            {q_pg AB VDD}
    XMQPS  p    4    1      1  1  qp            {q_pd q_pg VDD}
    XMQPK  p    2    0.5    1  1  qp            {q_det VSS q_pd}

    XRFS   r    0.69 13.14  1  1  qrc           {NB sen_nb}
    XCFS   c    30   30     1  1  qrc           {sen_nb VSS}
    XCQC   c    10   10     1  1  qrc           {q_ctl VSS}
    XRQAB  r    0.69 23     1  16 qrc           {q_pg q_s2}
    XCQE   c    40   40     1  1  qrc           {AB VDD}
}

# One section a loop, from the bottom up, and in each the rows from the bottom up on each side
# of the channel: n for nfets, p for pfets in one well, r resistors, c capacitors. A section
# starts above the taller side of the one below it, so a net local to a loop keeps a short trunk.
set sections {
    rest    {vn n left  vp p left  rr1 c left  rr2 c left  rc c right  rk c right}
    sum     {sk n left  fol n left  on n left  bp p left  op p left  sr c left  rt1 c right  rt2 c right  sc c right}
    dump    {dsink n left  dfollow n left  dp p left  drc c right}
    replica {qn n left  qp p left  qrc c right}
}

# Unit order of an interleaved group, where it is not round robin in table order: the SUM,
# DUMP and replica followers centred on one another
set orders {
    fol:follow {XMSF XMDF XMSF XMRF XMSF XMDF XMSF}
}

set ports {VDD VSS VOCM SUM DUMP OUT PB PBC NB NBC VFG}

# Trunk places in the channel, from the left, taken in this order: nets whose sections do not
# overlap share a place, and the loop-critical nets come first so that their tracks stay short
set channel {SUM VSS OUT VDD sum_ctl out_ng sum_cz fb_g sink_g rep_ctl rep_sum rep_out sink_r vo_t vo_sa vo_sb}

set rows {}
set number 0
foreach {section section_rows} $sections {
    foreach {row kind side} $section_rows {
        lappend rows $row $kind $side
        set section_of($row) $number
    }
    incr number
}
set generator(n) sky130::sky130_fd_pr__nfet_01v8
set generator(nlvt) sky130::sky130_fd_pr__nfet_01v8_lvt
set generator(p) sky130::sky130_fd_pr__pfet_01v8
set generator(r,0.35) sky130::sky130_fd_pr__res_high_po_0p35
set generator(r,0.69) sky130::sky130_fd_pr__res_high_po_0p69
set generator(r,1.41) sky130::sky130_fd_pr__res_high_po_1p41
set generator(r,5.73) sky130::sky130_fd_pr__res_high_po_5p73
set generator(c) sky130::sky130_fd_pr__cap_mim_m3_1

# GEOMETRY
# Offsets of the generated cells, read once from their GDS: a MOS with guard 0 and its gate
# contacts below has contact columns every l + 0.29 um, its metal1 columns span the diffusion
# (raised 0.155 um on nfets, 0.18 um on pfets), and its gate pads end 0.235 um (nfets) or
# 0.255 um (pfets) below the diffusion. A straight resistor's pads end l/2 + 2.05 um from its
# centre; a snake of an even count has both ends at the bottom, bare on local interconnect,
# l/2 + 1.34 um below its centre, 1.17 um apart per segment.
set pitch 0.65
set gap 0.6
set channel_pitch 0.8

proc rect {layer x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
    paint $layer
}

proc area {x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
}

proc via2 {x y} {
    area [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

proc via3 {x y} {
    area [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    sky130::via3_draw
}

# Vertical metal1 stub from a pad edge to the track of its net
proc stub {x from net side {width 0.23}} {
    global track reach
    set y $track($side,$net)
    set half [expr {$width / 2.0}]
    rect m1 [expr {$x - $half}] [expr {min($from, $y)}] [expr {$x + $half}] [expr {max($from, $y)}]
    via1 $x $y
    lappend reach($side,$net) $x
}

proc ntap_draw {} {
    paint nsc
    box grow e 0.08um
    box grow w 0.08um
    paint li
    box grow e 0.04um
    box grow w 0.04um
    paint nsd
}

proc place {cell name x y} {
    set x [format %.3f $x]
    set y [format %.3f $y]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

proc is_mos {type} {expr {$type in {n nlvt p}}}

# A resistor's generator follows its width (0.35, 0.69, 1.41 or 5.73 um). A snake's segments stand
# w + 0.48 um apart, and its bare ends l/2 + 1.34 um below its centre, except on the 0.35 um
# generator, whose heads lie inside the segments (l/2 below the centre). Straight resistors
# are drawn 0.69 um wide only.
proc snake_drop {w} {expr {$w == 0.35 ? 0.0 : 1.34}}

# Width that a cell takes in its row
proc slot {type w l fingers} {
    global gap
    switch $type {
        n - nlvt - p {return [expr {$fingers * ($l + 0.29) + 1.0 + $gap}]}
        r {return [expr {($fingers - 1) * ($w + 0.48) + $w + 1.71 + $gap}]}
        c {return [expr {$w + 3.86}]}
    }
}

# Height of a cell above the row's base line, which is its gate pads' or its lower pads' edge
proc height {type w l fingers} {
    switch $type {
        n - nlvt {return [expr {$w + 0.39}]}
        p {return [expr {$w + 0.435}]}
        r {
            if {$fingers == 1} {return [expr {$l + 4.1}]}
            return [expr {$l + 2.84}]
        }
        c {return [expr {$l + 1.6}]}
    }
}

# CELLS
# A row is a list of cells: instance, type, w, l, fingers, nets and whether it is a dummy
foreach {row kind side} $rows {set content($row) {}}
set done {}
foreach {name type w l m fingers place nets} $devices {
    lassign [split $place :] row group
    if {[is_mos $type] && $m % $fingers != 0} {error "$name: m is no multiple of fingers"}
    if {$type eq "r" && ![info exists generator(r,$w)]} {error "$name: no resistor generator $w um wide"}
    if {$type eq "r" && $fingers > 1 && $fingers % 2 != 0} {error "$name: a snake needs an even count"}
    if {$type eq "r" && $fingers == 1 && $w != 0.69} {error "$name: a straight resistor is 0.69 um wide"}
    if {$group ne "" && $fingers != 1} {error "$name: an interleaved device needs fingers 1"}
    if {$group eq ""} {
        set cells [expr {$type in {r c} ? $m : $m / $fingers}]
        for {set k 0} {$k < $cells} {incr k} {
            lappend content($row) [list ${name}_$k $type $w $l $fingers $nets 0]
        }
        continue
    }
    if {"$row:$group" in $done} continue
    lappend done $row:$group

    # Round robin over the group's units, closed by a dummy of the same unit at each end
    set members {}
    set most 0
    foreach {other otype ow ol om ofingers oplace onets} $devices {
        if {$oplace eq $place} {
            lappend members [list $other $otype $ow $ol $om $onets]
            set most [expr {max($most, $om)}]
        }
    }
    set dummy [list ${row}_${group}_dummy $type $w $l 1 {} 1]
    lappend content($row) [lreplace $dummy 0 0 [lindex $dummy 0]_left]
    if {[dict exists $orders $place]} {
        array unset unit
        foreach other [dict get $orders $place] {
            set member [lsearch -inline -index 0 $members $other]
            if {$member eq ""} {error "$place: $other is no member"}
            lassign $member other otype ow ol om onets
            if {![info exists unit($other)]} {set unit($other) 0}
            lappend content($row) [list ${other}_$unit($other) $otype $ow $ol 1 $onets 0]
            incr unit($other)
        }
        foreach member $members {
            lassign $member other otype ow ol om onets
            if {$unit($other) != $om} {error "$place: the order has $unit($other) units of $other, not $om"}
        }
    } else {
        for {set k 0} {$k < $most} {incr k} {
            foreach member $members {
                lassign $member other otype ow ol om onets
                if {$k < $om} {lappend content($row) [list ${other}_$k $otype $ow $ol 1 $onets 0]}
            }
        }
    }
    lappend content($row) [lreplace $dummy 0 0 [lindex $dummy 0]_right]
}

# Generated cells, one per distinct device
proc generated {type w l fingers} {
    global generator made
    set key $type/$w/$l/$fingers
    if {![info exists made($key)]} {
        switch $type {
            r {
                if {$fingers == 1} {
                    set made($key) [magic::gencell_makecell $generator(r,$w) w $w l $l nx 1 m 1 guard 0]
                } else {
                    set made($key) [magic::gencell_makecell $generator(r,$w) \
                        w $w l $l nx $fingers snake 1 m 1 guard 0]
                }
            }
            c {
                set made($key) [magic::gencell_makecell $generator(c) w $w l $l nx 1 ny 1]
            }
            default {
                set made($key) [magic::gencell_makecell $generator($type) \
                    w $w l $l nf $fingers m 1 guard 0 topc 0 botc 1 full_metal 1]
            }
        }
    }
    return $made($key)
}
foreach {row kind side} $rows {
    foreach cell $content($row) {
        lassign $cell name type w l fingers
        generated $type $w $l $fingers
    }
}

cellname create sum_stage
load sum_stage
units internal

# TRACKS
# Every row has its own metal2 tracks, above it for drains, sources and resistor tops, below
# it for gates, rails and the other terminals. Nets that meet in more than one track are joined
# by a metal3 trunk in the channel between the two sides.
foreach {row kind side} $rows {
    set upper($row) {}
    set lower($row) {}
    if {$kind eq "n"} {lappend lower($row) VSS}
    if {$kind eq "p"} {lappend lower($row) VDD}
    foreach cell $content($row) {
        lassign $cell name type w l fingers nets dummy
        if {$dummy} continue
        if {[is_mos $type]} {
            lassign $nets drain gate source
            foreach net [list $source $drain] {
                if {$net ni $upper($row)} {lappend upper($row) $net}
            }
            if {$gate ni $lower($row)} {lappend lower($row) $gate}
        } elseif {$type eq "r" && $fingers == 1} {
            if {[lindex $nets 0] ni $upper($row)} {lappend upper($row) [lindex $nets 0]}
            if {[lindex $nets 1] ni $lower($row)} {lappend lower($row) [lindex $nets 1]}
        } else {
            foreach net $nets {
                if {$net ni $lower($row)} {lappend lower($row) $net}
            }
        }
    }
}

set all_nets {}
foreach {row kind side} $rows {
    foreach level {upper lower} {
        foreach net [set ${level}($row)] {
            incr tracks($net)
            if {$net ni $all_nets} {lappend all_nets $net}
        }
    }
}
foreach {row kind side} $rows {
    foreach level {upper lower} {
        foreach net [set ${level}($row)] {
            set number $section_of($row)
            if {![info exists first_section($net)]} {set first_section($net) $number}
            set last_section($net) $number
        }
    }
}
set trunked {}
set places {}
foreach net [concat $channel $all_nets] {
    if {![info exists tracks($net)] || $tracks($net) < 2 || $net in $trunked} continue
    lappend trunked $net
    set place 0
    foreach taken $places {
        set free 1
        foreach {low high} $taken {
            if {$first_section($net) <= $high && $last_section($net) >= $low} {set free 0}
        }
        if {$free} break
        incr place
    }
    if {$place == [llength $places]} {
        lappend places [list $first_section($net) $last_section($net)]
    } else {
        lset places $place [concat [lindex $places $place] $first_section($net) $last_section($net)]
    }
    set trunk($net) [expr {$channel_pitch * $place}]
}
set index [llength $places]

# Rows on the left end 2 um short of the channel, rows on the right start 2 um past it
foreach {row kind side} $rows {
    set width 0.0
    foreach cell $content($row) {
        lassign $cell name type w l fingers
        set width [expr {$width + [slot $type $w $l $fingers]}]
    }
    if {$side eq "left"} {
        set origin($row) [expr {-2.0 - $width}]
    } else {
        set origin($row) [expr {3.2 + $channel_pitch * ($index - 1)}]
    }
}

# ROWS
set cursor(left) 0.0
set cursor(right) 0.0
set section -1
foreach {row kind side} $rows {
    array unset track
    if {$section_of($row) != $section} {
        set section $section_of($row)
        set cursor(left) [expr {max($cursor(left), $cursor(right))}]
        set cursor(right) $cursor(left)
    }
    set cursor_y $cursor($side)
    set y [expr {$cursor_y + 0.15 + $pitch * ([llength $lower($row)] - 1)}]
    foreach net $lower($row) {
        set track(lower,$net) $y
        set y [expr {$y - $pitch}]
    }
    set strip [expr {$cursor_y + 0.15 + $pitch * ([llength $lower($row)] - 1) + 0.8}]
    set base [expr {$strip + 0.67}]
    if {$kind eq "c"} {set base [expr {$strip + 1.5}]}
    set top $base
    foreach cell $content($row) {
        lassign $cell name type w l fingers
        set top [expr {max($top, $base + [height $type $w $l $fingers])}]
    }

    # Diffusion taller than about 12 um gets a second substrate strip above it (latch-up rule)
    set upper_strip ""
    if {$kind eq "n" && $top - $base > 12} {
        set upper_strip [expr {$top + 0.5}]
        set top [expr {$upper_strip + 0.17}]
    }
    # Upper tracks of a capacitor row clear the crossing pads off the capacitors (capm.11)
    set y [expr {$top + 0.8}]
    if {$kind eq "c"} {set y [expr {$top + 1.5}]}
    foreach net $upper($row) {
        set track(upper,$net) $y
        set y [expr {$y + $pitch}]
    }
    set next_row [expr {$y - $pitch + 1.6}]
    set start $origin($row)
    set x $start
    set gaps {}

    foreach cell $content($row) {
        lassign $cell name type w l fingers nets dummy
        set generated_cell [generated $type $w $l $fingers]
        lassign $nets first second third

        if {[is_mos $type]} {
            set step [expr {$l + 0.29}]
            if {$type eq "p"} {
                set raise 0.18
                set below 0.255
            } else {
                set raise 0.155
                set below 0.235
            }
            set half [expr {$fingers * $step / 2.0 + 0.5}]
            set cx [expr {$x + $half}]
            set cy [expr {$base + $w / 2.0 + $below}]
            place $generated_cell $name $cx $cy
            set pad_top [expr {$cy + $w / 2.0 + $raise}]
            set pad_bottom [expr {$cy - $w / 2.0 + $raise}]
            if {$dummy} {
                # Drain, source and gate joined on metal1 and taken to the rail
                set rail [expr {$type eq "p" ? "VDD" : "VSS"}]
                rect m1 [expr {$cx - $step / 2.0 - 0.115}] $base \
                    [expr {$cx + $step / 2.0 + 0.115}] [expr {$pad_bottom + 0.3}]
                stub $cx $base $rail lower 0.3
            } else {
                for {set k 0} {$k <= $fingers} {incr k} {
                    set column [expr {$cx + ($k - $fingers / 2.0) * $step}]
                    set net [expr {$k % 2 ? $first : $third}]
                    stub $column $pad_top $net upper
                }
                for {set k 0} {$k < $fingers} {incr k} {
                    stub [expr {$cx + ($k + 0.5 - $fingers / 2.0) * $step}] $base $second lower 0.3
                }
            }
            lappend gaps [expr {$x + 2 * $half + $gap / 2.0}]
            set x [expr {$x + [slot $type $w $l $fingers]}]
        } elseif {$type eq "r" && $fingers == 1} {
            set cx [expr {$x + 1.2}]
            set cy [expr {$base + $l / 2.0 + 2.05}]
            place $generated_cell $name $cx $cy
            stub $cx [expr {$cy + $l / 2.0 + 2.05}] $first upper
            stub $cx $base $second lower
            set x [expr {$x + [slot $type $w $l $fingers]}]
        } elseif {$type eq "r"} {
            set spread [expr {($fingers - 1) * ($w + 0.48)}]
            set cx [expr {$x + $spread / 2.0 + $w / 2.0 + 0.855}]
            set cy [expr {$base + $l / 2.0 + [snake_drop $w]}]
            place $generated_cell $name $cx $cy
            foreach net [list $first $second] end [list -1 1] {
                set px [expr {$cx + $end * $spread / 2.0}]
                area [expr {$px - 0.085}] [expr {$base + 0.2}] [expr {$px + 0.085}] [expr {$base + 1.0}]
                sky130::mcon_draw
                stub $px [expr {$base + 0.2}] $net lower
            }
            set x [expr {$x + [slot $type $w $l $fingers]}]
        } else {
            # Bottom plate down on metal3, top plate on metal4 past the bottom plate's edge
            set cx [expr {$x + $w / 2.0 + 0.93}]
            set cy [expr {$base + 1.2 + $l / 2.0 + 0.2}]
            place $generated_cell $name $cx $cy
            set plate [expr {$base + 1.2}]
            set bx [expr {$x + 0.5}]
            set by $track(lower,$second)
            rect m3 [expr {$bx - 0.2}] [expr {$by - 0.19}] [expr {$bx + 0.2}] [expr {$plate + 0.5}]
            via2 $bx $by
            set tx [expr {$x + 1.7}]
            set ty $track(lower,$first)
            rect m4 [expr {$tx - 0.2}] [expr {$plate - 1.8}] [expr {$tx + 0.2}] [expr {$plate + 1.0}]
            area [expr {$tx - 0.16}] [expr {$plate - 1.8}] [expr {$tx + 0.16}] [expr {$plate - 1.48}]
            sky130::via3_draw
            rect m3 [expr {$tx - 0.15}] [expr {$ty - 0.19}] [expr {$tx + 0.15}] [expr {$plate - 1.48}]
            via2 $tx $ty
            lappend reach(lower,$first) $tx
            lappend reach(lower,$second) $bx
            set x [expr {$x + [slot $type $w $l $fingers]}]
        }
    }
    set end $x

    # Substrate strip under nfet rows, n-tap strip and one well over pfet rows, tied at every gap
    if {$kind in {n p}} {
        area [expr {$start - 0.6}] $strip $end [expr {$strip + 0.17}]
        if {$kind eq "n"} {sky130::subconn_draw} else {ntap_draw}
        set rail [expr {$kind eq "p" ? "VDD" : "VSS"}]
        foreach tie [linsert $gaps 0 [expr {$start - 0.3}]] {
            area [expr {$tie - 0.085}] $strip [expr {$tie + 0.085}] [expr {$strip + 0.17}]
            sky130::mcon_draw
            stub $tie [expr {$strip + 0.06}] $rail lower
        }
        if {$upper_strip ne ""} {
            area [expr {$start - 0.6}] $upper_strip $end [expr {$upper_strip + 0.17}]
            sky130::subconn_draw
            set tie [expr {$start - 0.3}]
            area [expr {$tie - 0.085}] $upper_strip [expr {$tie + 0.085}] [expr {$upper_strip + 0.17}]
            sky130::mcon_draw
            stub $tie [expr {$upper_strip + 0.06}] $rail lower

            # The W=32 sinks still reach 16 um from both strips, so every gap gets a tap at
            # mid height, joined on metal1 to the tie below it
            set middle [expr {($strip + $upper_strip) / 2.0}]
            foreach tie [linsert $gaps 0 [expr {$start - 0.3}]] {
                area [expr {$tie - 0.085}] [expr {$middle - 0.5}] [expr {$tie + 0.085}] [expr {$middle + 0.5}]
                sky130::subconn_draw
                area [expr {$tie - 0.085}] [expr {$middle - 0.085}] [expr {$tie + 0.085}] [expr {$middle + 0.085}]
                sky130::mcon_draw
                rect m1 [expr {$tie - 0.115}] $strip [expr {$tie + 0.115}] [expr {$middle + 0.2}]
            }
        }
        if {$kind eq "p"} {
            rect nwell [expr {$start - 1.2}] [expr {$strip - 0.5}] [expr {$end + 0.6}] [expr {$top + 0.4}]
        }
    }


    # Metal2 tracks over the reach of their stubs, out to the trunk. Tracks of the right side
    # cross the channel on metal4, so that they never meet those of the left side.
    set count 0
    foreach level {upper lower} {
        foreach net [set ${level}($row)] {
            set y $track($level,$net)
            set xs [lsort -real $reach($level,$net)]
            set anchor [lindex $xs 0]
            if {[info exists trunk($net)] && $side eq "left"} {
                set anchor $trunk($net)
                via2 $anchor $y
                lappend xs $anchor
                set xs [lsort -real $xs]
            } elseif {[info exists trunk($net)]} {
                set anchor [expr {$start - 0.8 - 0.9 * ($count % 2)}]
                via2 $anchor $y
                via3 $anchor $y
                rect m3 [expr {$anchor - 0.21}] [expr {$y - 0.3}] [expr {$anchor + 0.21}] [expr {$y + 0.3}]
                via3 $trunk($net) $y
                rect m4 [expr {$trunk($net) - 0.165}] [expr {$y - 0.165}] [expr {$anchor + 0.165}] [expr {$y + 0.165}]
                lappend xs $anchor
                set xs [lsort -real $xs]
            }
            if {[info exists trunk($net)]} {lappend span($net) $y}
            incr count
            rect m2 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.15}]
            if {![info exists labelled($net)]} {
                set labelled($net) [list $anchor $y]
            }
        }
    }
    array unset reach
    set cursor($side) $next_row
}

# Metal3 trunks
foreach net $trunked {
    set ys [lsort -real $span($net)]
    rect m3 [expr {$trunk($net) - 0.21}] [lindex $ys 0] [expr {$trunk($net) + 0.21}] [lindex $ys end]
}

# PORTS
# Every net is labelled, so the extracted netlist keeps the schematic's names; the ports are
# made in the schematic's order.
foreach net $all_nets {
    lassign $labelled($net) x y
    area $x $y $x $y
    label $net c metal2
    set number [lsearch $ports $net]
    if {$number >= 0} {port make [expr {$number + 1}]}
}

# A port that no device uses (NBC since the one-loop stage) still gets a labelled metal2 pad,
# below the channel, so that the layout keeps the schematic's pins
set spare 0
foreach net $ports {
    if {$net in $all_nets} continue
    set x [expr {-1.0 - 1.2 * $spare}]
    rect m2 [expr {$x - 0.3}] -1.3 [expr {$x + 0.3}] -0.7
    area $x -1.0 $x -1.0
    label $net c metal2
    port make [expr {[lsearch $ports $net] + 1}]
    incr spare
}

# GDS before DRC, because the DRC style changes the output style and loses the resistor markers
select top cell
gds write build/layout/sum_stage.gds
drc style drc(full)
drc check
drc catchup
puts "drc errors: [drc list count total]"
quit -noprompt
