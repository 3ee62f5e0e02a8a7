namespace eval mc {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable processes {tt ss}   ;# combined library sections tt_mm and ss_mm, with MC_MM_SWITCH=1
    variable libraries {rrsrc rr12t}
    variable supply 0.30
    variable temp 25
    variable report_name doc/mc_report.md
    variable listed 10   ;# failing samples named per cell
}
source [file join $mc::root char characterise.tcl]
source [file join $mc::root char provenance.tcl]
foreach file {bench grid} {
    source [file join $mc::root sizing $file.tcl]
}

# MARGINS
# Distance of a static level from its right rail, as a share of the supply.
proc mc::distance {level expected supply} {
    foreach {name value} [list level $level supply $supply] {
        if {![measure::finite $value]} {
            error "$name '$value' is not a number"
        }
    }
    if {$supply <= 0} {
        error "supply '$supply' is not positive"
    }
    if {![string is boolean -strict $expected]} {
        error "expected level '$expected' is not a logic value"
    }
    set target [expr {$expected ? $supply : 0.0}]
    return [expr {abs($level - $target) / $supply}]
}

# The largest distance wins, and the first on a tie.
proc mc::worst {entries} {
    if {![llength $entries]} {
        error "no static level to choose from"
    }
    set found [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        if {[dict get $entry distance] > [dict get $found distance]} {
            set found $entry
        }
    }
    return $found
}

proc mc::margins {session cell supply} {
    set context "[dict get $cell name] at $supply V"
    set entries {}
    foreach state [logic::states [dict get $cell inputs]] {
        char::hold $session $cell $supply $state
        set fields {}
        foreach output [dict get $cell outputs] {
            append fields " $output=\$&v($output)"
        }
        set text [spice::command $session "op\necho MARGIN$fields\ndestroy all"]
        set record [measure::one $text MARGIN "$context, state [logic::when $state]"]
        foreach {output function} [dict get $cell function] {
            set level [measure::number $record $output "$context, state [logic::when $state]"]
            set expected [logic::evaluate $function $state]
            lappend entries [dict create state [logic::when $state] output $output expected $expected \
                level $level distance [distance $level $expected $supply]]
        }
    }
    return $entries
}

# SAMPLES
# mc_source reparses the deck held in memory, so every AGAUSS of the
# mismatch section is drawn again without reading the models. It keeps each
# earlier circuit (about 2.6 MB a sample), so the current one is removed first.
proc mc::draw {session seed} {
    set text [spice::command $session "setseed $seed\nremcirc\nmc_source"]
    if {[regexp -nocase -line {^.*error.*$} $text line]} {
        error "seed $seed: ngspice could not reload the circuit: $line"
    }
}

# A cell with no inputs leaks at the solver's floor, where the supply
# current repeats from sample to sample, so its samples are told apart by
# the thresholds of its transistors.
proc mc::tie {cell} {
    return [expr {![llength [dict get $cell inputs]]}]
}

proc mc::thresholds {session context} {
    return [threshold_values [spice::command $session "op\nshow m : vth\ndestroy all"] $context]
}

# The vth rows of ngspice's show command, one value per transistor.
proc mc::threshold_values {text context} {
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^\s*vth\s+(.*)$} $line -> values]} {
            continue
        }
        foreach value [regexp -all -inline {\S+} $values] {
            if {![measure::finite $value]} {
                error "$context: transistor threshold '$value' is not a number"
            }
            lappend found $value
        }
    }
    if {![llength $found]} {
        error "$context: ngspice gives no transistor threshold"
    }
    return $found
}

proc mc::sample {session cell corner seed} {
    draw $session $seed
    lassign [char::levels $session $cell $corner] levels faults
    set worst [worst [margins $session $cell [dict get $corner vdd]]]
    set failed [expr {[llength $faults] > 0}]
    set vdd [dict get $corner vdd]
    set target [expr {[dict get $worst expected] ? $vdd : 0.0}]
    if {$failed != (abs([dict get $worst level] - $target) > 0.1 * $vdd)} {
        error "seed $seed: the level check and the margins disagree ([join $faults {; }], worst distance [dict get $worst distance])"
    }
    set leakage {}
    foreach entry $levels {
        lappend leakage [dict get $entry leakage]
    }
    set found [dict create seed $seed failed $failed faults $faults worst $worst leakage $leakage]
    if {[tie $cell]} {
        dict set found thresholds [thresholds $session "[dict get $cell name], seed $seed"]
    }
    return $found
}

# Mismatch coefficients of delvto in V um, as the kit states them.
proc mc::coefficients {} {
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_global.spice]
    set text [char::read_file $path]
    set found {}
    foreach device {nfet_01v8_lvt pfet_01v8_lvt} {
        if {![regexp "sw_mm_vth0_sky130_fd_pr__${device}\\s*=\\s*(\\S+)" $text -> value] || ![measure::finite $value]} {
            error "the kit's models_global.spice gives no mismatch coefficient for $device"
        }
        dict set found $device $value
    }
    return $found
}

proc mc::whole {value what} {
    if {![string is integer -strict $value] || $value < 1} {
        error "$what '$value' is not a positive whole number"
    }
}

proc mc::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count % 2} {
        return [lindex $sorted [expr {$count / 2}]]
    }
    return [expr {([lindex $sorted [expr {$count / 2 - 1}]] + [lindex $sorted [expr {$count / 2}]]) / 2.0}]
}

interp alias {} mc::write {} char::write_file

# LEVEL SAMPLES
proc mc::levels {cell corner netlist work samples base} {
    set name [dict get $cell name]
    set deck [file join $work levels.sp]
    write $deck [char::deck $cell $corner $netlist]
    set session [spice::start $deck [file join $work levels.log]]
    set status [catch {
        set drawn {}
        for {set index 0} {$index < $samples} {incr index} {
            lappend drawn [sample $session $cell $corner [expr {$base + $index}]]
        }
        # The first seed drawn again must give the same circuit.
        set again [sample $session $cell $corner $base]
    } message options]
    spice::stop $session
    if {$status} {
        return -options $options $message
    }

    set first [lindex $drawn 0]
    if {[dict get $again leakage] ne [dict get $first leakage]} {
        error "$name: seed $base drawn again gives leakage [dict get $again leakage] nW, first [dict get $first leakage] nW"
    }
    set figures {}
    if {[tie $cell]} {
        if {[dict get $again thresholds] ne [dict get $first thresholds]} {
            error "$name: seed $base drawn again gives transistor thresholds [dict get $again thresholds] V, first [dict get $first thresholds] V"
        }
        set distinct [llength [lsort -unique [lmap entry $drawn {dict get $entry thresholds}]]]
        if {$distinct != $samples} {
            error "$name: $samples samples give only $distinct sets of transistor thresholds, so the samples do not all differ"
        }
        dict set figures thresholds $distinct
    }
    set spread {}
    set states [logic::states [dict get $cell inputs]]
    for {set position 0} {$position < [llength $states]} {incr position} {
        set values {}
        foreach entry $drawn {
            lappend values [lindex [dict get $entry leakage] $position]
        }
        set distinct [llength [lsort -unique -real $values]]
        if {$samples > 1 && $distinct == 1 && ![tie $cell]} {
            error "$name: every sample gives the same leakage in state [logic::when [lindex $states $position]], so the samples do not differ"
        }
        lappend spread [dict create state [logic::when [lindex $states $position]] \
            least [tcl::mathfunc::min {*}$values] median [median $values] most [tcl::mathfunc::max {*}$values] distinct $distinct]
    }

    set failing {}
    foreach entry $drawn {
        if {[dict get $entry failed]} {
            lappend failing [dict get $entry seed] [lindex [dict get $entry faults] 0]
        }
    }
    set worst [worst [lmap entry $drawn {dict merge [dict get $entry worst] [list seed [dict get $entry seed]]}]]
    return [dict merge $figures [dict create failures [expr {[llength $failing] / 2}] failing $failing worst $worst spread $spread]]
}

# RATIO SAMPLES
# The nominal circuit with the mismatch switch off, then the samples and the
# first seed once more. Check, if given, runs after each draw but the last.
proc mc::ratio_samples {session bench context samples base {check {}}} {
    sizing::alter $session {{alterparam mc_mm_switch=0}}
    draw $session $base
    {*}$check
    set nominal [sizing::ratios $session $bench "$context, mismatch off"]
    sizing::alter $session {{alterparam mc_mm_switch=1}}
    set drawn {}
    for {set index 0} {$index < $samples} {incr index} {
        set seed [expr {$base + $index}]
        draw $session $seed
        {*}$check
        lappend drawn [sizing::ratios $session $bench "$context, seed $seed"]
    }
    # The first seed drawn again must give the same circuit.
    draw $session $base
    set again [sizing::ratios $session $bench "$context, seed $base again"]
    if {$again ne [lindex $drawn 0]} {
        error "$context: seed $base drawn again gives other ratios"
    }
    if {$nominal in $drawn} {
        error "$context: a mismatch sample equals the nominal circuit, so the draw did not take effect"
    }
    return [list $nominal $drawn]
}

# The bench tags a state by the short cell name and its inputs (nand2_1_a0b1).
proc mc::state_of {name tag} {
    set short [lindex [sizing::prefix $name] 1]
    foreach state [logic::states [dict get [cells::get $name] inputs]] {
        set text ${short}_
        dict for {pin value} $state {
            append text [string tolower $pin]$value
        }
        if {$text eq $tag} {
            return [logic::when $state]
        }
    }
    error "$name has no input state tagged '$tag'"
}

# Samples below the rule and the margin in sigma, with states named as the
# level check names them.
proc mc::margin {name drawn rule} {
    set found [sizing::spread $drawn $rule]
    set least [dict get $found least]
    set margin [dict get $found margin]
    dict set least state [state_of $name [dict get $least state]]
    dict set margin state [state_of $name [dict get $margin state]]
    return [dict create below [dict get $found failures] least $least margin $margin]
}

proc mc::ratio_figures {name section netlist bench work samples base} {
    variable temp
    set deck [file join $work ratio.sp]
    write $deck [sizing::bench_deck $name $section $netlist $bench $temp]
    set session [spice::start $deck [file join $work ratio.log]]
    set status [catch {ratio_samples $session $bench "$name at $section" $samples $base} found options]
    spice::stop $session
    if {$status} {
        return -options $options $found
    }
    lassign $found nominal drawn
    set lowest {}
    dict for {level entry} [sizing::lowest $nominal] {
        dict set lowest $level [dict create state [state_of $name [dict get $entry state]] ratio [dict get $entry ratio]]
    }
    return [dict merge [margin $name $drawn $sizing::rule] [dict create rule $sizing::rule nominal $lowest]]
}

# RUN
proc mc::run {name process netlist bench_path result samples base} {
    variable root
    variable processes
    variable libraries
    variable supply
    variable temp
    whole $samples "sample count"
    whole $base "first seed"
    if {$samples < 2} {
        error "a margin in sigma needs at least two samples, not $samples"
    }
    if {$process ni $processes} {
        error "no Monte Carlo process named '$process'; the processes are [join $processes]"
    }
    set cell [dict merge [cells::get $name] [list name $name]]
    lassign [sizing::prefix $name] library
    if {$library ni $libraries} {
        error "$name is not a cell of [join $libraries { or }]"
    }
    if {![file readable $netlist]} {
        error "$name: netlist $netlist cannot be read"
    }
    if {![tie $cell]} {
        set bench [sizing::bench $bench_path $name $supply]
    }
    set section ${process}_mm
    set corner [dict create name ${section}_${temp}C_${supply}V process $section temp $temp vdd $supply]
    set work "[file rootname $result].work"
    file mkdir $work

    set started [clock milliseconds]
    set figures [levels $cell $corner $netlist $work $samples $base]
    set middle [clock milliseconds]
    set level_text "$name at $section: [dict get $figures failures] of $samples samples fail the level check,\
        [format %.1f [expr {($middle - $started) / 1000.0}]] s"
    if {![tie $cell]} {
        set figures [dict merge $figures [ratio_figures $name $section $netlist $bench $work $samples $base]]
        dict set figures bench [shown $bench_path]
        append level_text "; [dict get $figures below] are below the ratio rule,\
            margin [format %.2f [dict get $figures margin sigma]] sigma,\
            [format %.1f [expr {([clock milliseconds] - $middle) / 1000.0}]] s"
    }

    lassign [provenance::of $root] commit dirty
    set figures [dict merge $figures [dict create cell $name library $library process $process section $section \
        supply $supply temp $temp samples $samples seed $base netlist [shown $netlist] \
        coefficients [coefficients] commit $commit dirty $dirty]]
    puts $level_text
    write $result "# Written by vddmin/mc.tcl.\n[list set figures $figures]\n"
}

# REPORT
proc mc::field {figures path keys} {
    if {[catch {dict exists $figures {*}$keys} present] || !$present} {
        error "result $path has no [join $keys .]"
    }
    return [dict get $figures {*}$keys]
}

proc mc::load {path} {
    variable processes
    variable libraries
    if {![file readable $path]} {
        error "result $path cannot be read"
    }
    set reader [interp create -safe]
    set status [catch {
        $reader eval [char::read_file $path]
        $reader eval {set figures}
    } figures]
    interp delete $reader
    if {$status} {
        error "result $path cannot be read: $figures"
    }
    set name [field $figures $path cell]
    if {[catch {sizing::prefix $name} parts] || [lindex $parts 0] ni $libraries || [catch {cells::get $name} cell]} {
        error "result $path names an unknown cell '$name'"
    }

    # A cell with no inputs has levels only, and its thresholds told its samples apart.
    set keys {library process section supply temp samples seed netlist failures failing worst spread coefficients commit dirty}
    set paths {{worst state} {worst expected}}
    set whole {samples seed failures}
    set numbers {supply temp {worst level} {worst distance} {worst seed}}
    if {[tie $cell]} {
        lappend keys thresholds
        lappend whole thresholds
    } else {
        lappend keys bench rule below least margin nominal
        lappend paths {least state} {least level} {margin state} {margin level} {nominal low state} {nominal high state}
        lappend whole below
        lappend numbers rule {least ratio} {margin sigma} {margin deviation} {nominal low ratio} {nominal high ratio}
    }
    foreach key [concat $keys $paths] {
        field $figures $path $key
    }
    foreach key $whole {
        if {![string is integer -strict [dict get $figures $key]]} {
            error "result $path has a $key '[dict get $figures $key]' that is not a whole number"
        }
    }
    foreach keys $numbers {
        set value [field $figures $path $keys]
        if {![measure::finite $value]} {
            error "result $path has a [join $keys .] '$value' that is not a number"
        }
    }
    set process [dict get $figures process]
    if {$process ni $processes} {
        error "result $path has an unknown process '$process'"
    }
    if {[dict get $figures library] ne [lindex $parts 0]} {
        error "result $path has library '[dict get $figures library]' for $name"
    }
    if {[dict get $figures failures] * 2 != [llength [dict get $figures failing]]} {
        error "result $path counts [dict get $figures failures] failures but lists [expr {[llength [dict get $figures failing]] / 2}]"
    }
    return $figures
}

proc mc::shown {path} {
    variable root
    set full [file normalize $path]
    if {[string first $root/ $full] == 0} {
        return [string range $full [string length $root/] end]
    }
    return $full
}

proc mc::coefficient_text {coefficients} {
    set parts {}
    dict for {device value} $coefficients {
        lappend parts "[format %.4g [expr {$value * 1000.0}]] mV um for $device"
    }
    return [join $parts " and "]
}

# A level a hair below ground reads 0.00, not -0.00.
proc mc::percent {share} {
    set text [format %.2f [expr {$share * 100.0}]]
    if {$text eq "-0.00"} {
        return 0.00
    }
    return $text
}

proc mc::ratio_text {value} {
    return [format [expr {$value < 100 ? "%.3g" : "%.0f"}] $value]
}

proc mc::level_word {expected} {
    return [expr {$expected ? "high" : "low"}]
}

proc mc::state_text {state} {
    return [expr {$state eq "" ? "none" : $state}]
}

# Every cell of both libraries at every process, in the order of the
# tables: cell, then process, then the source beside its target.
proc mc::arrange {results} {
    variable processes
    variable libraries
    set found {}
    foreach result $results {
        set key [list [dict get $result cell] [dict get $result process]]
        if {[dict exists $found $key]} {
            error "two results for [join $key { at }]"
        }
        dict set found $key $result
    }
    set ordered {}
    foreach source [cells::names [lindex $libraries 0]] {
        set short [lindex [sizing::prefix $source] 1]
        foreach process $processes {
            foreach library $libraries {
                set key [list ${library}__$short $process]
                if {![dict exists $found $key]} {
                    error "no result for [join $key { at }]"
                }
                lappend ordered [dict get $found $key]
            }
        }
    }
    if {[llength $ordered] != [dict size $found]} {
        error "results of cells that the report does not know"
    }
    return $ordered
}

proc mc::text {out results} {
    variable listed
    variable processes
    variable libraries
    if {![llength $results]} {
        error "no results to report"
    }
    set results [arrange $results]
    set first [lindex $results 0]
    measure::agree $results {supply temp samples seed coefficients}
    set rated {}
    set ties {}
    foreach result $results {
        set short [lindex [sizing::prefix [dict get $result cell]] 1]
        if {[tie [cells::get [dict get $result cell]]]} {
            if {$short ni $ties} {
                lappend ties $short
            }
        } else {
            lappend rated $result
        }
    }
    if {![llength $rated]} {
        error "no result with a ratio margin to report"
    }
    measure::agree $rated {rule}
    set samples [dict get $first samples]
    set base [dict get $first seed]
    set last [expr {$base + $samples - 1}]
    set supply [dict get $first supply]
    set rule [dict get [lindex $rated 0] rule]
    set benches {}
    set folders {}
    foreach result $results {
        dict set folders [file dirname [dict get $result netlist]] 1
    }
    foreach result $rated {
        dict set benches [dict get $result library] [dict get $result bench] 1
    }
    set sources [provenance::sources $results]
    set bench_text {}
    dict for {library paths} $benches {
        lappend bench_text "[join [dict keys $paths] { and }] for $library"
    }
    set sections [lmap process $processes {string cat $process _mm}]

    set levels [list "| Cell | Process | Library | Samples | Failures | Worst state | Output should be | Worst level (% of supply) | Off its rail (% of supply) | Seed |" \
        "| --- | --- | --- | ---: | ---: | --- | --- | ---: | ---: | ---: |"]
    set margins [list "| Cell | Process | Library | Samples | Samples below $rule | Least ratio | Low ratio, no mismatch | High ratio, no mismatch | Margin (sigma) | Margin state | Output should be |" \
        "| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |"]
    set spreads [list "| Cell | Process | Library | State | Least (pW) | Median (pW) | Most (pW) | Distinct values |" \
        "| --- | --- | --- | --- | ---: | ---: | ---: | ---: |"]
    set notes {}
    foreach result $results {
        set name [dict get $result cell]
        set place "[lindex [sizing::prefix $name] 1] | [dict get $result process] | [dict get $result library]"
        set worst [dict get $result worst]
        set level [expr {[dict get $worst level] / $supply}]
        lappend levels "| $place | $samples | [dict get $result failures] | [state_text [dict get $worst state]] |\
            [level_word [dict get $worst expected]] | [percent $level] | [percent [dict get $worst distance]] | [dict get $worst seed] |"
        set shown 0
        foreach {seed fault} [dict get $result failing] {
            if {[incr shown] > $listed} {
                lappend notes "- $name at [dict get $result process], [expr {[dict get $result failures] - $listed}] more samples"
                break
            }
            lappend notes "- $name at [dict get $result process], seed $seed: $fault"
        }
    }
    foreach result $rated {
        set place "[lindex [sizing::prefix [dict get $result cell]] 1] | [dict get $result process] | [dict get $result library]"
        set margin [dict get $result margin]
        lappend margins "| $place | $samples | [dict get $result below] | [ratio_text [dict get $result least ratio]] |\
            [ratio_text [dict get $result nominal low ratio]] | [ratio_text [dict get $result nominal high ratio]] |\
            [format %.2f [dict get $margin sigma]] | [dict get $margin state] | [dict get $margin level] |"
    }

    # Source and target of each state in adjacent rows
    foreach {source target} $results {
        foreach one [dict get $source spread] other [dict get $target spread] {
            foreach result [list $source $target] entry [list $one $other] {
                set row [list [lindex [sizing::prefix [dict get $result cell]] 1] [dict get $result process] \
                    [dict get $result library] [state_text [dict get $entry state]]]
                foreach key {least median most} {
                    lappend row [format %.3g [expr {[dict get $entry $key] * 1000.0}]]
                }
                lappend spreads "| [join $row { | }] | [dict get $entry distinct] |"
            }
        }
    }

    set text [list \
        "<!-- Generated by vddmin/mc.tcl; do not edit. -->" \
        "# Mismatch Monte Carlo at the low supply" \
        "" \
        "We draw local mismatch samples of each logic cell of the source library [lindex $libraries 0] and of the target library [lindex $libraries 1] at [format %.2f $supply] V and [dict get $first temp] C, at the [join $processes { and }] processes. Each cell runs $samples samples at each process, with the seeds $base to $last. We count the samples that are not functional, and we give the margin of the Ion/Ioff ratio to the rule of $rule in standard deviations. A sample fails when the static output of any input state is more than 10% of the supply away from its right rail, which is the level check of the characteriser (char::levels) on the extracted netlist." \
        "" \
        "The make target mc runs `tclsh vddmin/mc.tcl run CELL PROCESS NETLIST BENCH RESULT SAMPLES SEED` once per cell and process and then `tclsh vddmin/mc.tcl report [shown $out] RESULT...`. The results were computed at [join $sources { and at }]." \
        "" \
        "## Method" \
        "" \
        "- The models are the [join $sections { and }] sections of the kit's combined library, which set MC_MM_SWITCH=1 so that every device gets its own AGAUSS draw of delvto with a standard deviation of A / sqrt(W L). The kit gives A = [coefficient_text [dict get $first coefficients]]." \
        "- Each cell at each process runs in one job with one thread. The job runs the level samples on a deck of the extracted cell and then the ratio samples on the ratio bench, each in one ngspice session. Sample k uses seed $base + k, so the seeds are $base to $last in both. A sample is drawn with `setseed`, `remcirc` and `mc_source`, which reparses the deck held in memory, so the model files are read once per session." \
        "- The level deck and the ratio bench hold different devices, so a seed gives other offsets in the two. The same seeds make each run repeatable; they do not make a ratio sample the same circuit as the level sample of its seed." \
        "- The cells are the extracted netlists in [join [dict keys $folders] { and }], used as they are in both decks." \
        "- The worst level is the static output furthest from its right rail over every state and sample, given as a share of the supply in the failing direction." \
        "- The ratios come from the ratio bench of the sizing study ([join $bench_text {, }]), read and run by sizing/bench.tcl. The bench holds two copies of the cell per input state, with the output held at the supply and at ground, at an operating point with `.option gmin=1e-15`. The low-level ratio of a state is Ion,n / Ioff,p and the high-level ratio Ion,p / Ioff,n. The other cells of the bench are stood in by two 1 GOhm resistors each. The bench has its own copy of the cell for each state and output level, so a ratio sample is a set of independently drawn cells rather than one cell in every state." \
        "- The margin of a state and output level is (mean of log10 ratio - log10 $rule) / standard deviation of log10 ratio over the samples, with the standard deviation taken over n - 1. The table gives the smallest over the states and levels of the cell, with its state. It is the figure of the sizing study (sizing::spread). A sample is below the rule when either ratio of any state is below $rule, and a ratio of exactly $rule meets it. The ratios with no mismatch are the smallest of each level over the states, from the same session with MC_MM_SWITCH set to 0." \
    ]
    if {[llength $ties]} {
        set named [join $ties " and "]
        set verb [expr {[llength $ties] > 1 ? "have" : "has"}]
        lappend text "- $named $verb no inputs and no ratio margin. Neither output has an off network against it, since the only other device on each output is the gate of the transistor that drives the other one, so Ion/Ioff is undefined. The ratio bench leaves such a cell out, and we check its static levels only: both outputs must lie within 10% of their rails in every sample. Its worst level is in the table of static levels, and it has no row among the ratios."
    }
    lappend text \
        "" \
        "## Results" \
        "" \
        "Static levels, with the source and the target of each cell in adjacent rows:" \
        "" \
        [join $levels \n] \
        ""
    if {[llength $notes]} {
        lappend text "The failing samples and their first fault:" "" {*}$notes ""
    }
    lappend text \
        "Ion/Ioff ratios against the rule of $rule. The least ratio is the smallest over every state, output level and sample:" \
        "" \
        [join $margins \n] \
        "" \
        "## Samples differ" \
        "" \
        "Every run checks that the samples are distinct circuits and that a seed gives the same circuit again. After the last sample the first seed is drawn once more, and its leakage must match the first sample in every state, or the run stops. The run also stops when a state has the same leakage in every sample. The ratio samples are checked the same way. The first seed drawn again must give the ratios of the first sample, no sample may give the ratios of the circuit with no mismatch, and the run stops when a ratio is the same in every sample."
    if {[llength $ties]} {
        lappend text "" "A cell with no inputs ([join $ties { and }]) draws a supply current at the solver's floor, which repeats from sample to sample, so for it the run checks the thresholds of its transistors instead, as ngspice gives them after the operating point (`show m : vth`). Every sample must give a set of thresholds of its own, and the first seed drawn again must give those of the first sample."
    }
    lappend text "" "Leakage per state over the level samples:" \
        "" \
        [join $spreads \n]
    return [join $text \n]\n
}

proc mc::report {out paths} {
    set results {}
    foreach path [lsort $paths] {
        lappend results [load $path]
    }
    write $out [text $out $results]
}

proc mc::main {argv} {
    set usage "usage: tclsh vddmin/mc.tcl run CELL PROCESS NETLIST BENCH RESULT SAMPLES SEED | report REPORT RESULT..."
    switch -- [lindex $argv 0] {
        run {
            if {[llength $argv] != 8} {
                error $usage
            }
            run {*}[lrange $argv 1 end]
        }
        report {
            if {[llength $argv] < 3} {
                error $usage
            }
            report [lindex $argv 1] [lrange $argv 2 end]
        }
        default {error $usage}
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {mc::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
