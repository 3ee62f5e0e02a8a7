# CONTACTS
# After the margins, each single licon or mcon cut gets a second one where
# the strips of both layers it joins hold two at the relaxed spacing and
# enclosures. The pair may sit off the single cut's place along x or y, so
# a cut at the end of its strip can still be doubled. Nothing moves for
# such a pair: diffusion, poly, li1 and met1 keep their boxes.
# A source or drain cut whose diffusion strip is too narrow for two then
# tries a dogbone: the diffusion is widened beyond the channel's edge, at
# the relaxed poly.4 from every poly shape, so the gates and with them W
# and L stay as solved, and the second cut sits in the widening under an
# li1 patch of the first cut's net. A cut left single gets the reason of
# the check that stopped the pair, or the dogbone, that came furthest.

proc retarget::relaxed_steps {rule} {
    return [um_steps [dict get [rules::row $rule] relaxed]]
}

proc retarget::grown {box dx dy} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $dx}] [expr {$y1 - $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc retarget::shifted {box dx dy} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Covered on every side by all, and on both sides of one axis by direction
proc retarget::enclosed {box boxes all direction} {
    if {![covered [grown $box $direction $all] $boxes] && ![covered [grown $box $all $direction] $boxes]} {
        return 0
    }
    return 1
}

proc retarget::spaced {box others spacing} {
    foreach other $others {
        if {[overlaps $box $other] || [gap $box $other] < $spacing} {
            return 0
        }
    }
    return 1
}

# The checks one cut of a pair must pass, in order; returns the number passed
proc retarget::cut_passes {box kind layers cuts rule} {
    set passed 0
    switch -- $kind {
        diff {
            if {![enclosed $box [dict get $layers diff] [dict get $rule licon.5a] [dict get $rule licon.5c]]} {
                return [list $passed strip]
            }
            incr passed
            if {![spaced $box [dict get $layers gate] [dict get $rule licon.11]]} {
                return [list $passed gate]
            }
            incr passed
            if {![spaced $box [dict get $layers npc] [dict get $rule licon.4]]} {
                return [list $passed npc]
            }
            incr passed
        }
        tap {
            if {![enclosed $box [dict get $layers tap] 0 [dict get $rule licon.7]]} {
                return [list $passed strip]
            }
            incr passed 3
        }
        poly {
            if {![enclosed $box [dict get $layers poly] [dict get $rule licon.8] [dict get $rule licon.8a]]} {
                return [list $passed strip]
            }
            incr passed
            if {![spaced $box [dict get $layers diff] [dict get $rule licon.14]]} {
                return [list $passed diffusion]
            }
            if {![spaced $box [dict get $layers pdiff] [dict get $rule licon.9]]} {
                return [list $passed p-diffusion]
            }
            incr passed
            if {![spaced $box [dict get $layers difflicon] [expr {[dict get $rule npc] + [dict get $rule licon.4]}]]} {
                return [list $passed npc]
            }
            incr passed
        }
        li1 {
            if {![enclosed $box [dict get $layers li1] [dict get $rule ct.4] [dict get $rule ct.4]]} {
                return [list $passed strip]
            }
            incr passed 3
            if {![enclosed $box [dict get $layers met1] [dict get $rule m1.4] [dict get $rule m1.5]]} {
                return [list $passed met1]
            }
            incr passed
            if {![spaced $box $cuts [dict get $rule ct.2]]} {
                return [list $passed cut]
            }
            return [list [incr passed] ok]
        }
    }
    if {![enclosed $box [dict get $layers li1] 0 [dict get $rule li.5]]} {
        return [list $passed li1]
    }
    incr passed
    if {![spaced $box $cuts [dict get $rule licon.2]]} {
        return [list $passed cut]
    }
    return [list [incr passed] ok]
}

proc retarget::double_cuts {cell} {
    set rule [dict create]
    foreach id {licon.2 licon.4 licon.5a licon.5c licon.7 licon.8 licon.8a licon.9 licon.11 licon.14
            li.1 li.3 li.5 ct.2 ct.4 m1.4 m1.5 poly.4 difftap.1 difftap.3 difftap.8 difftap.9 nsd.5a psd.5a} {
        dict set rule $id [relaxed_steps $id]
    }
    # Magic grows npc 0.10 um around each poly cut
    dict set rule npc [um_steps 0.10]
    set size [um_steps 0.17]

    set layers [dict create diff {} pdiff {} tap {} poly {} gate {} li1 {} landing {} met1 {} npc {} difflicon {} polylicon {}]
    set bands [dict create]
    foreach object [dict get $cell objects] {
        set box [dict get $object box]
        set role [dict get $object role]
        set layer [dict get $object layer]
        switch -- $role/$layer {
            piece/diff {
                dict lappend layers diff $box
                if {"psdm" in [dict get $object over]} {
                    dict lappend layers pdiff $box
                }
            }
            piece/tap  { dict lappend layers tap $box }
            piece/poly { dict lappend layers poly $box }
            gate/poly  { dict lappend layers gate $box; dict lappend layers poly $box }
            piece/li1 - bridge/li1 - band/li1 { dict lappend layers li1 $box }
            landing/li1 { dict lappend layers li1 $box; dict lappend layers landing $box }
            piece/met1 - band/met1 { dict lappend layers met1 $box }
            cut/licon {
                if {[lindex [dict get $object over] 0] eq "poly"} {
                    dict lappend layers npc [grown $box [dict get $rule npc] [dict get $rule npc]]
                    dict lappend layers polylicon $box
                } else {
                    dict lappend layers difflicon $box
                }
            }
            band/nwell - band/nsdm - band/psdm { dict lappend bands $layer $box }
        }
    }

    # covered sums overlaps, so each layer becomes disjoint strips
    foreach layer {diff tap poly li1 met1} {
        dict set layers $layer [pieces [dict get $layers $layer]]
    }

    set objects [dict get $cell objects]
    set report {}
    set count [llength $objects]
    for {set index 0} {$index < $count} {incr index} {
        set object [lindex $objects $index]
        if {[dict get $object role] ne "cut"} {
            continue
        }
        set layer [dict get $object layer]
        set kind [lindex [dict get $object over] 0]
        set box [dict get $object box]
        set others {}
        set partners 0
        foreach other $objects {
            if {[dict get $other role] eq "cut" && [dict get $other layer] eq $layer && $other ne $object} {
                lappend others [dict get $other box]
                if {[same_strip $other $object $layers]} {
                    incr partners
                }
            }
        }
        if {$partners} {
            continue
        }
        set pitch [expr {$size + [dict get $rule [expr {$layer eq "mcon" ? "ct.2" : "licon.2"}]]}]
        set best [list -1 strip]
        set pair {}
        foreach offset [offsets $pitch] {
            foreach axis {x y} {
                foreach sign {1 -1} {
                    set step [expr {$sign * $pitch}]
                    if {$axis eq "x"} {
                        set first [shifted $box $offset 0]
                        set second [shifted $first $step 0]
                    } else {
                        set first [shifted $box 0 $offset]
                        set second [shifted $first 0 $step]
                    }
                    # A pair comes as far as its weaker cut
                    set passed ""
                    set stop ok
                    foreach candidate [list $first $second] {
                        lassign [cut_passes $candidate $kind $layers $others $rule] score reason
                        if {$reason ne "ok" && ($passed eq "" || $score < $passed)} {
                            set passed $score
                            set stop $reason
                        }
                    }
                    # Both cuts on one li1 strip and one lower strip, so on one net
                    if {$stop eq "ok"} {
                        set span [bbox [list $first $second]]
                        set lower [expr {$kind eq "li1" ? "met1" : $kind}]
                        if {![covered $span [dict get $layers li1]] || ![covered $span [dict get $layers $lower]]} {
                            set passed 3
                            set stop li1
                        }
                    }
                    if {$stop eq "ok"} {
                        set pair [list $first $second]
                        break
                    }
                    if {$passed > [lindex $best 0]} {
                        set best [list $passed $stop]
                    }
                }
                if {[llength $pair]} { break }
            }
            if {[llength $pair]} { break }
        }
        set dogbone {}
        if {![llength $pair] && $kind eq "diff"} {
            set dogbone [dogbone $object $layers $others $rule $bands [dict get $cell width] [dict get $cell height]]
            if {[lindex $dogbone 0] eq "ok"} {
                lassign $dogbone - first second added patch
                set strip [diff_piece_of $objects $box]
                lset objects $index [dict replace $object box $first]
                lappend objects [dict replace $object box $second]
                foreach shape $added {
                    lappend objects [dict replace $strip box $shape]
                }
                lappend objects [dict create layer li1 over {} role piece type locali box $patch]
                dict set layers diff [pieces [concat [dict get $layers diff] $added]]
                if {"psdm" in [dict get $strip over]} {
                    dict set layers pdiff [concat [dict get $layers pdiff] $added]
                }
                dict set layers li1 [pieces [concat [dict get $layers li1] [list $patch]]]
                set cuts [dict get $layers difflicon]
                lset cuts [lsearch -exact $cuts $box] $first
                dict set layers difflicon [concat $cuts [list $second]]
                lappend report [list doubled $layer $kind [format_box $box] dogbone]
                continue
            }
            set best [list [lindex $best 0] "[lindex $best 1]; dogbone: [lindex $dogbone 1]"]
        }
        set where [format_box $box]
        if {[llength $pair]} {
            lset objects $index [dict replace $object box [lindex $pair 0]]
            lappend objects [dict replace $object box [lindex $pair 1]]
            # the pair replaces the single cut in the lists later cuts and dogbones read
            if {$kind eq "poly"} {
                set grow [dict get $rule npc]
                dict set layers polylicon [concat [lsearch -all -inline -not -exact [dict get $layers polylicon] $box] $pair]
                set npc [lsearch -all -inline -not -exact [dict get $layers npc] [grown $box $grow $grow]]
                foreach cut $pair {
                    lappend npc [grown $cut $grow $grow]
                }
                dict set layers npc $npc
            } elseif {$layer eq "licon"} {
                dict set layers difflicon [concat [lsearch -all -inline -not -exact [dict get $layers difflicon] $box] $pair]
            }
            lappend report [list doubled $layer $kind $where ""]
        } else {
            set reason [lindex $best 1]
            if {$reason eq "li1" && [touches_any $box [dict get $layers landing]]} {
                set reason pin
            }
            lappend report [list single $layer $kind $where $reason]
        }
    }
    dict set cell objects $objects
    dict set cell contact_report $report
    return $cell
}

# Offsets of the pair from the single cut's place, nearest first
proc retarget::offsets {pitch} {
    set list 0
    for {set offset 1} {$offset <= $pitch} {incr offset} {
        lappend list [expr {-$offset}] $offset
    }
    return $list
}

# Two cuts of one layer on one lower piece, so the contact is not single.
# Diffusion cuts must also lie on the same side of every gate.
proc retarget::same_strip {a b layers} {
    set box_a [dict get $a box]
    set box_b [dict get $b box]
    if {[dict get $a over] ne [dict get $b over]} {
        return 0
    }
    set kind [lindex [dict get $a over] 0]
    set lower [expr {$kind eq "poly" ? [dict get $layers poly] : [dict get $layers [expr {$kind in {diff tap} ? $kind : "li1"}]]}]
    set span [bbox [list $box_a $box_b]]
    if {![covered $span $lower]} {
        return 0
    }
    if {$kind eq "diff"} {
        foreach gate [dict get $layers gate] {
            if {[overlaps $span $gate]} {
                return 0
            }
        }
    }
    return 1
}

# The diffusion piece object that holds a cut
proc retarget::diff_piece_of {objects box} {
    foreach object $objects {
        if {[dict get $object role] eq "piece" && [dict get $object layer] eq "diff"
                && [covered $box [list [dict get $object box]]]} {
            return $object
        }
    }
    error "no diffusion piece holds the cut at [format_box $box]"
}

# DOGBONE
# A second cut for a source or drain cut whose diffusion strip is too
# narrow for two. The second cut stands beyond the strip's edge, away from
# the channel, in a widening that encloses it at the relaxed licon.5a and
# licon.5c; a neck joins the widening to the strip where they do not meet,
# as wide as the relaxed poly.4 to the gates' poly on either side leaves.
# Widening and neck keep the relaxed poly.4 from every poly shape, so the
# gates, and with them W and L, stay as solved. The first cut may move to
# the strip's edge as long as the strip alone still encloses it. The search
# runs from the second cut at the least spacing outward, in steps of
# 0.01 um up to 0.5 um further, and takes the first candidate that passes.
# Returns ok with the first and second cut, the diffusion boxes added and
# the li1 patch, or fail with the check that stopped the candidate that
# came furthest.
proc retarget::dogbone {object layers others rule bands width height} {
    set box [dict get $object box]
    # the implant names the diffusion: psdm over pdiff, nsdm over ndiff
    set implant [lindex [dict get $object over] 1]
    if {$implant ni {nsdm psdm}} {
        error "the cut at [format_box $box] is on no implant"
    }
    if {![dict exists $bands nwell]} {
        error "no nwell band to place a dogbone against"
    }
    set strip {}
    foreach piece [dict get $layers diff] {
        if {[covered $box [list $piece]]} {
            set strip $piece
        }
    }
    if {$strip eq ""} {
        return [list fail strip]
    }
    lassign $strip sx1 sy1 sx2 sy2
    lassign $box bx1 by1 bx2 by2
    set size [expr {$by2 - $by1}]
    set pitch [expr {$size + [dict get $rule licon.2]}]
    set a [dict get $rule licon.5a]
    set c [dict get $rule licon.5c]
    set poly4 [dict get $rule poly.4]
    set neck_width [dict get $rule difftap.1]
    set half [expr {([dict get $rule difftap.3] + 1) / 2}]
    lassign [lindex [dict get $bands nwell] 0] - nwell_y1 - nwell_y2
    set enclosure [dict get $rule [expr {$implant eq "psdm" ? "psd.5a" : "nsd.5a"}]]
    set implants [dict_value $bands $implant {}]
    set li1_parts [dict get $layers li1]
    set own [li1_net $box $li1_parts]
    set lw [expr {max(0, ([dict get $rule li.1] - $size + 1) / 2)}]
    set le [dict get $rule li.5]
    set setting [dict create layers $layers others $others rule $rule box $box strip $strip \
        implant $implant half $half width $width height $height nwell_y1 $nwell_y1 nwell_y2 $nwell_y2 \
        enclosure $enclosure implants $implants li1_parts $li1_parts own $own lw $lw le $le \
        poly4 $poly4 neck_width $neck_width]

    set furthest -1
    set reason ""
    for {set extra 0} {$extra <= 100} {incr extra 2} {
        foreach dir {-1 1} {
            # the first cut keeps licon.5c to the strip's edge that it nears
            if {$dir < 0} {
                set reach [expr {max(0, $by1 - $c - $sy1)}]
            } else {
                set reach [expr {max(0, $sy2 - $c - $by2)}]
            }
            foreach move [lsort -unique -integer [list $reach 0]] {
                set first [shifted $box 0 [expr {$dir * $move}]]
                # wells and implants bound y alone, so one try tells for all x
                lassign [dogbone_try $setting $first [shifted $first 0 [expr {$dir * ($pitch + $extra)}]] $a $a $dir] stage
                if {$stage == 1} {
                    if {$stage > $furthest} {
                        set furthest $stage
                        set reason "nwell or implant band"
                    }
                    continue
                }
                foreach dx [offsets $pitch] {
                    set second [shifted $first $dx [expr {$dir * ($pitch + $extra)}]]
                    foreach {ex ey} [list $a $c $c $a] {
                        lassign [dogbone_try $setting $first $second $ex $ey $dir] stage stop added patch
                        if {$stop eq ""} {
                            return [list ok $first $second $added $patch]
                        }
                        if {$stage > $furthest} {
                            set furthest $stage
                            set reason $stop
                        }
                    }
                }
            }
        }
    }
    return [list fail $reason]
}

# One candidate: returns the stage reached, the check that stopped it (empty
# when it passes), the diffusion boxes added and the li1 patch.
proc retarget::dogbone_try {setting first second ex ey dir} {
    dict with setting {}
    lassign $strip sx1 sy1 sx2 sy2
    set widening [grown $second $ex $ey]
    lassign $widening wx1 wy1 wx2 wy2
    set added [list $widening]
    set stage 0
    # The rails' edges count as the side edges do, because the mirrored
    # row's diffusion may lie as near beyond them.
    if {$wx1 < $half || $wx2 > $width - $half || $wy1 < $half || $wy2 > $height - $half} {
        return [list $stage "difftap.3 to the cell edge"]
    }
    incr stage
    if {$dir < 0} {
        set low $wy1
        set high [expr {max($wy2, $sy1)}]
    } else {
        set low [expr {min($wy1, $sy2)}]
        set high $wy2
    }
    if {$implant eq "psdm"} {
        set fits [expr {$low >= $nwell_y1 + [dict get $rule difftap.8] && $high <= $nwell_y2 - [dict get $rule difftap.8]}]
    } else {
        set fits [expr {$high <= $nwell_y1 - [dict get $rule difftap.9]}]
    }
    set inside 0
    # a band spans the cell, whose width the margins may have grown
    foreach band $implants {
        lassign $band - iy1 - iy2
        if {$low - $enclosure >= $iy1 && $high + $enclosure <= $iy2} {
            set inside 1
        }
    }
    if {!$fits || !$inside} {
        return [list $stage "nwell or implant band"]
    }
    incr stage
    # the neck, where the widening does not reach the strip
    if {($dir < 0 && $wy2 < $sy1) || ($dir > 0 && $wy1 > $sy2)} {
        set ny1 [expr {$dir < 0 ? $wy2 : $sy2}]
        set ny2 [expr {$dir < 0 ? $sy1 : $wy1}]
        set nx1 $wx1
        set nx2 $wx2
        foreach poly [dict get $layers poly] {
            lassign $poly px1 py1 px2 py2
            if {$py2 <= $ny1 || $py1 >= $ny2} {
                continue
            }
            if {$px2 <= [lindex $first 0]} {
                set nx1 [expr {max($nx1, $px2 + $poly4)}]
            } elseif {$px1 >= [lindex $first 2]} {
                set nx2 [expr {min($nx2, $px1 - $poly4)}]
            } else {
                return [list $stage "poly.4 to poly"]
            }
        }
        if {$nx2 - $nx1 < $neck_width} {
            return [list $stage "poly.4 to poly"]
        }
        lappend added [list $nx1 $ny1 $nx2 $ny2]
    } elseif {$dir < 0} {
        lset added 0 3 [expr {max($wy2, $sy1)}]
    } else {
        lset added 0 1 [expr {min($wy1, $sy2)}]
    }
    # each join at least difftap.1 wide
    set joined [lindex $added end]
    if {![joint_ok $joined $strip $neck_width]
            || ([llength $added] > 1 && ![joint_ok $widening $joined $neck_width])} {
        return [list $stage "difftap.1 at the join"]
    }
    foreach shape $added {
        if {![spaced $shape [dict get $layers poly] $poly4]} {
            return [list $stage "poly.4 to poly"]
        }
    }
    if {![spaced [bbox [list $first $second]] [dict get $layers gate] 0]} {
        return [list $stage "poly.4 to poly"]
    }
    incr stage
    foreach shape $added {
        foreach other [concat [dict get $layers diff] [dict get $layers tap]] {
            set joined 0
            foreach part $added {
                if {[touches $part $other]} {
                    set joined 1
                }
            }
            if {!$joined && [gap $shape $other] < [dict get $rule difftap.3]} {
                return [list $stage "difftap.3 to diffusion"]
            }
        }
    }
    incr stage
    foreach shape $added {
        if {![spaced $shape [dict get $layers polylicon] [dict get $rule licon.14]]} {
            return [list $stage "licon.14 to a poly contact"]
        }
        if {$implant eq "psdm" && ![spaced $shape [dict get $layers polylicon] [dict get $rule licon.9]]} {
            return [list $stage "licon.9 to a poly contact"]
        }
    }
    incr stage
    set patch ""
    # the patch around the second cut, lengthened toward the first until
    # it joins the first cut's li1 at least li.1 wide
    set reach [expr {abs([lindex $second 1] - [lindex $first 1])}]
    foreach base [list [grown $second $lw $le] [grown $second $le $lw]] {
        for {set stretch 0} {$stretch <= $reach} {incr stretch 2} {
            set option $base
            if {$dir < 0} {
                lset option 3 [expr {[lindex $base 3] + $stretch}]
            } else {
                lset option 1 [expr {[lindex $base 1] - $stretch}]
            }
            if {[li1_fits $option $own $li1_parts $rule]} {
                set patch $option
                break
            }
        }
        if {$patch ne ""} {
            break
        }
    }
    if {$patch eq ""} {
        return [list $stage "li.3 or the li1 net"]
    }
    incr stage
    set trial [dict replace $layers \
        diff [pieces [concat [dict get $layers diff] $added]] \
        li1 [pieces [concat $li1_parts [list $patch]]]]
    foreach cut [list $first $second] {
        set rest {}
        foreach other [concat $others [list $first $second]] {
            if {$other ne $cut && $other ne $box} {
                lappend rest $other
            }
        }
        if {[lindex [cut_passes $cut diff $trial $rest $rule] 1] ne "ok"} {
            return [list $stage "the cuts' own rules"]
        }
    }
    return [list $stage "" $added $patch]
}

# The li1 boxes joined to the one that covers a cut
proc retarget::li1_net {box parts} {
    foreach group [components $parts] {
        foreach i $group {
            if {[overlaps $box [lindex $parts $i]]} {
                set net {}
                foreach j $group {
                    lappend net [lindex $parts $j]
                }
                return $net
            }
        }
    }
    return {}
}

# An li1 patch joins the cut's own net at least li.1 wide and keeps li.3
# from every other li1 box that it does not touch.
proc retarget::li1_fits {patch own parts rule} {
    set joined 0
    foreach part $parts {
        if {[touches $patch $part]} {
            if {[lsearch -exact $own $part] < 0 || ![joint_ok $patch $part [dict get $rule li.1]]} {
                return 0
            }
            set joined 1
        } elseif {[gap $patch $part] < [dict get $rule li.3]} {
            return 0
        }
    }
    return $joined
}

# Two touching boxes joined at least width wide. Where one spans the other
# along x or y the join is a T, an L or a cross, whose arms are the boxes'
# own widths; otherwise the union has two inner corners facing across the
# overlap, as far apart as its diagonal.
proc retarget::joint_ok {a b width} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set spans_x [expr {($ax1 <= $bx1 && $ax2 >= $bx2) || ($bx1 <= $ax1 && $bx2 >= $ax2)}]
    set spans_y [expr {($ay1 <= $by1 && $ay2 >= $by2) || ($by1 <= $ay1 && $by2 >= $ay2)}]
    if {$spans_x || $spans_y} {
        return 1
    }
    set ox [expr {max(0, min($ax2, $bx2) - max($ax1, $bx1))}]
    set oy [expr {max(0, min($ay2, $by2) - max($ay1, $by1))}]
    expr {hypot($ox, $oy) >= $width}
}
