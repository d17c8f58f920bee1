# Delay line layout
#
# One row: vreg rail and n-taps on top, PMOS band, channel of metal2 tracks, NMOS band, vss rail and
# p-taps at the bottom (doc/layout.md). Run by `make layout` in build/layout.

drc style drc(full)
drc off
snap internal
cellname rename (UNNAMED) line

# Leaf cells: device, type, width, length, drain, gate, source (the xschem leaves' own names)
array set leaf {
  stg {MP pl 2.5 0.35 out in vp  MN nl 1 0.15 out in ns  MS n 40 1 ns vbn vss}
  stge {MPE pl 10 0.35 pm off vp  MP pl 2.5 0.35 out in pm  MN nl 1 0.15 out in ns
        MS n 40 1 ns vbn vss  MH n 0.42 0.15 out off vss}
  dmyl {MP pl 4 0.35 vp a vp  MN nl 2.5 0.15 vss a vss}
  invl {M1 pl 2.5 0.35 y a vp  M2 nl 1.5 0.15 y a vss}
  invsl {M1 pl 1.3 0.35 y a vp  M2 nl 2.2 0.15 y a vss}
  nand2l {M1 pl 3 0.35 y a vp  M2 pl 3 0.35 y b vp  M3 nl 2 0.15 y a n1  M4 nl 2 0.15 n1 b vss}
  nand2ls {M1 pl 3 0.35 y a vp  M2 pl 3 0.35 y b vp  M3 nl 1 0.15 y a n1  M4 nl 1 0.15 n1 b vss
           M5 nl 1 0.15 y b n2  M6 nl 1 0.15 n2 a vss}
  nand3l {M1 pl 3 0.35 y a vp  M2 pl 3 0.35 y b vp  M3 pl 3 0.35 y c vp
          M4 nl 4 0.15 y a n1  M5 nl 4 0.15 n1 b n2  M6 nl 4 0.15 n2 c vss}
  muxfb {M1 pl 3 0.35 y fb vp  M2 pl 1 0.35 p1 en_fb vp  M3 pl 0.6 0.35 y a p1
         M4 pl 0.6 0.35 y en_ref p1  M5 nl 2 0.15 y fb n1  M6 nl 2 0.15 n1 en_fb vss
         M7 nl 1.5 0.15 n1 a n2  M8 nl 1.5 0.15 n2 en_ref vss}
  mux_hb {MNA nl 1.5 0.15 rh a n2  MNF nl 1.5 0.15 n2 fb n1  MNH1 nl 0.5 0.15 n2 h n1
          MNH2 nl 0.5 0.15 rh h n3  MNB nl 0.5 0.15 n3 fbb n1  MNE nl 3 0.15 n1 en_ref vss
          MPE pl 0.6 0.35 rh en_ref vp  MPA pl 0.6 0.35 p1 a vp  MPF pl 0.6 0.35 p2 fb vp
          MPH1 pl 0.6 0.35 p1 h p2  MPH2 pl 0.6 0.35 rh h p1  MPB pl 0.6 0.35 rh fbb p1
          MHP pl 0.6 0.35 h rh vp  MHN nl 0.42 0.15 h rh vss  MBP pl 0.6 0.35 fbb fb vp
          MBN nl 0.42 0.15 fbb fb vss}
  tinvl {MPE pl 24 0.35 pe enb vp  MPA pl 4 0.35 y a pe  MNA nl 2.5 0.15 y a ne
         MNE nl 8 0.15 ne en vss}
}
array set pins {
  stg {vp vss vbn in out}  stge {vp vss vbn in off out}  dmyl {vp vss a}  invl {vp vss a y}
  invsl {vp vss a y}  nand2l {vp vss a b y}  nand2ls {vp vss a b y}  nand3l {vp vss a b c y}
  muxfb {vp vss fb en_fb a en_ref y}  mux_hb {vp vss a fb en_ref rh}  tinvl {vp vss a en enb y}
}

# Instances in row order: mux_tap, inv, mux_in, vcdl (ip/*.spice, nets of the block)
set row {
  mt.b0n invl {vreg vss band0 mb0n}
  mt.b1n invl {vreg vss band1 mb1n}
  mt.sb0 nand2l {vreg vss mb0n mb1n seb0}
  mt.sb1 nand2l {vreg vss band0 mb1n seb1}
  mt.sb2 nand2l {vreg vss mb0n band1 seb2}
  mt.sb3 nand2l {vreg vss band0 band1 seb3}
  mt.se0 invl {vreg vss seb0 se0}
  mt.se1 invl {vreg vss seb1 se1}
  mt.se2 invl {vreg vss seb2 se2}
  mt.se3 invl {vreg vss seb3 se3}
  mt.m3 tinvl {vreg vss tap9 se3 seb3 T}
  mt.m2 tinvl {vreg vss tap5 se2 seb2 T}
  mt.m1 tinvl {vreg vss tap3 se1 seb1 T}
  mt.m0 tinvl {vreg vss tap1 se0 seb0 T}
  mt.c invsl {vreg vss T Tb}
  inv.i0 invl {vreg vss T fb}
  inv.i1 invl {vreg vss T fb}
  mi.nf muxfb {vreg vss fb en_fb A en_ref nf}
  mi.nr nand3l {vreg vss refd en_ref rh nr}
  mi.o nand2ls {vreg vss nf nr A}
  mi.hb mux_hb {vreg vss A fb en_ref rh}
  l.s1b stg {vreg vss vbn A tap1}
  l.s1 stg {vreg vss vbn A e1}
  l.b0n invl {vreg vss band0 lb0n}
  l.b1n invl {vreg vss band1 off4}
  l.n00 nand2l {vreg vss lb0n off4 n00}
  l.o2 invl {vreg vss n00 off2}
  l.o6 nand2l {vreg vss band0 band1 off6}
  l.s2 stge {vreg vss vbn e1 off2 s2}
  l.d2 dmyl {vreg vss s2}
  l.s3 stg {vreg vss vbn s2 tap3}
  l.s4 stge {vreg vss vbn tap3 off4 s4}
  l.d4 dmyl {vreg vss s4}
  l.s5 stg {vreg vss vbn s4 tap5}
  l.s6 stge {vreg vss vbn tap5 off6 s6}
  l.d6 dmyl {vreg vss s6}
  l.s7 stg {vreg vss vbn s6 s7}
  l.d7 dmyl {vreg vss s7}
  l.s8 stg {vreg vss vbn s7 s8}
  l.d8 dmyl {vreg vss s8}
  l.s9 stg {vreg vss vbn s8 tap9}
}
set ports {vreg vss vbn refd fb en_ref en_fb band0 band1 A e1 T Tb}

# Rules used below, in um
set wmax(p) 3.0
set wmax(n) 4.0
set wmax(s) 4.0
set track 0.30
set pitch 0.44

proc R {layer x1 y1 x2 y2} {
  box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
  paint $layer
}
proc snapu {v} { expr {round($v * 200.0) / 200.0} }

# Flatten the row: each instance's PMOS and NMOS with the block's net names
set insts {}
foreach {inst cell nets} $row {
  foreach p $pins($cell) n $nets { set map($p) $n }
  set part(p) {}
  set part(n) {}
  set part(s) {}
  foreach {dev type w l d g s} $leaf($cell) {
    foreach v {d g s} {
      set net [set $v]
      set $v [expr {[info exists map($net)] ? $map($net) : "$inst.$net"}]
    }
    set band [expr {$dev eq "MS" ? "s" : [string index $type 0]}]
    lappend part($band) [list $inst.$dev $type $w $l $d $g $s]
    if {$dev eq "MS"} { lappend starved $d }
  }
  lappend insts $part(p) $part(n) $part(s)
  array unset map
}

# Place a device: fingers, contact columns and gate contact along x. Each terminal that is not on
# the band's own rail is a stub for the channel.
proc place {item band x} {
  global wmax stubs devs starved link
  lassign $item name type w l d g s
  set nf [expr {int(ceil(double($w) / $wmax($band) - 1e-9))}]
  set wf [snapu [expr {double($w) / $nf}]]
  set step [expr {$band eq "p" ? max($l + 0.28, 0.40) : max($l + 0.28, 0.65)}]
  set gap [expr {$band eq "p" ? 0.47 : 0.63}]
  set cx [expr {$x + 0.145}]
  set regions {}
  for {set k 0} {$k <= $nf} {incr k} {
    lappend regions [snapu [expr {$cx + $k * $step}]] [expr {$k % 2 ? $d : $s}]
  }
  set gx [snapu [expr {[lindex $regions end-1] + $gap}]]
  lappend devs($band) [list $name $type $wf $l $nf $step $regions $g $gx]
  if {$band eq "s"} {
    foreach {rx net} $regions { if {$net ne "vss"} { lappend link($net) [list s $rx] } }
    return [expr {$gx + $gap - 0.145}]
  }
  foreach {rx net} $regions {
    if {$net in $starved} { lappend link($net) [list n $rx $wf] } else { lappend stubs($net) $rx }
  }
  lappend stubs($g) $gx
  return [expr {$gx + $gap - 0.145}]
}

# Place the row: each instance's PMOS and NMOS start at the same x. The starve devices (MS) stand
# in their own band under the vss rail, packed against the row's right end, where the stages are.
set x 0.6
set starve {}
foreach {plist nlist slist} $insts {
  set xp $x
  set xn $x
  foreach item $plist { set xp [place $item p $xp] }
  foreach item $nlist { set xn [place $item n $xn] }
  lappend starve {*}$slist
  set x [expr {max($xp, $xn)}]
}
set length 0.0
foreach item $starve {
  set nf [expr {int(ceil(double([lindex $item 2]) / $wmax(s) - 1e-9))}]
  set length [expr {$length + $nf * ([lindex $item 3] + 0.28) + 1.26}]
}
set xs [expr {max(0.6, $x - $length)}]
foreach item $starve { set xs [place $item s $xs] }
set width [expr {max($x, $xs) + 0.6}]
unset stubs(vreg) stubs(vss)

# Pack the channel: nets whose spans do not overlap share a track
set spans {}
foreach net [array names stubs] {
  set lo [expr {[tcl::mathfunc::min {*}$stubs($net)] - 0.2}]
  set hi [expr {max([tcl::mathfunc::max {*}$stubs($net)] + 0.2, $lo + 0.6)}]
  lappend spans [list $net $lo $hi]
}
set ends {}
foreach span [lsort -real -index 1 $spans] {
  lassign $span net lo hi
  set t 0
  while {$t < [llength $ends] && [lindex $ends $t] + 0.3 > $lo} { incr t }
  if {$t == [llength $ends]} { lappend ends $hi } else { lset ends $t $hi }
  set trk($net) [list $t $lo $hi]
}
set ntracks [llength $ends]
puts "line: [array size trk] nets on $ntracks tracks, row [format %.2f $width] um long"

# Heights: vss rail at 0, NMOS band, channel, PMOS band, vreg rail on top
set ynb 0.85
set yst -0.37
set vbnstrap [list [expr {$yst - $wmax(s) - 0.46}] [expr {$yst - $wmax(s) - 0.14}]]
set chbot [expr {$ynb + $wmax(n) + 1.0}]
set chtop [expr {$chbot + $ntracks * $pitch}]
set ypt [snapu [expr {$chtop + 0.05}]]
if {$ypt - $wmax(p) - 0.46 < $chbot + 0.5} { error "line: the PMOS band reaches the NMOS band" }
set height [snapu [expr {$ypt + 0.85}]]
proc ytrack {t} { global chtop pitch; snapu [expr {$chtop - 0.2 - $t * $pitch}] }

# Rails and taps
R m1 0 0 $width 0.48
R psd 0.1 0.035 [expr {$width - 0.1}] 0.445
R psc 0.3 0.155 [expr {$width - 0.3}] 0.325
R mcon 0.3 0.155 [expr {$width - 0.3}] 0.325
R li 0.3 0.075 [expr {$width - 0.3}] 0.405
R m1 0 [expr {$height - 0.48}] $width $height
R nsd 0.3 [expr {$height - 0.445}] [expr {$width - 0.3}] [expr {$height - 0.035}]
R nsc 0.45 [expr {$height - 0.325}] [expr {$width - 0.45}] [expr {$height - 0.155}]
R mcon 0.45 [expr {$height - 0.325}] [expr {$width - 0.45}] [expr {$height - 0.155}]
R li 0.45 [expr {$height - 0.405}] [expr {$width - 0.45}] [expr {$height - 0.075}]
R nwell 0 [expr {$ypt - $wmax(p) - 0.6}] $width [expr {$height + 0.2}]

# Channel tracks
foreach net [array names trk] {
  lassign $trk($net) t lo hi
  set y [ytrack $t]
  R m2 $lo [expr {$y - $track / 2}] $hi [expr {$y + $track / 2}]
}

# Draw one device: diffusion, gates, poly bar on the channel side and the gate's contact
proc device {band dev} {
  global ypt ynb yst height trk starved wmax
  lassign $dev name type wf l nf step regions g gx
  set fet [dict get {pl pfetlvt nl nfetlvt n nfet} $type]
  set diff [expr {$band eq "p" ? "pdiff" : "ndiff"}]
  set dc [expr {$band eq "p" ? "pdc" : "ndc"}]
  if {$band eq "p"} {
    set yb [expr {$ypt - $wmax(p)}]; set yt [expr {$yb + $wf}]
    set bar [list [expr {$yb - 0.46}] [expr {$yb - 0.13}]]
    set pe [expr {$yt + 0.13}]
  } elseif {$band eq "n"} {
    set yt [expr {$ynb + $wmax(n)}]; set yb [expr {$yt - $wf}]
    set bar [list [expr {$yt + 0.13}] [expr {$yt + 0.46}]]
    set pe [expr {$yb - 0.13}]
  } else {
    set yt $yst; set yb [expr {$yst - $wf}]
    set bar [list [expr {$yb - 0.46}] [expr {$yb - 0.13}]]
    set pe [expr {$yt + 0.13}]
  }
  set x0 [expr {[lindex $regions 0] - 0.145}]
  set x1 [expr {[lindex $regions end-1] + 0.145}]
  R $diff $x0 $yb $x1 $yt

  # gates and bar
  for {set k 1} {$k <= $nf} {incr k} {
    set xc [expr {([lindex $regions [expr {2 * $k - 2}]] + [lindex $regions [expr {2 * $k}]]) / 2.0}]
    set gl [snapu [expr {$xc - $l / 2.0}]]
    set gr [snapu [expr {$gl + $l}]]
    R poly $gl [expr {min($pe, [lindex $bar 0])}] $gr [expr {max($pe, [lindex $bar 1])}]
    R $fet $gl $yb $gr $yt
    if {$k == 1} { set barl $gl }
  }
  R poly $barl [lindex $bar 0] [expr {$gx + 0.135}] [lindex $bar 1]
  set yg [expr {([lindex $bar 0] + [lindex $bar 1]) / 2.0}]
  R pc [expr {$gx - 0.085}] [expr {$yg - 0.085}] [expr {$gx + 0.085}] [expr {$yg + 0.085}]
  R li [expr {$gx - 0.085}] [expr {$yg - 0.165}] [expr {$gx + 0.085}] [expr {$yg + 0.165}]
  R mcon [expr {$gx - 0.085}] [expr {$yg - 0.085}] [expr {$gx + 0.085}] [expr {$yg + 0.085}]
  R m1 [expr {$gx - 0.13}] [expr {$yg - 0.16}] [expr {$gx + 0.13}] [expr {$yg + 0.16}]
  stub $band $g $gx $yg

  # contact columns
  foreach {rx net} $regions {
    R $dc [expr {$rx - 0.085}] [expr {$yb + 0.06}] [expr {$rx + 0.085}] [expr {$yt - 0.06}]
    R li [expr {$rx - 0.085}] [expr {$yb - 0.02}] [expr {$rx + 0.085}] [expr {$yt + 0.02}]
    R mcon [expr {$rx - 0.085}] [expr {$yb + 0.06}] [expr {$rx + 0.085}] [expr {$yt - 0.06}]
    R m1 [expr {$rx - 0.115}] $yb [expr {$rx + 0.115}] $yt
    if {$net eq "vreg"} {
      R m1 [expr {$rx - 0.115}] $yt [expr {$rx + 0.115}] [expr {$height - 0.2}]
    } elseif {$net eq "vss" && $band eq "s"} {
      R m1 [expr {$rx - 0.115}] $yt [expr {$rx + 0.115}] 0.2
    } elseif {$net eq "vss"} {
      R m1 [expr {$rx - 0.115}] 0.2 [expr {$rx + 0.115}] $yb
    } elseif {$band eq "s" || $net in $starved} {
      continue
    } elseif {$band eq "p"} {
      stub p $net $rx $yb $yt
    } else {
      set yv [expr {$yt + 0.6}]
      R m1 [expr {$rx - 0.07}] $yt [expr {$rx + 0.07}] $yv
      stub n $net $rx $yv
    }
  }
}

# A terminal's wire to its track: metal1 down from a PMOS, metal3 up from an NMOS
proc stub {band net x y {ytop {}}} {
  global trk vbnstrap
  if {$band eq "s"} {
    R m1 [expr {$x - 0.13}] [lindex $vbnstrap 0] [expr {$x + 0.13}] [expr {$y + 0.16}]
    return
  }
  set yt [ytrack [lindex $trk($net) 0]]
  if {$band eq "p"} {
    # from the column's nearer end; a short stub takes the pad's width, to leave no notch
    if {$ytop ne "" && $yt > $y} { set y [expr {min($yt, $ytop)}] }
    set half [expr {abs($yt - $y) < 0.6 ? 0.13 : 0.07}]
    R m1 [expr {$x - $half}] [expr {min($yt - 0.16, $y)}] [expr {$x + $half}] [expr {max($yt + 0.16, $y)}]
    R m1 [expr {$x - 0.13}] [expr {$yt - 0.16}] [expr {$x + 0.13}] [expr {$yt + 0.16}]
    R via1 [expr {$x - 0.13}] [expr {$yt - 0.13}] [expr {$x + 0.13}] [expr {$yt + 0.13}]
  } else {
    R m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    R via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    R m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    R via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    R m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    R m3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $yt
    R m3 [expr {$x - 0.165}] [expr {$yt - 0.165}] [expr {$x + 0.165}] [expr {$yt + 0.165}]
    R via2 [expr {$x - 0.14}] [expr {$yt - 0.14}] [expr {$x + 0.14}] [expr {$yt + 0.14}]
  }
}

foreach band {p n s} { foreach dev $devs($band) { device $band $dev } }

# Starve links: each MS drain joins its stage's MN source over a metal2 strap in the starve band
# and a metal3 riser through the vss rail. Straps that overlap in x take different heights.
set levels {}
foreach net [lsort [array names link]] {
  set xs [lmap p $link($net) {lindex $p 1}]
  set lo [expr {[tcl::mathfunc::min {*}$xs] - 0.4}]
  set hi [expr {[tcl::mathfunc::max {*}$xs] + 0.4}]
  set j 0
  while {$j < [llength $levels] && [lindex $levels $j] + 0.3 > $lo} { incr j }
  if {$j == [llength $levels]} { lappend levels $hi } else { lset levels $j $hi }
  set y [snapu [expr {$yst - $wmax(s) + 0.4 + $j * $pitch}]]
  R m2 [expr {$lo + 0.215}] [expr {$y - 0.15}] [expr {$hi - 0.215}] [expr {$y + 0.15}]
  foreach p $link($net) {
    lassign $p band x wf
    if {$band eq "s"} {
      R m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
      R via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    } else {
      set yn [expr {$ynb + $wmax(n) - $wf + 0.3}]
      R via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
      R m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$yn + 0.165}]
      R via2 [expr {$x - 0.14}] [expr {$yn - 0.14}] [expr {$x + 0.14}] [expr {$yn + 0.14}]
      R m2 [expr {$x - 0.185}] [expr {$yn - 0.14}] [expr {$x + 0.185}] [expr {$yn + 0.14}]
      R via1 [expr {$x - 0.13}] [expr {$yn - 0.13}] [expr {$x + 0.13}] [expr {$yn + 0.13}]
      R m1 [expr {$x - 0.13}] [expr {$yn - 0.16}] [expr {$x + 0.13}] [expr {$yn + 0.16}]
    }
  }
}
if {[llength $levels] * $pitch > $wmax(s) - 0.5} { error "line: starve straps do not fit their band" }

# vbn strap under the starve band
set gxs [lmap d $devs(s) {lindex $d end}]
R m1 [expr {[tcl::mathfunc::min {*}$gxs] - 0.13}] [lindex $vbnstrap 0] \
  [expr {[tcl::mathfunc::max {*}$gxs] + 0.13}] [lindex $vbnstrap 1]

# Ports, labelled on their rail or track
set index 0
foreach net $ports {
  incr index
  if {$net eq "vreg"} {
    set b [list 0.2 [expr {$height - 0.4}] 0.5 [expr {$height - 0.1}]]; set layer metal1
  } elseif {$net eq "vss"} {
    set b {0.2 0.1 0.5 0.4}; set layer metal1
  } elseif {$net eq "vbn"} {
    set x0 [lindex [lindex $devs(s) 0] end]
    set b [list [expr {$x0 - 0.1}] [lindex $vbnstrap 0] [expr {$x0 + 0.1}] [lindex $vbnstrap 1]]
    set layer metal1
  } else {
    lassign $trk($net) t lo hi
    set y [ytrack $t]
    set b [list [expr {$lo + 0.05}] [expr {$y - 0.1}] [expr {$lo + 0.25}] [expr {$y + 0.1}]]
    set layer metal2
  }
  box {*}[lmap v $b {format %.3fum $v}]
  label $net c $layer
  port make $index
}

# Label the ring's inner nets too, so that benches can probe them in the extraction
foreach net {nf nr rh tap1 tap3 tap5 tap9} {
  lassign $trk($net) t lo hi
  set y [ytrack $t]
  box {*}[lmap v [list [expr {$lo + 0.05}] [expr {$y - 0.1}] [expr {$lo + 0.25}] [expr {$y + 0.1}]] {format %.3fum $v}]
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
quit -noprompt
