#!/usr/bin/env tclsh
# usage: tclsh bench/sizing.tcl CELL [RUN]

namespace eval sizing {
    variable bench [file dirname [file normalize [info script]]]
    variable root [file dirname $bench]
    variable ports {A B CI S CO VDD VSS}
    variable models {sg13_lv_nmos 0 sg13_lv_pmos 1}

    # corner: model section, temperature, supply
    variable corners {
        tt {mos_tt 25 1.2}
        ss {mos_ss 125 1.08}
    }

    # swing samples: one at the end of each of the deck's thirteen 1.5 ns
    # steps, each within 5% of the supply from a rail
    variable steps 13
    variable swing_limit 5.0

    # measurements of sizing.sp that every point must have
    variable required {ci_co_rise ci_co_fall t_carry t_sum t_add8 e_edge edp}

    # per cell:
    #   groups: the CDL comment line above a group's devices, then the width
    #     parameters of its NMOS and its PMOS. A transmission-gate group names
    #     one parameter twice, because its two devices are sized together.
    #   limits: the least and greatest width of each parameter (um)
    #   axes: the sweep, the first axis outermost; an axis names one or more
    #     parameters and lists their values together
    #   nodes: internal nodes of the cell under test sampled for swing
    #   levels: nodes whose levels at the chosen point are printed
    #   ripple: "first" ranks points by bit 0's A to CO, six carries and the
    #     sum instead of seven carries and the sum
    #
    # The rows of apsis_fa28_1 hold at most 0.60 um of NMOS and 0.77 um of
    # PMOS, which keep the gate ends 0.07 um (Gat.d) from the tie diffusion.
    # apsis_famir_1 keeps the bounds and grid of its first sweep, so that the
    # run named in its schematic repeats; its grid holds points wider than its
    # rows (0.62 um NMOS and the two wider inverters), and none of them was
    # chosen. The smallest inverter pair, 0.42/0.62 um, keeps a drive-1 output
    # above half the drive of sg13g2_inv_1 (0.74/1.12 um); the 5 fF load of
    # this bench alone would not ask for it. A transmission-gate parameter of
    # apsis_fatg_1 sets an NMOS and a PMOS, so it takes the NMOS bounds. The
    # rows of apsis_fatg_1 (NMOS top 0.98 um, PMOS bottom 2.65 um) hold at most
    # 0.50 um of NMOS and 0.65 um of PMOS, which keep each gate 0.30 um (pSD.i,
    # pSD.j) from the tie implants. Its A to CO passes the select chain (A to
    # AN, P and PN) and takes about three times its CI to CO, so seven carries
    # would hide the start of the routed adder's path; the select inverters
    # are swept for the same reason.
    #
    # An entry with a chain sizes several cells together on its own deck:
    # chain names each member's subcircuit in the deck and its ports,
    # instances counts the deck's X lines that take the point, and columns
    # name the measurements printed and required; delay names the
    # measurement that breaks a near tie of products (t_add8 by default).
    # A cell with ports other than a full adder's is an entry whose chain
    # holds the cell alone. The inverted-carry pair is sized on
    # an alternating 8-bit chain, because each carry gate drives the other
    # cell's carry input; the two carry gates share their widths, and the
    # rows of the mirror core hold at most 0.52 um of NMOS and 0.69 um of PMOS.
    variable cells {
        apsis_famir_1 {
            groups {
                {carry gate} {wcn wcp}
                {sum gate} {wsn wsp}
                {output inverters} {win wip}
            }
            limits {
                wcn {0.15 0.62} wcp {0.15 0.69}
                wsn {0.30 0.62} wsp {0.30 0.74}
                win {0.15 0.90} wip {0.15 1.20}
            }
            axes {
                wcn {0.30 0.42 0.52 0.62}
                wcp {0.42 0.58 0.69}
                {wsn wsp} {{0.30 0.30} {0.30 0.52} {0.42 0.74}}
                {win wip} {{0.42 0.62} {0.62 0.90} {0.90 1.20}}
            }
        }
        apsis_fa28_1 {
            groups {
                {carry gate} {wcn wcp}
                {sum gate} {wsn wsp}
                {output inverters} {win wip}
            }
            limits {
                wcn {0.15 0.60} wcp {0.15 0.77}
                wsn {0.30 0.60} wsp {0.30 0.77}
                win {0.15 0.60} wip {0.15 0.77}
            }
            axes {
                wcn {0.30 0.42 0.52 0.60}
                wcp {0.58 0.69 0.77}
                {wsn wsp} {{0.30 0.30} {0.30 0.52} {0.30 0.77}}
                {win wip} {{0.42 0.62} {0.52 0.77}}
            }
        }
        apsis_fatg_1 {
            groups {
                {select inverters} {wfn wfp}
                {CIB inverter} {wbn wbp}
                {carry inverter} {wcn wcp}
                {transmission gates} {wtg wtg}
                {carry transmission gates} {wtc wtc}
                {output inverters} {win wip}
            }
            limits {
                wfn {0.30 0.50} wfp {0.30 0.65}
                wbn {0.30 0.50} wbp {0.30 0.65}
                wcn {0.30 0.50} wcp {0.30 0.65}
                wtg {0.30 0.50} wtc {0.30 0.50}
                win {0.30 0.50} wip {0.30 0.65}
            }
            axes {
                {wfn wfp} {{0.30 0.42} {0.42 0.62} {0.50 0.65}}
                {wbn wbp} {{0.30 0.42}}
                {wcn wcp} {{0.42 0.62} {0.50 0.65}}
                wtg {0.30 0.42}
                wtc {0.30 0.42 0.50}
                {win wip} {{0.42 0.62} {0.50 0.65}}
            }
            nodes {AN AA BN CIN CIB P PN SN CON}
            levels {P PN}
            ripple first
        }
        apsis_xor2tg_1 {
            chain {
                apsis_xor2tg_1 {xor {A B X VDD VSS}}
            }
            deck sizing_xor.sp
            instances 1
            delay t_xor
            groups {
                apsis_xor2tg_1 {
                    {input inverters} {wfn wfp}
                    {AA inverter} {wan wap}
                    {transmission gates} {wtg wtg}
                    {output inverter} {win wip}
                }
            }
            limits {
                wfn {0.30 0.50} wfp {0.30 0.65}
                wan {0.30 0.50} wap {0.30 0.65}
                wtg {0.30 0.50}
                win {0.30 0.50} wip {0.30 0.65}
            }
            axes {
                {wfn wfp} {{0.30 0.42} {0.42 0.62} {0.50 0.65}}
                {wan wap} {{0.30 0.42} {0.42 0.62}}
                wtg {0.30 0.42 0.50}
                {win wip} {{0.42 0.62} {0.50 0.65}}
            }
            nodes {AN AA BN XN}
            levels {XN}
            columns {
                t_a t_a ps
                t_b t_b ps
                t_xor t_xor ps
                e_edge e_edge fJ
                edp edp {fJ ns}
            }
        }
        apsis_ha_1 {
            chain {
                apsis_ha_1 {ha {A B S CO VDD VSS}}
            }
            deck sizing_ha.sp
            instances 1
            delay t_ha
            groups {
                apsis_ha_1 {
                    {NAND gate} {wnn wnp}
                    {carry inverter} {wcn wcp}
                    {OAI gate} {won wop}
                    {sum inverter} {win wip}
                }
            }
            limits {
                wnn {0.30 0.50} wnp {0.30 0.65}
                wcn {0.30 0.50} wcp {0.30 0.65}
                won {0.30 0.50} wop {0.30 0.65}
                win {0.30 0.50} wip {0.30 0.65}
            }
            axes {
                {wnn wnp} {{0.30 0.30} {0.42 0.42} {0.50 0.50}}
                {wcn wcp} {{0.42 0.62} {0.50 0.65}}
                {won wop} {{0.30 0.42} {0.42 0.62} {0.50 0.65}}
                {win wip} {{0.42 0.62} {0.50 0.65}}
            }
            nodes {N XN}
            columns {
                t_s t_s ps
                t_co t_co ps
                t_ha t_ha ps
                e_edge e_edge fJ
                edp edp {fJ ns}
            }
        }
        apsis_fapair {
            chain {
                apsis_faeven_1 {even {A B CI S CO_N VDD VSS}}
                apsis_faodd_1 {odd {A B CI_N S CO VDD VSS}}
            }
            deck sizing_pair.sp
            instances 8
            groups {
                apsis_faeven_1 {
                    {carry gate} {wcn wcp}
                    {sum gate} {wsn wsp}
                    {sum inverter} {win wip}
                }
                apsis_faodd_1 {
                    {input inverters} {wfn wfp}
                    {carry gate} {wcn wcp}
                    {sum gate} {wtn wtp}
                }
            }
            limits {
                wcn {0.30 0.52} wcp {0.30 0.69}
                wsn {0.30 0.52} wsp {0.30 0.69}
                win {0.30 0.52} wip {0.30 0.69}
                wfn {0.30 0.52} wfp {0.30 0.69}
                wtn {0.30 0.52} wtp {0.30 0.69}
            }
            axes {
                wcn {0.30 0.42 0.52}
                wcp {0.52 0.69}
                {wsn wsp} {{0.30 0.30} {0.30 0.42}}
                {win wip} {{0.42 0.62}}
                {wfn wfp} {{0.30 0.42} {0.42 0.62}}
                {wtn wtp} {{0.30 0.42} {0.42 0.52} {0.52 0.69}}
            }
            columns {
                pair_rise pair_r ps
                pair_fall pair_f ps
                a0_s7_rise add8_r ps
                a0_s7_fall add8_f ps
                t_add8 add8 ps
                e_edge e_edge fJ
                edp edp {fJ ns}
            }
        }
    }
}

proc sizing::cell {name} {
    variable cells
    if {![dict exists $cells $name]} {
        error "sizing has no grid for $name (it has [dict keys $cells])"
    }
    return [dict get $cells $name]
}

# the entry whose chain holds the cell, or none
proc sizing::chain_of {name} {
    variable cells
    dict for {entry cell} $cells {
        if {[dict exists $cell chain $name]} {
            return $entry
        }
    }
    return {}
}

# a schematic without an entry, such as a test case, is read with the groups
# of apsis_famir_1
proc sizing::groups {name} {
    variable cells
    set entry [chain_of $name]
    if {$entry ne {}} {
        return [dict get $cells $entry groups $name]
    }
    if {![dict exists $cells $name]} {
        set name apsis_famir_1
    }
    return [dict get $cells $name groups]
}

# the cells a sweep parametrises: a chain's members, or the cell itself
proc sizing::members {name} {
    variable cells
    if {[dict exists $cells $name chain]} {
        return [dict keys [dict get $cells $name chain]]
    }
    return [list $name]
}

# every width parameter of a sweep, the members' in their order
proc sizing::sweep_parameters {name} {
    set names {}
    foreach member [members $name] {
        foreach parameter [parameters [groups $member]] {
            if {$parameter ni $names} {
                lappend names $parameter
            }
        }
    }
    return $names
}

proc sizing::parameters {groups} {
    set names {}
    foreach pair [dict values $groups] {
        foreach parameter $pair {
            if {$parameter ni $names} {
                lappend names $parameter
            }
        }
    }
    return $names
}

# the measurement that breaks a near tie of products
proc sizing::delay {cell} {
    if {[dict exists $cell delay]} {
        return [dict get $cell delay]
    }
    return t_add8
}

proc sizing::nodes {name} {
    variable cells
    if {[dict exists $cells $name nodes]} {
        return [dict get $cells $name nodes]
    }
    return {}
}

# the schematic as a subcircuit named cell (a chain's member by the name its
# chain gives), each width replaced by its group's parameter, the
# schematic's widths as the defaults
proc sizing::parametrise {name path} {
    variable cells
    variable ports
    variable models
    set groups [groups $name]
    set subckt_name cell
    set expected $ports
    set entry [chain_of $name]
    if {$entry ne {}} {
        lassign [dict get $cells $entry chain $name] subckt_name expected
    }
    if {[catch {open $path} handle]} {
        error "no schematic $path"
    }
    set lines [split [read $handle] \n]
    close $handle
    set group {}
    set inside 0
    set devices {}
    set defaults {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> subckt pins]} {
            if {$subckt ne $name} continue
            set pins [regexp -all -inline {\S+} $pins]
            if {$pins ne $expected} {
                error "$path: $name has ports '$pins', the sizing bench drives '$expected'"
            }
            set inside 1
            continue
        }
        if {!$inside} continue
        if {[regexp -nocase {^\.ends} $line]} {
            set inside 2
            break
        }
        if {$line eq "" || [string match {\*.*} $line]} continue
        if {[string index $line 0] eq "*"} {
            set label [string trim [string range $line 1 end]]
            if {[dict exists $groups $label]} {
                set group [dict get $groups $label]
            }
            continue
        }
        if {![regexp {^M(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+w=(\S+)\s+l=(\S+)\s+ng=1$} \
                $line -> device d g s b model width length]} {
            error "$path line $number: not a device line the bench reads: $line"
        }
        if {$group eq {}} {
            error "$path line $number: M$device comes before any of the groups [dict keys $groups]"
        }
        if {![dict exists $models $model]} {
            error "$path line $number: M$device is a $model, not one of [dict keys $models]"
        }
        set parameter [lindex $group [dict get $models $model]]
        if {![dict exists $defaults $parameter]} {
            dict set defaults $parameter $width
        } elseif {[dict get $defaults $parameter] ne $width} {
            error "$path line $number: M$device is $width wide, other devices of $parameter are [dict get $defaults $parameter]; one parameter cannot hold both"
        }
        lappend devices "XM$device $d $g $s $b $model w=\{$parameter\} l=$length ng=1"
    }
    if {$inside != 2} {
        error "$path has no complete .SUBCKT $name"
    }
    foreach parameter [parameters $groups] {
        if {![dict exists $defaults $parameter]} {
            error "$path: $name has no device for $parameter"
        }
    }
    set header ".subckt $subckt_name $expected"
    dict for {parameter width} $defaults { append header " $parameter=$width" }
    return [join [list "* $name from $path, widths as parameters" $header {*}$devices .ends] \n]
}

# the schematic's own widths as a point of the sweep (um); the members of a
# chain must agree on the parameters they share
proc sizing::widths {name {folder {}}} {
    variable root
    if {$folder eq {}} {
        set folder [file join $root cdl]
    }
    set point {}
    set owner {}
    foreach member [members $name] {
        set text [parametrise $member [file join $folder $member.cdl]]
        regexp -line {^\.subckt \S+ .*$} $text header
        foreach {- parameter width} [regexp -all -inline {(\w+)=(\S+)n} $header] {
            set width [expr {$width / 1000.0}]
            if {[dict exists $point $parameter] && [dict get $point $parameter] != $width} {
                error "$member has $parameter = $width um, [dict get $owner $parameter] has [dict get $point $parameter] um"
            }
            dict set point $parameter $width
            dict set owner $parameter $member
        }
    }
    return $point
}

proc sizing::check_widths {limits point} {
    dict for {name width} $point {
        if {![dict exists $limits $name]} {
            error "$name has no bounds"
        }
        lassign [dict get $limits $name] low high
        set hundredths [expr {round($width * 100)}]
        if {abs($width * 100 - $hundredths) > 1e-6 || $width < $low - 1e-9 || $width > $high + 1e-9} {
            error "$name = $width um is off the 0.01 um grid or outside $low to $high um"
        }
    }
}

# the points of the axes, the first axis outermost
proc sizing::grid {axes} {
    set points {{}}
    foreach {names values} $axes {
        set next {}
        foreach point $points {
            foreach value $values {
                if {[llength $value] != [llength $names]} {
                    error "axis $names has the value '$value'"
                }
                foreach parameter $names width $value {
                    dict set point $parameter $width
                }
                lappend next $point
            }
        }
        set points $next
    }
    return $points
}

proc sizing::substitute {text pattern replacement {count 1}} {
    set found [regsub -all -line -- $pattern $text $replacement text]
    if {$found != $count} {
        error "sizing.sp has $found lines matching $pattern, not $count"
    }
    return $text
}

# measurements from ngspice's output; each must be a number
proc sizing::measurements {log where {required {}}} {
    if {$required eq {}} {
        set required $sizing::required
    }
    set result {}
    foreach line [split $log \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "$where: measurement $name $value"
            }
            dict set result $name $value
        }
    }
    foreach name $required {
        if {![dict exists $result $name]} {
            error "$where: no $name in the ngspice output"
        }
    }
    return $result
}

# the ripple and product that rank a point: a cell with ripple "first" takes
# those that start from bit 0's A to CO
proc sizing::ripple {cell result where} {
    if {![dict exists $cell ripple]} {
        return $result
    }
    if {[dict get $cell ripple] ne "first"} {
        error "ripple '[dict get $cell ripple]' is not first"
    }
    foreach {name from} {t_add8 t_add8_first edp edp_first} {
        if {![dict exists $result $from]} {
            error "$where: no $from in the ngspice output"
        }
        dict set result $name [dict get $result $from]
    }
    return $result
}

proc sizing::sample_name {node step} {
    return swing_[string tolower $node]_$step
}

# swing samples of the cell under test, one per pattern step
proc sizing::probes {name} {
    variable steps
    set nodes [nodes $name]
    if {$nodes eq {}} {
        return "* $name has no internal nodes to sample"
    }
    set lines [list "* $name, internal nodes at the end of each pattern step"]
    foreach node $nodes {
        for {set step 1} {$step <= $steps} {incr step} {
            lappend lines ".meas tran [sample_name $node $step] find v(x1.$node) at=\{$step*period\}"
        }
    }
    return [join $lines \n]
}

# each node's samples in step order (V); each must be there and a number
proc sizing::samples {result nodes where} {
    variable steps
    set samples {}
    foreach node $nodes {
        set values {}
        for {set step 1} {$step <= $steps} {incr step} {
            set name [sample_name $node $step]
            if {![dict exists $result $name]} {
                error "$where: no $name in the ngspice output"
            }
            set value [dict get $result $name]
            if {![string is double -strict $value]} {
                error "$where: sample $name $value"
            }
            lappend values $value
        }
        dict set samples $node $values
    }
    return $samples
}

# the sample farthest from its nearer rail, as worst {percent node step} with
# the distance in % of the supply, and the reasons the point misses the limit
# (none when it keeps it); every node must also be seen at each rail
proc sizing::swing {samples vdd limit} {
    set worst {}
    set misses {}
    dict for {node values} $samples {
        set low 0
        set high 0
        set step 0
        foreach value $values {
            incr step
            if {![string is double -strict $value]} {
                error "$node step $step: sample $value"
            }
            if {$value < $vdd / 2.0} {
                set percent [expr {abs($value) / $vdd * 100.0}]
                if {$percent <= $limit} { set low 1 }
            } else {
                set percent [expr {abs($vdd - $value) / $vdd * 100.0}]
                if {$percent <= $limit} { set high 1 }
            }
            if {$worst eq {} || $percent > [lindex $worst 0]} {
                set worst [list $percent $node $step]
            }
        }
        if {!$low} {
            lappend misses "$node never within $limit% of VSS"
        }
        if {!$high} {
            lappend misses "$node never within $limit% of VDD"
        }
    }
    if {$worst eq {}} {
        error "no swing samples"
    }
    lassign $worst percent node step
    if {$percent > $limit} {
        set misses [linsert $misses 0 [format "%s at step %d is %.2f%% of the supply from a rail" $node $step $percent]]
    }
    return [dict create worst $worst misses $misses]
}

# the highest sample at the low rail and the lowest at the high rail (V)
proc sizing::levels {values vdd} {
    set lows {}
    set highs {}
    foreach value $values {
        if {$value < $vdd / 2.0} {
            lappend lows $value
        } else {
            lappend highs $value
        }
    }
    if {$lows eq {} || $highs eq {}} {
        error "samples $values are not at both rails"
    }
    return [list [tcl::mathfunc::max {*}$lows] [tcl::mathfunc::min {*}$highs]]
}

proc sizing::simulate {run corner point {name {}}} {
    variable bench
    variable cells
    variable corners
    lassign [dict get $corners $corner] section temp vdd
    variable required
    set deck sizing.sp
    set instances 2
    set subckts cell
    set measured $required
    if {$name ne {} && [dict exists $cells $name chain]} {
        set deck [dict get $cells $name deck]
        set instances [dict get $cells $name instances]
        set subckts [lmap member [dict values [dict get $cells $name chain]] {lindex $member 0}]
        set measured [lmap {measurement title unit} [dict get $cells $name columns] {set measurement}]
    }
    set handle [open [file join $bench $deck]]
    set deck [read $handle]
    close $handle

    set deck [substitute $deck {^\.lib cornerMOSlv\.lib mos_tt$} ".lib cornerMOSlv.lib $section"]
    set deck [substitute $deck {^\.temp .*$} ".temp $temp"]
    set deck [substitute $deck {^\.param vdd=.*$} ".param vdd=$vdd"]
    set widths {}
    set overrides {}
    dict for {parameter width} $point {
        append widths " $parameter=${width}u"
        append overrides " $parameter=\{$parameter\}"
    }
    set deck [substitute $deck {^\.param w\w*=.*$} ".param$widths"]
    set deck [substitute $deck "^(X\\d+ .* (?:[join $subckts |]))\\M.*\$" "\\1$overrides" $instances]

    set path [file join $run point.sp]
    set handle [open $path w]
    puts -nonewline $handle $deck
    close $handle
    set log [exec sh -c "cd '$run' && ngspice -b point.sp 2>&1"]
    return [measurements $log "$corner [dict values $point]" $measured]
}

# the entry with the least first element; a list of {value point ...}
proc sizing::least {entries} {
    if {[llength $entries] == 0} {
        error "no point to choose from"
    }
    foreach entry $entries {
        if {![string is double -strict [lindex $entry 0]]} {
            error "point [lindex $entry 1] has no number to rank: [lindex $entry 0]"
        }
    }
    return [lindex [lsort -real -index 0 $entries] 0]
}

# the chosen point from a list of {edp point t_add8}: the fastest of those
# whose product lies within the tolerance (a fraction) of the least product
proc sizing::choose {entries tolerance} {
    set bound [expr {[lindex [least $entries] 0] * (1.0 + $tolerance)}]
    set near {}
    foreach entry $entries {
        if {[lindex $entry 0] <= $bound} {
            lappend near [list [lindex $entry 2] [lindex $entry 1]]
        }
    }
    return [lindex [least $near] 1]
}

proc sizing::row {point result {columns {}}} {
    set widths [lmap width [dict values $point] {format %5.2f $width}]
    if {$columns ne {}} {
        set fields {}
        foreach {name heading unit} $columns {
            set scale [dict get {ps 1e12 fJ 1e15 {fJ ns} 1e24} $unit]
            lappend fields [format %8.2f [expr {[dict get $result $name] * $scale}]]
        }
        return "[join $widths " "]  [join $fields " "]"
    }
    format "%s  %7.1f %7.1f %7.1f %7.1f %8.1f %7.2f %8.2f" [join $widths " "] \
        [expr {[dict get $result ci_co_rise] * 1e12}] [expr {[dict get $result ci_co_fall] * 1e12}] \
        [expr {[dict get $result t_carry] * 1e12}] [expr {[dict get $result t_sum] * 1e12}] \
        [expr {[dict get $result t_add8] * 1e12}] [expr {[dict get $result e_edge] * 1e15}] \
        [expr {[dict get $result edp] * 1e24}]
}

# the run folder with the kit's ngspice set-up, the parametrised schematic and
# its swing samples
proc sizing::prepare {name run} {
    variable root
    global env
    file mkdir $run
    if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
    set env(PDK) ihp-sg13g2
    set env(OMP_NUM_THREADS) 1
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $run
    set handle [open [file join $run cell.sp] w]
    foreach member [members $name] {
        puts $handle [parametrise $member [file join $root cdl $member.cdl]]
    }
    close $handle
    set handle [open [file join $run swing.sp] w]
    puts $handle [probes $name]
    close $handle
}

proc sizing::sweep {name run} {
    variable corners
    variable swing_limit
    set cell [cell $name]
    set limits [dict get $cell limits]
    set parameters [sweep_parameters $name]
    set columns [expr {[dict exists $cell columns] ? [dict get $cell columns] : {}}]
    set nodes [nodes $name]
    set levels [expr {[dict exists $cell levels] ? [dict get $cell levels] : {}}]
    set slow_vdd [lindex [dict get $corners ss] 2]
    prepare $name $run

    set names [join [lmap parameter $parameters {format %5s $parameter}] " "]
    set heading "$names   co_r    co_f   carry     sum     add8  e_edge      edp"
    set units   "[format %-*s [string length $names] "  (widths um)"] (ps)    (ps)    (ps)    (ps)     (ps)    (fJ)   (fJ ns)"
    if {$columns ne {}} {
        set heading "$names "
        set units "[format %-*s [string length $names] "  (widths um)"] "
        foreach {measurement title unit} $columns {
            append heading [format " %8s" $title]
            append units [format " %8s" ($unit)]
        }
    }

    # full grid at tt
    set start [clock milliseconds]
    set rows {}
    puts "$name, tt, 1.20 V, 25 C"
    if {[dict exists $cell ripple]} {
        puts "add8 starts from bit 0's A to CO"
    }
    puts $heading
    puts $units
    foreach point [grid [dict get $cell axes]] {
        if {[dict keys $point] ne $parameters} {
            error "the axes of $name set [dict keys $point], its groups $parameters"
        }
        check_widths $limits $point
        set result [ripple $cell [simulate $run tt $point $name] "tt [dict values $point]"]
        samples $result $nodes "tt [dict values $point]"
        lappend rows [list [dict get $result edp] $point $result]
        puts [row $point $result $columns]
    }

    # the six best products at tt are rerun at ss, because the block is timed
    # at the slow corner. The products near the least differ by less than the
    # bench can tell, so of the points within 1% of the least product at ss
    # the one with the shortest delay (the 8-bit ripple of a full adder) is
    # taken. A point whose internal
    # nodes miss the rails at ss is not taken.
    set ranked [lsort -real -index 0 $rows]
    puts "\nlowest edp (delay x e_edge) at tt"
    puts $heading
    foreach entry [lrange $ranked 0 5] { puts [row [lindex $entry 1] [lindex $entry 2] $columns] }

    puts "\nthe same points at ss, 1.08 V, 125 C"
    if {$nodes eq {}} {
        puts $heading
    } else {
        puts "$heading  worst swing (% of vdd)"
    }
    set slow {}
    set sampled {}
    foreach entry [lrange $ranked 0 5] {
        set point [lindex $entry 1]
        set result [ripple $cell [simulate $run ss $point $name] "ss [dict values $point]"]
        set line [row $point $result $columns]
        set keeps 1
        if {$nodes ne {}} {
            set samples [samples $result $nodes "ss [dict values $point]"]
            dict set sampled $point $samples
            set judgement [swing $samples $slow_vdd $swing_limit]
            lassign [dict get $judgement worst] percent node step
            append line [format "  %7.4f %s step %d" $percent $node $step]
            if {[dict get $judgement misses] ne {}} {
                append line ", misses: [join [dict get $judgement misses] {; }]"
                set keeps 0
            }
        }
        if {$keeps} {
            lappend slow [list [dict get $result edp] $point [dict get $result [delay $cell]]]
        }
        puts $line
    }
    if {$slow eq {}} {
        error "no point at ss keeps its internal nodes within $swing_limit% of the rails"
    }

    set chosen [choose $slow 0.01]
    puts "\nchosen: [join [lmap {name width} $chosen {format "%s=%.2fu" $name $width}] " "]"
    if {$levels ne {}} {
        puts "levels at ss, highest sample at the low rail and lowest at the high rail:"
        foreach node $levels {
            lassign [levels [dict get $sampled $chosen $node] $slow_vdd] low high
            puts [format "  %-4s low %8.3f mV (%7.4f%%), high %8.3f mV (%8.4f%%)" $node \
                [expr {$low * 1e3}] [expr {$low / $slow_vdd * 100}] \
                [expr {$high * 1e3}] [expr {$high / $slow_vdd * 100}]]
        }
    }
    puts "[expr {[llength $rows] + [llength [lrange $ranked 0 5]]}] transients in [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh bench/sizing.tcl CELL \[RUN\]"
        exit 2
    }
    set name [lindex $argv 0]
    set run [file normalize [expr {[llength $argv] > 1 ? [lindex $argv 1] : "build/sizing/$name"}]]
    if {[catch {sizing::sweep $name $run} message]} {
        puts stderr "sizing $name: $message"
        exit 1
    }
}
