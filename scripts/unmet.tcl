# UNMET.md from the brief (issue 30): every item of brief.tcl whose proof is missing or
# failed in the last `make test` becomes one row; the figure rows (kitcompare) follow.
# Nothing of UNMET.md is typed by hand.
#
# usage:
#   tclsh unmet.tcl derive ROOT ROWS.md STATUS.txt  -> ROWS.md: one table row per item not
#        proven (paths of brief.tcl read under ROOT); STATUS.txt: every item, its status
#        and the result that proves it.  Prints "brief: N items, P proven, U not".
#   tclsh unmet.tcl write ROWS.md FIGROWS.md UNMET.md -> UNMET.md = header, the brief's
#        rows, the figure rows (FIGROWS.md may be missing: no figure measured)
#   tclsh unmet.tcl check ROWS.md UNMET.md  -> "current", or what differs (exit 1): the
#        brief's rows of UNMET.md must equal ROWS.md line for line (the figure rows are
#        kitcompare's to check: scripts/kitcompare.tcl check)
#   tclsh unmet.tcl files                   -> every file the brief's conditions name
#   env TH_BRIEF: another brief file (the gates' damaged copies)
set root [file dirname [file dirname [file normalize [info script]]]]
set brief [expr {[info exists env(TH_BRIEF)] ? $env(TH_BRIEF) : [file join $root brief.tcl]}]

proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
# the files judged, read once each (the Liberty files are read by a hundred items)
proc text {f} {
    if {![dict exists $::TEXT $f]} { dict set ::TEXT $f [slurp $f] }
    return [dict get $::TEXT $f]
}
set TEXT [dict create]
proc spit {f t} { set h [open $f.tmp w]; puts -nonewline $h $t; close $h; file rename -force $f.tmp $f }

# ---------------------------------------------------------------- the brief, expanded
# -> list of items {id issue text proof}, every %..% replaced
proc load_brief {file} {
    set i [interp create -safe]
    set ::B [dict create cells {} corners {} ctx {{} {} {}} items {}]
    interp alias $i cells {} brief_cells
    interp alias $i corners {} brief_corners
    interp alias $i each {} brief_each
    interp alias $i item {} brief_item
    if {[catch {$i eval [slurp $file]} err]} { interp delete $i; error "unmet: $file: $err" }
    interp delete $i
    return [dict get $::B items]
}
proc brief_cells {list} {
    foreach {c kind tpls} $list {
        if {$kind ni {logic flop shifter tie decap phys}} { error "cell $c: unknown kind '$kind'" }
        dict set ::B cells $c [list $kind $tpls]
    }
}
proc brief_corners {list} { dict set ::B corners $list }
proc brief_each {kinds {tpls {}} {corners {}}} { dict set ::B ctx [list $kinds $tpls $corners] }
# a template's library and cell prefix, from the template itself (templates/<t>.tcl)
proc template {t} {
    global root
    if {![dict exists $::TPL $t]} { dict set ::TPL $t [source [file join $root templates $t.tcl]] }
    return [dict get $::TPL $t]
}
set TPL [dict create]
proc brief_item {id issue text proof} {
    lassign [dict get $::B ctx] kinds tpls corners
    set conds {}
    foreach line [split $proof \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[catch {llength $line}]} { error "item $id: malformed condition '$line'" }
        set kind [lindex $line 0]
        set n [llength $line]
        switch -- $kind {
            pass   { set ok [expr {$n == 2}] }
            has    { set ok [expr {$n >= 3}] }
            hasnot { set ok [expr {$n == 3}] }
            newer  { set ok [expr {$n == 3}] }
            figure { set ok [expr {$n == 5 && [lindex $line 3] in {<= >= ==}}] }
            default { error "item $id: unknown condition '$kind'" }
        }
        if {!$ok} { error "item $id: condition '$line' has the wrong arguments" }
        lappend conds $line
    }
    if {![llength $conds]} { error "item $id: no proof" }
    set cellv [expr {[string match *%c%* $id] ? [dict keys [dict filter [dict get $::B cells] script {c v} {expr {[lindex $v 0] in $kinds}}]] : {{}}}]
    set tplv [expr {[string match *%t%* $id] ? $tpls : {{}}}]
    set cornv [expr {[string match *%corner%* $id] ? $corners : {{}}}]
    if {[string match *%c%* $id] && ![string match *%t%* $id] && [llength $tpls] != 1} {
        error "item $id: one per cell but not per template: the context must name one template"
    }
    foreach c $cellv {
        foreach t $tplv {
            if {$c ne "" && $t ne "" && $t ni [lindex [dict get $::B cells $c] 1]} continue
            set tt [expr {$t ne "" ? $t : [lindex $tpls 0]}]
            foreach k $cornv {
                set lib ""; set top ""
                if {$tt ne ""} { set tp [template $tt]; set lib [dict get $tp library]; set top [dict get $tp prefix]$c }
                set map [list %c% $c %t% $tt %lib% $lib %top% $top %corner% $k]
                dict lappend ::B items [list [string map $map $id] $issue [string map $map $text] [string map $map $conds]]
            }
        }
    }
}

# ---------------------------------------------------------------- judging one item
# -> "" when every condition holds, else why not (the first condition that fails)
proc judge {rootdir conds} {
    foreach c $conds {
        set kind [lindex $c 0]; set f [lindex $c 1]
        set p [file join $rootdir $f]
        if {![file isfile $p]} { return "missing: $f" }
        switch -- $kind {
            pass {
                set last [lindex [lsearch -all -inline -not [split [text $p] \n] {}] end]
                if {![string match "* pass" $last]} { return "not passed: $f ends '[string range $last end-59 end]'" }
            }
            has {
                set t [text $p]
                foreach re [lrange $c 2 end] {
                    if {![regexp -line -- $re $t]} { return "no evidence: $f has no line /$re/ (the check did not run or failed)" }
                }
            }
            hasnot {
                if {[regexp -line -- [lindex $c 2] [text $p]]} { return "failed: $f has /[lindex $c 2]/" }
            }
            newer {
                set q [file join $rootdir [lindex $c 2]]
                if {![file isfile $q]} { return "missing: [lindex $c 2]" }
                if {[file mtime $p] < [file mtime $q]} { return "stale: $f is older than [lindex $c 2] (the check did not run on it)" }
            }
            figure {
                lassign $c - - key op lim
                if {![regexp -line -- "(?:^|\\s)$key=(\\S+)" [text $p] -> v] || ![string is double -strict $v]} {
                    return "no figure: $f has no $key=<number>"
                }
                if {![expr "\$v $op \$lim"]} { return "$key=$v in $f, not $op $lim" }
            }
        }
    }
    return ""
}

proc row {id issue text why proof} {
    set where [lindex $proof 0 1]
    set why [string map {| /} $why]
    return "| $text (brief: $id) | proven | $why | `make test`: $where | $issue |"
}

proc cmd_derive {rootdir rowsfile statusfile} {
    global brief
    set items [load_brief $brief]
    set rows {}; set st {}; set np 0
    set ids {}
    foreach it $items {
        lassign $it id issue text proof
        if {[dict exists $ids $id]} { error "unmet: $brief: item $id twice" }
        dict set ids $id 1
        set why [judge $rootdir $proof]
        if {$why eq ""} {
            incr np
            lappend st [format "%-34s proven   %s" $id [lindex $proof 0 1]]
        } else {
            lappend rows [row $id $issue $text $why $proof]
            lappend st [format "%-34s NOT      %s (issue %s)" $id $why $issue]
        }
    }
    spit $rowsfile [expr {[llength $rows] ? "[join $rows \n]\n" : ""}]
    spit $statusfile "brief items ([file tail $brief]): status and the result that proves each\n[join $st \n]\n"
    puts "brief: [llength $items] items, $np proven, [llength $rows] not"
}

set HEADER {# What is not done

Derived, never typed: `make unmet` writes this file from the last `make test` (issue 30).
One row for every item of the brief (`brief.tcl`) whose proving result is missing or failed
(figure ends in `(brief: <id>)`), then one row per figure that misses its target (rows marked
`(kitcompare)`, from `make kitcompare`: ours / kit, both extracted by Magic and run through our
own benches). `make test` fails when this file differs from what the run derives;
`.ci/run` prints the list; `make release` is refused while it holds a row. The brief's status,
item by item, is `build/reports/brief.txt` (copy in `reports/brief.txt`).

| figure | target | measured | measured in | issue |
|---|---|---|---|---|
}
proc cmd_write {rowsfile figfile unmet} {
    global HEADER
    set t $HEADER
    append t [slurp $rowsfile]
    if {[file exists $figfile]} { append t [slurp $figfile] }
    spit $unmet $t
}
# the brief's rows of a file: table rows that end their figure in "(brief: <id>)"
proc brief_rows {file} {
    return [lsearch -all -inline -regexp [split [slurp $file] \n] {^\|[^|]*\(brief: [^)]+\) \|}]
}
proc cmd_check {rowsfile unmet} {
    set want [brief_rows $rowsfile]; set have [brief_rows $unmet]
    set d {}
    foreach r $want { if {$r ni $have} { lappend d "missing in UNMET.md: [lindex [split $r |] 1]" } }
    foreach r $have { if {$r ni $want} { lappend d "proven now or changed, still in UNMET.md: [lindex [split $r |] 1]" } }
    if {![llength $d] && $want ne $have} { lappend d "rows in another order" }
    if {[llength $d]} { puts "UNMET.md not current ([llength $d]): [join [lrange $d 0 2] {; }] (make unmet)"; exit 1 }
    puts "current ([llength $want] brief rows)"
}
proc cmd_files {} {
    global brief
    set fs {}
    foreach it [load_brief $brief] {
        foreach c [lindex $it 3] {
            dict set fs [lindex $c 1] 1
            if {[lindex $c 0] eq "newer"} { dict set fs [lindex $c 2] 1 }
        }
    }
    puts [join [dict keys $fs] \n]
}

set cmd [lindex $argv 0]
if {[catch {
    switch -- $cmd {
        derive { cmd_derive {*}[lrange $argv 1 end] }
        write  { cmd_write {*}[lrange $argv 1 end] }
        check  { cmd_check {*}[lrange $argv 1 end] }
        files  { cmd_files }
        default { error "usage: unmet.tcl derive|write|check|files ..." }
    }
} err]} { puts stderr $err; exit 2 }
