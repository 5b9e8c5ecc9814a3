# Readers of a signoff sim's spec/values.csv, shared by the table scripts; each
# script defines its own fail.

# comma-separated fields, a field in double quotes may hold commas
proc fields {line} {
    set result {}
    while {[regexp {^(?:"([^"]*)"|([^,"]*))(,|$)(.*)$} $line -> quoted plain comma rest]} {
        lappend result [expr {$quoted ne "" ? $quoted : $plain}]
        if {$comma eq ""} { return $result }
        set line $rest
    }
    return {}
}

# the file's lines under its header
proc value_lines {path} {
    if {[catch {open $path} handle]} { fail "cannot read $path" }
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { fail "$path: unexpected header" }
    return [lrange $lines 1 end]
}
