# ------------------------------------------------------------------------------
# tapcell.tcl   TAP as tap and endcap of every row
# ------------------------------------------------------------------------------

source $::env(PLATFORM_DIR)/template.tcl

tapcell -distance       $seven_carry(tap_distance) \
        -tapcell_master $::env(TAP_CELL_NAME) \
        -endcap_master  $::env(TAP_CELL_NAME)

# ------------------------------------------------------------------------------
# Taps of neighbouring rows
# ------------------------------------------------------------------------------

# Two TAPs in neighbouring rows that lie one or two sites apart in x leave pSD
# necks under pSD.a where their rows meet, and tapcell makes such pairs: its
# bottom and top rows take half the pitch of the inner rows, and an inner tap
# can fall just before the endcaps of the next row. A tap of the bottom or top
# row moves onto the x of the inner tap it meets, where the two abut as the
# endcaps of every row do. Any other tap moves left, which keeps its row's
# pitch, until it is aligned with or clear of every tap of the next rows.

proc seven_carry_x { inst } {
  return [lindex [$inst getLocation] 0]
}

proc seven_carry_move { inst x } {
  set status [$inst getPlacementStatus]
  $inst setPlacementStatus PLACED
  $inst setLocation $x [lindex [$inst getLocation] 1]
  $inst setPlacementStatus $status
  set dbu [[ord::get_db_block] getDbUnitsPerMicron]
  utl::info FLW 700 "seven_carry: [$inst getName] moved to x = [expr { double($x) / $dbu }]"
}

proc seven_carry_is_endcap { inst ends } {
  set x [seven_carry_x $inst]
  set width [[$inst getMaster] getWidth]
  foreach { start end } [dict get $ends [lindex [$inst getLocation] 1]] {
    if { $x == $start || $x + $width == $end } {
      return 1
    }
  }
  return 0
}

# Taps of the rows above and below that lie one or two sites from x
proc seven_carry_clashes { x y taps height near } {
  set found {}
  foreach next [list [expr { $y - $height }] [expr { $y + $height }]] {
    if { [dict exists $taps $next] } {
      foreach other [dict get $taps $next] {
        set gap [expr { abs([seven_carry_x $other] - $x) }]
        if { $gap > 0 && $gap < $near } {
          lappend found $other
        }
      }
    }
  }
  return $found
}

proc seven_carry_part_taps { } {
  global seven_carry
  set block [ord::get_db_block]
  set dbu [$block getDbUnitsPerMicron]
  set height [expr { round($seven_carry(row_height) * $dbu) }]
  set site [expr { round($seven_carry(site_width) * $dbu) }]
  set width [expr { round($seven_carry(tap_width) * $dbu) }]
  set pitch [expr { 2 * round($seven_carry(tap_distance) * $dbu) }]
  set near [expr { $width + $site }]

  set ends {}
  foreach row [$block getRows] {
    set box [$row getBBox]
    dict lappend ends [$box yMin] [$box xMin] [$box xMax]
  }
  set taps {}
  foreach inst [$block getInsts] {
    if { [[$inst getMaster] getName] eq $::env(TAP_CELL_NAME) } {
      dict lappend taps [lindex [$inst getLocation] 1] $inst
    }
  }
  set ys [lsort -integer [dict keys $taps]]
  set edges [lsort -integer -unique [list [lindex $ys 0] [lindex $ys end]]]

  # Edge rows first, so that inner rows keep their pitch
  set order $edges
  foreach y $ys {
    if { $y ni $edges } {
      lappend order $y
    }
  }

  foreach y $order {
    foreach inst [dict get $taps $y] {
      set here [seven_carry_x $inst]
      if { [seven_carry_is_endcap $inst $ends] } {
        continue
      }
      set found [seven_carry_clashes $here $y $taps $height $near]
      if { $found eq "" } {
        continue
      }

      if { $y in $edges && [llength $found] == 1 && ![seven_carry_is_endcap [lindex $found 0] $ends] } {
        seven_carry_move $inst [seven_carry_x [lindex $found 0]]
        continue
      }

      set left ""
      set right ""
      foreach other [dict get $taps $y] {
        set x [seven_carry_x $other]
        if { $x < $here && ($left eq "" || $x > $left) } {
          set left $x
        }
        if { $x > $here && ($right eq "" || $x < $right) } {
          set right $x
        }
      }
      set moved 0
      for { set x [expr { $here - $site }] } \
          { $x >= $left + $width && ($right eq "" || $right - $x <= $pitch) } { incr x -$site } {
        if { [seven_carry_clashes $x $y $taps $height $near] eq "" } {
          seven_carry_move $inst $x
          set moved 1
          break
        }
      }
      if { !$moved } {
        utl::error FLW 701 "seven_carry: [$inst getName] cannot move clear of the taps of the next rows"
      }
    }
  }

  foreach y $ys {
    foreach inst [dict get $taps $y] {
      if { [seven_carry_clashes [seven_carry_x $inst] $y $taps $height $near] ne "" } {
        utl::error FLW 702 "seven_carry: [$inst getName] lies one or two sites from a tap of the next row"
      }
    }
  }
}

seven_carry_part_taps
