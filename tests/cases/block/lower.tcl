# function of a welltap array: no devices, no ports
namespace eval lower {
    variable name lower
    variable pins {}
}

proc lower::instances {} {
    return {}
}

proc lower::ports {} {
    return {}
}
