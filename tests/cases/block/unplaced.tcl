# the function names tap1, which the table does not place
namespace eval unplaced {
    variable name unplaced
    variable pins {foxtdc__dlytap_1 {A Y}}
}

proc unplaced::instances {} {
    return {{tap0 foxtdc__dlytap_1 {START arrival0}} {tap1 foxtdc__dlytap_1 {arrival0 arrival1}}}
}

proc unplaced::ports {} {
    return {START}
}
