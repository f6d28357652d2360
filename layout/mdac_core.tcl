# DEVICES
# Letter tables for the ota: model, w, l, drain, gate, source. Bodies go to vss (nfet) and vdd (pfet).
array set ota {
  B {nfet_01v8 2 0.5 ibias ibias vss}
  1 {nfet_01v8 2 0.5 nb1 ibias vss}
  2 {nfet_01v8 2 0.5 vbpc ibias vss}
  T {nfet_01v8 2 0.5 tail ibias vss}
  S {nfet_01v8 2 0.5 sinkp ibias vss}
  s {nfet_01v8 2 0.5 sinkn ibias vss}
  C {nfet_01v8 2 0.5 sinkp cmfb vss}
  c {nfet_01v8 2 0.5 sinkn cmfb vss}
  X {nfet_01v8 2 0.5 vbp vbnc nb1}
  Y {nfet_01v8 1 3.5 vbnc vbnc vss}
  K {nfet_01v8 4 0.5 otap vbnc sinkp}
  k {nfet_01v8 4 0.5 otan vbnc sinkn}
  P {nfet_01v8_lvt 6 0.35 foldn sumn tail}
  Q {nfet_01v8_lvt 6 0.35 foldp sump tail}
  A {pfet_01v8 8 0.5 foldp vbp vdd}
  a {pfet_01v8 8 0.5 foldn vbp vdd}
  O {pfet_01v8 8 0.5 otap vbpc foldp}
  o {pfet_01v8 8 0.5 otan vbpc foldn}
  E {pfet_01v8 8 0.5 pb1 vbp vdd}
  F {pfet_01v8 8 0.5 vbp vbpc pb1}
  G {pfet_01v8 4 2 vbpc vbpc vdd}
  H {pfet_01v8 4 2 vbnc vbpc vdd}
}

# Common-centroid rows, bottom up: sinks S/s and C/c, folding sources A/a, cascodes O/o and K/k, input
# pair P/Q. The input pair row sits next to the switches and the array to keep the summing nodes short.
set ota_rows {
  1SscCTTTTsCTTTTBTTTTScTTTTcCsS2
  AaaAAaaAAaaAAaaAAaaAAaaAAaaA
  GEOooOOooOOooOFH
  kKkXPQQPPQQPPQQPYKkK
}

# Switches of mdac_array: top-plate switches first and output switches last, so the summing nodes
# and the outputs stay apart
set switch_n {}
set switch_p {}
foreach side {p n} {
  lappend switch_n [list nfet_01v8_lvt 2 0.15 sum$side phi1e vcm]
  lappend switch_p [list pfet_01v8_lvt 4 0.35 sum$side phi1eb vcm]
}
foreach bit {0 1 2} plate {bp1 bp2 bp3} {
  foreach {switch ref_p ref_n} {up vrefp vrefn down vrefn vrefp mid vcm vcm} {
    foreach side {p n} ref [list $ref_p $ref_n] {
      lappend switch_n [list nfet_01v8_lvt 1 0.15 $plate$side $switch$bit $ref]
      lappend switch_p [list pfet_01v8_lvt 2 0.35 $plate$side ${switch}${bit}b $ref]
    }
    lappend switch_n [list nfet_01v8 2 0.15 ${switch}${bit}b $switch$bit vss]
    lappend switch_p [list pfet_01v8 4 0.15 ${switch}${bit}b $switch$bit vdd]
  }
}
lappend switch_n {nfet_01v8_lvt 1 0.15 cmfb phi1 ibias}
lappend switch_p {pfet_01v8_lvt 2 0.35 cmfb phi1b ibias}
foreach side {p n} {
  lappend switch_n [list nfet_01v8_lvt 2 0.15 out$side phi1 vcm] [list nfet_01v8_lvt 2 0.15 bp4$side phi2 out$side]
  lappend switch_p [list pfet_01v8_lvt 4 0.35 out$side phi1b vcm] [list pfet_01v8_lvt 4 0.35 bp4$side phi2b out$side]
}

# Capacitor units: top plate, bottom plate
array set unit {
  a {sump bp1p}  b {sump bp2p}  c {sump bp3p}  f {sump bp4p}
  A {sumn bp1n}  B {sumn bp2n}  C {sumn bp3n}  F {sumn bp4n}
  m {cmfb outp}  M {cmfb outn}  D {vss vss}
}

# Unit map, top row first; D are dummies tied to vss
set unit_rows {
  DDDDDDD
  DCMFmcD
  DabfABD
  DDDDDDD
}

# Nets of the loop get a free track either side. Summing nodes take the lowest tracks of a channel,
# between grounded shields, and the spines nearest the rows; outputs and cmfb take the highest tracks
# and spines on the far side of the rows. Any coupling from a summing node to an output adds to or
# takes from the feedback cap.
set loop_nets {sump sumn otap otan outp outn cmfb}
set far_nets {otan outn cmfb outp otap}  ;# in track order, cmfb between the outputs

set ports {bp1p bp2p bp3p bp4p bp1n bp2n bp3n bp4n sump sumn outp outn otap otan cmfb ibias
  up0 up1 up2 down0 down1 down2 mid0 mid1 mid2 phi1 phi1b phi1e phi1eb phi2 phi2b vrefp vrefn vcm vdd vss}

# GRID
set track_pitch 0.8
set device_gap 1.0
set unit_w 4.85
set unit_pitch_x 8.0
set unit_pitch_y 6.5

proc on_grid {value} {
  return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
  box [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
  paint $layer
}

proc pad {layer x y half} {
  rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# CHANNELS
# A channel is a band of horizontal metal2 tracks, one per net. Pins reach it on metal1 (devices) or metal4
# (capacitors) and drop onto their track by a via.
set channels {}

proc net_order {nets} {
  global far_nets
  set near [lsearch -all -inline -regexp $nets {^sum[pn]$}]
  set middle {}
  foreach net [lsort -unique $nets] {
    if {$net ni $far_nets && $net ni $near} {
      lappend middle $net
    }
  }
  set last [lmap net $far_nets {expr {$net in $nets ? $net : [continue]}}]
  return [concat [lsort -unique $near] $middle $last]
}

proc open_channel {name nets base {margin 0.6}} {
  global channels track chan_pins track_pitch loop_nets shields
  lappend channels $name
  set chan_pins($name) {}
  set shields($name) {}

  # Grounded shields on both sides of each summing node
  set order {}
  foreach net [net_order $nets] {
    if {$net in {sumn sump}} {
      if {![llength $order]} {
        lappend order shield
      }
      lappend order $net shield
    } else {
      lappend order $net
    }
  }

  set y [expr {$base + $margin}]
  set previous ""
  foreach item $order {
    if {$previous ne ""} {
      set wide [expr {$item in $loop_nets || $previous in $loop_nets || $item eq "shield" || $previous eq "shield"}]
      set y [expr {$y + $track_pitch * (1 + $wide)}]
    }
    if {$item eq "shield"} {
      lappend shields($name) $y
    } else {
      set track($name,$item) $y
    }
    set previous $item
  }
  return [expr {$y + $margin}]
}

proc pin {channel net x from layer} {
  global track chan_pins
  set y $track($channel,$net)
  lappend chan_pins($channel) [list $net $x]
  if {$layer eq "metal1"} {
    set y0 [expr {min($from, $y - 0.16)}]
    set y1 [expr {max($from, $y + 0.16)}]
    rect metal1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
    pad via1 $x $y 0.16
  } else {
    set y0 [expr {min($from, $y - 0.2)}]
    set y1 [expr {max($from, $y + 0.2)}]
    rect metal4 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
    pad metal3 $x $y 0.25
    pad via3 $x $y 0.2
    pad via2 $x $y 0.2
  }
}

# TRANSISTOR ROWS
# The generators put the lower left of the device's bounding box at the box; the gate contact sits
# at its bottom, source and drain strips run up the diffusion on either side of the gate.
proc device {name spec x y} {
  lassign $spec model w l
  box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
  magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 guard 0 topc 0 botc 1
  if {[string match p* $model]} {
    return [list [expr {$l / 2 + 0.47}] 0.18 0.5]
  }
  return [list [expr {$l / 2 + 0.29}] 0.165 0.44]
}

proc tap {kind x y} {
  if {$kind eq "p"} {set diff nsd; set cut nsc} else {set diff psd; set cut psc}
  rect $diff $x [expr {$y + 0.3}] [expr {$x + 0.6}] [expr {$y + 1.9}]
  rect locali [expr {$x + 0.13}] [expr {$y + 0.45}] [expr {$x + 0.47}] [expr {$y + 1.75}]
  rect $cut [expr {$x + 0.215}] [expr {$y + 0.5}] [expr {$x + 0.385}] [expr {$y + 1.7}]
  rect mcon [expr {$x + 0.215}] [expr {$y + 0.6}] [expr {$x + 0.385}] [expr {$y + 1.6}]
  rect metal1 [expr {$x + 0.155}] [expr {$y + 0.55}] [expr {$x + 0.445}] [expr {$y + 1.65}]
}

set row 0
proc device_row {specs base} {
  global row device_gap
  set kind [string index [lindex $specs 0 0] 0]
  set rail [expr {$kind eq "p" ? "vdd" : "vss"}]
  set gates {}
  set sides [list $rail]
  set tallest 0
  foreach spec $specs {
    lassign $spec model w l drain gate source
    lappend gates $gate
    lappend sides $drain $source
    set tallest [expr {max($tallest, $w)}]
  }

  set y [open_channel gate$row $gates $base]
  set top [expr {$y + 0.5 + $tallest + 0.8}]
  set end [open_channel side$row $sides $top]

  set x 0
  set last_tap -100
  set index 0
  foreach spec $specs {
    lassign $spec model w l drain gate source
    if {$x - $last_tap > 10.0} {
      tap $kind $x $y
      pin side$row $rail [expr {$x + 0.3}] [expr {$y + 1.1}] metal1
      set last_tap $x
      set x [expr {$x + 0.6 + $device_gap}]
    }
    lassign [device r${row}_$index $spec $x $y] half gate_y diff_y
    set center [expr {$x + $half}]
    set strip [expr {$l / 2 + 0.145}]
    set middle [expr {$y + $diff_y + $w / 2}]
    pin gate$row $gate $center [expr {$y + $gate_y}] metal1
    pin side$row $source [expr {$center - $strip}] $middle metal1
    pin side$row $drain [expr {$center + $strip}] $middle metal1
    set x [expr {$x + 2 * $half + $device_gap}]
    incr index
  }
  if {$kind eq "p"} {
    rect nwell -0.4 [expr {$y - 0.3}] [expr {$x - $device_gap + 0.4}] [expr {$y + 0.5 + $tallest + 0.6}]
  }
  incr row
  return $end
}

# CAPACITOR ARRAY
# Rows that send their pins up are mirrored, so pins from the rows above and below a channel never share x.
proc unit {name w nets cx cy up channel} {
  set half [expr {$w / 2 + 0.93}]
  set half_y [expr {$w / 2 + 0.2}]
  box [on_grid [expr {$cx - $half}]]um [on_grid [expr {$cy - $half_y}]]um [on_grid [expr {$cx - $half}]]um [on_grid [expr {$cy - $half_y}]]um
  magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w
  lassign $nets top bottom
  if {$up} {
    select cell $name
    sideways
    select clear
    pin $channel $top [expr {$cx + $w / 2 - 0.175}] $cy metal4
    pin $channel $bottom [expr {$cx - $w / 2 - 0.67}] $cy metal4
  } else {
    pin $channel $top [expr {$cx - $w / 2 + 1.675}] $cy metal4
    pin $channel $bottom [expr {$cx + $w / 2 + 0.67}] $cy metal4
  }
}

proc unit_nets {letters} {
  global unit
  set nets {}
  foreach letter [split $letters ""] {
    lappend nets {*}$unit($letter)
  }
  return $nets
}

# BUILD
load mdac_core -force
snap internal
drc off

set y 0
foreach letters $ota_rows {
  set specs {}
  foreach letter [split $letters ""] {
    lappend specs $ota($letter)
  }
  set y [device_row $specs $y]
}
set y [device_row $switch_n $y]
set y [device_row $switch_p $y]

# Unit rows bottom up: mirrored row, channel, plain row, mirrored row, channel, plain row
lassign [lreverse $unit_rows] row0 row1 row2 row3
set half_y [expr {$unit_w / 2 + 0.2}]
set x0 [expr {$unit_w / 2 + 1.0}]
set y0 [expr {$y + 1.0 + $half_y}]
set channel_top [open_channel units0 [concat [unit_nets $row0] [unit_nets $row1] ibias] [expr {$y0 + $half_y}] 1.6]
set y1 [expr {$channel_top + $half_y}]
set y2 [expr {$y1 + $unit_pitch_y}]
set channel_top [open_channel units1 [concat [unit_nets $row2] [unit_nets $row3] vss] [expr {$y2 + $half_y}] 1.6]
set y3 [expr {$channel_top + $half_y}]

foreach letters [list $row0 $row1 $row2 $row3] cy [list $y0 $y1 $y2 $y3] up {1 0 1 0} channel {units0 units0 units1 units1} r {0 1 2 3} {
  set column 0
  foreach letter [split $letters ""] {
    set cx [expr {$x0 + $column * $unit_pitch_x}]
    unit u${r}_$column $unit_w $unit($letter) $cx $cy $up $channel
    incr column
  }
}

# CMFB reference cap beside the array, top plate down, bottom plate up
set cx [expr {$x0 + 6 * $unit_pitch_x + $unit_w / 2 + 3.355 + 7.0}]
set cy [expr {($y1 + $y2) / 2}]
box [on_grid [expr {$cx - 5.93}]]um [on_grid [expr {$cy - 5.2}]]um [on_grid [expr {$cx - 5.93}]]um [on_grid [expr {$cy - 5.2}]]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cref w 10 l 10
pin units0 ibias [expr {$cx - 3.325}] $cy metal4
pin units1 vss [expr {$cx + 5.67}] $cy metal4

# SPINES
# Every port and every net seen in more than one channel gets a vertical metal3 spine beside the rows.
foreach channel $channels {
  foreach item $chan_pins($channel) {
    lassign $item net x
    lappend seen($net) $channel
  }
}
set spined {sump sumn vss}
foreach net [net_order [array names seen]] {
  if {$net in $spined} {
    continue
  }
  if {[llength [lsort -unique $seen($net)]] > 1 || $net in $ports} {
    lappend spined $net
  }
}
# Output and cmfb spines stand right of the rows, where the output switches end their rows.
set left -2.0
set right 0
foreach channel $channels {
  foreach item $chan_pins($channel) {
    set right [expr {max($right, [lindex $item 1] + 3.0)}]
  }
}
foreach net $spined {
  if {$net in $far_nets} {
    set spine($net) $right
    set right [expr {$right + 2.4}]
  } else {
    set spine($net) $left
    set left [expr {$left - ($net in $loop_nets ? 2.4 : 0.9)}]
  }
}

foreach channel $channels {
  foreach item $chan_pins($channel) {
    lassign $item net x
    lappend xs($net) $x
  }
  foreach net [array names xs] {
    set y $track($channel,$net)
    set low [tcl::mathfunc::min {*}$xs($net)]
    set high [tcl::mathfunc::max {*}$xs($net)]
    if {[info exists spine($net)]} {
      set low [expr {min($low, $spine($net))}]
      set high [expr {max($high, $spine($net))}]
      pad via2 $spine($net) $y 0.2
      lappend spine_y($net) $y
    }
    rect metal2 [expr {$low - 0.15}] [expr {$y - 0.15}] [expr {$high + 0.15}] [expr {$y + 0.15}]
  }
  set end [tcl::mathfunc::max {*}[lmap item $chan_pins($channel) {lindex $item 1}]]
  foreach y $shields($channel) {
    pad via2 $spine(vss) $y 0.2
    lappend spine_y(vss) $y
    rect metal2 [expr {$spine(vss) - 0.15}] [expr {$y - 0.15}] [expr {$end + 0.15}] [expr {$y + 0.15}]
  }
  array unset xs
}

# PORTS
foreach net $spined {
  set low [tcl::mathfunc::min {*}$spine_y($net)]
  set high [expr {max([tcl::mathfunc::max {*}$spine_y($net)], $low + 2.0)}]
  rect metal3 [expr {$spine($net) - 0.15}] [expr {$low - 0.2}] [expr {$spine($net) + 0.15}] [expr {$high + 0.2}]
}
set index 0
foreach net $ports {
  set high [expr {max([tcl::mathfunc::max {*}$spine_y($net)], [tcl::mathfunc::min {*}$spine_y($net)] + 2.0)}]
  box [on_grid [expr {$spine($net) - 0.15}]]um [on_grid [expr {$high - 0.6}]]um [on_grid [expr {$spine($net) + 0.15}]]um [on_grid $high]um
  label $net c metal3
  port make $index
  incr index
}

select top cell
gds write mdac_core.gds
quit -noprompt
