# Run with magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc

# DEVICE CELLS
# Gate contact below the ladder units and above the inverter devices, so that drains and
# sources leave on one side and gates on the other.
set unit_w 0.7
set unit [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $unit_w l 2.5 nf 1 m 1 guard 0 topc 0 botc 1 full_metal 1]
set ninv [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 0.5 l 0.15 nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1]
set pinv [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 1 l 0.15 nf 1 m 1 guard 1 topc 1 botc 0 full_metal 0]

cellname create tap_ladder
load tap_ladder
units internal

# Contact pads of the generated cells from the cell origin: left and right contact x,
# their outer edge in y, and the gate pad's outer edge in y. On the unit the metal1 columns
# rise 0.155 um above the diffusion and the gate pad ends 0.235 um below it.
set pads($unit) [list -1.395 1.395 [expr {$unit_w / 2 + 0.155}] [expr {-$unit_w / 2 - 0.235}]]
set pads($ninv) {-0.22 0.22 -0.405 0.485}
set pads($pinv) {-0.22 0.22 -0.68 0.755}

# TRACKS
# Metal2 tracks at 0.6 um pitch, nets above the row for the units' drains and sources and
# the inverter inputs, nets below for the units' gates and the inverter outputs
set index 0
foreach net {SUM DUMP IN N1 N0 S2 D2 S1 D1 S0 D0 T0} {
    set upper($net) [expr {2.0 + 0.6 * $index}]
    incr index
}
set upper(MAG2) $upper(SUM)
set upper(MAG1) $upper(DUMP)
set upper(MAG0) $upper(IN)
set index 0
foreach net {VSS VDD MAG2 MAG2B MAG1 MAG1B MAG0 MAG0B} {
    set lower($net) [expr {-2.2 - 0.6 * $index}]
    incr index
}

proc area {x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

# Via1 at (x, y) with its first metal run along the stub
proc via {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
}

# Vertical metal1 stub from a pad edge to a track, with the track's reach recorded
proc stub {x from y net width} {
    global reach
    set half [expr {$width / 2.0}]
    rect m1 [expr {$x - $half}] [expr {min($from, $y)}] [expr {$x + $half}] [expr {max($from, $y)}]
    via $x $y
    lappend reach($net@$y) $x
}

proc place {cell name x} {
    set x [format %.3f $x]
    box values ${x}um 0um ${x}um 0um
    getcell $cell child 0 0 parent ${x}um 0um
    identify $name
}

# Device with its drain and source pads wired up and its gate wired down, or the reverse
proc device {cell name x drain gate source} {
    global pads upper lower unit
    place $cell $name $x
    lassign $pads($cell) left right edge gate_edge
    if {$cell eq $unit} {
        stub [expr {$x + $left}] $edge $upper($drain) $drain 0.23
        stub [expr {$x + $right}] $edge $upper($source) $source 0.23
        stub $x $gate_edge $lower($gate) $gate 0.3
    } else {
        stub [expr {$x + $left}] $edge $lower($drain) $drain 0.23
        stub [expr {$x + $right}] $edge $lower($source) $source 0.23
        stub $x $gate_edge $upper($gate) $gate 0.29
    }
}

# Dummy unit with drain, gate and source joined on metal1 and taken to VSS
proc dummy {name x} {
    global unit pads lower reach
    place $unit $name $x
    set gate_edge [lindex $pads($unit) 3]
    rect m1 [expr {$x - 1.51}] $gate_edge [expr {$x - 1.0}] 0.0
    rect m1 [expr {$x + 1.0}] $gate_edge [expr {$x + 1.51}] 0.0
    stub $x $gate_edge $lower(VSS) VSS 0.3
}

# LADDER ROW
# Every pair of halves sits mirrored about the row centre, so each leg, the termination and
# the two series units share one centroid; one dummy closes each end.
set pitch 3.5
set start 3.0
set order {
    xr2 IN VDD N1
    xt0a N0 VDD T0
    xd0a N0 MAG0B D0
    xs0a N0 MAG0 S0
    xd1a N1 MAG1B D1
    xs1a N1 MAG1 S1
    xd2a IN MAG2B D2
    xs2a IN MAG2 S2
    xs2b S2 MAG2 SUM
    xd2b D2 MAG2B DUMP
    xs1b S1 MAG1 SUM
    xd1b D1 MAG1B DUMP
    xs0b S0 MAG0 SUM
    xd0b D0 MAG0B DUMP
    xt0b T0 VDD DUMP
    xr1 N1 VDD N0
}
dummy xdummy_left $start
set x $start
foreach {name drain gate source} $order {
    set x [expr {$x + $pitch}]
    device $unit $name $x $drain $gate $source
}
set x [expr {$x + $pitch}]
dummy xdummy_right $x

# Bit lines reach the inverter inputs above the row through the gap after the dummy
set x [expr {$x + 1.2}]
foreach net {MAG2 MAG1 MAG0} {
    set x [expr {$x + 0.8}]
    rect m1 [expr {$x - 0.13}] $lower($net) [expr {$x + 0.13}] $upper($net)
    via $x $lower($net)
    via $x $upper($net)
    lappend reach($net@$lower($net)) $x
    lappend reach($net@$upper($net)) $x
}

# INVERTERS
set x [expr {$x + 1.0}]
foreach bit {2 1 0} {
    set x [expr {$x + 2.0}]
    device $ninv xinv${bit}n $x MAG${bit}B MAG${bit} VSS
}
set substrate_end [expr {$x + 1.5}]
set x [expr {$x + 2.5}]
foreach bit {2 1 0} {
    set x [expr {$x + 3.5}]
    device $pinv xinv${bit}p $x VDD MAG${bit} MAG${bit}B

    # The guard ring's lower bar is tied to the source stub that crosses it
    area [expr {$x - 0.305}] -1.24 [expr {$x - 0.135}] -1.07
    sky130::mcon_draw
}

# SUBSTRATE TAP
# One p-tap strip under the nfet row, below the gate pads, tied to VSS at its left end
area 0 -1.2 $substrate_end -1.03
sky130::subconn_draw
area 0.6 -1.2 0.77 -1.03
sky130::mcon_draw
stub 0.685 -1.09 $lower(VSS) VSS 0.23

# Metal2 tracks over the reach of their stubs
foreach key [array names reach] {
    lassign [split $key @] net y
    set xs [lsort -real $reach($key)]
    rect m2 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.15}]
}

# PORTS
# Labelled on metal2 in the schematic's port order
set number 1
foreach net {VDD VSS MAG0 MAG1 MAG2 IN SUM DUMP} {
    if {[info exists lower($net)]} {set y $lower($net)} else {set y $upper($net)}
    set x [expr {[lindex [lsort -real $reach($net@$y)] 0] - 0.2}]
    area $x $y $x $y
    label $net c metal2
    port make $number
    incr number
}

select top cell
drc style drc(full)
drc check
drc catchup
puts "drc errors: [drc list count total]"
gds write build/layout/tap_ladder.gds
quit -noprompt
