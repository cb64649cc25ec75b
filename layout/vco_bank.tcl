# vco_bank: switched bit slices and varactor segments over the selector and bias rows

# Drawing helpers
proc u {v} {return [format %.3fum [expr {round($v * 200) / 200.0}]]}

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc cut {layer x y {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc tag {name layer x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
}

# A kit device with its origin at (x, y); each size is generated once
proc device {type x y args} {
    set key "$type $args"
    if {![info exists ::made($key)]} {
        set ::made($key) [magic::gencell_makecell sg13g2::$type {*}$args]
        load vco_bank
    }
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $::made($key) child 0 0
}

# Metal2 at (x, y) up to Metal5
proc stack {x y} {
    cut via2 $x $y
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cut via3 $x $y
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cut via4 $x $y
}

# Channels: one Metal4 trunk a net, Metal3 stubs from the pins, Metal5 spines between channels
set pitch 0.6
proc channel {name base step} {
    set ::base($name) $base
    set ::step($name) $step
    set ::nets($name) {}
}

# An empty slot keeps the nets on either side apart
proc reserve {chan} {
    lappend ::nets($chan) -
}

proc track {chan net} {
    if {![info exists ::slot($chan/$net)]} {
        set ::slot($chan/$net) [llength $::nets($chan)]
        lappend ::nets($chan) $net
    }
    return [expr {$::base($chan) + $::step($chan) * $::slot($chan/$net) * $::pitch}]
}

proc hook {chan net x y} {
    set ty [track $chan $net]
    cut via2 $x $y
    rect m3 [expr {$x - 0.1}] [expr {min($y, $ty) - 0.15}] [expr {$x + 0.1}] [expr {max($y, $ty) + 0.15}]
    cut via3 $x $ty
    lappend ::pins($chan/$net) $x
}

# A substrate or well tie's Metal1 joined to a trunk
proc tie {chan net x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cut via1 $x $y
    hook $chan $net $x $y
}

proc strip {diffusion contact x1 x2 y} {
    rect $diffusion $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect m1 [expr {$x1 + 0.1}] [expr {$y - 0.18}] [expr {$x2 - 0.1}] [expr {$y + 0.18}]
    rect $contact [expr {$x1 + 0.15}] [expr {$y - 0.08}] [expr {$x2 - 0.15}] [expr {$y + 0.08}]
}

# Logic rows: NMOS gates face up, PMOS gates face down, drains and sources face away
proc mos {row w l nf x d g s} {
    set p [expr {$l + 0.38}]
    # Fingers of 1 um or less, and long gates, get their own Metal2 at the diffusion's far end: there the
    # generator's is under the minimum area, or too close to the gate's
    set small [expr {$w <= 1 || $l >= 0.42}]
    set vias [expr {$small ? 0 : 100}]
    if {$row eq "n"} {
        set y $::yn
        set out -1
        device sg13_lv_nmos $x $y w $w l $l nf $nf m 1 guard 0 conn_gates 1 topc 1 botc 0 viasrc $vias viadrn $vias
        set end [expr {$y - 0.095 - $w / 2.0}]
        set gy [expr {$y - 0.095 + $w / 2.0 + 0.22}]
        set chan nsd
    } else {
        set y $::yp
        set out 1
        device sg13_lv_pmos $x $y w $w l $l nf $nf m 1 guard 0 conn_gates 1 topc 0 botc 1 viasrc $vias viadrn $vias
        set end [expr {$y + 0.095 + $w / 2.0}]
        set gy [expr {$y + 0.095 - $w / 2.0 - 0.22}]
        set chan psd
    }
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$x + ($i - $nf / 2.0) * $p}]
        if {$small} {
            set vy [expr {$end - $out * 0.215}]
            cut via1 $sx $vy
            rect m2 [expr {$sx - 0.1}] [expr {$vy - $out * 0.145}] [expr {$sx + 0.1}] [expr {$vy + $out * 0.8}]
            set sy [expr {$vy + $out * 0.55}]
        } else {
            set sy [expr {$end - $out * 0.285}]
        }
        hook $chan [expr {$i % 2 ? $s : $d}] $sx $sy
    }
    set half [expr {$nf * $p / 2.0}]
    set tall [expr {$nf > 1 ? 0.1 : 0.145}]
    rect m2 [expr {$x - $half}] [expr {$gy - $tall}] [expr {$x + $half}] [expr {$gy + $tall}]
    if {$nf == 1} {
        rect m2 [expr {$x - 0.1}] $gy [expr {$x + 0.1}] [expr {$gy - $out * 0.5}]
    }
    hook gate $g $x $gy
}

# The next place on a row: NMOS centres on even microns, PMOS on odd ones
proc slot {row width} {
    set x [expr {2 * ceil(($::next($row) + $width / 2.0 - $::odd($row)) / 2.0) + $::odd($row)}]
    set ::next($row) [expr {$x + $width / 2.0 + 0.8}]
    return $x
}

proc nmos {w l nf d g s} {mos n $w $l $nf [slot n [expr {$nf * ($l + 0.38) + 0.4}]] $d $g $s}
proc pmos {w l nf d g s} {mos p $w $l $nf [slot p [expr {$nf * ($l + 0.38) + 0.4}]] $d $g $s}

# The generator's Metal2 on an rppd contact is under the minimum area
proc pads {x args} {
    foreach y $args {
        rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# Series rppd pieces, 1.4 um apart, joined end to end; yend is the first piece's near contact
proc resistor {x yend length count facing} {
    set ends {}
    for {set i 0} {$i < $count} {incr i} {
        set xi [expr {$x + $i * 1.4}]
        set yc [expr {$yend + $facing * ($length / 2.0 + 0.28)}]
        device rppd $xi $yc w 0.5 l $length m 1 nx 1 guard 0 bar 0
        set near $yend
        set far [expr {$yend + $facing * ($length + 0.56)}]
        pads $xi $near $far
        if {$i > 0} {
            set joint [expr {$i % 2 ? $far : $near}]
            rect m2 [expr {$xi - 1.4}] [expr {$joint - 0.15}] $xi [expr {$joint + 0.15}]
        }
        lappend ends $xi $near $far
    }
    set last [lindex $ends end-2]
    set out [expr {$count % 2 ? [lindex $ends end] : [lindex $ends end-1]}]
    return [list $x $yend $last $out]
}

cellname create vco_bank
load vco_bank

# Floorplan
set spine0 19.0
set xbank 40.0
set yn -116.6
set yp -91.1
channel top 53.0 1
channel sw -6.3 -1
channel bot -53.8 -1
channel psd [expr {$yp + 5.0}] 1
channel gate [expr {$yp - 4.5}] -1
channel nsd [expr {$yn - 3.0}] -1
channel rtop -148.9 -1
set yres -186.9
channel rbot [expr {$yres - 1.5}] -1

# vctrl takes the track next to each logic row and an empty one beside it: every fF on the loop filter's node
# costs phase margin
foreach chan {psd nsd} {
    track $chan vctrl
    reserve $chan
}

# Bank rows: P plates from y 5.9 up, switches at 0, N plates from -5.9 down, mirrored
set ptop 6.9
set ntop -6.9
set rup 19.0
set rdown -19.8
proc plates {xc c} {
    device cap_cmim $xc [expr {$::ptop + $c / 2.0}] w $c l $c nx 1 ny 1
    device cap_cmim $xc [expr {$::ntop - $c / 2.0}] w $c l $c nx 1 ny 1
}

# Switch bits: bit k is 2^k slices of one P unit, a two-finger switch and one N unit
set x $xbank
set units {4.29 4.2 4.15 4.12 4.11}
for {set k 0} {$k < 5} {incr k} {
    set c [lindex $units $k]
    set first $x
    for {set j 0} {$j < (1 << $k)} {incr j} {
        set xc [expr {$x + 3.0}]
        plates $xc $c

        # Metal2 on the outer (bp) fingers' upper part and the middle (bn) finger's lower part only: side by
        # side over the whole finger they put several fF across the open switch
        device sg13_lv_nmos $xc 0 w 9.3 l 0.13 nf 2 m 1 guard 0 conn_gates 1 topc 0 botc 1 viadrn -40 viasrc +40
        foreach dx {-0.51 0.51} {
            cut via2 [expr {$xc + $dx}] 4.36
            rect m3 [expr {$xc + $dx - 0.1}] 4.21 [expr {$xc + $dx + 0.1}] 6.3
        }
        rect m3 [expr {$xc - 0.61}] 6.0 [expr {$xc + 0.61}] 6.3
        cut via3 $xc 6.15
        rect m4 [expr {$xc - 0.2}] 5.95 [expr {$xc + 0.2}] 6.35
        cut via4 $xc 6.15
        cut via2 $xc -4.17
        rect m3 [expr {$xc - 0.1}] -4.02 [expr {$xc + 0.1}] -6.3
        cut via3 $xc -6.15
        rect m4 [expr {$xc - 0.2}] -6.35 [expr {$xc + 0.2}] -5.95
        cut via4 $xc -6.15
        set x [expr {$x + 6.0}]
    }
    rect m5 [expr {$first + 0.1}] 5.9 [expr {$x - 0.1}] [expr {$ptop + 0.1}]
    rect m5 [expr {$first + 0.1}] [expr {$ntop - 0.1}] [expr {$x - 0.1}] -5.9

    # Gate line along the switches' feet, out to the bit's own spines in the gap after it
    set spine(on$k) [expr {$x + 0.6}]
    set spine(off$k) [expr {$x + 1.3}]
    rect m2 [expr {$first + 2.49}] -4.92 [expr {$x + 0.7}] -4.63
    cut via2 $spine(on$k) -4.775
    lappend levels(on$k) -4.775
    set gap($k) $x

    # Off-state bias: 80 um as five 16 um pieces a side
    set xr [expr {$first + 0.5}]
    lassign [resistor $xr $rup 16 5 1] xa ya xb yb
    stack $xa $ya
    rect m5 [expr {$xa - 0.3}] [expr {$ptop + $c}] [expr {$xa + 0.3}] [expr {$ya + 0.3}]
    hook top off$k $xb $yb
    lassign [resistor $xr $rdown 16 5 -1] xa ya xb yb
    stack $xa $ya
    rect m5 [expr {$xa - 0.3}] [expr {$ntop - $c}] [expr {$xa + 0.3}] [expr {$ya - 0.3}]
    hook bot off$k $xb $yb
    set x [expr {$x + 1.6}]
}

# Varactor segments: AC-coupled MOS varactors, gates biased from vgate through 77 um
for {set s 0} {$s < 8} {incr s} {
    if {$s == 0} {
        lassign {10.2 2.35 vctrl} c w ctl
    } else {
        lassign [list 9.4 2.0 ctl$s] c w ctl
    }
    set xc [expr {$x + 7.0}]
    plates $xc $c
    channel var$s -3.0 -1
    set spine($ctl) [expr {$x + 14.0}]

    # P varactor: gate up to its plate
    set xv [expr {$xc - 2.0}]
    device sg13_lv_nmos $xv 0 w $w l 0.2 nf 4 m 1 guard 0 conn_gates 1 topc 1 botc 0
    for {set i 0} {$i <= 4} {incr i} {
        hook var$s $ctl [expr {$xv + ($i - 2) * 0.58}] [expr {-0.095 - $w / 2.0 + 0.285}]
    }
    set gy [expr {-0.095 + $w / 2.0 + 0.22}]
    cut via2 $xv $gy
    rect m3 [expr {$xv - 0.1}] [expr {$gy - 0.15}] [expr {$xv + 0.1}] 6.3
    cut via3 $xv 6.15
    rect m4 [expr {$xv - 0.2}] 5.95 [expr {$xv + 0.2}] 6.35
    cut via4 $xv 6.15
    rect m5 [expr {$xv - 0.4}] 5.9 [expr {$xv + 0.4}] [expr {$ptop + 0.1}]

    # N varactor: gate down to its plate, past the trunks
    set xv [expr {$xc + 2.0}]
    device sg13_lv_nmos $xv 0 w $w l 0.2 nf 4 m 1 guard 0 conn_gates 1 topc 0 botc 1
    for {set i 0} {$i <= 4} {incr i} {
        hook var$s $ctl [expr {$xv + ($i - 2) * 0.58}] [expr {0.095 - $w / 2.0 + 0.285}]
    }
    set gy [expr {0.095 - $w / 2.0 - 0.22}]
    set x0 [expr {$xv - 1.16}]
    rect m2 [expr {$x0 - 0.82}] [expr {$gy - 0.145}] [expr {$x0 + 2.32}] [expr {$gy + 0.145}]
    set xg [expr {$x0 - 0.62}]
    cut via2 $xg $gy
    rect m3 [expr {$xg - 0.1}] [expr {$gy + 0.15}] [expr {$xg + 0.1}] -6.3
    cut via3 $xg -6.15
    rect m4 [expr {$xg - 0.2}] -6.35 [expr {$xg + 0.2}] -5.95
    cut via4 $xg -6.15
    rect m5 [expr {$xg - 0.4}] [expr {$ntop - 0.1}] [expr {$xg + 0.4}] -5.9

    # Gate bias: 77 um as three pieces a side
    set xr [expr {$xc - 1.4}]
    lassign [resistor $xr $rup 25.665 3 1] xa ya xb yb
    stack $xa $ya
    rect m5 [expr {$xa - 0.3}] [expr {$ptop + $c}] [expr {$xa + 0.3}] [expr {$ya + 0.3}]
    hook top vgate $xb $yb
    lassign [resistor $xr $rdown 25.665 3 -1] xa ya xb yb
    stack $xa $ya
    rect m5 [expr {$xa - 0.3}] [expr {$ntop - $c}] [expr {$xa + 0.3}] [expr {$ya - 0.3}]
    hook bot vgate $xb $yb
    set column($s) $x
    set x [expr {$x + 14.0}]
}
set xend $x

# Tank lines on TopMetal1 over the units' top plates
rect m6 $xbank 7.1 [expr {$xend - 1.6}] 10.8
rect m6 $xbank -10.8 [expr {$xend - 1.6}] -7.1
tag outp m6 [expr {$xbank + 2.0}] 9.0
tag outn m6 [expr {$xbank + 2.0}] -9.0

# Substrate tie under the switches and varactors
strip psd psc [expr {$xbank - 2.0}] [expr {$xend - 1.6}] -5.6
tie sw vss [expr {$xbank - 1.0}] -5.6

# Selector and bias transistors, each group under the column it drives and clear of that column's spines
set next(n) $xbank
set next(p) $xbank
set odd(n) 0
set odd(p) 1
proc group {from} {
    foreach row {n p} {
        set ::next($row) [expr {max($::next($row), $from)}]
    }
}
proc fits {to} {
    if {max($::next(n), $::next(p)) > $to} {
        error "logic group runs past x $to"
    }
}

for {set k 0} {$k < 5} {incr k} {
    group [expr {$gap($k) - 6.0}]
    nmos 1 0.13 1 on$k band$k vss
    nmos 0.5 0.13 1 off$k on$k vss
    pmos 2 0.13 1 on$k band$k vdd
    pmos 1 0.13 1 off$k on$k off_level
    fits [expr {$gap($k) + 0.3}]
}
group [expr {$column(0) + 1.0}]
nmos 0.5 0.13 1 fallback_n fallback vss
nmos 0.5 0.13 1 follow fallback_n vss
pmos 1 0.13 1 fallback_n fallback vdd
pmos 1 0.13 1 follow fallback_n vdd
fits $spine(vctrl)
for {set s 1} {$s < 8} {incr s} {
    set sel seg[expr {$s - 1}]
    set spine(seg_n$s) [expr {$spine(ctl$s) - 0.7}]
    set spine(mux$s) [expr {$spine(ctl$s) + 0.7}]
    group [expr {$column($s) + 1.7}]
    nmos 0.5 0.13 1 seg_n$s $sel vss
    nmos 1 0.13 1 tap_hi $sel mux$s
    nmos 1 0.13 1 tap_lo seg_n$s mux$s
    nmos 1 0.13 1 mux$s fallback_n ctl$s
    nmos 1 0.13 1 vctrl follow ctl$s
    pmos 1 0.13 1 seg_n$s $sel vdd
    pmos 2 0.13 1 tap_hi seg_n$s mux$s
    pmos 2 0.13 1 tap_lo $sel mux$s
    pmos 2 0.13 1 mux$s follow ctl$s
    pmos 2 0.13 1 vctrl fallback_n ctl$s
    fits [expr {$spine(seg_n$s) + 0.3}]
}

# Bias under bit 4, left of that bit's drivers
foreach row {n p} {
    set next($row) [expr {$gap(3) + 2.0}]
}
nmos 1 1 10 ibias ibias vss
nmos 1 1 2 rep_p ibias vss
nmos 1 2 1 rep_s rep_g vss
nmos 2 0.2 1 vrep vrep rep_s
nmos 1 1 1 rep_t ibias vss
nmos 2 1 2 rep_a rep_s rep_t
nmos 2 1 2 rep_g t68 rep_t
nmos 0.5 0.13 1 startup_n startup vss
nmos 2 0.13 1 t75 startup tap_hi
nmos 2 0.13 1 t45 startup tap_lo
pmos 6 1 8 rep_p rep_p vdd
pmos 6 1 8 vrep rep_p vdd
pmos 2 2 1 rep_a rep_a vdd
pmos 2 2 1 rep_g rep_a vdd
pmos 1 0.13 1 startup_n startup vdd
pmos 1 0.13 1 vgate startup_n vrep
pmos 2 0.13 1 tap_hi startup_n t75
pmos 2 0.13 1 tap_lo startup_n t45
fits [expr {$gap(4) - 6.0}]
set xlogic [expr {$spine(mux7) + 1.0}]

# Wells and ties of the logic rows
rect nwell [expr {$xbank - 3.0}] [expr {$yp - 4.0}] $xlogic [expr {$yp + 4.8}]
strip nsd nsc [expr {$xbank - 2.5}] [expr {$xlogic - 0.5}] [expr {$yp + 4.0}]
tie psd vdd [expr {$xbank - 1.5}] [expr {$yp + 4.0}]
strip psd psc [expr {$xbank - 2.5}] [expr {$xlogic - 0.5}] [expr {$yn - 2.0}]
tie nsd vss [expr {$xbank - 1.5}] [expr {$yn - 2.0}]

# Divider, filters and off level: pieces stand on one line, joined at alternate ends
set x $xbank
proc piece {length} {
    set xi $::x
    device rppd $xi [expr {$::yres + $length / 2.0 + 0.28}] w 0.5 l $length m 1 nx 1 guard 0 bar 0
    pads $xi $::yres [expr {$::yres + $length + 0.56}]
    set ::x [expr {$::x + 1.4}]
    return [list $xi $::yres [expr {$::yres + $length + 0.56}]]
}
proc link {a b end} {
    set ia [expr {$end eq "top" ? 2 : 1}]
    rect m2 [lindex $a 0] [expr {[lindex $a $ia] - 0.15}] [lindex $b 0] [expr {[lindex $a $ia] + 0.15}]
}
set chain {}
foreach length {14.2 14.2 14.2 7 7 14.2 14.2 14.2 14.2} {
    lappend chain [piece $length]
}
set ends {bottom top bottom top bottom top bottom top}
for {set i 0} {$i < 8} {incr i} {
    link [lindex $chain $i] [lindex $chain [expr {$i + 1}]] [lindex $ends $i]
}
lassign [lindex $chain 0] xa ya yb
hook rtop vdd $xa $yb
lassign [lindex $chain 2] xa ya yb
hook rbot t75 $xa $ya
lassign [lindex $chain 3] xa ya yb
hook rtop t68 $xa $yb
lassign [lindex $chain 5] xa ya yb
hook rtop t45 $xa $yb
lassign [lindex $chain 8] xa ya yb
hook rbot vss $xa $ya

foreach {from to} {t75 tap_hi t45 tap_lo vrep vgate} {
    set x [expr {$x + 1.0}]
    set a [piece 32]
    set b [piece 32]
    set c [piece 32]
    link $a $b top
    link $b $c bottom
    hook rbot $from [lindex $a 0] [lindex $a 1]
    hook rtop $to [lindex $c 0] [lindex $c 2]
}
set x [expr {$x + 1.0}]
set a [piece 28.4]
set b [piece 28.4]
link $a $b bottom
hook rtop vdd [lindex $a 0] [lindex $a 2]
hook rtop vss [lindex $b 0] [lindex $b 2]
hook rbot off_level [lindex $b 0] [lindex $b 1]

# Filter capacitors: 52 um ones as four 26 um units, all on one vss plate
set ycap [expr {$yres - 10.0}]
set x [expr {$xbank + 2.0}]
set plane $x
foreach {net units} {tap_hi 2 tap_lo 2 vgate 2 t68 1 rep_g 1} {
    set c [expr {$units == 2 ? 26.0 : 30.0}]
    set left $x
    for {set i 0} {$i < $units} {incr i} {
        for {set j 0} {$j < $units} {incr j} {
            device cap_cmim [expr {$x + $c / 2.0 + 0.6}] [expr {$ycap - $c / 2.0 - 0.6 - $j * ($c + 1.8)}] w $c l $c nx 1 ny 1
        }
        set x [expr {$x + $c + 1.8}]
    }
    set right [expr {$x - 1.8}]
    rect m6 [expr {$left + 0.8}] [expr {$ycap - 0.8}] [expr {$right + 0.4}] [expr {$ycap - $units * ($c + 1.8) + 2.6}]
    set xt [expr {$left + 0.6 + $c / 2.0}]
    set ty [track rbot $net]
    rect m6 [expr {$xt - 1.0}] [expr {$ycap - 1.0}] [expr {$xt + 1.0}] [expr {$ty + 1.0}]
    rect m5 [expr {$xt - 0.5}] [expr {$ty - 0.5}] [expr {$xt + 0.5}] [expr {$ty + 0.5}]
    cut via5 $xt $ty 0.31
    cut via4 $xt $ty
    lappend ::pins(rbot/$net) $xt
    set x [expr {$x + 2.0}]
}
rect m5 $plane [expr {$ycap + 0.2}] [expr {$x - 2.0}] [expr {$ycap - 2 * 27.8 - 0.6}]
set ty [track rbot vss]
set xt [expr {$xbank + 3.0}]
rect m5 [expr {$xt - 0.3}] $ycap [expr {$xt + 0.3}] [expr {$ty + 0.3}]
cut via4 $xt $ty
lappend ::pins(rbot/vss) $xt

# Trunks; a net in more than one channel gets its own Metal3 spine in its column's gap, or else a Metal5
# spine left of the block
set spines {}
foreach chan [array names nets] {
    foreach net $nets($chan) {
        lappend where($net) $chan
    }
}
foreach net [lsort [array names where]] {
    if {$net ne "-" && [llength $where($net)] > 1 && ![info exists spine($net)]} {
        lappend spines $net
        set spine($net) [expr {$spine0 + ([llength $spines] - 1) * 1.0}]
    }
}
foreach chan [array names nets] {
    foreach net $nets($chan) {
        if {$net eq "-"} {
            continue
        }
        set xs $pins($chan/$net)
        set ty [track $chan $net]
        if {[info exists spine($net)]} {
            lappend xs $spine($net)
            cut [expr {$net in $spines ? "via4" : "via3"}] $spine($net) $ty
        }
        rect m4 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$ty - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$ty + 0.15}]
        lappend levels($net) $ty
    }
}
foreach net [array names spine] {
    set low [expr {[tcl::mathfunc::min {*}$levels($net)] - 0.2}]
    set high [expr {[tcl::mathfunc::max {*}$levels($net)] + 0.2}]
    if {$net in $spines} {
        rect m5 [expr {$spine($net) - 0.2}] $low [expr {$spine($net) + 0.2}] $high
    } else {
        rect m3 [expr {$spine($net) - 0.1}] [expr {$low + 0.05}] [expr {$spine($net) + 0.1}] [expr {$high - 0.05}]
    }
}

# Port labels on the trunks; slew has no device yet and ends in a stub
foreach net {vctrl band0 band1 band2 band3 band4 seg0 seg1 seg2 seg3 seg4 seg5 seg6 fallback startup ibias vdd vss} {
    set chan [lindex $where($net) 0]
    tag $net m4 [expr {[tcl::mathfunc::min {*}$pins($chan/$net)] + 0.05}] [track $chan $net]
}
set ty [expr {[track gate [lindex $nets(gate) end]] - 1.2}]
rect m4 [expr {$xbank - 2.0}] [expr {$ty - 0.15}] [expr {$xbank + 2.0}] [expr {$ty + 0.15}]
tag slew m4 $xbank $ty

foreach chan [lsort [array names nets]] {
    puts "channel $chan: [llength $nets($chan)] tracks"
}
puts "spines: [llength $spines]"

select top cell
file mkdir build/layout
gds write build/layout/vco_bank.gds
quit -noprompt
