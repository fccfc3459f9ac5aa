# One row of our cells with gaps between them, filled by filler_placement.
# Run by row/run.tcl inside OpenROAD, which sets:
#   ROW_TECH     the kit's tech LEF
#   ROW_LEFS     site and cell LEF files
#   ROW_PLAN     cells and gaps in turn, gaps in sites: TAP 1 INV_X1 2 TAP
#   ROW_FILLERS  filler masters, as the flow's FILL_CELLS
#   ROW_DUMP     file to write
#   ROW_DEF      DEF of the filled row
#
# Dump lines:
#   row <x> <y> <sites> <site width> <height> <units per micron>
#   inst <name> <master> <x> <y> <orient> <width> <type>
#   end

proc fail {message} {
    puts stderr "row: $message"
    exit 2
}

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
    return $::env($name)
}

proc need_file {path} {
    if {![file readable $path]} { fail "no such file: $path" }
}

# libraries
set tech_lef [need ROW_TECH]
need_file $tech_lef
read_lef $tech_lef
foreach lef [need ROW_LEFS] {
    need_file $lef
    if {[catch {read_lef $lef} message]} { fail "$lef: $message" }
}
set db [ord::get_db]
set tech [$db getTech]
set site ""
foreach lib [$db getLibs] {
    foreach s [$lib getSites] {
        if {$site eq "" && [$s getClass] eq "CORE"} { set site $s }
    }
}
if {$site eq ""} { fail "no core site in the LEF files" }

# plan: cells at odd places, gaps at even
set plan [need ROW_PLAN]
if {[llength $plan] % 2 != 1} { fail "ROW_PLAN '$plan' does not alternate cells and gaps" }
set site_w [$site getWidth]
set site_h [$site getHeight]
set sites 0
set index 0
set placed {}
foreach {cell gap} $plan {
    set master [$db findMaster $cell]
    if {$master eq "NULL" || $master eq ""} { fail "no cell $cell in the LEF files" }
    if {[$master getWidth] % $site_w != 0} { fail "$cell is not a whole number of sites" }
    lappend placed [list u$index $master [expr {$sites * $site_w}]]
    incr sites [expr {[$master getWidth] / $site_w}]
    if {$gap ne ""} {
        if {![string is integer -strict $gap] || $gap < 0} { fail "gap '$gap' is not a count of sites" }
        incr sites $gap
    }
    incr index
}

# design
set chip [odb::dbChip_create $db $tech]
set block [odb::dbBlock_create $chip row]
odb::dbRow_create $block row0 $site 0 0 R0 HORIZONTAL $sites $site_w
$block setDieArea [odb::Rect x 0 0 [expr {$sites * $site_w}] $site_h]
$block setCoreArea [odb::Rect x 0 0 [expr {$sites * $site_w}] $site_h]
foreach entry $placed {
    lassign $entry name master x
    set inst [odb::dbInst_create $block $master $name]
    $inst setOrient R0
    $inst setLocation $x 0
    $inst setPlacementStatus FIRM
}

# filling, as the flow's fillcell step does it
set fillers [need ROW_FILLERS]
foreach filler $fillers {
    set master [$db findMaster $filler]
    if {$master eq "NULL" || $master eq ""} { fail "no filler $filler in the LEF files" }
}
if {[catch {filler_placement $fillers} message]} { fail "filler_placement: $message" }
if {[catch {check_placement -verbose} message]} { fail "check_placement: $message" }

write_def [need ROW_DEF]

set lines [list "row 0 0 $sites $site_w $site_h [$tech getDbUnitsPerMicron]"]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    lassign [$inst getLocation] x y
    lappend lines "inst [$inst getName] [$master getName] $x $y [$inst getOrient] [$master getWidth] [$master getType]"
}
lappend lines end
set handle [open [need ROW_DUMP] w]
puts $handle [join $lines "\n"]
close $handle
exit 0
