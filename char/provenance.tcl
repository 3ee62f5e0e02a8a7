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

# A path inside the project as written from its root.
proc provenance::shown_path {root path} {
    set full [file normalize $path]
    if {[string first $root/ $full] == 0} {
        return [string range $full [string length $root/] end]
    }
    return [file tail $full]
}
