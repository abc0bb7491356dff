# line drivers on the bottom row, each under its word-line pin
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set row [lindex [$block getRows] 0]
set row_y [expr {double([lindex [$row getOrigin] 1]) / $dbu}]
set orient [$row getOrient]
set die_top [expr {double([[$block getDieArea] yMax]) / $dbu}]

# 14 sites between drivers keep the output column on a Metal2 track (pitch 0.42 um)
set first_x 34.08
set pitch 6.72
set pin_offset 1.62

for {set line 0} {$line < 8} {incr line} {
  set x [expr {$first_x + $line * $pitch}]
  place_inst -name drv$line -origin [list $x $row_y] -orientation $orient -status FIRM
  place_pin -pin_name "WL\[$line\]" -layer Metal2 \
    -location [list [expr {$x + $pin_offset}] $die_top] -pin_size {0.2 0.6} -force_to_die_boundary
}

# inputs on the left edge, on Metal3 tracks
set inputs {A[0] A[1] A[2] EN}
for {set index 0} {$index < [llength $inputs]} {incr index} {
  place_pin -pin_name [lindex $inputs $index] -layer Metal3 \
    -location [list 0 [expr {30.24 + 10.08 * $index}]] -pin_size {0.6 0.2} -force_to_die_boundary
}

# no cell under the word lines above the drivers' row, so that no pin access crosses a line
set last_x [expr {$first_x + 7 * $pitch + [[[$block findInst drv7] getMaster] getWidth] / double($dbu)}]
set row_top [expr {double([[$row getBBox] yMax]) / $dbu}]
set core_top [expr {double([[$block getCoreArea] yMax]) / $dbu}]
odb::dbBlockage_create $block [expr {round($first_x * $dbu)}] [expr {round($row_top * $dbu)}] \
  [expr {round($last_x * $dbu)}] [expr {round($core_top * $dbu)}]
