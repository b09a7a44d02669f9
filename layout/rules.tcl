# ---------------------------------------------------------------------------
# rules.tcl  reader of the layout rule table
# ---------------------------------------------------------------------------

proc rules_load {path} {
    global rule
    if {![file isfile $path] || ![file readable $path]} {
        error "rules_load: cannot read rule table '$path'"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Rows are collected in a dict first, so a bad table leaves the rules
    # already loaded in place.
    set header 0
    set lineno 0
    set new [dict create]
    foreach line [split $text "\n"] {
        incr lineno
        set line [string trimright $line "\r"]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [split $line "\t"]
        if {!$header} {
            if {$fields ne [list name value_um layer source]} {
                error "rules_load: $path:$lineno: bad header '$line'"
            }
            set header 1
            continue
        }
        if {[llength $fields] != 4} {
            error "rules_load: $path:$lineno: expected 4 tab-separated fields, got\
                   [llength $fields]: '$line'"
        }
        lassign $fields name value
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            error "rules_load: $path:$lineno: bad rule name '$name'"
        }
        if {![string is double -strict $value]} {
            error "rules_load: $path:$lineno: value of $name is not a number: '$value'"
        }
        if {[dict exists $new $name]} {
            error "rules_load: $path:$lineno: duplicate rule '$name'"
        }
        dict set new $name $value
    }

    # Install the table
    if {!$header} {
        error "rules_load: $path: no header line"
    }
    if {[dict size $new] == 0} {
        error "rules_load: $path: no rules"
    }
    array unset rule
    array set rule $new
    return [dict size $new]
}

proc rule {name} {
    global rule
    if {![info exists rule($name)]} {
        error "rule: unknown rule '$name' (is the table loaded with rules_load?)"
    }
    return $rule($name)
}
