package require json

namespace eval structure {
    variable adder_module {^adder_}
}

proc structure::read_text {path} {
    if {![file exists $path]} {
        error "netlist: $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Yosys reads the source against the cells' Liberty as black boxes and writes
# it twice, by module and flattened with its leaf cells named u_kit.fa3.nc
proc structure::describe {source libraries scratch} {
    if {![file exists $source]} {
        error "netlist: $source is missing"
    }
    set yosys [expr {[info exists ::env(YOSYS_EXE)] && $::env(YOSYS_EXE) ne "" ? $::env(YOSYS_EXE) : "yosys"}]
    file mkdir $scratch
    set by_module [file join $scratch by_module.json]
    set flat [file join $scratch flat.json]
    file delete -force $by_module $flat
    set commands {}
    foreach library $libraries {
        if {![file exists $library]} {
            error "netlist: $library is missing"
        }
        lappend commands "read_liberty -lib \"$library\""
    }
    lappend commands "read_verilog \"$source\"" "hierarchy -check -auto-top" "proc" \
        "write_json \"$by_module\"" "flatten -noscopeinfo" "write_json \"$flat\""
    set script [file join $scratch describe.ys]
    set channel [open $script w]
    puts $channel [join $commands \n]
    close $channel
    if {[catch {exec $yosys -q -s $script 2>@1} message]} {
        error "netlist: Yosys cannot read $source: [string trim $message]"
    }

    set modules [dict get [json::json2dict [read_text $by_module]] modules]
    set tops {}
    dict for {name module} $modules {
        if {[dict exists $module attributes top]} {
            lappend tops $name
        }
    }
    if {[llength $tops] != 1} {
        error "netlist: the source has [llength $tops] top modules ([join $tops {, }])"
    }
    set top [lindex $tops 0]
    set flat_module [dict get [json::json2dict [read_text $flat]] modules $top]
    return [dict create top $top modules $modules flat $flat_module]
}

# a module is RTL when it or a module below it holds one of Yosys's own cells
proc structure::rtl {modules type} {
    set module [dict get $modules $type]
    if {[dict exists $module attributes blackbox]} {
        return 0
    }
    dict for {name cell} [dict get $module cells] {
        set cell_type [dict get $cell type]
        if {[dict exists $modules $cell_type]} {
            if {[rtl $modules $cell_type]} {
                return 1
            }
        } elseif {[string index $cell_type 0] eq "\$"} {
            return 1
        }
    }
    return 0
}

# the adders of the top module as {type path structural}
proc structure::adders {description} {
    variable adder_module
    set modules [dict get $description modules]
    set found {}
    dict for {path cell} [dict get $modules [dict get $description top] cells] {
        set type [dict get $cell type]
        if {[regexp $adder_module $type]} {
            set line 0
            regexp {:(\d+)\.} [dict get $cell attributes src] -> line
            lappend found [list $type $path [expr {![rtl $modules $type]}] $line]
        }
    }
    set found [lmap adder [lsort -integer -index 3 $found] {lrange $adder 0 2}]
    if {[lsearch -index 2 -exact $found 1] < 0} {
        error "netlist: the source has no structural adder"
    }
    return $found
}

proc structure::structural_paths {description} {
    set paths {}
    foreach adder [adders $description] {
        lassign $adder type path structural
        if {$structural} {
            lappend paths $path
        }
    }
    return $paths
}
