# function of a welltap array: no devices, no ports
namespace eval upper {
    variable name upper
    variable pins {}
}

proc upper::instances {} {
    return {}
}

proc upper::ports {} {
    return {}
}
