# the project's own includes of a deck, read in place so that the run deck stands alone
proc inline_deck {path {depth 0}} {
    if {$depth > 8} {error "$path: includes nest too deep"}
    if {[catch {open $path r} handle]} {error "$path: cannot open"}
    set result {}
    foreach line [split [read $handle] \n] {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> name] && [file pathtype $name] eq "relative"} {
            append result [inline_deck $name [expr {$depth + 1}]] \n
        } else {
            append result $line \n
        }
    }
    close $handle
    return $result
}
