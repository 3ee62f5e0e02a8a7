# Commit of the project for generated reports.

namespace eval provenance {
    variable reports {doc/kit_compare.md doc/vddmin_report.md doc/supply_report.md doc/mc_report.md doc/sizing_report.md doc/growth_report.md}
}

# The short commit and whether the tree had changes. Generated reports are
# left out, since every run rewrites them.
proc provenance::of {root} {
    variable reports
    set excluded {}
    foreach report $reports {
        lappend excluded :!$report
    }
    if {[catch {
        set commit [exec git -C $root rev-parse --short HEAD]
        set changes [exec git -C $root status --porcelain -- . {*}$excluded]
    } message]} {
        error "cannot read the commit of the project: $message"
    }
    return [list $commit [expr {$changes ne ""}]]
}

# The state of the tree in words
proc provenance::state {dirty} {
    return [expr {$dirty ? "a working tree with uncommitted changes" : "a clean working tree"}]
}

# One phrase per commit of the results, with a changed tree where any
# result of that commit came from one
proc provenance::sources {results} {
    set commits {}
    foreach result $results {
        set commit [dict get $result commit]
        if {![dict exists $commits $commit]} {
            dict set commits $commit 0
        }
        if {[dict get $result dirty]} {
            dict set commits $commit 1
        }
    }
    set sources {}
    dict for {commit dirty} $commits {
        lappend sources "commit $commit, from [state $dirty]"
    }
    return $sources
}

# A path inside the project as written from its root.
proc provenance::shown_path {root path} {
    set full [file normalize $path]
    if {[string first $root/ $full] == 0} {
        return [string range $full [string length $root/] end]
    }
    return [file tail $full]
}
