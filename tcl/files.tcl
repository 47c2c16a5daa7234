# reading and writing whole text files

namespace eval files {}

# the text of path; what names the file in the error when it cannot be read
proc files::read {path what} {
    if {![file readable $path] || [file isdirectory $path]} {
        return -code error -errorcode {FILES} "no $what $path"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return $text
}

# write text to path, making its folder; a partial file is never left under path
proc files::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.part $path
}

# the lines of a text that hold something, as a flat list of line number and
# trimmed line; blank lines and lines that start with # are left out
proc files::lines {text} {
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend result $number $line
        }
    }
    return $result
}
