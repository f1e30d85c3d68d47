# shared set-up for the measurement tests

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]

# Judge the bias guard at the typical corner, as signoff names it
set ::env(SIGNOFF_CORNER) tt

# Write a temporary run folder holding the given files
proc make_run {files} {
    set dir [tcltest::makeDirectory run[incr ::run_count]]
    foreach {name text} $files {
        set channel [open [file join $dir $name] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $dir
}
set run_count 0

# Run a script as signoff would, returning {status stdout stderr}
proc run_script {script args} {
    set status [catch {exec tclsh [file join $::root scripts $script] {*}$args 2>@1} output]
    return [list $status $output]
}

# Write a wrdata-style table: header names, then rows
proc table {header rows} {
    set text "$header\n"
    foreach row $rows {
        append text [join $row " "] "\n"
    }
    return $text
}

# Write a temporary folder tree: path inside the tree -> text
proc make_tree {files} {
    set dir [tcltest::makeDirectory tree[incr ::tree_count]]
    foreach {name text} $files {
        set path [file join $dir $name]
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }
    return $dir
}
set tree_count 0
