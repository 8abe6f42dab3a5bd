# Each structural adder stands as a column, one bit to a row with bit 0
# lowest, so that every carry net spans about a row. Left to global placement
# between pins in bit order, carry nets ran up to 45 um and adder_fatg lost
# 0.15 ns at ss. FIRM keeps placement, repair and the router off these cells.
source [file join [file dirname [info script]] structure.tcl]

set description [structure::describe [file join [file dirname [info script]] apsis_adders.v] \
    $::env(LIB_FILES) [file join $::env(OBJECTS_DIR) structure_placement]]
set structural [structure::structural_paths $description]

set block [ord::get_db_block]
set rows [lsort -integer -index 0 [lmap row [$block getRows] {
    list [lindex [$row getOrigin] 1] $row
}]]
set site [[[lindex $rows 0 1] getSite] getWidth]
set core [$block getCoreArea]
set core_left [$core xMin]
set core_right [$core xMax]

# cells of one bit, in the order they stand in their row
proc bit_cells {block adder bit} {
    set cells {}
    foreach inst [$block getInsts] {
        set pattern "^[string map {. \\.} $adder]\\.fa${bit}(\\.\\S+)?\$"
        if {[regexp $pattern [$inst getName]]} {
            lappend cells $inst
        }
    }
    return [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} $cells]
}

# columns spread evenly over the core, bit 0 four rows below its middle
set count [llength $structural]
set bottom [expr {[llength $rows] / 2 - 4}]
set pitch [expr {($core_right - $core_left) / ($count + 1)}]
set column 0
foreach adder $structural {
    incr column
    set centre [expr {$core_left + $column * $pitch}]
    for {set bit 0} {$bit < 8} {incr bit} {
        set cells [bit_cells $block $adder $bit]
        if {[llength $cells] == 0} {
            error "placement: $adder has no cell of bit $bit"
        }
        set width 0
        foreach inst $cells {
            incr width [[$inst getMaster] getWidth]
        }
        lassign [lindex $rows [expr {$bottom + $bit}]] y row
        set x [expr {$core_left + (($centre - $width / 2 - $core_left) / $site) * $site}]
        foreach inst $cells {
            $inst setOrient [$row getOrient]
            $inst setLocation $x $y
            $inst setPlacementStatus FIRM
            incr x [[$inst getMaster] getWidth]
        }
    }
    puts "placement: $adder as a column of 8 rows at x [format %.2f [expr {$centre / double([$block getDbUnitsPerMicron])}]] um"
}
