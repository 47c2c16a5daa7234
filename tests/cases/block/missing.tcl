# the function names tap0 only, so tap1 of the table is missing from it
namespace eval missing {
    variable name missing
    variable pins {foxtdc__dlytap_1 {A Y}}
}

proc missing::instances {} {
    return {{tap0 foxtdc__dlytap_1 {START arrival0}}}
}

proc missing::ports {} {
    return {START}
}
