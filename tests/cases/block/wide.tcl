# function of a welltap array: no devices, no ports
namespace eval wide {
    variable name wide
    variable pins {}
}

proc wide::instances {} {
    return {}
}

proc wide::ports {} {
    return {}
}
