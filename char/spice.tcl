# One ngspice process in pipe mode, so the models load once per cell and corner.

namespace eval spice {
    variable marker "@@char-done@@"
}

proc spice::start {deck log} {
    set channel [open [list |ngspice -p $deck 2>@1] r+]
    fconfigure $channel -buffering line
    set session [dict create channel $channel log [open $log w]]
    command $session "set num_threads=1"
    return $session
}

proc spice::command {session text} {
    variable marker
    set channel [dict get $session channel]
    set log [dict get $session log]
    puts $channel $text
    puts $channel "echo $marker"
    set output {}
    while {[gets $channel line] >= 0} {
        puts $log $line
        if {$line eq $marker} {
            return $output
        }
        append output $line \n
    }
    error "ngspice ended before the command finished: [string range $output end-400 end]"
}

proc spice::stop {session} {
    set channel [dict get $session channel]
    catch {puts $channel quit}
    catch {read $channel}
    catch {close $channel}
    close [dict get $session log]
}
