# function of a welltap array: no devices, no ports
namespace eval pair {
    variable name pair
    variable pins {}
}

proc pair::instances {} {
    return {}
}

proc pair::ports {} {
    return {}
}
