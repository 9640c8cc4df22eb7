# Time-comparator core layout

# Coordinates are in Magic's internal units of 5 nm.
drc off
units internal
snap internal
file delete -force core.mag
load core

set railHalf 150
set railGap 100
set slotGap 60
set trackPitch 140
set jog 90

# Draw one rectangle
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# Draw a square via centred on x y
proc via {layer half x y} {
    rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
}

# Swap the two sides of a net name
proc mirror_net {net} {
    string map {_p _n _n _p outp outn outn outp inp inn inn inp stack_a stack_b stack_b stack_a} $net
}

# Mirror the left half of a row about the core's axis
# A device marked flip has its drain and gate contact on the side away from the edge.
proc mirror_half {half} {
    set left {}
    set right {}
    foreach entry $half {
        lassign $entry name type width length d g s flip
        set side [expr {$flip eq "flip" ? "R" : "L"}]
        lappend left [list $name $type $width $length $d $g $s $side]
    }
    foreach entry [lreverse $left] {
        lassign $entry name type width length d g s side
        set side [expr {$side eq "L" ? "R" : "L"}]
        lappend right [list ${name}_r $type $width $length [mirror_net $d] [mirror_net $g] [mirror_net $s] $side]
    }
    return [concat $left $right]
}

# List the comparator's left half, from the edge to the axis. The input pair sits in the
# lower band with the legs. The valid gate meets at the axis, because valid's load sets
# how late tcomp sees the decision. Its stacks are split so that det_p stays on the left
# and det_n on the right.
set leftA {
    {Mdetpp   p 1.5  0.15 det_p   lat_p vdd}
    {Mdetpn   n 0.42 0.3  det_p   lat_p vss}
    {Mprep    p 1    0.15 pre_p   clkc  vdd}
    {Minjp    p 14   0.3  inj_p   pre_p vdd}
    {Mrelp    n 0.5  0.5  lat_p   pre_p vss}
    {Mcrossp  p 4    0.15 lat_p   lat_n inj_p}
    {Mkeepp   n 0.8  0.15 lat_p   lat_n vss}
    {Moutpp   p 0.84 0.15 outp    det_p vdd}
    {Moutpn   n 0.42 0.15 outp    det_p vss}
    {Mstackb2 n 0.42 0.15 stack_b det_p vss}
    {Mstacka1 n 0.42 0.15 valid   det_p stack_a}
    {Mvalidp  p 0.84 0.15 valid   det_p vdd}
}
set rowA [mirror_half $leftA]

# Add tcomp next to valid, then the ramp detector and the clock driver
lappend rowA {Mdp    p 0.84 0.15 d_up   valid vdd    L} {Mdn    n 0.84 0.15 dbar   valid vss L}
lappend rowA {Mclkp  p 0.84 0.15 dbar   clkt  d_up   L} {Mevalp p 0.84 0.15 eval   clkt  vdd L}
lappend rowA {Mevaln n 0.84 0.15 eval   dbar  eval_s L} {Mclkn  n 0.84 0.15 eval_s clkt  vss L}
lappend rowA {Mqbp   p 0.84 0.15 qbar   eval  vdd    L} {Mclkq  n 0.84 0.15 qbar   clkt  qbar_s L}
lappend rowA {Mqbn   n 0.84 0.15 qbar_s eval  vss    L} {Mqp    p 0.84 0.15 g      qbar  vdd L}
lappend rowA {Mqn    n 0.42 0.15 g      qbar  vss    L}
lappend rowA {Mdrvn  n 0.84 0.15 clkt   slow  vss    L} {Mdrvp  p 1.68 0.15 clkt   slow  vdd L}
lappend rowA {Mslown n 0.5  0.44 slow   sense vss    L} {Mslowp p 1.07 0.44 slow   sense vdd L}
lappend rowA {Mdetn  n 0.5  0.15 sense  ramp  vss    L} {Mdetp  p 1    0.15 sense  ramp  vdd L}

# List the input pair and the delay line's legs, left half from the edge to the axis.
# Minn is flipped so that the drains of the pair face each other and the sources face
# the tail. The select switches and the trim bank follow on the right.
set leftB {
    {Mleg2    n 9.5   1.15 leg2  vcm  foot}
    {Mleg1    n 13    1.15 leg1  vcm  foot}
    {Mleg0    n 19.25 1.15 leg0  vcm  foot}
    {Mfoot    n 5.39  0.15 foot  clkc vss}
    {Mtailpre p 0.5   0.15 tail  clkc vdd}
    {Mtail    n 3     0.15 tail  clkc vss}
    {Mdummy   n 3.25  1.15 vss   vss  vss}
    {Minp     n 3.25  1.15 pre_p inp  tail}
    {Minn     n 3.25  1.15 pre_n inn  tail flip}
}
set rowB [mirror_half $leftB]
lappend rowB {Msel0  n 6     0.15 ramp sel0 leg0 L} {Msel1  n 2     0.15 ramp sel1 leg1 L}
lappend rowB {Msel2  n 2     0.15 ramp sel2 leg2 L} {Mpre   p 4     0.15 ramp clkc vdd  L}
lappend rowB {Mbasea n 11.5  0.3  sel0 ramp sel0 L} {Mbaseb n 8     0.3  sel2 ramp sel2 L}
foreach bit {0 1 2 3 4 5} wp {0.46 0.46 0.46 0.92 1.85 3.7} wn {0.92 0.92 0.92 1.85 3.7 7.39} wc {0.47 0.94 1.88 3.71 7.32 14.63} {
    lappend rowB [list Mbankp$bit p $wp 0.15 bank$bit code$bit vdd L]
    lappend rowB [list Mbankn$bit n $wn 0.15 bank$bit code$bit vss L]
    lappend rowB [list Mcap$bit n $wc 0.3 bank$bit ramp bank$bit L]
}

# Name the nets that pass between the two channels and how their risers are placed
set risers {pre_p mirror clkc pair ramp single}

# Plan a row: fingers, slot positions, strips and gate stubs
proc plan {band row anchor} {
    global slotGap jog plans
    set cursor 0
    set plans($band) {}
    foreach entry $row {
        lassign $entry name type width length d g s side
        set lu [expr {round($length*200)}]
        set widest [expr {$lu == 230 ? 3.3 : 4.0}]
        set nf [expr {max(1, int(ceil($width/$widest - 1e-9)))}]
        set wu [expr {2*round(double($width)/$nf*100)}]
        set pitch [expr {$lu + 58}]
        # Split short devices into single fingers, since their gate pads alternate
        set parts 1
        if {$lu < 60 && $nf > 1} {
            set parts $nf
            set nf 1
        }
        set half [expr {$nf*$pitch/2 + 29}]
        set reach [expr {$jog - 29 + 56}]
        set left [expr {$half + ($side eq "L" ? $reach : 0)}]
        set right [expr {$half + ($side eq "R" ? $reach : 0)}]
        for {set part 1} {$part <= $parts} {incr part} {
            set xc [expr {$cursor + $left}]
            set cursor [expr {$xc + $right + $slotGap}]
            set label [expr {$parts > 1 ? "${name}_$part" : $name}]
            lappend plans($band) [dict create name $label type $type lu $lu wu $wu nf $nf pitch $pitch xc $xc side $side d $d g $g s $s]
        }
    }
    # Centre the row, or its anchor device, on the core's axis
    set shift [expr {-($cursor - $slotGap)/2}]
    set centres [lmap device $plans($band) {
        expr {[dict get $device name] in $anchor ? [dict get $device xc] : [continue]}
    }]
    if {[llength $centres]} { set shift [expr {-([tcl::mathop::+ {*}$centres])/[llength $centres]}] }
    set shifted {}
    foreach device $plans($band) {
        dict incr device xc $shift
        lappend shifted $device
    }
    set plans($band) $shifted
}

# List the terminals of a device as {net x kind}, where kind is strip or gate
proc terminals {device} {
    global jog
    dict with device {}
    set list {}
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$xc + (2*$i - $nf)*$pitch/2}]
        set k [expr {$side eq "L" ? $i : $nf - $i}]
        lappend list [list [expr {$k % 2 ? $d : $s}] $x strip]
    }
    set outer [expr {$nf*$pitch/2}]
    set xj [expr {$side eq "L" ? $xc - $outer - $jog : $xc + $outer + $jog}]
    lappend list [list $g $xj gate]
    return $list
}

plan A $rowA {Mvalidp Mvalidp_r}
plan B $rowB {Minn Minn_r}

# Find the x extent of both rows
set xmin 0
set xmax 0
foreach band {A B} {
    foreach device $plans($band) {
        foreach terminal [terminals $device] {
            set x [lindex $terminal 1]
            set xmin [expr {min($xmin, $x - 200)}]
            set xmax [expr {max($xmax, $x + 200)}]
        }
    }
}

# Collect the columns that carry metal2 stubs
set taken {}
foreach band {A B} {
    foreach device $plans($band) {
        set supply [expr {[dict get $device type] eq "n" ? "vss" : "vdd"}]
        foreach terminal [terminals $device] {
            lassign $terminal net x
            if {$net ne $supply} { lappend taken $x }
        }
    }
}

# Find a free column for each riser. A mirrored pair of nets gets one riser each at
# mirrored places and clkc gets a pair, so that both sides of the axis see the same.
proc free {x} {
    global taken xmin xmax
    if {$x < $xmin + 400 || $x > $xmax - 200} { return 0 }
    foreach other $taken {
        if {abs($x - $other) < 84} { return 0 }
    }
    return 1
}
set riserX {}
foreach {net kind} $risers {
    if {$kind eq "single"} {
        set xs {}
        foreach band {A B} {
            foreach device $plans($band) {
                foreach terminal [terminals $device] {
                    if {[lindex $terminal 0] eq $net} { lappend xs [lindex $terminal 1] }
                }
            }
        }
        set want [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs])/2/10*10}]
        for {set step 0} {![free [set x [expr {$want + ($step % 2 ? -1 : 1)*(($step + 1)/2)*10}]]]} {incr step} {
            if {$step > 40000} { error "no free column for $net" }
        }
        dict set riserX $net [list $x]
        lappend taken $x
    } else {
        for {set x 100} {![free $x] || ![free [expr {-$x}]]} {incr x 10} {
            if {$x > $xmax} { error "no free columns for $net" }
        }
        if {$kind eq "pair"} {
            dict set riserX $net [list [expr {-$x}] $x]
        } else {
            dict set riserX $net [list [expr {-$x}]]
            dict set riserX [mirror_net $net] [list $x]
        }
        lappend taken [expr {-$x}] $x
    }
    puts "riser $net at [expr {$x/200.0}] um"
}
set xmax [expr {$xmax + 200}]
set xmin [expr {$xmin - 400}]

# Give each mirrored pair of a list one track, counting on from track t
proc share {nets fixedName trackName} {
    upvar $fixedName fixed $trackName t
    foreach net $nets {
        if {$net ne "-"} {
            dict set fixed $net $t
            dict set fixed [mirror_net $net] $t
        }
        incr t
    }
}

# Assign the channel tracks
proc assign {band under palindrome over} {
    global plans risers riserX tracks block blockTracks
    set block($band) {}
    set blockTracks($band) {0 0}
    set span [dict create]
    foreach device $plans($band) {
        foreach terminal [terminals $device] {
            lassign $terminal net x
            if {$net in {vdd vss}} continue
            if {[dict exists $span $net]} {
                lassign [dict get $span $net] x1 x2
                dict set span $net [list [expr {min($x1,$x)}] [expr {max($x2,$x)}]]
            } else {
                dict set span $net [list $x $x]
            }
        }
    }
    dict for {net columns} $riserX {
        lassign [dict get $span $net] x1 x2
        foreach x $columns {
            set x1 [expr {min($x1,$x)}]
            set x2 [expr {max($x2,$x)}]
        }
        dict set span $net [list $x1 $x2]
    }
    # Give mirrored nets mirrored spans, so that both sides carry the same wire
    set mirrored $span
    dict for {net range} $span {
        set other [mirror_net $net]
        if {$other ne $net && [dict exists $span $other]} {
            lassign [dict get $span $other] o1 o2
            lassign $range x1 x2
            dict set mirrored $net [list [expr {min($x1, -$o2)}] [expr {max($x2, -$o1)}]]
        }
    }
    set span $mirrored

    # Stack the nets of the comparator. A mirrored pair that stays on its own side shares
    # one track. The mirrored nets that cross the axis form a palindrome around the last
    # net of their list, so that both sides have equal neighbours. A dash leaves a track
    # empty.
    set fixed {}
    set t 0
    share $under fixed t
    set first $t
    if {[llength $palindrome]} {
        set sides [lrange $palindrome 0 end-1]
        foreach net [concat $sides [lindex $palindrome end] [lreverse [lmap net $sides {mirror_net $net}]]] {
            dict set fixed $net $t
            dict set block($band) $net 1
            incr t
        }
    }
    set blockTracks($band) [list $first [expr {$t - 1}]]
    share $over fixed t
    set count $t

    # Pack every other net by the left-edge rule
    set ends {}
    for {set t 0} {$t < $count} {incr t} { lappend ends {} }
    set tracks($band) [dict create]
    dict for {net t} $fixed {
        lassign [dict get $span $net] x1 x2
        set x1 [expr {$x1 - 40}]
        set x2 [expr {max($x2 + 40, $x1 + 240)}]
        lset ends $t [concat [lindex $ends $t] [list [list $x1 $x2]]]
        dict set tracks($band) $net [list $t $x1 $x2]
    }
    set order [lsort -integer -index 1 [lmap net [dict keys $span] {list $net [lindex [dict get $span $net] 0]}]]
    foreach item $order {
        set net [lindex $item 0]
        if {[dict exists $fixed $net]} continue
        lassign [dict get $span $net] x1 x2
        set x1 [expr {$x1 - 40}]
        set x2 [expr {max($x2 + 40, $x1 + 240)}]
        set t 0
        while {$t < [llength $ends]} {
            set clear 1
            foreach used [lindex $ends $t] {
                lassign $used u1 u2
                if {$x1 < $u2 + 100 && $u1 < $x2 + 100} { set clear 0; break }
            }
            if {$clear} break
            incr t
        }
        if {$t == [llength $ends]} { lappend ends {} }
        lset ends $t [concat [lindex $ends $t] [list [list $x1 $x2]]]
        dict set tracks($band) $net [list $t $x1 $x2]
    }
    return [llength $ends]
}

# Assign both channels, pre and the detector nodes on shared tracks next to the nfets
set countA [assign A {pre_p det_p outp} {stack_a lat_p clkc} {inj_p valid}]
set countB [assign B {-} {pre_p inp clkc} {- tail foot vcm leg0 leg1 leg2}]
puts "tracks: $countA above, $countB below"

# Find the tallest finger of a row
proc tallest {band type} {
    global plans
    set most 0
    foreach device $plans($band) {
        if {[dict get $device type] eq $type} { set most [expr {max($most, [dict get $device wu])}] }
    }
    return $most
}

# Stack the rows: vss rail at y = 0, comparator above, delay line below
set edgeNA [expr {$railHalf + $railGap}]
set baseA [expr {$edgeNA + [tallest A n] + 81 + 100 + 34}]
set topA [expr {$baseA + ($countA - 1)*$trackPitch + 34 + 100}]
set edgePA [expr {$topA + 81 + [tallest A p]}]
set vddA [expr {$edgePA + $railGap + $railHalf}]
set edgeNB [expr {-$edgeNA}]
set baseB [expr {$edgeNB - [tallest B n] - 81 - 100 - 34}]
set bottomB [expr {$baseB - ($countB - 1)*$trackPitch - 34 - 100}]
set edgePB [expr {$bottomB - 81 - [tallest B p]}]
set vddB [expr {$edgePB - $railGap - $railHalf}]

# Set each row's diffusion edge on the rail side, its direction to the channel and its rail
set rowEdge(A,n) $edgeNA; set rowDir(A,n) 1;  set rowRail(A,n) 0
set rowEdge(A,p) $edgePA; set rowDir(A,p) -1; set rowRail(A,p) $vddA
set rowEdge(B,n) $edgeNB; set rowDir(B,n) -1; set rowRail(B,n) 0
set rowEdge(B,p) $edgePB; set rowDir(B,p) 1;  set rowRail(B,p) $vddB

# Find the height of a track, by index or by net
proc track_y_of {band t} {
    global baseA baseB trackPitch
    if {$band eq "A"} { return [expr {$baseA + $t*$trackPitch}] }
    return [expr {$baseB - $t*$trackPitch}]
}
proc track_y {band net} {
    global tracks
    return [track_y_of $band [lindex [dict get $tracks($band) $net] 0]]
}

# Land a metal2 line on its metal3 track
# The line itself is at minimum width to keep its coupling low, so the via2 gets a pad.
proc landing {x y} {
    via via2 28 $x $y
    rect metal2 [expr {$x-28}] [expr {$y-37}] [expr {$x+28}] [expr {$y+37}]
}

# Run a stub on metal2 from a terminal to its track
# A stub of the lower palindrome runs on across all of it, so that the pre and input nets
# cross alike. The comparator's stubs stop at their own track, because running them on
# added 1.6 fF to each latch node.
proc stub {band net x y dir} {
    global block blockTracks trackPitch
    set ty [track_y $band $net]
    set end $ty
    if {$band eq "B" && [dict exists $block($band) $net]} {
        foreach t $blockTracks($band) {
            set ends [track_y_of $band $t]
            if {($ends - $end)*$dir > 0} { set end $ends }
        }
    }
    rect metal2 [expr {$x-14}] $y [expr {$x+14}] [expr {$end + $dir*38}]
    landing $x $ty
}

# Place one device and wire its terminals
proc device {band device} {
    global rowEdge rowDir rowRail railHalf
    dict with device {}
    set edge $rowEdge($band,$type)
    set dir $rowDir($band,$type)
    set rail $rowRail($band,$type)
    set supply [expr {$type eq "n" ? "vss" : "vdd"}]
    set far [expr {$edge + $dir*$wu}]
    set centre [expr {($edge + $far)/2}]
    # With its gate contact on one end only, the PCell's origin lies 0.155 um (nfet) or
    # 0.18 um (pfet) from the middle of the diffusion, towards that contact.
    set offset [expr {$type eq "n" ? 31 : 36}]
    set top [expr {$dir > 0 ? 1 : 0}]
    set model [expr {$type eq "n" ? "nfet_01v8" : "pfet_01v8"}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w [format %.3f [expr {$wu/200.0}]] \
        l [format %.3f [expr {$lu/200.0}]] nf $nf guard 0 topc $top botc [expr {1 - $top}]
    select cell $name
    set def [instance list celldef $name]
    delete
    getcell $def child 0 0 parent $xc [expr {$centre + $dir*$offset}]
    identify $name

    # Join the gate pads with a bar and take it to the rail or the channel
    set padHalf [expr {max($lu/2 - 4, 29)}]
    set bar1 [expr {$far + $dir*32}]
    set bar2 [expr {$far + $dir*78}]
    set barMid [expr {$far + $dir*55}]
    set terms [terminals $device]
    set xj [lindex $terms end 1]
    set xa [expr {$xc - $nf*$pitch/2 + $pitch/2 - $padHalf}]
    set xb [expr {$xc + $nf*$pitch/2 - $pitch/2 + $padHalf}]
    rect metal1 [expr {min($xa, $xj - 56)}] $bar1 [expr {max($xb, $xj + 56)}] $bar2
    if {$g eq $supply} {
        rect metal1 [expr {$xj-23}] $bar1 [expr {$xj+23}] [expr {$rail + $dir*$railHalf/2}]
    } else {
        via via1 26 $xj $barMid
        rect metal1 [expr {$xj-32}] [expr {$barMid-26}] [expr {$xj+32}] [expr {$barMid+26}]
        rect metal2 [expr {$xj-28}] [expr {$barMid-32}] [expr {$xj+28}] [expr {$barMid+32}]
        stub $band $g $xj $barMid $dir
    }

    # Run each source and drain strip to the rail or to the channel
    foreach terminal [lrange $terms 0 end-1] {
        lassign $terminal net x
        if {$net eq $supply} {
            rect metal1 [expr {$x-23}] $edge [expr {$x+23}] [expr {$rail + $dir*$railHalf/2}]
        } else {
            set v [expr {$far - $dir*32}]
            via via1 26 $x $v
            rect metal1 [expr {$x-26}] [expr {$v-32}] [expr {$x+26}] [expr {$v+32}]
            rect metal2 [expr {$x-28}] [expr {$v-32}] [expr {$x+28}] [expr {$v+32}]
            stub $band $net $x $v $dir
        }
    }
}

# Place and wire both rows
foreach band {A B} {
    foreach device $plans($band) { device $band $device }
}
puts "devices placed"

# Draw the channel tracks on metal3
foreach band {A B} {
    dict for {net track} $tracks($band) {
        lassign $track t x1 x2
        set ty [track_y $band $net]
        rect metal3 $x1 [expr {$ty-34}] $x2 [expr {$ty+34}]
    }
}

# Join the two channels through the risers, across the palindrome of either band
proc reach {band net} {
    global block blockTracks
    set y [track_y $band $net]
    if {[dict exists $block($band) $net]} {
        set t [expr {$band eq "A" ? [lindex $blockTracks(A) 1] : [lindex $blockTracks(B) 1]}]
        set edge [track_y_of $band $t]
        set y [expr {$band eq "A" ? max($y, $edge) : min($y, $edge)}]
    }
    return $y
}
dict for {net columns} $riserX {
    set ya [track_y A $net]
    set yb [track_y B $net]
    foreach x $columns {
        rect metal2 [expr {$x-14}] [expr {[reach B $net]-38}] [expr {$x+14}] [expr {[reach A $net]+38}]
        landing $x $ya
        landing $x $yb
    }
}

# Draw a rail with its tap row
proc rail {y tap contact} {
    global xmin xmax railHalf
    rect metal1 $xmin [expr {$y - $railHalf}] $xmax [expr {$y + $railHalf}]
    rect $tap [expr {$xmin+60}] [expr {$y-50}] [expr {$xmax-60}] [expr {$y+50}]
    rect locali [expr {$xmin+60}] [expr {$y-30}] [expr {$xmax-60}] [expr {$y+30}]
    rect $contact [expr {$xmin+100}] [expr {$y-17}] [expr {$xmax-100}] [expr {$y+17}]
    rect mcon [expr {$xmin+100}] [expr {$y-17}] [expr {$xmax-100}] [expr {$y+17}]
}
rail 0 psubdiff psubdiffcont
rail $vddA nsubdiff nsubdiffcont
rail $vddB nsubdiff nsubdiffcont

# Cover each pfet row and its rail with one n-well
rect nwell $xmin [expr {$topA - 100}] $xmax [expr {$vddA + $railHalf + 100}]
rect nwell $xmin [expr {$vddB - $railHalf - 100}] $xmax [expr {$bottomB + 100}]

# Tie the two vdd rails together at the left-hand edge
set strap1 [expr {$xmin + 40}]
set strap2 [expr {$xmin + 240}]
rect metal2 $strap1 [expr {$vddB - $railHalf}] $strap2 [expr {$vddA + $railHalf}]
rect via1 $strap1 [expr {$vddA - 110}] $strap2 [expr {$vddA + 110}]
rect via1 $strap1 [expr {$vddB - 110}] $strap2 [expr {$vddB + 110}]

# Label the ports on metal
proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
foreach net {inp inn clkc vcm code5 code4 code3 code2 code1 code0 sel2 sel1 sel0 outp outn valid g} {
    set band [expr {[dict exists $tracks(A) $net] ? "A" : "B"}]
    set x1 [lindex [dict get $tracks($band) $net] 1]
    set ty [track_y $band $net]
    pin $net metal3 $x1 [expr {$ty-34}] [expr {$x1+68}] [expr {$ty+34}]
}
pin vdd metal1 [expr {$xmin+300}] [expr {$vddA-100}] [expr {$xmin+500}] [expr {$vddA+100}]
pin vss metal1 [expr {$xmin+300}] -100 [expr {$xmin+500}] 100

# Check, report the size and write the GDS
select top cell
set size [box size]
puts [format "core size = %.2f x %.2f um" [expr {[lindex $size 0]/200.0}] [expr {[lindex $size 1]/200.0}]]
drc on
drc style drc(full)
drc check
drc catchup
set errors 0
foreach pair [drc listall count] { incr errors [lindex $pair 1] }
puts "drc errors = $errors"
gds write core.gds
quit -noprompt
