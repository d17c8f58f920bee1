# Delay line layout
#
# One row of gate cells on a shared vreg/vss rail pair: vreg rail and n-taps on top, PMOS band,
# channel, NMOS band, vss rail and p-taps, starve band under it (doc/layout.md). Run by
# `make layout` in build/layout.

drc style drc(full)
drc off
snap internal
cellname rename (UNNAMED) line

# Cells in row order, each a PMOS and an NMOS token list on shared columns. The lists alternate
# diffusion (net, or . for none) and gate (net/width, net/width/n for a plain nfet, or . for none).
# A gate column whose PMOS and NMOS gates are one net is one poly line through the channel, and a
# diffusion column with one net in both bands is one strap, so each cell joins its own drains.
proc inv {a y wp wn} { list "vreg $a/$wp $y" "vss $a/$wn $y" }
proc nand2 {a b y tag} { list "vreg $a/3 $y $b/3 vreg" "$y $a/2 $tag.n1 $b/2 vss" }
proc stg {in out tag} { list "vreg $in/2.5 $out" "$tag.ns $in/1 $out" }
proc stgr {in out tag} { list "$out $in/2.5 vreg" "$out $in/1 $tag.ns" }
proc stge {in off out tag} {
  list "$out $in/2.5 $tag.pm $off/2.5 vreg $off/2.5 $tag.pm $off/2.5 vreg $off/2.5 $tag.pm" \
       "$out $in/1 $tag.ns . . . vss $off/0.42/n $out . ."
}
proc dmyl {a} { list "vreg $a/4 vreg" "vss $a/2.5 vss" }

# Tristate quad: the four output pairs side by side on T, enable devices outboard
set taps {tap1 tap3 tap5 tap9}
proc mpe {k} { string trim [string repeat "pe$k seb$k/4 vreg seb$k/4 " 3] }
proc quad {} {
  global taps
  lassign $taps t0 t1 t2 t3
  set p {}
  set n {}
  foreach k {1 0 2 3} {
    lappend p {*}[mpe $k] pe$k
    set base [expr {[llength $p] - 13}]
    while {[llength $n] < $base + ($k == 3 ? 8 : 4)} { lappend n . }
    lappend n ne$k se$k/4 vss se$k/4 ne$k
    if {$k != 3} { lappend p .; while {[llength $n] < [llength $p]} { lappend n . } }
  }
  lappend p $t3/4 T $t2/4 pe2 . pe1 $t1/4 T $t0/4 pe0
  lappend n $t3/2.5 T $t2/2.5 ne2 . ne1 $t1/2.5 T $t0/2.5 ne0
  list $p $n
}

set row [list \
  mt.b0n [inv band0 mb0n 2.5 1.5] \
  mt.b1n [inv band1 mb1n 2.5 1.5] \
  mt.sb0 [nand2 mb0n mb1n seb0 sb0] \
  mt.sb1 [nand2 band0 mb1n seb1 sb1] \
  mt.sb2 [nand2 mb0n band1 seb2 sb2] \
  mt.sb3 [nand2 band0 band1 seb3 sb3] \
  mt.se0 [inv seb0 se0 2.5 1.5] \
  mt.se1 [inv seb1 se1 2.5 1.5] \
  mt.se2 [inv seb2 se2 2.5 1.5] \
  mt.se3 [inv seb3 se3 2.5 1.5] \
  mt.q [quad] \
  mt.c [inv T Tb 1.3 2.2] \
  inv {"vreg T/2.5 fb T/2.5 vreg" "vss T/1.5 fb T/1.5 vss"} \
  l.s1b [stg A tap1 s1b] \
  mi.hf [inv fb hb.fbb 0.6 0.42] \
  mi.hh [inv rh hb.h 0.6 0.42] \
  mi.hb {". . . . . . rh hb.fbb/0.6 hb.p1 hb.h/0.6 hb.p2 fb/0.6 vreg A/0.6 hb.p1 hb.h/0.6 rh en_ref/0.6 vreg"
         "vss en_ref/3 hb.n1 hb.h/0.5 hb.n2 fb/1.5 hb.n1 hb.fbb/0.5 hb.n3 hb.h/0.5 rh A/1.5 hb.n2 . . . . . ."} \
  mi.nf {"nf fb/3 vreg en_fb/1 nf.p1 en_ref/0.6 nf A/0.6 nf.p1"
         "nf fb/2 nf.n1 en_fb/2 vss en_ref/1.5 nf.n2 A/1.5 nf.n1"} \
  mi.o {". . vreg nf/3 A nr/3 vreg . ."
        "vss nr/1 o.n1 nf/1 A nr/1 o.n2 nf/1 vss"} \
  mi.nr {"vreg refd/3 nr en_ref/3 vreg rh/3 nr" "nr refd/4 nr.n1 en_ref/4 nr.n2 rh/4 vss"} \
  l.s1 [stg A e1 s1] \
  l.s2 [stge e1 off2 s2 s2] \
  l.d2 [dmyl s2] \
  l.s9 [stgr s8 tap9 s9] \
  l.s3 [stg s2 tap3 s3] \
  l.s8 [stgr s7 s8 s8] \
  l.d8 [dmyl s8] \
  l.s4 [stge tap3 off4 s4 s4] \
  l.d4 [dmyl s4] \
  l.s7 [stgr s6 s7 s7] \
  l.d7 [dmyl s7] \
  l.s5 [stg s4 tap5 s5] \
  l.s6 [stge tap5 off6 s6 s6] \
  l.d6 [dmyl s6] \
  l.b0n [inv band0 lb0n 2.5 1.5] \
  l.b1n [inv band1 off4 2.5 1.5] \
  l.n00 [nand2 lb0n off4 n00 n00] \
  l.o2 [inv n00 off2 2.5 1.5] \
  l.o6 [nand2 band0 band1 off6 o6] \
]
set ports {vreg vss vbn refd fb en_ref en_fb band0 band1 A e1 T Tb}
# Inner nets of a cell with more than one contact, joined in metal1 beside the diffusions
set locals {hb.p1 hb.n1 hb.n2 nf.p1 nf.n1 s2.pm s4.pm s6.pm pe0 pe1 pe2 pe3 ne0 ne1 ne2 ne3}
set starved {s1b.ns s1.ns s2.ns s3.ns s4.ns s5.ns s6.ns s7.ns s8.ns s9.ns}

# Rules used below, in um
set wmax(p) 4.0
set wmax(n) 4.0
set wmax(s) 4.0
set gcol 0.35
set dcol 0.33
set djog 0.45
set track 0.14
set pitch 0.46
set margin 0.36

proc R {layer x1 y1 x2 y2} {
  box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
  paint $layer
}
proc snapu {v} { expr {round($v * 200.0) / 200.0} }

# Parse a gate token: net, width, device
proc gate {tok band} {
  if {$tok eq "."} { return {} }
  set f [split $tok /]
  set type [expr {[llength $f] > 2 ? [lindex $f 2] : ($band eq "p" ? "pl" : "nl")}]
  list [lindex $f 0] [lindex $f 1] $type
}
proc glen {type} { dict get {pl 0.35 nl 0.15 n 0.15} $type }

# Columns of the whole row: x of each column's centre, with a blank gate column between cells
set cols {}
set x 0.6
foreach {inst pair} $row {
  lassign $pair ptoks ntoks
  if {[llength $ptoks] != [llength $ntoks]} { error "line: $inst has unequal token lists" }
  if {[llength $cols]} { lappend cols [list g [expr {$x + $gcol / 2}] {} {}]; set x [expr {$x + $gcol}] }
  foreach pt $ptoks nt $ntoks k [lsearch -all $ptoks *] {
    if {$k % 2 == 0} {
      lappend cols [list d 0 $pt $nt]
    } else {
      lappend cols [list g [expr {$x + $gcol / 2}] [gate $pt p] [gate $nt n]]
      set x [expr {$x + $gcol}]
    }
    if {$k % 2 == 0} {
      # a diffusion column is wider where the gates beside it differ in width (a jog)
      set w $dcol
      foreach band {p n} tl [list $ptoks $ntoks] {
        set l [expr {$k > 0 ? [lindex [gate [lindex $tl [expr {$k - 1}]] $band] 1] : ""}]
        set r [expr {$k < [llength $tl] - 1 ? [lindex [gate [lindex $tl [expr {$k + 1}]] $band] 1] : ""}]
        if {$l ne "" && $r ne "" && $l != $r} { set w $djog }
      }
      lset cols end 1 [list [expr {$x + $w / 2}] $w]
      set x [expr {$x + $w}]
    }
  }
}
set width [expr {$x + 0.6}]

# Starve fingers: as many as the row's length holds (the band is laid out further down)
set nstage [llength $starved]
set nfs 10
while {$nstage * ($nfs * 1.33 + 0.89) + 1.2 > $width && $nfs > 4} { incr nfs -1 }
set width [expr {max($width, $nstage * ($nfs * 1.33 + 0.89) + 1.2)}]

# Static select nets that run far (band0, band1) keep a channel track only near their gates; the
# pieces are joined over the PMOS band, so the track does not pass the ring's cells
set static {band0 band1}
foreach net $static {
  set xs {}
  foreach c $cols {
    lassign $c kind pos p n
    if {$kind eq "g" && ([lindex $p 0] eq $net || [lindex $n 0] eq $net)} { lappend xs $pos }
  }
  set group 0
  set last [lindex $xs 0]
  set jump($net) {}
  for {set i 0} {$i < [llength $cols]} {incr i} {
    lassign [lindex $cols $i] kind pos p n
    if {$kind ne "g"} { continue }
    if {[lindex $p 0] ne $net && [lindex $n 0] ne $net} { continue }
    if {$pos - $last > 6.0} { lappend jump($net) [list $net.$group [expr {$last + 0.6}]]; incr group }
    set last $pos
    if {[lindex $p 0] eq $net} { lset cols $i 2 0 $net.$group }
    if {[lindex $n 0] eq $net} { lset cols $i 3 0 $net.$group }
  }
  lappend jump($net) [list $net.$group [expr {$last + 0.6}]]
}

# Net use: count diffusion regions and gates of each net
foreach c $cols {
  lassign $c kind pos p n
  if {$kind eq "d"} {
    foreach net [list $p $n] { if {$net ne "."} { incr use($net) } }
  } else {
    foreach g [list $p $n] { if {$g ne ""} { incr use([lindex $g 0]) 2 } }
  }
}
foreach net $ports { incr use($net) 2 }
foreach net {nf nr rh tap1 tap3 tap5 tap9} { incr use($net) 2 }

# Pins: where each signal net meets the channel, from above (p), below (n) or through (b).
# A diffusion used once, between two gates, is an inner node of a stack: no contact, no pin.
proc rail {net} { expr {$net in {vreg vss}} }
set ncol [llength $cols]
for {set i 0} {$i < $ncol} {incr i} {
  lassign [lindex $cols $i] kind pos p n
  set xc [lindex $pos 0]
  if {$kind eq "g"} {
    set pn [lindex $p 0]; set nn [lindex $n 0]
    if {$pn ne "" && $pn eq $nn} {
      lappend pins($pn) [list $xc b g]
    } else {
      if {$pn ne ""} { lappend pins($pn) [list $xc p g] }
      if {$nn ne ""} { lappend pins($nn) [list $xc n g] }
      if {$pn ne "" && $nn ne ""} { lappend below($nn) [list $pn 2] }
    }
    continue
  }
  set want {}
  foreach band {p n} net [list $p $n] {
    set contact 0
    if {$net ne "." && ![rail $net]} {
      set inner [expr {$use($net) == 1 && $i > 0 && $i < $ncol - 1
        && [lindex [lindex $cols [expr {$i - 1}]] [expr {$band eq "p" ? 2 : 3}]] ne ""
        && [lindex [lindex $cols [expr {$i + 1}]] [expr {$band eq "p" ? 2 : 3}]] ne ""}]
      if {!$inner} { set contact 1 }
    }
    dict set want $band $contact
  }
  set cp [dict get $want p]; set cn [dict get $want n]
  if {$cn && $n in $starved} { set cn 0 }
  if {$cp && $p in $locals} { set cp 0; lappend loc($p) [list $xc p] }
  if {$cn && $n in $locals} { set cn 0; lappend loc($n) [list $xc n] }
  if {$cp && $cn && $p eq $n} {
    lappend pins($p) [list $xc b d]
  } else {
    if {$cp} { lappend pins($p) [list $xc p d] }
    if {$cn} { lappend pins($n) [list $xc n d] }
    if {$cp && $cn} { lappend below($n) [list $p 2] }
  }
}

foreach net $static { foreach j $jump($net) { lappend pins([lindex $j 0]) [list [lindex $j 1] j j] } }

# Tracks: a left-edge packing in which a net whose pin rises from below at a column where another
# net's pin comes down from above takes a lower track than that net
set spans {}
foreach net [array names pins] {
  set xs [lmap q $pins($net) {lindex $q 0}]
  set lo [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
  set hi [expr {max([tcl::mathfunc::max {*}$xs] + 0.2, $lo + 0.6)}]
  lappend spans [list $net $lo $hi]
}
set spans [lsort -real -index 1 $spans]
set left [llength $spans]
set t 0
while {$left > 0} {
  set end -1e9
  foreach span $spans {
    lassign $span net lo hi
    if {[info exists trk($net)] || $lo < $end + 0.3} { continue }
    set ok 1
    if {[info exists below($net)]} {
      foreach b $below($net) {
        lassign $b up gap
        if {![info exists trk($up)] || [lindex $trk($up) 0] + $gap > $t} { set ok 0; break }
      }
    }
    if {!$ok} { continue }
    set trk($net) [list $t $lo $hi]
    set end $hi
    incr left -1
  }
  incr t
  if {$t > 80} { error "line: the channel's order constraints form a cycle" }
}
set ntracks $t
puts "line: [array size trk] nets on $ntracks tracks, row [format %.2f $width] um long"

# Heights: vss rail at 0, NMOS band, channel, PMOS band, vreg rail on top
set rail 0.9
set ynb [expr {$rail + 0.25}]
set ynt [expr {$ynb + $wmax(n)}]
set ypb [snapu [expr {$ynt + 2 * $margin + ($ntracks - 1) * $pitch}]]
set height [snapu [expr {$ypb + $wmax(p) + 0.25 + $rail}]]
proc ytrack {t} { global ypb margin pitch; snapu [expr {$ypb - $margin - $t * $pitch}] }

# Rails and taps, the rails 0.9 um of metal1
R m1 0 0 $width $rail
R psd 0.1 0.2 [expr {$width - 0.1}] 0.7
R psc 0.3 0.365 [expr {$width - 0.3}] 0.535
R mcon 0.3 0.365 [expr {$width - 0.3}] 0.535
R li 0.3 0.285 [expr {$width - 0.3}] 0.615
R m1 0 [expr {$height - $rail}] $width $height
R nsd 0.3 [expr {$height - 0.7}] [expr {$width - 0.3}] [expr {$height - 0.2}]
R nsc 0.45 [expr {$height - 0.535}] [expr {$width - 0.45}] [expr {$height - 0.365}]
R mcon 0.45 [expr {$height - 0.535}] [expr {$width - 0.45}] [expr {$height - 0.365}]
R li 0.45 [expr {$height - 0.615}] [expr {$width - 0.45}] [expr {$height - 0.285}]
R nwell 0 [expr {$ypb - 0.4}] $width $height

# Channel tracks
foreach net [array names trk] {
  lassign $trk($net) t lo hi
  set y [ytrack $t]
  R m2 $lo [expr {$y - $track / 2}] $hi [expr {$y + $track / 2}]
}

# Static nets' pieces: a metal3 riser from each piece's track to a metal2 line over the PMOS band
set index 0
foreach net $static {
  set yl [snapu [expr {$ypb + 1.0 + $index * 0.6}]]
  incr index
  set xj [lmap j $jump($net) {lindex $j 1}]
  foreach j $jump($net) {
    lassign $j sub x
    set y [ytrack [lindex $trk($sub) 0]]
    foreach yv [list $y $yl] {
      R m2 [expr {$x - 0.185}] [expr {$yv - 0.14}] [expr {$x + 0.185}] [expr {$yv + 0.14}]
      R via2 [expr {$x - 0.14}] [expr {$yv - 0.14}] [expr {$x + 0.14}] [expr {$yv + 0.14}]
    }
    R m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$yl + 0.165}]
  }
  R m2 [expr {[tcl::mathfunc::min {*}$xj] - 0.185}] [expr {$yl - 0.15}] \
    [expr {[tcl::mathfunc::max {*}$xj] + 0.185}] [expr {$yl + 0.15}]
}

# A via stack from li1 up to a net's track at x
proc tap {net x} {
  global trk
  set y [ytrack [lindex $trk($net) 0]]
  R mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
  R m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
  R via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
  R m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
  return $y
}

# Band extents: PMOS diffusions start at the channel edge and grow up, NMOS ones grow down
proc dspan {band w} {
  global ypb ynt
  if {$band eq "p"} { list $ypb [expr {$ypb + $w}] } else { list [expr {$ynt - $w}] $ynt }
}

# Gates: poly over each band's diffusion, to a pad on the net's track or through to the other band
for {set i 0} {$i < $ncol} {incr i} {
  lassign [lindex $cols $i] kind pos p n
  if {$kind ne "g"} { continue }
  set xc $pos
  set pads {}
  foreach band {p n} g [list $p $n] {
    if {$g eq ""} { continue }
    lassign $g net w type
    set l [glen $type]
    lassign [dspan $band $w] yb yt
    set y [ytrack [lindex $trk($net) 0]]
    set x1 [snapu [expr {$xc - $l / 2}]]
    set x2 [snapu [expr {$x1 + $l}]]
    # the gate at its length over the diffusion, at the least width through the channel
    set n1 [snapu [expr {$xc - 0.075}]]
    set n2 [expr {$n1 + 0.15}]
    if {$band eq "p"} {
      set ye [expr {$yb - 0.13 - ($y + 0.165) < 0.25 ? $y - 0.1 : $yb - 0.13}]
      R poly $x1 $ye $x2 [expr {$yt + 0.13}]
      R poly $n1 [expr {$y - 0.1}] $n2 $yb
    } else {
      set ye [expr {($y - 0.165) - ($yt + 0.13) < 0.25 ? $y + 0.1 : $yt + 0.13}]
      R poly $x1 [expr {$yb - 0.13}] $x2 $ye
      R poly $n1 $yt $n2 [expr {$y + 0.1}]
    }
    set fet [dict get {pl pfetlvt nl nfetlvt n nfet} $type]
    set diff [expr {$band eq "p" ? "pdiff" : "ndiff"}]
    R $diff $x1 $yb $x2 $yt
    R $fet $x1 $yb $x2 $yt
    if {$net ni $pads} { lappend pads $net }
  }
  foreach net $pads {
    set y [ytrack [lindex $trk($net) 0]]
    R poly [expr {$xc - 0.135}] [expr {$y - 0.165}] [expr {$xc + 0.135}] [expr {$y + 0.165}]
    R pc [expr {$xc - 0.085}] [expr {$y - 0.085}] [expr {$xc + 0.085}] [expr {$y + 0.085}]
    R li [expr {$xc - 0.085}] [expr {$y - 0.165}] [expr {$xc + 0.085}] [expr {$y + 0.165}]
    tap $net $xc
  }
}

# Local straps: metal1 rows on the rail side of each band, packed left to right
foreach band {p n} {
  set ends {}
  foreach net [lsort [array names loc]] {
    set xs [lmap q $loc($net) {lindex $q 0}]
    if {[lindex [lindex $loc($net) 0] 1] ne $band} { continue }
    set lo [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set hi [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    set k 0
    while {$k < [llength $ends] && [lindex $ends $k] + 0.3 > $lo} { incr k }
    if {$k == [llength $ends]} { lappend ends $hi } else { lset ends $k $hi }
    set y [expr {$band eq "p" ? $ypb + $wmax(p) - 0.3 - $k * 0.46 : $ynt - $wmax(n) + 0.3 + $k * 0.46}]
    set y [snapu $y]
    set loclevel($net) [list $y $lo $hi]
    R m1 $lo [expr {$y - 0.115}] $hi [expr {$y + 0.115}]
  }
}

# Diffusion columns: the region between the gates beside it, a jog where their widths differ,
# a contact where the net leaves the region, and li1 to its rail, its track or the other band
for {set i 0} {$i < $ncol} {incr i} {
  lassign [lindex $cols $i] kind pos p n
  if {$kind ne "d"} { continue }
  lassign $pos xc w
  set xl [expr {$xc - $w / 2}]
  set xr [expr {$xc + $w / 2}]
  set cx {}
  foreach band {p n} net [list $p $n] idx {2 3} {
    if {$net eq "."} { continue }
    set gl [expr {$i > 0 ? [lindex [lindex $cols [expr {$i - 1}]] $idx] : ""}]
    set gr [expr {$i < $ncol - 1 ? [lindex [lindex $cols [expr {$i + 1}]] $idx] : ""}]
    set x1 [expr {$gl eq "" ? $xl : $xc - $w / 2 - ($gcol - [glen [lindex $gl 2]]) / 2}]
    set x2 [expr {$gr eq "" ? $xr : $xc + $w / 2 + ($gcol - [glen [lindex $gr 2]]) / 2}]
    set x1 [snapu $x1]; set x2 [snapu $x2]
    set wl [expr {$gl eq "" ? 0 : [lindex $gl 1]}]
    set wr [expr {$gr eq "" ? 0 : [lindex $gr 1]}]
    set diff [expr {$band eq "p" ? "pdiff" : "ndiff"}]
    set narrow [expr {$wl && $wr ? min($wl, $wr) : max($wl, $wr)}]
    set wide [expr {max($wl, $wr)}]
    lassign [dspan $band $narrow] yb yt
    R $diff $x1 $yb $x2 $yt
    set c1 $x1; set c2 $x2
    if {$wide > $narrow} {
      # the wide part keeps clear of the narrow gate's end cap
      if {$wl < $wr} { set c1 [expr {$x1 + 0.075}] } else { set c2 [expr {$x2 - 0.075}] }
      lassign [dspan $band $wide] yb yt
      R $diff $c1 $yb $c2 $yt
    }
    # contact or not
    set contact [expr {[rail $net] || $net in $starved || ($net in $locals && $use($net) > 1)}]
    if {!$contact && [info exists pins($net)]} {
      foreach q $pins($net) {
        lassign $q qx qside qkind
        if {$qkind eq "d" && abs($qx - $xc) < 1e-6 && ($qside eq "b" || $qside eq $band)} { set contact 1 }
      }
    }
    if {!$contact} { continue }
    set rx $xc
    set dc [expr {$band eq "p" ? "pdc" : "ndc"}]
    R $dc [expr {$rx - 0.085}] [expr {$yb + 0.06}] [expr {$rx + 0.085}] [expr {$yt - 0.06}]
    R li [expr {$rx - 0.085}] [expr {$yb - 0.02}] [expr {$rx + 0.085}] [expr {$yt + 0.02}]
    dict set cx $band [list $rx $yb $yt $net]
  }

  # li1 from each contact
  foreach band {p n} {
    if {![dict exists $cx $band]} { continue }
    lassign [dict get $cx $band] rx yb yt net
    if {$net eq "vreg"} {
      R li [expr {$rx - 0.085}] $yt [expr {$rx + 0.085}] [expr {$height - 0.45}]
    } elseif {$net eq "vss"} {
      R li [expr {$rx - 0.085}] 0.45 [expr {$rx + 0.085}] $yb
    } elseif {$net in $locals} {
      set yl [lindex $loclevel($net) 0]
      if {$band eq "p"} {
        R li [expr {$rx - 0.085}] $yt [expr {$rx + 0.085}] [expr {$yl + 0.165}]
      } else {
        R li [expr {$rx - 0.085}] [expr {$yl - 0.165}] [expr {$rx + 0.085}] $yb
      }
      R mcon [expr {$rx - 0.085}] [expr {$yl - 0.085}] [expr {$rx + 0.085}] [expr {$yl + 0.085}]
    } elseif {$net in $starved} {
      set yv [expr {$yb + 0.3}]
      R mcon [expr {$rx - 0.085}] [expr {$yv - 0.085}] [expr {$rx + 0.085}] [expr {$yv + 0.085}]
      R m1 [expr {$rx - 0.13}] [expr {$yv - 0.16}] [expr {$rx + 0.13}] [expr {$yv + 0.16}]
      R via1 [expr {$rx - 0.13}] [expr {$yv - 0.13}] [expr {$rx + 0.13}] [expr {$yv + 0.13}]
      R m2 [expr {$rx - 0.185}] [expr {$yv - 0.14}] [expr {$rx + 0.185}] [expr {$yv + 0.14}]
      R via2 [expr {$rx - 0.14}] [expr {$yv - 0.14}] [expr {$rx + 0.14}] [expr {$yv + 0.14}]
      lappend link($net) [list n $rx $yv]
    } else {
      set y [tap $net $rx]
      if {$band eq "p"} {
        set other [expr {[dict exists $cx n] && [lindex [dict get $cx n] 3] eq $net}]
        set ylo [expr {$other ? [lindex [dict get $cx n] 2] : $y - 0.165}]
        R li [expr {$rx - 0.085}] $ylo [expr {$rx + 0.085}] $yb
      } else {
        set other [expr {[dict exists $cx p] && [lindex [dict get $cx p] 3] eq $net}]
        if {!$other} { R li [expr {$rx - 0.085}] $yt [expr {$rx + 0.085}] [expr {$y + 0.165}] }
      }
    }
  }
}

# Starve band under the vss rail: each stage's starve device (40/1) folded into fingers as tall as
# the band, its drains joined by a metal2 strap and a metal3 riser to the stage, its gates on one
# poly bar over the vbn strap. Fingers are as few as keep the band within the row.
set wf [snapu [expr {40.0 / $nfs}]]
set yst -0.25
set ysb [expr {$yst - $wf}]
set bar [list [expr {$ysb - 0.5}] [expr {$ysb - 0.17}]]
set vbnstrap $bar
set xs [expr {max(0.6, $width - 0.6 - $nstage * ($nfs * 1.33 + 0.89) + 0.6)}]
set gxs {}
foreach net $starved {
  set regions {}
  for {set k 0} {$k <= $nfs} {incr k} {
    lappend regions [snapu [expr {$xs + 0.145 + $k * 1.33}]] [expr {$k % 2 ? $net : "vss"}]
  }
  R ndiff $xs $ysb [expr {[lindex $regions end-1] + 0.145}] $yst
  for {set k 1} {$k <= $nfs} {incr k} {
    set gl [snapu [expr {[lindex $regions [expr {2 * $k - 2}]] + 0.165}]]
    R poly $gl [lindex $bar 0] [expr {$gl + 1.0}] [expr {$yst + 0.13}]
    R nfet $gl $ysb [expr {$gl + 1.0}] $yst
  }
  R poly [expr {[lindex $regions 0] + 0.165}] [lindex $bar 0] [expr {[lindex $regions end-1] - 0.165}] [lindex $bar 1]
  set gx [snapu [expr {[lindex $regions 2] + 0.665}]]
  lappend gxs $gx
  set yg [expr {([lindex $bar 0] + [lindex $bar 1]) / 2.0}]
  R pc [expr {$gx - 0.085}] [expr {$yg - 0.085}] [expr {$gx + 0.085}] [expr {$yg + 0.085}]
  R li [expr {$gx - 0.085}] [expr {$yg - 0.165}] [expr {$gx + 0.085}] [expr {$yg + 0.165}]
  R mcon [expr {$gx - 0.085}] [expr {$yg - 0.085}] [expr {$gx + 0.085}] [expr {$yg + 0.085}]
  foreach {rx net} $regions {
    R ndc [expr {$rx - 0.085}] [expr {$ysb + 0.06}] [expr {$rx + 0.085}] [expr {$yst - 0.06}]
    R li [expr {$rx - 0.085}] [expr {$ysb - 0.02}] [expr {$rx + 0.085}] [expr {$yst + 0.02}]
    if {$net eq "vss"} {
      R li [expr {$rx - 0.085}] $yst [expr {$rx + 0.085}] 0.45
    } else {
      lappend link($net) [list s $rx]
    }
  }
  set xs [expr {[lindex $regions end-1] + 0.145 + 0.6}]
}
R m1 [expr {[tcl::mathfunc::min {*}$gxs] - 0.13}] [lindex $vbnstrap 0] \
  [expr {[tcl::mathfunc::max {*}$gxs] + 0.13}] [lindex $vbnstrap 1]

# Starve links: straps that overlap in x take different heights in the band
set levels {}
foreach net $starved {
  set xl [lmap q $link($net) {lindex $q 1}]
  set lo [expr {[tcl::mathfunc::min {*}$xl] - 0.4}]
  set hi [expr {[tcl::mathfunc::max {*}$xl] + 0.4}]
  set j 0
  while {$j < [llength $levels] && [lindex $levels $j] + 0.3 > $lo} { incr j }
  if {$j == [llength $levels]} { lappend levels $hi } else { lset levels $j $hi }
  set y [snapu [expr {$yst - 0.4 - $j * 0.44}]]
  if {$y < $ysb + 0.3} { error "line: starve straps do not fit their band" }
  R m2 [expr {$lo + 0.215}] [expr {$y - 0.15}] [expr {$hi - 0.215}] [expr {$y + 0.15}]
  foreach q $link($net) {
    lassign $q kind x yv
    if {$kind eq "s"} {
      # the drain's metal1 stops at its strap, away from the vbn bar
      R mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$yst - 0.06}]
      R m1 [expr {$x - 0.115}] [expr {$y - 0.16}] [expr {$x + 0.115}] $yst
      R m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
      R via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    } else {
      R via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
      R m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$yv + 0.165}]
    }
  }
}

# Rail straps: a metal4 plate over each band, tied to its metal1 rail every 5 um, so no ring gate
# sits more than a fraction of an ohm from the feed. The channel stays clear of them.
set risers {}
foreach net $starved { foreach q $link($net) { if {[lindex $q 0] eq "n"} { lappend risers [lindex $q 1] } } }
foreach {yr clear} [list [expr {$height - $rail / 2}] {} [expr {$rail / 2}] $risers] {
  for {set x 1.0} {$x < $width - 0.8} {set x [expr {$x + 5.0}]} {
    set free 1
    foreach r $clear { if {abs($r - $x) < 1.0} { set free 0 } }
    if {!$free} { set x [expr {$x - 4.0}]; continue }
    R via1 [expr {$x - 0.13}] [expr {$yr - 0.13}] [expr {$x + 0.13}] [expr {$yr + 0.13}]
    R m2 [expr {$x - 0.2}] [expr {$yr - 0.2}] [expr {$x + 0.2}] [expr {$yr + 0.2}]
    R via2 [expr {$x - 0.14}] [expr {$yr - 0.14}] [expr {$x + 0.14}] [expr {$yr + 0.14}]
    R m3 [expr {$x - 0.25}] [expr {$yr - 0.25}] [expr {$x + 0.25}] [expr {$yr + 0.25}]
    R via3 [expr {$x - 0.16}] [expr {$yr - 0.16}] [expr {$x + 0.16}] [expr {$yr + 0.16}]
  }
}
R m4 0 $ypb $width $height
R m4 0 [lindex $vbnstrap 0] $width $ynt

# Ports, labelled on their rail or track; vreg at the fast loop's end of its rail
set xq [lindex [lindex $pins(T) 0] 0]
set index 0
foreach net $ports {
  incr index
  if {$net eq "vreg"} {
    set b [list $xq [expr {$height - 0.6}] [expr {$xq + 0.3}] [expr {$height - 0.3}]]; set layer metal1
  } elseif {$net eq "vss"} {
    set b [list $xq 0.3 [expr {$xq + 0.3}] 0.6]; set layer metal1
  } elseif {$net eq "vbn"} {
    set x0 [lindex $gxs 0]
    set b [list [expr {$x0 - 0.1}] [lindex $vbnstrap 0] [expr {$x0 + 0.1}] [lindex $vbnstrap 1]]
    set layer metal1
  } else {
    set piece [expr {$net in $static ? [lindex [lindex $jump($net) 0] 0] : $net}]
    lassign $trk($piece) t lo hi
    set y [ytrack $t]
    set b [list [expr {$lo + 0.05}] [expr {$y - 0.05}] [expr {$lo + 0.25}] [expr {$y + 0.05}]]
    set layer metal2
  }
  box {*}[lmap v $b {format %.3fum $v}]
  label $net c $layer
  port make $index
}

# Label the ring's inner nets too, so that benches can probe them in the extraction
foreach net {nf nr rh tap1 tap3 tap5 tap9 s2 s4 s6 s7 s8} {
  lassign $trk($net) t lo hi
  set y [ytrack $t]
  box {*}[lmap v [list [expr {$lo + 0.05}] [expr {$y - 0.05}] [expr {$lo + 0.25}] [expr {$y + 0.05}]] {format %.3fum $v}]
  label $net c metal2
}

# Check, then write GDS and the extractions
select top cell
drc on
drc check
drc catchup
set errors [drc list count total]
if {$errors eq ""} { set errors 0 }
puts "line: DRC errors $errors"
foreach {why boxes} [drc listall why] { puts "line: DRC $why ([llength $boxes])" }
set bottom [lindex $vbnstrap 0]
puts [format "line: area %.1f um^2 (%.2f x %.2f um)" [expr {$width * ($height - $bottom)}] $width [expr {$height - $bottom}]]
save line
gds write line.gds
extract all
ext2spice lvs
ext2spice -o line_lvs.spice
ext2spice cthresh 0
ext2spice -o line.spice

# Print the loop nodes' extracted capacitance, every capacitor on the node counted whole
set loop {A tap1 T fb nf nr}
foreach net $loop { set cap($net) 0.0 }
set f [open line.spice]
while {[gets $f l] >= 0} {
  if {![string match C* $l]} { continue }
  lassign $l name a b v
  set v [string map {f e-15 a e-18 p e-12} $v]
  foreach net [list $a $b] { if {$net in $loop} { set cap($net) [expr {$cap($net) + $v}] } }
}
close $f
puts "line: extracted C [join [lmap net $loop {format "%s %.1f" $net [expr {$cap($net) * 1e15}]}] {, }] fF"
quit -noprompt
