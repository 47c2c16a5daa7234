package require tcltest 2.5
namespace import -force tcltest::*

source [file join [file dirname [info script]] .. tcl extraction.tcl]

set cases tests/cases/extraction

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# the part that signoff extract reads
test extraction-project "the project's configuration keeps its cells and kit, not its benches or faults" -body {
    set part [extraction::part signoff/foxtdc.toml]
    list [string match {*cells = \["foxtdc__dlytap_1"*} $part] [string match {*kit = "sky130"*} $part] \
        [string match *tdc_function.tcl* $part] [string match *fault* $part] [string match *\[\[corner\]\]* $part]
} -result {1 1 0 0 0}

test extraction-bench-added "a bench, a spec row and a fault leave the part as it was" -body {
    expr {[extraction::part $cases/base.toml] eq [string map {bench_added.toml base.toml} [extraction::part $cases/bench_added.toml]]}
} -result 1

test extraction-cell-added "a cell added to the library changes the part" -body {
    expr {[extraction::part $cases/base.toml] eq [string map {cell_added.toml base.toml} [extraction::part $cases/cell_added.toml]]}
} -result 0

test extraction-included "an included file's kind and kit are kept, its corners are not" -body {
    set part [extraction::part $cases/base.toml]
    list [string match "*# limits.toml\nkind = \"cells\"\nkit = \"sky130\"" $part] [string match *tt_027C_1v80* $part]
} -result {1 0}

test extraction-multiline "an array over several lines stays with its own table" -body {
    set part [extraction::part $cases/multiline.toml]
    list [string match {*"foxtdc__tie",*} $part] [string match {*\[0, 0\]*} $part]
} -result {1 0}

test extraction-missing "a missing configuration fails" -body {
    failure {extraction::part $cases/absent.toml}
} -match glob -result {no configuration *absent.toml}

test extraction-missing-include "a missing included file fails" -body {
    failure {extraction::part $cases/missing_include.toml}
} -match glob -result {no configuration *absent.toml}

test extraction-garbled-table "an unclosed table line fails" -body {
    failure {extraction::part $cases/garbled_table.toml}
} -result {garbled_table.toml:3: cannot read the table line '[library'}

test extraction-garbled-include "an include without quotes fails" -body {
    failure {extraction::part $cases/garbled_include.toml}
} -result {garbled_include.toml:1: cannot read the include line 'include = tests/cases/extraction/limits.toml'}

test extraction-itself "a file that includes itself fails" -body {
    failure {extraction::part $cases/itself.toml}
} -result {itself.toml includes itself}

# written only on a change
test extraction-update "the same text leaves the file untouched, another rewrites it" -setup {
    set path [makeFile "" extraction_part.toml]
    file delete $path
} -body {
    set first [extraction::update $path "kit = \"sky130\"\n"]
    file mtime $path 1000000000
    set same [extraction::update $path "kit = \"sky130\"\n"]
    set kept [file mtime $path]
    set other [extraction::update $path "kit = \"nokit\"\n"]
    list $first $same $kept $other [expr {[file mtime $path] > 1000000000}]
} -cleanup {
    removeFile extraction_part.toml
} -result {1 0 1000000000 1 1}
