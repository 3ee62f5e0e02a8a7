# sky130A rules used by the cells, with the retargeter's margin per layer.
# Each row: rule layer kind kit_value ?fixed reason?
# kind is width, spacing, enclosure, extension, size or device. A fixed row
# carries no margin and gives its reason.

namespace eval rules {
    variable margin {
        diff   0.02
        tap    0.02
        poly   0.02
        licon  0.02
        li1    0.02
        mcon   0.02
        met1   0.03
        nwell  0.05
        nsdm   0.02
        psdm   0.02
        lvtn   0.02
        npc    0.02
    }

    variable table {
        {difftap.1  diff  width     0.15}
        {difftap.2  diff  device    0.42 fixed "transistor width is a device parameter that the retargeter never changes"}
        {difftap.3  diff  spacing   0.27}
        {difftap.8  nwell enclosure 0.18}
        {difftap.9  nwell spacing   0.34}
        {difftap.10 nwell enclosure 0.18}
        {difftap.11 tap   spacing   0.13}
        {poly.1a    poly  device    0.15 fixed "gate length is a device parameter that the retargeter never changes"}
        {poly.1b    poly  device    0.35 fixed "pfet_01v8_lvt gate length is a device parameter that the retargeter never changes"}
        {poly.2     poly  spacing   0.21}
        {poly.4     poly  spacing   0.075}
        {poly.7     diff  extension 0.25}
        {poly.8     poly  extension 0.13}
        {licon.1    licon size      0.17 fixed "licon cuts are exactly 0.17 um square"}
        {licon.2    licon spacing   0.17}
        {licon.5a   diff  enclosure 0.04}
        {licon.5c   diff  enclosure 0.06}
        {licon.7    tap   enclosure 0.12}
        {licon.8    poly  enclosure 0.05}
        {licon.8a   poly  enclosure 0.08}
        {licon.11   licon spacing   0.055}
        {licon.14   licon spacing   0.19}
        {npc.1      npc   width     0.27}
        {npc.2      npc   spacing   0.27}
        {li.1       li1   width     0.17}
        {li.3       li1   spacing   0.17}
        {li.5       li1   enclosure 0.08}
        {ct.1       mcon  size      0.17 fixed "mcon cuts are exactly 0.17 um square and the rule sets a maximum"}
        {ct.2       mcon  spacing   0.19}
        {m1.1       met1  width     0.14}
        {m1.2       met1  spacing   0.14}
        {m1.4       met1  enclosure 0.03}
        {m1.5       met1  enclosure 0.06}
        {nsd.5a     nsdm  enclosure 0.125}
        {psd.5a     psdm  enclosure 0.125}
        {nsd.1      nsdm  width     0.38}
        {nsd.2      nsdm  spacing   0.38}
        {psd.1      psdm  width     0.38}
        {psd.2      psdm  spacing   0.38}
        {lvtn.1a    lvtn  width     0.38}
        {lvtn.2     lvtn  spacing   0.38}
        {lvtn.3a    lvtn  spacing   0.36}
        {lvtn.4b    lvtn  enclosure 0.18}
        {lvtn.9     lvtn  spacing   0.74}
        {nwell.1    nwell width     0.84}
        {nwell.2a   nwell spacing   1.27}
    }
}

# One row as a dict, with its margin and relaxed value.
proc rules::row {id} {
    variable table
    variable margin
    foreach entry $table {
        lassign $entry rule layer kind value fixed reason
        if {$rule ne $id} {
            continue
        }
        if {$kind in {size device} && $fixed ne "fixed"} {
            error "rule $id is a $kind rule and must carry no margin"
        }
        if {$fixed eq "fixed"} {
            if {[string trim $reason] eq ""} {
                error "rule $id carries no margin but gives no reason"
            }
            set extra 0.0
        } elseif {$fixed ne ""} {
            error "rule $id has a garbled row: $entry"
        } elseif {[dict exists $margin $layer]} {
            set extra [dict get $margin $layer]
        } else {
            error "rule $id names layer '$layer', which has no margin"
        }
        return [dict create rule $rule layer $layer kind $kind kit $value \
            margin $extra relaxed [format %.3f [expr {$value + $extra}]] reason $reason]
    }
    error "no rule '$id' in the table"
}

proc rules::ids {} {
    variable table
    set ids {}
    foreach entry $table {
        lappend ids [lindex $entry 0]
    }
    return $ids
}
