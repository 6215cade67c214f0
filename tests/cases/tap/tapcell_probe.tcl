# ------------------------------------------------------------------------------
# tapcell_probe.tcl   TAP placements of OpenROAD's tapcell on six rows
# ------------------------------------------------------------------------------
# Run from the worktree root with SITES (row length in sites) and DISTANCE (um):
#   SITES=208 DISTANCE=19.68 openroad -no_init -exit tests/cases/tap/tapcell_probe.tcl
# Prints one line a TAP: sites, distance, row, x from the row start (nm), orientation.

set sites    $::env(SITES)
set distance $::env(DISTANCE)
set start    9600
set height   2940
set width    480

# rows alternate R0 and MX from the bottom, as the floorplan makes them
set def [file join [pwd] build tapcell_probe_$sites.def]
file mkdir [file dirname $def]
set stream [open $def w]
puts $stream "VERSION 5.8 ;\nDESIGN probe ;\nUNITS DISTANCE MICRONS 1000 ;"
puts $stream "DIEAREA ( 0 0 ) ( [expr {2 * $start + $sites * $width}] [expr {2 * $start + 6 * $height}] ) ;"
for {set row 0} {$row < 6} {incr row} {
  set orient [expr {$row % 2 ? "FS" : "N"}]
  puts $stream "ROW ROW_$row seven_carry_site $start [expr {$start + $row * $height}] $orient DO $sites BY 1 STEP $width 0 ;"
}
puts $stream "END DESIGN"
close $stream

read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef lef/seven_carry_site.lef
read_lef lef/TAP.lef
read_def $def
tapcell -distance $distance -tapcell_master TAP -endcap_master TAP

foreach inst [[ord::get_db_block] getInsts] {
  lassign [$inst getLocation] x y
  puts "$sites $distance [expr {($y - $start) / $height}] [expr {$x - $start}] [$inst getOrient]"
}
