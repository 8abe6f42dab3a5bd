# tclsh block/netlist_check.tcl SOURCE.v FINAL.v
# Exits 1 when a structural adder of SOURCE.v differs in FINAL.v.

namespace eval netcheck {
    variable structural_adder {^adder_}
    variable behavioural {^(assign|always|initial|generate|genvar|function|task)$}
}

proc netcheck::read_text {path} {
    if {![file exists $path]} {
        error "netlist: $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# tokens

proc netcheck::p {token} {
    if {[lindex $token 0] eq "punct"} {
        return [lindex $token 1]
    }
    return ""
}

proc netcheck::tokens {text} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {//[^\n]*} $text { } text
    set result {}
    set position 0
    set length [string length $text]
    while {$position < $length} {
        set first [string index $text $position]
        if {[regexp -start $position {\A\s+} $text space]} {
            incr position [string length $space]
        } elseif {[regexp -start $position {\A\\(\S+)} $text all name]} {
            lappend result [list id $name]
            incr position [string length $all]
        } elseif {[regexp -start $position {\A[A-Za-z_][A-Za-z0-9_$]*} $text name]} {
            lappend result [list id $name]
            incr position [string length $name]
        } elseif {[regexp -start $position {\A[0-9]*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_]+} $text constant]} {
            lappend result [list const $constant]
            incr position [string length $constant]
        } elseif {[regexp -start $position {\A[0-9]+} $text number]} {
            lappend result [list num $number]
            incr position [string length $number]
        } elseif {[string first $first "()\[\]{},;.:#=+-*/<>!~&|^?%@"] >= 0} {
            lappend result [list punct $first]
            incr position
        } else {
            set line [expr {[regexp -all {\n} [string range $text 0 $position]] + 1}]
            error "netlist: unexpected character '$first' near line $line"
        }
    }
    return $result
}

# modules: name -> list of statements, each a list of tokens

proc netcheck::modules {text} {
    set modules [dict create]
    set current ""
    set statement {}
    foreach token [tokens $text] {
        lassign $token kind value
        if {$current eq ""} {
            if {$kind eq "id" && $value eq "module"} {
                set current "?"
                set statement {}
                continue
            }
            error "netlist: '$value' outside a module"
        }
        # keywords without a semicolon close what stands before them
        if {$kind eq "id" && $value in {endmodule endgenerate}} {
            if {$current eq "?"} {
                error "netlist: module without a header"
            }
            if {[llength $statement] > 0} {
                dict lappend modules $current $statement
                set statement {}
            }
            if {$value eq "endmodule"} {
                set current ""
            } else {
                dict lappend modules $current [list [list id endgenerate]]
            }
            continue
        }
        lappend statement $token
        if {$kind eq "punct" && $value eq ";"} {
            if {$current eq "?"} {
                lassign [lindex $statement 0] first name
                if {$first ne "id"} {
                    error "netlist: module without a name"
                }
                if {[dict exists $modules $name]} {
                    error "netlist: module $name is defined twice"
                }
                set current $name
                dict set modules $name [list $statement]
            } else {
                dict lappend modules $current $statement
            }
            set statement {}
        }
    }
    if {$current ne "" || [llength $statement] > 0} {
        error "netlist: the text ends inside a module"
    }
    if {[dict size $modules] == 0} {
        error "netlist: no module found"
    }
    return $modules
}

# expressions: a net, a bit of a net, a constant, nothing, or a concatenation

proc netcheck::expression {tokens} {
    if {[llength $tokens] == 0} {
        return {none}
    }
    lassign [lindex $tokens 0] kind value
    if {$kind eq "const" && [llength $tokens] == 1} {
        return [list const $value]
    }
    if {$kind eq "id" && [llength $tokens] == 1} {
        return [list net $value]
    }
    if {$kind eq "id" && [llength $tokens] == 4
            && [p [lindex $tokens 1]] eq {[} && [lindex $tokens 2 0] eq "num"
            && [p [lindex $tokens 3]] eq {]}} {
        return [list bit $value [lindex $tokens 2 1]]
    }
    if {$kind eq "punct" && $value eq "\{" && [p [lindex $tokens end]] eq "\}"} {
        return [list concat [join [lmap token $tokens {lindex $token 1}] ""]]
    }
    error "netlist: cannot read the connection '[join [lmap token $tokens {lindex $token 1}] {}]'"
}

# ranges and names of a declaration: input [7:0] a, b;

proc netcheck::declaration {statement} {
    set tokens [lrange $statement 1 end-1]
    set width 1
    set low 0
    if {[p [lindex $tokens 0]] eq {[}} {
        if {![regexp {^\[([0-9]+):([0-9]+)\]$} [join [lmap token [lrange $tokens 0 4] {lindex $token 1}] ""] all high low]} {
            error "netlist: cannot read the range of '[lindex $statement 0 1] [lindex $tokens 1 1]'"
        }
        set width [expr {abs($high - $low) + 1}]
        set low [expr {min($high, $low)}]
        set tokens [lrange $tokens 5 end]
    }
    set names {}
    foreach {name comma} $tokens {
        if {[lindex $name 0] ne "id" || ($comma ne "" && [p $comma] ne {,})} {
            error "netlist: cannot read the declaration '[join [lmap token $statement {lindex $token 1}] { }]'"
        }
        lappend names [lindex $name 1]
    }
    return [list $width $low $names]
}

# index of the ')' that closes the '(' at index open

proc netcheck::closing {tokens open} {
    set depth 0
    for {set index $open} {$index < [llength $tokens]} {incr index} {
        set token [p [lindex $tokens $index]]
        if {$token eq "("} {incr depth}
        if {$token eq ")"} {
            incr depth -1
            if {$depth == 0} {
                return $index
            }
        }
    }
    error "netlist: a '(' is not closed"
}

# an instance: TYPE [#(...)] NAME ( .PIN(expr), ... );

proc netcheck::instance {statement} {
    set type [lindex $statement 0 1]
    set index 1
    if {[p [lindex $statement 1]] eq {#}} {
        set index [expr {[closing $statement 2] + 1}]
    }
    lassign [lindex $statement $index] kind name
    if {$kind ne "id" || [p [lindex $statement $index+1]] ne {(}
            || [p [lindex $statement end-1]] ne ")" || [p [lindex $statement end]] ne ";"} {
        error "netlist: cannot read the instance of $type"
    }
    set body [lrange $statement $index+2 end-2]
    set pins [dict create]
    set position 0
    while {$position < [llength $body]} {
        if {[p [lindex $body $position]] ne {.} || [lindex $body $position+1 0] ne "id"
                || [p [lindex $body $position+2]] ne {(}} {
            error "netlist: instance $name of $type has a connection that is not by name"
        }
        set pin [lindex $body $position+1 1]
        set start [expr {$position + 3}]
        set end [closing $body [expr {$position + 2}]]
        dict set pins $pin [expression [lrange $body $start $end-1]]
        set position [expr {$end + 1}]
        if {$position < [llength $body]} {
            if {[p [lindex $body $position]] ne {,}} {
                error "netlist: instance $name of $type has a connection that is not by name"
            }
            incr position
        }
    }
    return [list $type $name $pins]
}

proc netcheck::rtl {modules module} {
    variable behavioural
    if {![dict exists $modules $module]} {
        error "netlist: module $module is not defined"
    }
    foreach statement [lrange [dict get $modules $module] 1 end] {
        set keyword [lindex $statement 0 1]
        if {[regexp $behavioural $keyword] || $keyword in {end endgenerate}} {
            return 1
        }
    }
    return 0
}

# a module's ports, nets, instances and aliases

proc netcheck::module_body {modules module} {
    variable behavioural
    rtl $modules $module
    set statements [dict get $modules $module]
    set header [lindex $statements 0]
    set ports {}
    set widths [dict create]
    set lows [dict create]
    set instances {}
    set aliases {}

    # header: ANSI declarations or a bare list of names
    set tokens [lrange $header 1 end-1]
    if {[p [lindex $tokens 0]] eq {#}} {
        set tokens [lrange $tokens [closing $tokens 1]+1 end]
    }
    if {[llength $tokens] > 0} {
        if {[p [lindex $tokens 0]] ne {(} || [p [lindex $tokens end]] ne {)}} {
            error "netlist: cannot read the ports of module $module"
        }
        set group {}
        foreach token [concat [lrange $tokens 1 end-1] [list [list punct ,]]] {
            if {[p $token] ne {,}} {
                lappend group $token
                continue
            }
            if {[llength $group] == 0} {
                error "netlist: empty port in module $module"
            }
            if {[regexp {^(input|output|inout)$} [lindex $group 0 1]]} {
                set group [lrange $group 1 end]
                if {[lindex $group 0 1] eq "wire"} {
                    set group [lrange $group 1 end]
                }
                if {[p [lindex $group 0]] eq {[}} {
                    lassign [declaration [concat [list [list id input]] $group [list [list punct ";"]]]] width low names
                    set range [list $width $low]
                } elseif {[llength $group] == 1} {
                    set range {1 0}
                }
            } elseif {[llength $group] != 1} {
                error "netlist: cannot read the ports of module $module"
            }
            set name [lindex $group end 1]
            lappend ports $name
            if {[info exists range]} {
                dict set widths $name [lindex $range 0]
                dict set lows $name [lindex $range 1]
            }
            set group {}
        }
    }

    foreach statement [lrange $statements 1 end] {
        set keyword [lindex $statement 0 1]
        if {$keyword eq "assign"} {
            set equal [lsearch -exact $statement [list punct =]]
            if {$equal < 0} {
                error "netlist: cannot read an assign in module $module"
            }
            lappend aliases [list [expression [lrange $statement 1 $equal-1]] \
                [expression [lrange $statement $equal+1 end-1]]]
            continue
        }
        if {[regexp $behavioural $keyword] || $keyword in {end endgenerate}} {
            error "netlist: module $module is not structural ($keyword)"
        }
        if {[regexp {^(input|output|inout|wire|supply0|supply1)$} $keyword]} {
            lassign [declaration $statement] width low names
            foreach name $names {
                dict set widths $name $width
                dict set lows $name $low
            }
            continue
        }
        if {[lindex $statement 0 0] ne "id"} {
            error "netlist: cannot read a statement of module $module"
        }
        lappend instances [instance $statement]
    }
    return [dict create ports $ports widths $widths lows $lows instances $instances \
        aliases $aliases]
}

# source: every leaf cell of a structural module, with its pins on flat net names

proc netcheck::elaborate {modules module prefix binding} {
    if {[rtl $modules $module]} {
        error "netlist: module $module under $prefix is not structural"
    }
    set body [module_body $modules $module]
    set widths [dict get $body widths]
    set lows [dict get $body lows]
    set leaves {}
    foreach instance [dict get $body instances] {
        lassign $instance type name pins
        set path $prefix.$name
        set nets [dict create]
        dict for {pin connection} $pins {
            switch -- [lindex $connection 0] {
                none { continue }
                net {
                    set net [lindex $connection 1]
                    if {[dict exists $widths $net] && [dict get $widths $net] != 1} {
                        error "netlist: $path pin $pin takes the whole bus $net"
                    }
                    set key $net
                }
                bit {
                    lassign $connection kind net bit
                    set key "$net\[$bit\]"
                }
                default {
                    error "netlist: $path pin $pin has a connection that is not a net"
                }
            }
            if {[dict exists $binding $key]} {
                dict set nets $pin [dict get $binding $key]
            } elseif {[lsearch -exact [dict get $body ports] [lindex [split $key {[}] 0]] >= 0} {
                error "netlist: $path pin $pin is on port $key, which is not connected"
            } else {
                dict set nets $pin $prefix.$key
            }
        }
        if {[dict exists $modules $type]} {
            set inner [module_body $modules $type]
            set below [dict create]
            foreach port [dict get $inner ports] {
                if {[dict exists $nets $port]} {
                    dict set below $port [dict get $nets $port]
                }
            }
            lappend leaves {*}[elaborate $modules $type $path $below]
        } else {
            lappend leaves [list $path $type $nets]
        }
    }
    return $leaves
}

# final netlist: instances, and the pins on each net after assigns

proc netcheck::find {parents net} {
    while {[dict exists $parents $net] && [dict get $parents $net] ne $net} {
        set net [dict get $parents $net]
    }
    return $net
}

proc netcheck::net_name {connection} {
    switch -- [lindex $connection 0] {
        net { return [lindex $connection 1] }
        bit { return "[lindex $connection 1]\[[lindex $connection 2]\]" }
        const { return "const:[lindex $connection 1]" }
        none { return "" }
    }
    error "netlist: a concatenation on a pin of the final netlist"
}

proc netcheck::final {modules top} {
    set body [module_body $modules $top]
    set parents [dict create]
    foreach alias [dict get $body aliases] {
        lassign $alias left right
        set left [find $parents [net_name $left]]
        set right [find $parents [net_name $right]]
        if {$left ne $right} {
            dict set parents $left $right
        }
    }
    set cells [dict create]
    set pins_on [dict create]
    foreach instance [dict get $body instances] {
        lassign $instance type name pins
        if {[dict exists $cells $name]} {
            error "netlist: instance $name appears twice in the final netlist"
        }
        set nets [dict create]
        dict for {pin connection} $pins {
            set net [net_name $connection]
            if {$net eq ""} continue
            set net [find $parents $net]
            dict set nets $pin $net
            dict lappend pins_on $net $name/$pin
        }
        dict set cells $name [list $type $nets]
    }
    set ports [lmap port [dict get $body ports] {find $parents $port}]
    return [list $cells $pins_on $ports]
}

# comparison of one structural adder

proc netcheck::compare {adder path leaves cells pins_on ports} {
    set faults {}
    set written [dict create]
    set inner [dict create]
    foreach leaf $leaves {
        lassign $leaf name type nets
        dict set written $name $type
        if {![dict exists $cells $name]} {
            lappend faults "$adder $name: $type is missing from the final netlist"
            continue
        }
        lassign [dict get $cells $name] final_type final_nets
        if {$final_type ne $type} {
            lappend faults "$adder $name: cell $final_type where the source has $type"
        }
        dict for {pin net} $nets {
            if {![dict exists $final_nets $pin]} {
                lappend faults "$adder $name: pin $pin is open in the final netlist"
            }
            if {![string match port:* $net]} {
                dict lappend inner $net $name/$pin
            }
        }
    }

    dict for {name cell} $cells {
        if {[string first $path. $name] == 0 && ![dict exists $written $name]} {
            lappend faults "$adder $name: [lindex $cell 0] is not in the source"
        }
    }

    dict for {net pins} $inner {
        set found {}
        foreach pin $pins {
            lassign [split $pin /] name pin_name
            if {![dict exists $cells $name]} continue
            set final_nets [lindex [dict get $cells $name] 1]
            if {[dict exists $final_nets $pin_name]} {
                lappend found [dict get $final_nets $pin_name]
            }
        }
        set found [lsort -unique $found]
        if {[llength $found] > 1} {
            lappend faults "$adder net $net: its pins [join $pins {, }] are split over [join $found {, }]"
            continue
        }
        if {[llength $found] == 0} continue
        set final_pins [lsort [dict get $pins_on $found]]
        if {$final_pins ne [lsort $pins]} {
            lappend faults "$adder net $net: connects [join $final_pins {, }] where the source has [join [lsort $pins] {, }]"
        } elseif {[lsearch -exact $ports $found] >= 0} {
            lappend faults "$adder net $net: is joined to the block port $found"
        }
    }
    return [list $faults [llength $leaves] [dict size $inner]]
}

# the top module, the one that no other module instantiates, and its adders as
# {type instance structural}
proc netcheck::adders {source_modules} {
    variable structural_adder
    set used {}
    dict for {module statements} $source_modules {
        foreach statement [lrange $statements 1 end] {
            lappend used [lindex $statement 0 1]
        }
    }
    set tops [lmap module [dict keys $source_modules] {
        expr {[lsearch -exact $used $module] < 0 ? $module : [continue]}
    }]
    if {[llength $tops] != 1} {
        error "netlist: the source has [llength $tops] top modules ([join $tops {, }])"
    }
    set top [lindex $tops 0]
    set found {}
    foreach instance [dict get [module_body $source_modules $top] instances] {
        lassign $instance type path pins
        if {[regexp $structural_adder $type]} {
            lappend found [list $type $path [expr {![rtl $source_modules $type]}]]
        }
    }
    if {[lsearch -index 2 -exact $found 1] < 0} {
        error "netlist: the source has no structural adder"
    }
    return [list $top $found]
}

proc netcheck::run {source final_path} {
    set source_modules [modules [read_text $source]]
    set final_modules [modules [read_text $final_path]]
    lassign [adders $source_modules] top found_adders
    if {![dict exists $final_modules $top]} {
        error "netlist: $final_path has no module $top"
    }
    lassign [final $final_modules $top] cells pins_on ports

    set faults {}
    foreach adder $found_adders {
        lassign $adder type path structural
        if {!$structural} {
            puts "netlist: $type ($path) is RTL and not compared"
            continue
        }
        set binding [dict create]
        set body [module_body $source_modules $type]
        foreach port [dict get $body ports] {
            if {[dict exists $body widths $port] && [dict get $body widths $port] > 1} {
                set low [dict get $body lows $port]
                for {set bit $low} {$bit < $low + [dict get $body widths $port]} {incr bit} {
                    dict set binding "$port\[$bit\]" "port:$port\[$bit\]"
                }
            } else {
                dict set binding $port port:$port
            }
        }
        set leaves [elaborate $source_modules $type $path $binding]
        lassign [compare $type $path $leaves $cells $pins_on $ports] found count nets
        lappend faults {*}$found
        if {[llength $found] == 0} {
            puts "netlist: $type ($path) has its $count cells and $nets inner nets as written"
        }
    }
    return $faults
}

if {[info exists argv0] && [file tail $argv0] eq "netlist_check.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh block/netlist_check.tcl SOURCE.v FINAL.v"
        exit 2
    }
    if {[catch {netcheck::run {*}$argv} faults]} {
        puts stderr $faults
        exit 1
    }
    foreach fault $faults {
        puts stderr "netlist: $fault"
    }
    exit [expr {[llength $faults] > 0}]
}
