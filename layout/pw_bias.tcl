# SIZES
# Every device size and net is read from the schematic's netlist (NETLIST); the units below are Magic's
# internal 5 nm grid.
set um 200                      ;# internal units per micron
set sd 58                       ;# diffusion beyond the gate, with its contact column
set finger_gap 80               ;# diffusion to diffusion between fingers
set segment_pitch 250           ;# resistor strips
set ring_margin 100             ;# row contents to guard ring
set ring_width 82
set track_pitch 160
set trunk_pitch 160
set row_gap 440                 ;# least space between two guard rings, wells included

# ROWS
# Bottom to top. Each token is one schematic instance, drawn as one finger. A token that names no
# instance takes the next finger of that device (NAME_0, NAME_1, ...), and NAME*K repeats a token.
# Rows start with their kind: n, p or r.
proc strips {name count} {
    set out {}
    for {set index 0} {$index < $count} {incr index} {lappend out ${name}_$index}
    return $out
}
set rows [list \
    [list r RD0 {*}[strips RREF 4] {*}[strips RSN 5] {*}[strips RSP 5] RD1] \
    {n MDR0 MN2_0 MN2_1 MN2_2 MDR1} \
    {n MDR2 MN2_3 MN1 MN2_4 MDR3} \
    {n MDR4 MN2_5 MN2_6 MN2_7 MDR5} \
    {p MAD*6} \
    {p MAM*6 MAIP} \
    {n MAN MAL MANC MAK MAIN MHG} \
    {n MDN0 MNSP MOiocp MOisig MOirep MOithr MOirep MOisig MRN MNSP MDN1} \
    {n MDNC0 MNC1 MNC2*2 MNC1 MNSD MRNC MQNC MCiocp MNSD MNC1 MNC2*2 MNC1 MCisig MCirep MCithr MCisig MCirep
        MCithr MCithr MCisig MCirep MCisig MCirep MDNC1} \
    {n MCRSNN*4 MCRSPN*4 MCLN1 MCLN2 MCLN3 MQN MSUN MSUP MSUC MSIN MPIN MHR MHQ MHB MOR MHIN0 MHIN1 MHIN2 MOIN0 MOIN1 MOIN2} \
    {p MCRSNP*4 MCRSPP*4 MCLR0 MCLR1 MCLR2 MCLR3 MSUV MRP MRPC MQPC MHP MOP MHPC MOPC MLK MSIP MPIP MHIP0 MHIP1 MHIP2 MOIP0 MOIP1 MOIP2} \
    {p MDPD0 MSid4_0 MOid4_0 MSid0 MOid0 MDPD1} \
    {p MDPD2 MSid2_0 MOid2_0 MSid4_1 MOid4_1 MDPD3} \
    {p MDPD4 MSid1 MOid1 MSid4_2 MOid4_2 MSihy MDPD5} \
    {p MDPD6 MOihy MSid2_1 MOid2_1 MSid4_3 MOid4_3 MDPD7} \
    {p MDPT0 MOiota MOict*2 MOiota*2 MOict*2 MOiota*2 MOict*2 MOiota*2 MOict*2 MOiota MDPT1
        MDPB0 MOibo MOibt MOibo*2 MOibt MOibo MOibt MOibo MOibt MOibo*2 MOibt MOibo MOibt MOibo MDPB1
        MDPO0 MOico MOiocn MDPO1} \
    {p MDPW0 MCigen MCiota*4 MCict*4 MCibt*6 MCibo*18 MCibt*6 MCict*4 MCiota*4 MCigen MDPW1} \
    {p MDPC0 MPC1 MPC2*2 MPC1 MPSD MCico MCiocn MCid0 MCid4_0 MCid2_0 MCid4_1 MCihy
        MCid1 MCid4_2 MCid2_1 MCid4_3 MPSD MPC1 MPC2*2 MPC1 MDPC1} \
    {p MDP0 MOigen*2 MPSN MP1 MP2*2 MP1 MQP MP1 MP2*2 MP1 MPSN MOigen*2 MDP1} \
]

# Capacitors right of the switching trunks, bottom to top from the first logic row
set capacitors {CO CH CSU CSP CO1 CHO CHF COF}
set capacitor_row 9

# Start-up and hold nets swing rail to rail. Their trunks are right of the logic rows and every other
# trunk is on the left, so no bias track crosses them. In the logic rows the devices on bias lines come
# first, so that bias tracks end before the switching terminals begin. A channel holding a switching
# track has its rail tracks run on to supply trunks beside the switching ones. Without this the fall of
# holdo kicked ithr by 23 % through 2 fF of parallel track.
set switching {sense psense kickb pkick hc oc charge ocharge h1 h2 hold o1 o2 holdo ready readyb busy}

# Nets with a trunk and a label besides the ports: the benches probe them
set probed {ng pg vcn vcp xiota xict}

# NETLIST
proc read_netlist {path} {
    global devices ports
    set text [string map {"\n+" " "} [read [open $path]]]
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt"} {set ports [lrange $words 2 end]}
        if {![string match X* [lindex $words 0]]} continue
        set nets {}
        set size [dict create W 0.35 L 0]
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(.*)$} $word -> key value]} {
                dict set size $key $value
            } elseif {[string match sky130_fd_pr__* $word]} {
                set model [string range $word 14 end]
            } else {
                lappend nets $word
            }
        }
        dict set devices [string range [lindex $words 0] 1 end] \
            [list nets $nets model $model W [dict get $size W] L [dict get $size L]]
    }
}

proc u {value} {return [expr {round($value * $::um)}]}

# Drawing is off in the first pass, which only collects sizes and terminals.
set drawing 0
set dx 0
set dy 0
proc rect {layer x1 y1 x2 y2} {
    if {!$::drawing} return
    box values [expr {$x1 + $::dx}] [expr {$y1 + $::dy}] [expr {$x2 + $::dx}] [expr {$y2 + $::dy}]
    paint $layer
}

# DEVICES
# Each drawer paints at the row's origin and returns its terminals as {net x y direction}: up runs to the
# channel above the row, down to the one below.

proc finger {kind name width x} {
    global devices sd
    set device [dict get $devices $name]
    lassign [dict get $device nets] drain gate source
    set length [u [dict get $device L]]
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set right [expr {$x + 2 * $sd + $length}]
    rect $diff $x 0 $right $width
    rect poly [expr {$x + $sd}] -97 [expr {$x + $sd + $length}] [expr {$width + 26}]
    if {[dict get $device model] eq "pfet_01v8_lvt"} {
        rect pfetlvt [expr {$x + $sd}] 0 [expr {$x + $sd + $length}] $width
    }
    set terminals {}
    foreach {net column} [list $source [expr {$x + 29}] $drain [expr {$right - 29}]] {
        rect ${diff}c [expr {$column - 17}] 12 [expr {$column + 17}] [expr {$width - 12}]
        rect li [expr {$column - 17}] -4 [expr {$column + 17}] [expr {$width + 4}]
        rect mcon [expr {$column - 17}] 12 [expr {$column + 17}] [expr {$width - 12}]
        lappend terminals [list $net $column 0 up]
    }
    set left [expr {$x + $sd}]
    rect polycont [expr {$left + 16}] -81 [expr {$left + $length - 16}] -47
    rect li $left -81 [expr {$left + $length}] -47
    rect mcon [expr {$left + 16}] -81 [expr {$left + $length - 16}] -47
    rect m1 [expr {$left + 4}] -87 [expr {$left + $length - 4}] -41
    lappend terminals [list $gate [expr {$left + $length / 2}] -41 down]
    return [list $right $terminals]
}

proc strip {name top x} {
    global devices
    set device [dict get $devices $name]
    set body [expr {[u [dict get $device L]] - 32}]    ;# extraction adds 0.16 um for the heads
    lassign [lrange [dict get $device nets] 0 1] first second
    set bottom [expr {$top eq $first ? $second : $first}]
    rect xpres $x 0 [expr {$x + 70}] $body
    rect xpc $x -432 [expr {$x + 70}] 0
    rect mcon [expr {$x + 16}] -414 [expr {$x + 54}] -17
    rect xpc $x $body [expr {$x + 70}] [expr {$body + 432}]
    rect mcon [expr {$x + 16}] [expr {$body + 17}] [expr {$x + 54}] [expr {$body + 414}]
    return [list [expr {$x + 70}] [list [list $bottom [expr {$x + 35}] -5 down] \
                                        [list $top [expr {$x + 35}] [expr {$body + 5}] up]]]
}

proc cap {name x y} {
    global devices
    set device [dict get $devices $name]
    set width [u [dict get $device W]]
    set length [u [dict get $device L]]
    lassign [dict get $device nets] top bottom
    set x2 [expr {$x + 332 + $width}]
    set x1 [expr {$x + 332}]
    set y2 [expr {$y + $length}]
    rect m3 $x [expr {$y - 40}] [expr {$x2 + 40}] [expr {$y2 + 40}]
    rect mimcap $x1 $y $x2 $y2
    rect mimcc [expr {$x1 + 40}] [expr {$y + 40}] [expr {$x2 - 40}] [expr {$y2 - 40}]
    rect m4 [expr {$x1 + 39}] [expr {$y + 39}] [expr {$x2 - 39}] [expr {$y2 - 39}]
    rect via3 [expr {$x + 20}] [expr {$y - 12}] [expr {$x + 84}] [expr {$y2 + 12}]
    rect m4 [expr {$x + 4}] [expr {$y - 28}] [expr {$x + 100}] [expr {$y2 + 28}]
    # The top plate leaves over its upper edge, clear of the bottom plate's via column.
    set lead [expr {$y2 + 160}]
    rect m4 [expr {$x2 - 160}] [expr {$y2 - 39}] [expr {$x2 - 80}] [expr {$lead + 80}]
    return [list [list $top [expr {$x2 - 80}] [expr {$lead + 40}]] \
                 [list $bottom [expr {$x + 100}] [expr {($y + $y2) / 2}]] [expr {$lead + 80}]]
}

# PLACEMENT
# First pass in row coordinates, to size the channels before anything is drawn.

set taken [dict create]
proc expand {tokens} {
    global devices taken
    set out {}
    foreach token $tokens {
        set count 1
        regexp {^(\w+)\*(\d+)$} $token -> token count
        for {set index 0} {$index < $count} {incr index} {
            if {[dict exists $devices $token]} {
                lappend out $token
                continue
            }
            dict incr taken $token
            set name ${token}_[expr {[dict get $taken $token] - 1}]
            if {![dict exists $devices $name]} {error "row token $token has no instance $name left"}
            lappend out $name
        }
    }
    return $out
}

proc place {kind tokens} {
    global devices sd finger_gap segment_pitch
    set x 0
    set height 0
    set terminals {}
    set previous {}
    for {set index 0} {$index < [llength $tokens]} {incr index} {
        set name [lindex $tokens $index]
        set device [dict get $devices $name]
        if {$kind eq "r"} {
            # Strips chain through alternate ends: the net shared with the last strip keeps its side.
            lassign [lrange [dict get $device nets] 0 1] first second
            set next {}
            if {$index + 1 < [llength $tokens]} {
                set next [lrange [dict get [dict get $devices [lindex $tokens $index+1]] nets] 0 1]
            }
            if {$first in $previous} {
                set top [expr {$first eq [lindex $previous 0] ? $first : $second}]
            } elseif {$second in $previous} {
                set top [expr {$second eq [lindex $previous 0] ? $second : $first}]
            } else {
                set top [expr {$first in $next && $first ne $second ? $second : $first}]
            }
            set previous [list $top [expr {$top eq $first ? $second : $first}]]
            lassign [strip $name $top $x] right found
            set height [expr {max($height, [u [dict get $device L]] - 32 + 432)}]
            set x [expr {$x + $segment_pitch}]
        } else {
            set width [u [dict get $device W]]
            lassign [finger $kind $name $width $x] right found
            set height [expr {max($height, $width + 26)}]
            set x [expr {$right + $finger_gap}]
        }
        lappend terminals {*}$found
    }
    return [list [expr {$x - ($kind eq "r" ? $segment_pitch - 70 : $finger_gap)}] $height $terminals]
}

proc ring {kind x1 y1 x2 y2} {
    global ring_width
    set tap [expr {$kind eq "p" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "p" ? "nsc" : "psc"}]
    set w $ring_width
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $w}] $x1 [expr {$y2 - $w}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + $w}] $y2 [expr {$x2 - $w}] $y1 $x2 $y2] {
        rect $tap $a $b $c $d
        rect $contact [expr {$a + 24}] [expr {$b + 24}] [expr {$c - 24}] [expr {$d - 24}]
        rect li [expr {$a + 8}] [expr {$b + 8}] [expr {$c - 8}] [expr {$d - 8}]
    }
    if {$kind eq "p"} {rect nwell [expr {$x1 - 60}] [expr {$y1 - 60}] [expr {$x2 + 60}] [expr {$y2 + 60}]}
    foreach {cx cy} [list $x1 $y1 $x1 [expr {$y2 - 82}] [expr {$x2 - 82}] $y1 [expr {$x2 - 82}] [expr {$y2 - 82}]] {
        rect mcon [expr {$cx + 24}] [expr {$cy + 24}] [expr {$cx + 58}] [expr {$cy + 58}]
    }
}

# Left-edge packing: nets with a trunk get a track each, the rest share tracks where their spans allow.
# Switching nets take the tracks nearest the row, then the row's rail, then every quiet net, so that the
# rail lies between the two kinds over the whole row.
proc tracks {terminals} {
    global trunks switching
    set spans [dict create]
    foreach terminal $terminals {
        lassign $terminal net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    set groups [dict create loud {} rail {} quiet {}]
    dict for {net span} $spans {
        set group [expr {$net in $switching ? "loud" : ($net in {VDD VSS} ? "rail" : "quiet")}]
        dict lappend groups $group [list $net {*}$span [expr {$net in $trunks}]]
    }
    set count 0
    set assigned [dict create]
    dict for {group entries} $groups {
        set order [lsort -integer -decreasing -index 3 [lsort -integer -index 1 $entries]]
        set ends {}
        foreach entry $order {
            lassign $entry net low high global
            set slot -1
            if {!$global} {
                for {set index 0} {$index < [llength $ends]} {incr index} {
                    if {[lindex $ends $index] != "trunk" && [lindex $ends $index] + 200 < $low} {
                        set slot $index
                        break
                    }
                }
            }
            if {$slot < 0} {
                set slot [llength $ends]
                lappend ends 0
            }
            lset ends $slot [expr {$global ? "trunk" : $high}]
            dict set assigned $net [list [expr {$count + $slot}] $low $high]
        }
        incr count [llength $ends]
    }
    return [list $count $assigned]
}

# FIRST PASS
read_netlist $::env(NETLIST)
set shapes {}
foreach row $rows {
    set kind [lindex $row 0]
    set tokens [expand [lrange $row 1 end]]
    lassign [place $kind $tokens] width height terminals
    set bottom [expr {$kind eq "r" ? -432 : -97}]
    set margin [expr {$ring_margin + ($kind eq "r" ? 60 : 0)}]
    set box [list [expr {-$margin - $ring_width}] [expr {$bottom - $margin - $ring_width}] \
                 [expr {$width + $margin + $ring_width}] [expr {$height + $margin + $ring_width}]]
    # The rail is strapped at all four ring corners, so its tracks span the row on both sides.
    set rail [expr {$kind eq "p" ? "VDD" : "VSS"}]
    lassign $box x1 y1 x2 y2
    foreach x [list [expr {$x1 + 41}] [expr {$x2 - 41}]] {
        lappend terminals [list $rail $x [expr {$y2 - 70}] up] [list $rail $x [expr {$y1 + 70}] down]
    }
    lappend shapes [list $kind $tokens $box $terminals]
}

# Every instance of the netlist must be drawn exactly once, so that a finger count kept in step with
# the schematic by hand cannot slip past as a wrong size.
set drawn [dict create]
foreach shape $shapes {foreach name [lindex $shape 1] {dict incr drawn $name}}
foreach name $capacitors {dict incr drawn $name}
dict for {name device} $devices {
    if {![dict exists $drawn $name]} {error "instance $name is not drawn"}
    if {[dict get $drawn $name] > 1} {error "instance $name is drawn [dict get $drawn $name] times"}
}

# TRUNKS
# Ports, probed nets, capacitor nets and every net that reaches more than one channel side
set trunks [concat $ports $probed]
foreach name $capacitors {lappend trunks {*}[dict get [dict get $devices $name] nets]}
set sides [dict create]
for {set index 0} {$index < [llength $shapes]} {incr index} {
    foreach terminal [lindex $shapes $index 3] {
        dict lappend sides [lindex $terminal 0] "$index [lindex $terminal 3]"
    }
}
dict for {net found} $sides {
    if {[llength [lsort -unique $found]] > 1} {lappend trunks $net}
}
set trunks [lsort -unique $trunks]
set quiet {}
set loud {}
foreach net $trunks {
    if {$net in $switching} {lappend loud $net} elseif {$net ni {VDD VSS}} {lappend quiet $net}
}
set trunk_x [dict create]
set trunk_edge -400
foreach net [concat VDD VSS $quiet] {
    dict set trunk_x $net $trunk_edge
    set trunk_edge [expr {$trunk_edge - $trunk_pitch}]
}

# Switching trunks, then a VDD and a VSS trunk (keys +VDD, +VSS), right of every row that has a
# switching terminal
set right_edge 0
foreach shape $shapes {
    foreach terminal [lindex $shape 3] {
        if {[lindex $terminal 0] in $switching} {
            set right_edge [expr {max($right_edge, [lindex $shape 2 2] + 400)}]
        }
    }
}
foreach net [concat $loud +VDD +VSS] {
    dict set trunk_x $net $right_edge
    set right_edge [expr {$right_edge + ($net in $loud ? 2 * $trunk_pitch : $trunk_pitch)}]
}

# CHANNELS
# Each row gets tracks below it for gates and lower strip ends, and above it for sources, drains and taps.
set cursor -1000000
set ring_top -1000000
set placement {}
foreach shape $shapes {
    lassign $shape kind tokens box terminals
    lassign $box x1 y1 x2 y2
    set below {}
    set above {}
    foreach terminal $terminals {
        if {[lindex $terminal 3] eq "up"} {lappend above $terminal} else {lappend below $terminal}
    }
    lassign [tracks $below] count_below slots_below
    lassign [tracks $above] count_above slots_above
    set bottom [expr {max($cursor + 200 + $count_below * $track_pitch, $ring_top + $row_gap)}]
    if {$cursor < -100000} {set bottom [expr {$count_below * $track_pitch + 120}]}
    set origin [expr {$bottom - $y1}]
    set ring_top [expr {$origin + $y2}]
    set tracks_of [dict create]
    dict for {net slot} $slots_below {
        lassign $slot index low high
        dict set tracks_of "$net down" [list [expr {$bottom - 120 - $index * $track_pitch}] $low $high]
    }
    dict for {net slot} $slots_above {
        lassign $slot index low high
        dict set tracks_of "$net up" [list [expr {$ring_top + 120 + $index * $track_pitch}] $low $high]
    }
    set cursor [expr {$ring_top + 120 + max(0, $count_above - 1) * $track_pitch}]
    set noisy {}
    foreach slots [list $slots_below $slots_above] {
        set found 0
        foreach net [dict keys $slots] {if {$net in $switching} {set found 1}}
        lappend noisy $found
    }
    lappend placement [list $origin $tracks_of $noisy]
}

# A channel is loud when either side has a switching track
set loud_channels {}
for {set index 0} {$index <= [llength $placement]} {incr index} {
    set below [expr {$index > 0 ? [lindex $placement $index-1 2 1] : 0}]
    set above [expr {$index < [llength $placement] ? [lindex $placement $index 2 0] : 0}]
    lappend loud_channels [expr {$below || $above}]
}

# DRAWING
load pw_bias
snap internal
set drawing 1
set trunk_ends [dict create]

proc reach {net y} {
    global trunk_ends
    if {[dict exists $trunk_ends $net]} {
        lassign [dict get $trunk_ends $net] low high
        dict set trunk_ends $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set trunk_ends $net [list $y $y]
    }
}

proc via2 {net y} {
    set x [dict get $::trunk_x $net]
    rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
    reach $net $y
    return $x
}

proc track {net y low high loud} {
    global trunks switching
    if {$net in $switching && $net in $trunks} {
        set high [via2 $net $y]
    } elseif {$net in $trunks} {
        set low [via2 $net $y]
    }
    if {$loud && $net in {VDD VSS}} {set high [expr {max($high, [via2 +$net $y])}]}
    rect m2 [expr {$low - 66}] [expr {$y - 30}] [expr {$high + 66}] [expr {$y + 30}]
}

proc strap {x from to} {
    set end [expr {$to > $from ? $to + 46 : $to - 46}]
    rect m1 [expr {$x - 26}] [expr {min($from, $end)}] [expr {$x + 26}] [expr {max($from, $end)}]
    rect via1 [expr {$x - 26}] [expr {$to - 26}] [expr {$x + 26}] [expr {$to + 26}]
}

set index 0
foreach shape $shapes where $placement {
    lassign $shape kind tokens box terminals
    lassign $where origin tracks_of
    set loud [dict create down [lindex $loud_channels $index] up [lindex $loud_channels [incr index]]]
    set dy $origin
    place $kind $tokens
    ring $kind {*}$box
    set dy 0
    foreach terminal $terminals {
        lassign $terminal net x y direction
        strap $x [expr {$y + $origin}] [lindex [dict get $tracks_of "$net $direction"] 0]
    }
    dict for {key found} $tracks_of {track [lindex $key 0] {*}$found [dict get $loud [lindex $key 1]]}
}

# Capacitors stacked right of the trunks, leads on metal 4
set y [lindex $placement $capacitor_row 0]
foreach name $capacitors {
    lassign [cap $name [expr {$right_edge + 400}] $y] top bottom ceiling
    foreach lead [list $top $bottom] {
        lassign $lead net from height
        if {$net in {VDD VSS}} {set net +$net}
        set tx [dict get $trunk_x $net]
        rect m4 [expr {$tx - 52}] [expr {$height - 40}] $from [expr {$height + 40}]
        rect via3 [expr {$tx - 32}] [expr {$height - 32}] [expr {$tx + 32}] [expr {$height + 32}]
        reach $net $height
    }
    set y [expr {$ceiling + 600}]
}

# Trunks on metal 3, labelled at their upper ends
dict for {net span} $trunk_ends {
    lassign $span low high
    set tx [dict get $trunk_x $net]
    rect m3 [expr {$tx - 40}] [expr {$low - 60}] [expr {$tx + 40}] [expr {$high + 60}]
    if {[string match +* $net]} continue
    box values [expr {$tx - 40}] [expr {$high + 20}] [expr {$tx + 40}] [expr {$high + 60}]
    label $net center metal3
    if {$net in $ports} {port make}
}

select top cell
save pw_bias
gds write pw_bias
quit -noprompt
