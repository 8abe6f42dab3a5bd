# setup and hold must be met at ss; the tt figures are reported only
proc slack_verdict {corner setup hold} {
    foreach value [list $setup $hold] {
        if {![string is double -strict $value]} {
            error "timing: slack '$value' at $corner is not a number"
        }
    }
    if {$corner ne "ss"} {
        return reported
    }
    if {$setup < 0 || $hold < 0} {
        return violated
    }
    return met
}
