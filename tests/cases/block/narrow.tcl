# function of a welltap array: no devices, no ports
namespace eval narrow {
    variable name narrow
    variable pins {}
}

proc narrow::instances {} {
    return {}
}

proc narrow::ports {} {
    return {}
}
