# ----------------------------------------------------------------------------
# shrink_line.tcl   Folded unit array of the shrinking line
# ----------------------------------------------------------------------------
# Run in the output folder: magic -dnull -noconsole -rcfile <kit magicrc>
# layout/shrink_line.tcl, which writes shrink_line.gds there.

# ---- Device sizes (um) -----------------------------------------------------
# Each entry is {w l}, as in the stage and latch subcircuits.

set starve_size  {0.9 2.5}
set stage_sizes  {xp1 {0.6 0.13}  xn1 {0.4 0.13}  xp2 {0.6 0.13}  xn2 {0.5 0.13}}
set latch_sizes  {xpb {0.3 0.13}  xnb {0.15 0.13}  xpd {0.3 0.13}  xnd {0.15 0.13}
                  xps {0.3 0.13}  xns {0.3  0.13}  xpf {0.3 0.13}  xnf {0.3  0.13}
                  xpq {0.3 0.13}  xnq {0.3  0.13}  xpc {0.3 0.13}  xnc {0.3  0.13}
                  xpo {0.6 0.13}  xno {0.3  0.13}}
set last_sizes   {xpc {0.6 0.13}  xpt {0.6 0.13}  xnt {0.3  0.13}}

# ---- Floorplan (um) --------------------------------------------------------
# A unit is drawn as the lower row sees it: vdd rail at y = 0, PMOS, a band
# of Metal2 tracks, NMOS, and the shared vss rail at y = height. The upper
# row holds the same units turned by 180 degrees. vbias runs on Metal3 over
# the vss rail, away from every switching wire. clr_n lies at the far side
# of the band, because beside the tap track it doubled the wiring load of
# tap and mid, and one empty track keeps tap off the latch's tracks.

set track        {clr 1.80  nc 2.22  set 2.64  held 3.06  local 3.48  tap 4.32}
set p_row        1.2
set n_row        [expr {[dict get $track tap] + 0.8}]
set height       [expr {$n_row + [lindex $starve_size 0] / 2 + 0.82}]
set pitch        1.45
set pad_offset   0.725
set pad_y        2.85

# The input sits as far from the unit's edge as the tap track lies from the
# vss rail. The fold rises twice that distance, so the tap wire between the
# rows is as long as one inside a row.
set input_x      [expr {$height - [dict get $track tap]}]
set starve_reach [expr {[lindex $starve_size 1] / 2 + 0.34}]
set s1           [expr {$input_x + $pad_offset}]
set s2           [expr {$s1 - 0.615 - $starve_reach}]
set s3           [expr {$s1 + $pitch}]
set latch_x      [expr {$s3 + $pitch}]

# The starving device reaches past the unit's left edge, into the space
# that the unit before it leaves free.
set width        [expr {$latch_x + 7 * $pitch + 0.905 - $s2 + $starve_reach + 0.4}]

# The first dummy's starving device reaches into the margin, and its source
# strap must land on the rails, which start at x = 0.
set margin       [expr {max(1.5, [lindex $starve_size 1] / 2 + 0.19 - $s2 + 0.5)}]

# The generator centres a cell on its outline, so a device with only its
# top gate contact sits this far below the cell's origin.
set rules        $sg13g2::ruleset
set starve_shift [expr {([dict get $rules gate_to_polycont] + [dict get $rules poly_surround]
                         + [dict get $rules contact_size] / 2 - [dict get $rules gate_extension]) / 2}]
set starve_gate  [expr {$n_row + [lindex $starve_size 0] / 2 + [dict get $rules gate_to_polycont]}]

# ---- Drawing primitives ----------------------------------------------------

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
               [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc device {model w l x y args} {
    global made
    set key "$model $w $l $args"
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sg13g2::$model w $w l $l topc 0 botc 0 \
            viasrc 0 viadrn 0 viagate 0 doports 0 {*}$args]
    }
    box values 0 0 0 0
    getcell $made($key) child 0 0 parent [um $x] [um $y]
}

# Centre of a drain or source contact from the gate centre. Narrow devices
# get dogbone contacts that the generator moves out by 30 nm.
proc terminal {w l} { return [expr {$l / 2 + 0.19 + ($w < 0.3 ? 0.03 : 0)}] }

proc strap {x y1 y2} { rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2 }

proc via {x y} {
    rect m1   [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect m2   [expr {$x - 0.15}] [expr {$y - 0.10}] [expr {$x + 0.15}] [expr {$y + 0.10}]
    rect via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

proc span {y x1 x2} {
    rect m2 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.1}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.1}]
}

proc pad {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect pc   [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# ---- Unit cell -------------------------------------------------------------
# A column holds a PMOS under an NMOS on one poly gate, with its gate pad
# beside it. Lanes are named by column and side: l, r (drain or source; rn
# for a narrow NMOS) and g (gate pad). Kinds: stage, last (latch of tap 32),
# dummy (row ends) and end (the stage that loads tap 32). Dummies are tied
# to vdd, and so is the latch that shares the end unit.

proc column {x p n pad_side} {
    global p_row n_row pad_y pad_offset
    device sg13_lv_pmos {*}$p $x $p_row
    device sg13_lv_nmos {*}$n $x $n_row
    rect poly [expr {$x - 0.065}] [expr {$p_row + [lindex $p 0] / 2}] \
              [expr {$x + 0.065}] [expr {$n_row - [lindex $n 0] / 2}]
    set g [expr {$x + $pad_side * $pad_offset}]
    rect poly [expr {$x - 0.065}] [expr {$pad_y - 0.08}] $g [expr {$pad_y + 0.08}]
    pad $g $pad_y
    return $g
}

proc unit {name kind} {
    global starve_size starve_shift starve_gate stage_sizes latch_sizes last_sizes
    global track s1 s2 s3 latch_x p_row n_row pad_y pitch height
    cellname create $name
    load $name
    set sizes [dict merge $stage_sizes $latch_sizes]
    if {$kind eq "last"} { set sizes [dict merge $sizes $last_sizes] }
    foreach {net y} $track { set t($net) $y }
    set vdd 0.3
    set vss $height

    # stage: the starved node mid is the short Metal1 link at the pad row
    set g(s1) [column $s1 [dict get $sizes xp1] [dict get $sizes xn1] -1]
    set g(s3) [column $s3 [dict get $sizes xp2] [dict get $sizes xn2] -1]
    device sg13_lv_nmos {*}$starve_size $s2 [expr {$n_row + $starve_shift}] topc 1 polycov 50
    foreach c {s1 s3} {
        set l($c) [expr {[set $c] - [terminal 0.6 0.13]}]
        set r($c) [expr {[set $c] + [terminal 0.6 0.13]}]
    }
    set starve_terminal [terminal {*}$starve_size]

    # latch; the plain latch leaves slot c7 empty
    set pairs {c1 {xpb xnb} c2 {xpd xnd} c3 {xps xns} c4 {xpf xnf}
               c5 {xpq xnq} c6 {xpc xnc} c7 {xpt xnt} c8 {xpo xno}}
    set x $latch_x
    foreach {c pair} $pairs {
        set l($c) [expr {$x - [terminal 0.3 0.13]}]
        set r($c) [expr {$x + [terminal 0.3 0.13]}]
        set g($c) [expr {$x + 0.725}]
        if {$c ne "c7" || $kind eq "last"} {
            lassign $pair p n
            column $x [dict get $sizes $p] [dict get $sizes $n] 1
            set n_width [lindex [dict get $sizes $n] 0]
            set ln($c) [expr {$x - [terminal $n_width 0.13]}]
            set rn($c) [expr {$x + [terminal $n_width 0.13]}]
        }
        set x [expr {$x + $pitch}]
    }

    # sources to the rails
    foreach x [list $l(s1) $l(s3) $l(c1) $l(c2) $r(c3) $r(c4) $r(c5) $l(c8)] { strap $x $p_row $vdd }
    foreach x [list $l(s3) $ln(c1) $ln(c2) $r(c4) $r(c6) $l(c8)] { strap $x $n_row $vss }
    strap [expr {$s2 - $starve_terminal}] $n_row $vss
    if {$kind eq "last"} {
        strap $r(c7) $p_row $vdd
        strap $l(c7) $n_row $vss
    } else {
        strap $r(c6) $p_row $vdd
    }

    # drains joined across the band
    foreach x [list $r(s1) $r(s3) $l(c3) $l(c5) $r(c8)] { strap $x $p_row $n_row }
    rect m1 [expr {$r(s1) - 0.13}] [expr {$pad_y - 0.13}] [expr {$g(s3) + 0.13}] [expr {$pad_y + 0.13}]
    foreach c {c1 c2} { strap $r($c) $p_row $pad_y; strap $rn($c) $pad_y $n_row }
    strap $l(c4) $p_row $t(held)
    strap $l(c6) $p_row $t(local)

    # series nodes in the rows: st, ns, nc, and pc of the last latch
    foreach {a b} [list [expr {$s2 + $starve_terminal}] $l(s1) $r(c3) $l(c4) $r(c5) $l(c6)] {
        rect m1 $a [expr {$n_row - 0.13}] $b [expr {$n_row + 0.13}]
    }
    if {$kind eq "last"} {
        rect m1 $r(c6) [expr {$p_row - 0.13}] $l(c7) [expr {$p_row + 0.13}]
        strap $r(c5) $n_row $t(nc)
        strap $r(c7) $n_row $t(nc)
    }

    # gate lanes: set_n, qb and held
    foreach {c net} {c2 local c3 local c4 local c8 local c5 held} {
        strap $g($c) $pad_y $t($net)
        via $g($c) $t($net)
    }
    foreach {x net} [list $rn(c1) local $l(c5) local $l(c6) local \
                          $l(c3) held $l(c4) held $r(c8) held] { via $x $t($net) }
    span $t(local) $rn(c1) $g(c3)
    span $t(local) $g(c4) $g(c8)
    span $t(held)  $l(c3) $g(c5)

    # set and nc of the last latch
    if {$kind eq "last"} {
        strap $g(c7) $pad_y $t(set)
        foreach x [list $r(c2) $g(c7)] { via $x $t(set) }
        foreach x [list $r(c5) $r(c7)] { via $x $t(nc) }
        span $t(set) $r(c2) $g(c7)
        span $t(nc)  $r(c5) $r(c7)
    }

    # The starving gate rises to vbias on Metal3 over the vss rail. Its via
    # pad is flat, to keep clear of the rail.
    set ties {}
    if {$kind ne "dummy"} {
        rect m1   [expr {$s2 - 0.15}] [expr {$starve_gate - 0.105}] [expr {$s2 + 0.15}] [expr {$starve_gate + 0.105}]
        rect m2   [expr {$s2 - 0.10}] [expr {$starve_gate - 0.15}] [expr {$s2 + 0.10}] [expr {$vss + 0.15}]
        rect via1 [expr {$s2 - 0.10}] [expr {$starve_gate - 0.10}] [expr {$s2 + 0.10}] [expr {$starve_gate + 0.10}]
        rect via2 [expr {$s2 - 0.10}] [expr {$vss - 0.10}] [expr {$s2 + 0.10}] [expr {$vss + 0.10}]
        strap $g(s1) $pad_y $t(tap)
        via $g(s1) $t(tap)
    } else {
        strap $s2 $starve_gate 0.3
        lappend ties $g(s1)
    }
    if {$kind ne "end"} {
        via $r(s3) $t(tap)
        strap $g(c1) $pad_y $t(tap)
        via $g(c1) $t(tap)
    } else {
        lappend ties $g(c1)
    }
    if {$kind in {stage last}} {
        strap $g(c6) $pad_y $t(clr)
        via $g(c6) $t(clr)
    } else {
        lappend ties $g(c6)
    }
    if {$kind eq "dummy"} { span $t(tap) $r(s3) $g(c1) }
    foreach x $ties { strap $x $pad_y $vdd }

    # q on a stub
    rect m2 [expr {$r(c8) - 0.15}] [expr {$t(held) - 0.1}] [expr {$r(c8) + 0.65}] [expr {$t(held) + 0.1}]
}

# ---- Array -----------------------------------------------------------------
# Columns -1 and 16 hold the dummies. Unit j sits in column j - 1 of the
# lower row, and the upper row runs back, so unit 33 - j shares that column.

foreach {name kind} {unit_stage stage unit_last last unit_dummy dummy unit_end end} {
    unit $name $kind
}

cellname create shrink_line
load shrink_line
set top    [expr {2 * $height}]
set right  [expr {$margin + 18 * $width}]
foreach {net y} $track { set t($net) $y }

proc left {column} { global margin width; return [expr {$margin + ($column + 1) * $width}] }

proc place {cell column row} {
    global width top
    box values 0 0 0 0
    if {$row eq "lower"} {
        getcell $cell child 0 0 parent [um [left $column]] 0um
    } else {
        getcell $cell 180 child 0 0 parent [um [expr {[left $column] + $width}]] [um $top]
    }
}

place unit_dummy -1 lower
place unit_dummy 16 lower
place unit_dummy 16 upper
place unit_end   -1 upper
for {set j 1} {$j <= 16} {incr j} { place unit_stage [expr {$j - 1}] lower }
for {set j 17} {$j <= 31} {incr j} { place unit_stage [expr {32 - $j}] upper }
place unit_last 0 upper

# ---- Tap wires -------------------------------------------------------------
# Every tap wire runs from a stage output to the next input with the same
# length. At the fold it turns up to the input of unit 17.

set output_x  [expr {$s3 + [terminal 0.6 0.13]}]
set upper_tap [expr {$top - $t(tap)}]
for {set j 1} {$j <= 15} {incr j} {
    span $t(tap) [expr {[left [expr {$j - 1}]] + $output_x}] [expr {[left $j] + $input_x}]
}
set fold [expr {[left 15] + $width - $input_x}]
span $t(tap) [expr {[left 15] + $output_x}] $fold
rect m2 [expr {$fold - 0.1}] $t(tap) [expr {$fold + 0.1}] $upper_tap

for {set j 17} {$j <= 32} {incr j} {
    set column [expr {32 - $j}]
    span $upper_tap [expr {[left $column] - $input_x}] [expr {[left $column] + $width - $output_x}]
}
span $t(tap) [expr {[left 0] - 1.0}] [expr {[left 0] + $input_x}]

# ---- Control lines and rails -----------------------------------------------
# The clr_n tracks of both rows meet at the right end. In the upper row
# clr_n stops short of unit 32, whose clear gate takes clr_last_n.

set clear_last [expr {[left 0] + $width - $latch_x - 5 * $pitch - 0.725}]
span $t(clr) 0 [expr {$right + 1.6}]
span [expr {$top - $t(clr)}] [expr {$clear_last + 0.51}] [expr {$right + 1.6}]
span [expr {$top - $t(clr)}] 0 $clear_last
rect m2 [expr {$right + 1.5}] [expr {$t(clr) - 0.1}] [expr {$right + 1.7}] [expr {$top - $t(clr) + 0.1}]
rect m3 0 [expr {$height - 0.15}] [expr {$right + 0.4}] [expr {$height + 0.15}]

set end [expr {$right + 2.9}]
foreach y [list 0 [expr {$top - 0.6}]] {
    rect m1  0 $y $end [expr {$y + 0.6}]
    rect nsd 0.2 [expr {$y + 0.1}] [expr {$end - 0.2}] [expr {$y + 0.5}]
    rect nsc 0.27 [expr {$y + 0.22}] [expr {$end - 0.27}] [expr {$y + 0.38}]
}
rect nwell -0.3 -0.3 [expr {$end + 0.3}] [expr {$p_row + 0.61}]
rect nwell -0.3 [expr {$top - $p_row - 0.61}] [expr {$end + 0.3}] [expr {$top + 0.3}]
rect m1  0 [expr {$height - 0.3}] $end [expr {$height + 0.3}]
rect psd 0.2 [expr {$height - 0.15}] [expr {$end - 0.2}] [expr {$height + 0.15}]
rect psc 0.27 [expr {$height - 0.08}] [expr {$end - 0.27}] [expr {$height + 0.08}]
rect m2 [expr {$right + 2.4}] 0.1 [expr {$right + 2.6}] [expr {$top - 0.1}]
foreach y [list 0.3 [expr {$top - 0.3}]] { via [expr {$right + 2.5}] $y }

# ---- Ports -----------------------------------------------------------------

proc pin {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make
}

pin in         m2 [expr {[left 0] - 0.8}] $t(tap)
pin vbias      m3 0.2 $height
pin clr_n      m2 0.2 $t(clr)
pin clr_last_n m2 0.2 [expr {$top - $t(clr)}]
set q_x [expr {$latch_x + 7 * $pitch + [terminal 0.3 0.13] + 0.25}]
for {set j 1} {$j <= 16} {incr j} {
    pin q$j m2 [expr {[left [expr {$j - 1}]] + $q_x}] $t(held)
}
for {set j 17} {$j <= 32} {incr j} {
    pin q$j m2 [expr {[left [expr {32 - $j}]] + $width - $q_x}] [expr {$top - $t(held)}]
}
pin vdd m1 0.2 0.3
pin vss m1 0.2 $height

gds write shrink_line.gds
quit -noprompt
