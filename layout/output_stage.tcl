# ------------------------------------------------------------------------------
# output_stage.tcl   Magic drawing of the output stage
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------

# name   pcell    Nx or w (um)  l (um)   instances
set sizes {
  pair   npn13G2  10   -        {QPpa QPpb QPna QPnb QTpa QTpb QTna QTnb QCpa QCpb QCna QCnb}
  ef     npn13G2   1   -        {QEFp0 QEFp1 QEFp2 QEFp3 QEFp4 QEFn0 QEFn1 QEFn2 QEFn3 QEFn4}
  sink   npn13G2   6   -        {QSEFp QSEFn}
  rd     rsil     12.0 9.005    {RDp RDn}
  rc     rppd      8.0 3.335    {RCp RCn}
  rsef   rppd      8.0 1.27     {RSEFp RSEFn}
  rt     rppd     20.0 0.5      {RTpa RTpb RTna RTnb}
  rbt    rppd     20.0 3.58     {RBTp RBTn}
  re     rppd      8.0 0.685    {REa REb}
  rce    rppd     16.0 1.27     {RCE}
  cce    cmim     25.82 25.82   {CCE}
  ccas   cmim     18.255 18.255 {CCAS}
}

set gdsfile $::env(LAYOUT_GDS)
set cells [file join [file dirname $gdsfile] cells]
file mkdir $cells

foreach {name pcell first second users} $sizes {
  set size($name) $first
  set length($name) $second
  set count($name) [llength $users]
  if {$pcell eq "npn13G2"} {
    set params [list Nx=$first]
  } else {
    set params [list w=${first}u l=${second}u]
  }
  exec $::env(PYTHON_EXE) [file join [file dirname [info script]] pcell.py] \
    $pcell $name [file join $cells $name.gds] {*}$params
}

# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------

# Everything below is drawn for the upper left quadrant (the axis at x = 0,
# the output channel at y = 0) and mapped by hx and hy to the others.
set hx 1
set hy 1
set placed {}

proc um {value} { return [format %.3fum $value] }

# the kit's 5 nm drawing grid
proc grid {value} { return [expr {round($value / 0.005) * 0.005}] }

proc paint_abs {layer x1 y1 x2 y2} {
  set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
  set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
  box [um $xa] [um $ya] [um $xb] [um $yb]
  paint $layer
}

proc q {layer x1 y1 x2 y2} {
  paint_abs $layer [expr {$::hx * $x1}] [expr {$::hy * $y1}] \
                   [expr {$::hx * $x2}] [expr {$::hy * $y2}]
}

# metal level to Magic layer, and the inset of each via level's cut area
set metal {- m1 m2 m3 m4 m5 m6 m7}
set inset {- 0.06 0.06 0.06 0.06 0.35 0.05}

proc via {level x1 y1 x2 y2} { q via$level $x1 $y1 $x2 $y2 }

# metals lo to hi over one rectangle, joined by via arrays
proc stack {x1 y1 x2 y2 lo hi} {
  for {set level $lo} {$level <= $hi} {incr level} {
    q [lindex $::metal $level] $x1 $y1 $x2 $y2
  }
  for {set level $lo} {$level < $hi} {incr level} {
    set d [lindex $::inset $level]
    set xa [expr {min($x1, $x2) + $d}]; set xb [expr {max($x1, $x2) - $d}]
    set ya [expr {min($y1, $y2) + $d}]; set yb [expr {max($y1, $y2) - $d}]
    via $level $xa $ya $xb $yb
  }
}

proc place {cell instance ox oy fy} {
  set fx [expr {$::hx < 0}]
  set fy [expr {$fy ^ ($::hy < 0)}]
  set orient [lindex {0 v h 180} [expr {$fx * 2 + $fy}]]
  getcell $cell $orient child 0 0 parent [um [expr {$::hx * $ox}]] [um [expr {$::hy * $oy}]]
  identify $instance
  lappend ::placed $instance
}

# a resistor turned so that its heads face left and right: (u, v) goes to
# (x + v, y - u), in absolute coordinates
proc place_turned {cell instance x y} {
  getcell $cell 90 child 0 0 parent [um $x] [um $y]
  identify $instance
  lappend ::placed $instance
}

proc pin {name layer x1 y1 x2 y2} {
  set x1 [expr {$::hx * $x1}]; set x2 [expr {$::hx * $x2}]
  set y1 [expr {$::hy * $y1}]; set y2 [expr {$::hy * $y2}]
  set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
  set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
  box [um $xa] [um $ya] [um $xb] [um $yb]
  label $name c $layer
  port make
}

# a net label that is no port, so that probes find inner nets by name
proc tag {name layer x1 y1 x2 y2} {
  set x1 [expr {$::hx * $x1}]; set x2 [expr {$::hx * $x2}]
  set y1 [expr {$::hy * $y1}]; set y2 [expr {$::hy * $y2}]
  box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
      [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
  label $name c $layer
}

# ------------------------------------------------------------------------------
# Device geometry
# ------------------------------------------------------------------------------

# npn13G2 strips, relative to the first emitter, for a device that is not
# flipped: collector on top, emitter in the middle (Metal2), base below.
proc npn_span {nx} { return [expr {($nx - 1) * 1.85}] }

# An npn's collector and emitter strapped to Metal3, in canonical
# coordinates. With strap 0 the collector is left to the caller, which takes
# it away in Metal1 on the side away from the emitter: a collector strap in
# Metal2 and Metal3 beside the emitter's would couple them by about 8 fF.
proc npn_straps {nx ox oy fy {strap 1}} {
  set span [npn_span $nx]
  set s [expr {$fy ? -1 : 1}]
  set xa [expr {$ox - 0.6}];   set xb [expr {$ox + $span + 0.6}]
  set ca [expr {$ox - 0.925}]; set cb [expr {$ox + $span + 0.925}]
  set ea [expr {$ox - 0.745}]; set eb [expr {$ox + $span + 0.745}]

  # collector: Via1 and Via2 rows on the collector strip
  if {$strap} {
    set y1 [expr {$oy + $s * 1.02}]; set y2 [expr {$oy + $s * 1.46}]
    q m1 $ca $y1 $cb $y2
    q m2 $ea $y1 $eb $y2
    q m3 $ea $y1 $eb $y2
    via 1 $xa [expr {$oy + $s * 1.14}] $xb [expr {$oy + $s * 1.34}]
    via 2 $xa [expr {$oy + $s * 1.14}] $xb [expr {$oy + $s * 1.34}]
  }

  # emitter: Via2 over the device's Metal2 emitter strip
  q m3 $ea [expr {$oy - $s * 0.785}] $eb [expr {$oy + $s * 0.77}]
  via 2 $xa [expr {$oy - $s * 0.6}] $xb [expr {$oy + $s * 0.6}]
}

# the base strip carried out to x in Metal1, at the end nearest x
proc npn_base {nx ox oy fy x} {
  set span [npn_span $nx]
  set s [expr {$fy ? -1 : 1}]
  set y1 [expr {$oy - $s * 1.02}]; set y2 [expr {$oy - $s * 1.26}]
  if {$x < $ox} {
    q m1 $x $y1 [expr {$ox - 0.875}] $y2
  } else {
    q m1 [expr {$ox + $span + 0.875}] $y1 $x $y2
  }
  return [expr {($y1 + $y2) / 2}]
}

# A resistor head (Metal1, 0.26 or 0.3 um) strapped to Metal2 and Metal3. A
# horizontal head carrying several mA is widened by reach (um, signed, away
# from the body) in Metal1, because one Via1 row on the head would run the
# vias over their current limit.
proc contact_strap {x1 y1 x2 y2 {top 3} {reach 0}} {
  set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
  set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
  set horizontal [expr {$xb - $xa > $yb - $ya}]
  if {$reach < 0} { set ya [expr {$ya + $reach}] }
  if {$reach > 0} { set yb [expr {$yb + $reach}] }
  q m1 $xa $ya $xb $yb
  if {$horizontal} {
    set va [expr {$xa + 0.15}]; set vb [expr {$xb - 0.15}]
    if {$yb - $ya >= 0.3} {
      set wa [expr {$ya + 0.05}]; set wb [expr {$yb - 0.05}]
    } else {
      set wa [expr {($ya + $yb) / 2 - 0.1}]; set wb [expr {($ya + $yb) / 2 + 0.1}]
    }
  } else {
    set va [expr {($xa + $xb) / 2 - 0.1}]; set vb [expr {($xa + $xb) / 2 + 0.1}]
    set wa [expr {$ya + 0.15}]; set wb [expr {$yb - 0.15}]
  }
  via 1 $va $wa $vb $wb
  for {set level 2} {$level <= $top} {incr level} {
    q [lindex $::metal $level] $xa $ya $xb $yb
  }
  if {$top >= 3} { via 2 $va $wa $vb $wb }
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# The two pairs form a cross-quad about the axis and the channel: pair a in
# the upper row (pa left, na right) and pair b in the lower row (nb left, pb
# right). Each column holds cascode, pair device, tail and tail resistor, with
# the cascodes facing the output channel and the tail resistors on the gnd
# rails above and below.

set gap     4.0
set pitch   8.0
set span    [npn_span $size(pair)]
set ox      [expr {-$gap - $span - 3.35}]
set oyC     9.3
set oyP     [expr {$oyC + $pitch}]
set oyT     [expr {$oyP + $pitch}]
set xe1     [expr {$ox - 0.745}]
set xe2     [expr {$ox + $span + 0.745}]
set track   {2.5 4.5}
set rail    {31.0 35.0}
set ocas    -28.5
set obias   -31.0
set ob3     -2.4

# tail resistor under the rail
set wrt     $size(rt)
set lrt     $length(rt)
set oxr     [expr {$ox + $span / 2 - $wrt / 2}]
set oyr     [grid [expr {$oyT + 3.33 + 0.5 + 0.61}]]

# degeneration resistor across the axis, turned so its heads face the halves
set wre     $size(re)
set lre     $length(re)
set oxre    [grid [expr {-$lre / 2}]]
set oyre    [expr {$oyP + 8.5}]

# The kit's devices keep their own GDS, because Magic would write rppd without
# EXTBlock and an npn that the kit's deck refuses.
gds readonly true
load output_stage -force
box 0 0 0 0

foreach name {pair ef sink rd rc rsef rt rbt re rce cce ccas} {
  gds read [file join $cells $name.gds]
}
load output_stage

# ------------------------------------------------------------------------------
# Quadrants
# ------------------------------------------------------------------------------

#            hx  hy  pair side
set quadrants {
              1   1  a    p
             -1   1  a    n
              1  -1  b    n
             -1  -1  b    p
}

foreach {hx hy pair side} $quadrants {
  # The crossing nets swap layers at the crossing only: b3 arrives on Metal5
  # from both sides and crosses on Metal4 (p) and Metal5 (n), the outputs
  # cross on TopMetal1 (outn) and TopMetal2 (outp).
  set b3top  [expr {$side eq "p" ? 4 : 5}]
  set outtop [expr {$side eq "p" ? 6 : 7}]

  # devices of the column
  place pair QC$side$pair $ox $oyC 1
  place pair QP$side$pair $ox $oyP 1
  place pair QT$side$pair $ox $oyT 1
  place rt   RT$side$pair $oxr $oyr 0
  npn_straps $size(pair) $ox $oyC 1 0
  npn_straps $size(pair) $ox $oyP 1
  npn_straps $size(pair) $ox $oyT 1

  # c3, e3 and tail emitter sheets in Metal3
  q m3 $xe1 [expr {$oyC - 0.77}] $xe2 [expr {$oyP - 1.02}]
  q m3 $xe1 [expr {$oyP - 0.77}] $xe2 [expr {$oyT - 1.02}]
  q m3 $xe1 [expr {$oyT - 0.77}] $xe2 [expr {$oyr - 0.13}]

  set xm [expr {($xe1 + $xe2) / 2}]
  tag c3$side$pair m3 $xm [expr {$oyC + 3.0}] [expr {$xm + 1.0}] [expr {$oyC + 4.0}]
  tag e3$side$pair m3 $xm [expr {$oyP + 3.0}] [expr {$xm + 1.0}] [expr {$oyP + 4.0}]
  tag et$side$pair m3 $xm [expr {$oyT + 2.5}] [expr {$xm + 1.0}] [expr {$oyT + 3.0}]

  # tail resistor: emitter head to Metal3, gnd head up to the rail
  set ra [expr {$oxr + 0.02}]; set rb [expr {$oxr + $wrt - 0.02}]
  contact_strap $ra [expr {$oyr - 0.43}] $rb [expr {$oyr - 0.13}]
  set gy [expr {$oyr + $lrt + 0.13}]
  via 1 [expr {$ra + 0.15}] [expr {$gy + 0.05}] [expr {$rb - 0.15}] [expr {$gy + 0.25}]
  q m2 $ra $gy $rb [lindex $rail 1]
  stack $ra [expr {$gy + 0.5}] $rb [lindex $rail 1] 2 6

  # output: the cascode's collector strip widened in Metal1 down into the
  # channel, then stacked up to the track
  set xc1 [expr {$ox - 0.925}]; set xc2 [expr {$ox + $span + 0.925}]
  q m1 $xc1 [lindex $track 0] $xc2 [expr {$oyC - 1.02}]
  stack $xe1 [lindex $track 0] $xe2 [lindex $track 1] 1 $outtop
  set tl [lindex $track 0]; set th [lindex $track 1]
  q [lindex $metal $outtop] $xe1 $tl 1.5 $th
  q [lindex $metal $outtop] -1.5 0 1.5 $th

  # cascode base to the vcas3 track (Metal2)
  set yb [npn_base $size(pair) $ox $oyC 1 $ocas]
  stack [expr {$ocas - 0.5}] [expr {$yb - 0.6}] [expr {$ocas + 0.5}] [expr {$yb + 0.6}] 1 2
  q m2 [expr {$ocas - 0.5}] -0.5 [expr {$ocas + 0.5}] [expr {$yb + 0.6}]
  q m2 [expr {$ocas - 0.5}] -0.5 0 0.5

  # tail base to the vbt track (Metal3)
  set yb [npn_base $size(pair) $ox $oyT 1 $obias]
  stack [expr {$obias - 0.5}] [expr {$yb - 0.6}] [expr {$obias + 0.5}] [expr {$yb + 0.6}] 1 3
  q m3 [expr {$obias - 0.5}] -0.5 [expr {$obias + 0.5}] [expr {$yb + 0.6}]
  q m3 [expr {$obias - 0.5}] -0.5 0 0.5

  # pair base to the b3 crossing in the gap
  set yb [npn_base $size(pair) $ox $oyP 1 [expr {$ob3 + 0.6}]]
  set yb3 $yb
  stack [expr {$ob3 - 0.6}] [expr {$yb - 0.6}] [expr {$ob3 + 0.6}] [expr {$yb + 0.6}] 1 5
  q [lindex $metal $b3top] [expr {$ob3 - 0.6}] -0.6 [expr {$ob3 + 0.6}] [expr {$yb + 0.6}]
  q [lindex $metal $b3top] [expr {$ob3 - 0.6}] -0.6 [expr {-$ob3 + 0.6}] 0.6

  # degeneration resistor head to the e3 sheet
  set xr [expr {$oxre - 0.43}]
  set y1 [expr {$oyP + 2.3}]; set y2 [expr {$oyT - 2.0}]
  via 1 [expr {$xr + 0.05}] $y1 [expr {$xr + 0.25}] $y2
  q m2 [expr {$xe2 - 0.3}] [expr {$y1 - 0.1}] [expr {$xr + 0.3}] [expr {$y2 + 0.1}]
  q m3 [expr {$xe2 - 0.3}] [expr {$y1 - 0.1}] [expr {$ob3 - 1.6}] [expr {$y2 + 0.1}]
  via 2 [expr {$xe2 - 0.2}] $y1 [expr {$ob3 - 1.7}] $y2
}


# ------------------------------------------------------------------------------
# Degeneration resistors
# ------------------------------------------------------------------------------

set hx 1
set hy 1
place_turned re REa $oxre $oyre
place_turned re REb $oxre [expr {-$oyre + $wre}]

# ------------------------------------------------------------------------------
# Halves: back-termination and EF3
# ------------------------------------------------------------------------------

set xef    -55.5
set xb3    -40.5
set xcef   {-45.8 -42.3}
set xlt    -36.5
set ybus   {37.0 41.0}

foreach {hx side} {1 p -1 n} {
  set hy 1
  set out    [expr {$side eq "p" ? "outn" : "outp"}]
  set lt     [expr {$side eq "p" ? "ltn" : "ltp"}]
  set outtop [expr {$side eq "p" ? 6 : 7}]

  # back-termination: inner head to the output, outer head to lt
  set l $length(rbt)
  set w $size(rbt)
  set x [expr {$hx > 0 ? $xlt : -$xlt - $l}]
  place_turned rbt RBT[string index $out end] $x [expr {$w / 2}]
  set inner [expr {$xlt + $l + 0.28}]
  set outer [expr {$xlt - 0.28}]
  set y1 [expr {-$w / 2 + 0.17}]; set y2 [expr {$w / 2 - 0.17}]
  via 1 [expr {$inner - 0.1}] $y1 [expr {$inner + 0.1}] $y2
  via 1 [expr {$outer - 0.1}] $y1 [expr {$outer + 0.1}] $y2
  stack [expr {$inner - 0.22}] [expr {$y1 - 0.1}] [expr {$inner + 0.65}] [expr {$y2 + 0.1}] 2 5
  stack [expr {$outer - 0.65}] [expr {$y1 - 0.1}] [expr {$outer + 0.22}] [expr {$y2 + 0.1}] 2 5
  stack [expr {$inner - 1.2}] [expr {$y1 + 0.4}] [expr {$inner + 1.4}] [expr {$y2 - 0.4}] 5 $outtop
  stack [expr {$outer - 1.4}] [expr {$y1 + 0.4}] [expr {$outer + 1.2}] [expr {$y2 - 0.4}] 5 6
  q [lindex $metal $outtop] [expr {$inner - 1.2}] [lindex $track 0] $xe1 [lindex $track 1]
  pin $out [lindex $metal $outtop] [expr {$inner - 1.2}] -2 [expr {$inner + 1.4}] 2
  pin $lt m6 [expr {$outer - 1.4}] -2 [expr {$outer + 1.2}] 2

  # EF3 sink resistor, gnd head down to the rail
  set w $size(rsef); set l $length(rsef)
  set oy -30.0
  place rsef RSEF$side [expr {$xef - $w / 2}] $oy 0
  set ra [expr {$xef - $w / 2 + 0.02}]; set rb [expr {$xef + $w / 2 - 0.02}]
  contact_strap $ra [expr {$oy - 0.43}] $rb [expr {$oy - 0.13}] 2 -0.9
  q m2 $ra [expr {-[lindex $rail 1]}] $rb [expr {$oy - 0.13}]
  stack $ra [expr {-[lindex $rail 1]}] $rb [expr {$oy - 1.4}] 2 6
  set ytop [expr {$oy + $l + 0.13}]
  contact_strap $ra $ytop $rb [expr {$ytop + 0.3}] 3 0.9

  # EF3 sink
  set nx $size(sink)
  set sp [npn_span $nx]
  set oyq [grid [expr {$oy + $l + 0.61 + 0.5 + 3.33}]]
  set oxq [grid [expr {$xef - $sp / 2}]]
  place sink QSEF$side $oxq $oyq 0
  npn_straps $nx $oxq $oyq 0
  q m3 $ra $ytop $rb [expr {$oyq - 0.785}]
  set xn [expr {$xef - 8.5}]
  set yb [npn_base $nx $oxq $oyq 0 $xn]
  stack [expr {$xn - 0.6}] [expr {$yb - 0.6}] [expr {$xn + 0.6}] [expr {$yb + 0.6}] 1 4
  q m4 [expr {$xn - 0.6}] -38.5 [expr {$xn + 0.6}] [expr {$yb + 0.6}]
  set ycol [expr {$oyq + 1.46}]

  # level-shift resistor
  set w $size(rc); set l $length(rc)
  set oy [grid [expr {$oyq + 3.78 + 0.5 + 0.61}]]
  place rc RC$side [expr {$xef - $w / 2}] $oy 0
  set ra [expr {$xef - $w / 2 + 0.02}]; set rb [expr {$xef + $w / 2 - 0.02}]
  contact_strap $ra [expr {$oy - 0.43}] $rb [expr {$oy - 0.13}] 3 -0.9
  q m3 $ra [expr {$ycol - 0.44}] $rb [expr {$oy - 0.13}]
  set yb3a [expr {$oy + $l + 0.13}]
  set ytop [expr {$oy + $l + 0.61}]

  # EF3 damping resistor (rsil heads are 0.26 um)
  set w $size(rd); set l $length(rd)
  set oy [grid [expr {$ytop + 0.5 + 0.53}]]
  place rd RD$side [expr {$xef - $w / 2}] $oy 0
  set da [expr {$xef - $w / 2 + 0.02}]; set db [expr {$xef + $w / 2 - 0.02}]
  set yb3b [expr {$oy - 0.07}]
  contact_strap $ra $yb3a $rb $yb3b
  q m3 $ra $yb3a $rb $yb3b
  q m3 $rb $yb3a [expr {$xb3 + 0.5}] $yb3b
  q m3 $rb [expr {$yb3a - 0.4}] [expr {$xb3 + 0.5}] [expr {$yb3b + 0.4}]
  stack [expr {$xb3 - 0.5}] [expr {$yb3a - 0.4}] [expr {$xb3 + 0.5}] [expr {$yb3b + 0.4}] 3 5
  q m5 [expr {$xb3 - 0.5}] [expr {$yb3a - 0.4}] [expr {$xb3 + 0.5}] [expr {$yb3 + 0.6}]
  q m5 [expr {$xb3 - 0.5}] [expr {$yb3 - 0.6}] [expr {$ob3 - 0.6}] [expr {$yb3 + 0.6}]
  set yef [expr {$oy + $l + 0.07}]
  contact_strap $da $yef $db [expr {$yef + 0.26}] 3 0.9
  set ytop [expr {$oy + $l + 0.53}]

  # EF3 as a row of separate units, each with its own mismatch draw, joined
  # strip to strip. The collectors are taken up in Metal1, away from the
  # emitters, to the cef stack above the row.
  set units [expr {$count(ef) / 2}]
  set step 7.2
  set oyq [grid [expr {$ytop + 0.5 + 3.33}]]
  set first [grid [expr {$xef - ($units - 1) * $step / 2}]]
  set last [expr {$first + ($units - 1) * $step}]
  for {set k 0} {$k < $units} {incr k} {
    set oxq [expr {$first + $k * $step}]
    place ef QEF$side$k $oxq $oyq 0
    npn_straps 1 $oxq $oyq 0 0
  }
  q m2 [expr {$first - 0.745}] [expr {$oyq - 0.785}] [expr {$last + 0.745}] [expr {$oyq + 0.77}]
  q m3 [expr {$first - 0.745}] [expr {$oyq - 0.785}] [expr {$last + 0.745}] [expr {$oyq + 0.77}]
  q m3 $da $yef $db [expr {$oyq - 0.785}]
  set yb [npn_base 1 $first $oyq 0 [expr {$first - 1.5}]]
  q m1 [expr {$first - 0.975}] [expr {$oyq - 1.26}] [expr {$last + 0.975}] [expr {$oyq - 1.02}]
  set xs [expr {$first - 2.1}]
  stack [expr {$xs - 0.6}] [expr {$yb - 0.6}] [expr {$xs + 0.6}] [expr {$yb + 0.6}] 1 2
  pin [expr {$side eq "p" ? "s2p" : "s2n"}] m2 [expr {$xs - 0.6}] [expr {$yb - 0.6}] \
      [expr {$xs + 0.6}] [expr {$yb + 0.6}]

  # cef up to the bus over the top rail
  set yc [expr {$oyq + 4.0}]
  q m1 [expr {$first - 0.925}] [expr {$oyq + 1.02}] [expr {$last + 0.925}] [expr {$yc + 2.5}]
  stack [expr {$first - 0.925}] $yc [lindex $xcef 1] [expr {$yc + 2.5}] 1 5
  q m5 [lindex $xcef 0] $yc [lindex $xcef 1] [lindex $ybus 1]
  stack [lindex $xcef 0] [lindex $ybus 0] [lindex $xcef 1] [lindex $ybus 1] 4 5
}

# ------------------------------------------------------------------------------
# Rails and bias lines
# ------------------------------------------------------------------------------

set hx 1
set hy 1
set edge 77.0

# gnd rails in TopMetal1, joined at both ends in TopMetal2
foreach s {1 -1} {
  set hy $s
  q m6 -$edge [lindex $rail 0] $edge [lindex $rail 1]
  foreach x [list -$edge [expr {$edge - 3.0}]] {
    stack $x [lindex $rail 0] [expr {$x + 3.0}] [lindex $rail 1] 6 7
  }
}
set hy 1
foreach x [list -$edge [expr {$edge - 3.0}]] {
  q m7 $x -[lindex $rail 1] [expr {$x + 3.0}] [lindex $rail 1]
}

# Substrate ties under both rails, drawn here: the kit's ptap1 carries the
# substrate marker, which makes Magic give its tie a substrate of its own.
foreach s {1 -1} {
  set hy $s
  set y0 [expr {[lindex $rail 0] + 1.0}]
  q ptap -2.0 $y0 2.0 [expr {$y0 + 1.0}]
  q ptapc -1.8 [expr {$y0 + 0.2}] 1.8 [expr {$y0 + 0.8}]
  stack -2.0 $y0 2.0 [expr {$y0 + 1.0}] 1 5
  q m5 -2.0 [lindex $rail 0] 2.0 [lindex $rail 1]
  stack -2.0 [lindex $rail 0] 2.0 [lindex $rail 1] 5 6
}
set hy 1

# vbn across the bottom
q m4 [expr {$xef - 9.1}] -38.5 [expr {-$xef + 9.1}] -37.3
pin vbn m4 -2 -38.5 2 -37.3

# bias labels on the channel lines
pin vcas3 m2 -26 -0.5 -24 0.5
pin vbt   m3 -26 -0.5 -24 0.5

# ------------------------------------------------------------------------------
# EF3 collector supply and bypass capacitors
# ------------------------------------------------------------------------------

# cef bus
q m4 [lindex $xcef 0] [lindex $ybus 0] [expr {-[lindex $xcef 0]}] [lindex $ybus 1]

# RCE from the bus up to vcc
set w $size(rce); set l $length(rce)
set xr -48.0
set oy [expr {[lindex $ybus 1] + 1.1}]
place rce RCE $xr $oy 0
set ra [expr {$xr + 0.02}]; set rb [expr {$xr + $w - 0.02}]
contact_strap $ra [expr {$oy - 0.43}] $rb [expr {$oy - 0.13}] 2 -0.9
stack $ra [expr {[lindex $ybus 1] - 1.0}] $rb [expr {$oy - 0.13}] 2 4
set yv [expr {$oy + $l + 0.13}]
contact_strap $ra $yv $rb [expr {$yv + 0.3}] 2 0.9
q m2 $ra $yv $rb 74.0
stack $ra [expr {$yv + 0.8}] $rb 74.0 2 7

# CCE: cef on the top plate, gnd below
set w $size(cce)
set xc -30.0
set yc [expr {[lindex $ybus 1] + 1.4 + 0.6}]
place cce CCE $xc $yc 0
stack -20.0 [lindex $ybus 0] -14.0 [lindex $ybus 1] 4 6
q m6 -20.0 [lindex $ybus 0] -14.0 [expr {$yc + 2.0}]
q m5 -28.0 [lindex $rail 0] -22.0 $yc
stack -28.0 [lindex $rail 0] -22.0 [lindex $rail 1] 5 6

# CCAS: vcas3 on the top plate, vcc below
set w $size(ccas)
set xc 3.0
place ccas CCAS $xc $yc 0
set xv [expr {-$ocas}]
q m2 [expr {$xv - 0.5}] 0 [expr {$xv + 0.5}] [expr {$yc + 4.0}]
stack [expr {$xv - 1.5}] [expr {$yc + 1.0}] [expr {$xv + 1.5}] [expr {$yc + 4.0}] 2 6
q m6 [expr {$xc + 2.0}] [expr {$yc + 1.0}] [expr {$xv + 1.5}] [expr {$yc + 4.0}]
set ytop [expr {$yc + $w + 0.6}]
q m5 [expr {$xc + 2.0}] [expr {$ytop - 1.0}] [expr {$xc + 12.0}] 74.0
stack [expr {$xc + 2.0}] 70.0 [expr {$xc + 12.0}] 74.0 5 7

# vcc bus
q m7 $ra 70.0 [expr {$xc + 12.0}] 74.0
pin vcc m7 -10 70.0 -6 74.0
pin gnd m6 -10 [expr {-[lindex $rail 1]}] -6 [expr {-[lindex $rail 0]}]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

# every instance of the size table drawn, and nothing else
set listed {}
foreach {name pcell first second users} $sizes { lappend listed {*}$users }
if {[lsort $listed] ne [lsort $placed]} {
  error "placed instances differ from the size table: [lsort $placed]"
}

select top cell
puts "extent [box width] x [box height]"
gds write $gdsfile
quit -noprompt
