# run as: CELL=name magic -dnull -noconsole -rcfile KIT_MAGICRC layout/build.tcl
# from the repository root

proc fail {message} {
    global cell
    puts stderr "layout $cell: $message"
    exit 1
}

set root [pwd]
set cell [expr {[info exists env(CELL)] ? $env(CELL) : ""}]
if {$cell eq ""} {
    fail "no cell named (set CELL)"
}
set kit [file join $env(PDK_ROOT) ihp-sg13g2]

# outputs of an earlier build go first, so a failed build leaves none
foreach {folder suffix} {mag mag gds gds lef lef} {
    file delete -force [file join build $folder $cell.$suffix]
}

if {[catch {
    source [file join layout row.tcl]
    row::load_spec [file join template sg13g2_row.tcl]
    row::load_rules [file join $kit libs.tech klayout tech drc rule_decks sg13g2_tech_default.json]
} message]} {
    fail $message
}

# port order from the schematic
set schematic [file join cdl $cell.cdl]
if {[catch {open $schematic} handle]} {
    fail "no schematic $schematic"
}
set row::order {}
while {[gets $handle line] >= 0} {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name ports] && $name eq $cell} {
        set row::order [regexp -all -inline {\S+} $ports]
    }
}
close $handle
if {$row::order eq {}} {
    fail "$schematic has no .SUBCKT $cell"
}

if {[catch {source [file join layout $cell.tcl]} message]} {
    fail $message
}
if {$row::cell ne $cell} {
    fail "the script drew '$row::cell', not $cell"
}
set missing {}
foreach port $row::order {
    if {$port ni [row::labelled]} {
        lappend missing $port
    }
}
if {$missing ne {}} {
    fail "pins not labelled: $missing"
}

# Magic renames the cell when save is given a folder, so save from inside it.
set staging [file join build tmp $cell]
file delete -force $staging
file mkdir $staging
if {[catch {
    cd $staging
    save $cell
    gds write $cell.gds
    lef write $cell.lef -toplayer
    cd $root
} message]} {
    cd $root
    fail "writing views: $message"
}
foreach {folder suffix} {mag mag gds gds lef lef} {
    set source [file join $staging $cell.$suffix]
    if {![file exists $source]} {
        fail "Magic wrote no $cell.$suffix"
    }
}
foreach {folder suffix} {mag mag gds gds lef lef} {
    file mkdir [file join build $folder]
    file rename -force [file join $staging $cell.$suffix] [file join build $folder $cell.$suffix]
}
file delete -force $staging
puts "layout $cell: written to build/mag, build/gds and build/lef"
quit -noprompt
