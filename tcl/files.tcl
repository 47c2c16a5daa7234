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
